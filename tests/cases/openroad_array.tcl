# Array macro in OpenROAD
# Hand-written for tests/test_openroad.py. The environment gives ONAROW_STAGE (read, link or place),
# ONAROW_TECH_LEF, ONAROW_LEF and, from link on, ONAROW_TOP. Lines that begin with "onarow " are the report.

proc report {args} {
  puts "onarow [join $args]"
}

set stage $::env(ONAROW_STAGE)

# Read the technology and the macro
read_lef $::env(ONAROW_TECH_LEF)
read_lef $::env(ONAROW_LEF)
set db [ord::get_db]
set library [lindex [$db getLibs] end]
foreach master [$library getMasters] {
  report master [$master getName] [$master getType] [$master getWidth] [$master getHeight] [$master getOrigin]
  foreach mterm [$master getMTerms] {
    report mterm [$mterm getName] [$mterm getSigType] [$mterm getIoType]
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        report pinbox [$mterm getName] [[$box getTechLayer] getName] \
          [$box xMin] [$box yMin] [$box xMax] [$box yMax]
      }
    }
  }
  foreach box [$master getObstructions] {
    report obs [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]
  }
}
report stage read done
if {$stage eq "read"} {
  exit 0
}

# Link the top module against the LEF master
read_verilog $::env(ONAROW_TOP)
link_design top
set block [ord::get_db_block]
set instance [$block findInst array]
if {$instance eq "NULL"} {
  report missing instance array
  exit 1
}

# Tie the supplies by pin name, as a chip's power grid script does
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

foreach iterm [$instance getITerms] {
  set net [$iterm getNet]
  if {$net eq "NULL"} {
    report iterm [[$iterm getMTerm] getName] -
  } else {
    report iterm [[$iterm getMTerm] getName] [$net getName] [$net getSigType]
  }
}
report stage link done
if {$stage eq "link"} {
  exit 0
}

# Find the hd site
set site NULL
foreach lib [$db getLibs] {
  if {[$lib findSite unithd] ne "NULL"} {
    set site [$lib findSite unithd]
  }
}
if {$site eq "NULL"} {
  report missing site unithd
  exit 1
}

# Size the die to about three times the macro on the site grid
set site_width [$site getWidth]
set row_height [$site getHeight]
set master [$instance getMaster]
set macro_width [$master getWidth]
set macro_height [$master getHeight]
set die_width [expr {int(ceil(3.0 * $macro_width / $site_width)) * $site_width}]
set die_height [expr {int(ceil(3.0 * $macro_height / $row_height)) * $row_height}]
set margin_x [expr {10 * $site_width}]
set margin_y [expr {2 * $row_height}]
set micron [expr {double([$block getDbUnitsPerMicron])}]
initialize_floorplan -site unithd \
  -die_area [list 0 0 [expr {$die_width / $micron}] [expr {$die_height / $micron}]] \
  -core_area [list [expr {$margin_x / $micron}] [expr {$margin_y / $micron}] \
                [expr {($die_width - $margin_x) / $micron}] [expr {($die_height - $margin_y) / $micron}]]
make_tracks

# Place the macro near the centre, on a site and at a row boundary
set x [expr {(($die_width - $macro_width) / 2 / $site_width) * $site_width}]
set y [expr {$margin_y + (($die_height - $macro_height) / 2 - $margin_y) / $row_height * $row_height}]
place_inst -name array -origin [list [expr {$x / $micron}] [expr {$y / $micron}]] -orientation R0 -status FIRM
set box [$instance getBBox]
report placed [$instance getPlacementStatus] [$instance getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]
report floorplan $die_width $die_height $margin_x $margin_y $site_width $row_height

# Put the top-level pins on the die edge, because the router stops on unplaced ones
place_pins -hor_layers met3 -ver_layers met2
if {[catch {check_placement -verbose} message]} {
  report check_placement failed $message
  exit 1
}
report stage check_placement done

# Find the access points of the macro's pins
# pin_access stops at the first pin without an access point, and it skips pins without a net. Each such pin is
# therefore reported and disconnected, and the search is run again, so that one run lists every failing pin.
set_routing_layers -signal met1-met5
set failing {}
while {1} {
  utl::teeStringBegin
  set failed [catch {pin_access -verbose 1} message]
  set log [utl::teeStringEnd]
  if {!$failed} {
    break
  }
  if {![regexp {No access point for array/(\S+) } $log -> pin] || [lsearch -exact $failing $pin] >= 0} {
    report pin_access failed $message
    exit 1
  }
  report noaccess $pin
  lappend failing $pin
  [$instance findITerm $pin] disconnect
}

# Count the access points of each pin
foreach mterm [$master getMTerms] {
  set count([$mterm getName]) 0
}
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if {$mpin ne "NULL"} {
    incr count([[$mpin getMTerm] getName])
  }
}
foreach mterm [$master getMTerms] {
  report access [$mterm getName] [$mterm getSigType] $count([$mterm getName])
}
report stage place done
