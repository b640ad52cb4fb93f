# Onarow xschem setup

# load the kit's rc file
if {[info exists env(PDK)] && $env(PDK) ne {}} {
  set onarow_pdk $env(PDK)
} else {
  set onarow_pdk sky130A
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "onarow: PDK_ROOT is not set"
  exit 1
}
set onarow_kit_rc $env(PDK_ROOT)/$onarow_pdk/libs.tech/xschem/xschemrc
if {![file readable $onarow_kit_rc]} {
  puts stderr "onarow: cannot read $onarow_kit_rc"
  exit 1
}
source $onarow_kit_rc

# add the project's own cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
