v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write trip of onarow_bitcell8t. S starts at VDD, WBL is held at 0 V and WBLB at VDD by sources,
and WWL ramps from 0 V to VDD in 1 us, slowly enough for the crossing of S and SB to be the static trip.} -40 -330 0 0 0.3 0.3 {}
C {onarow_bitcell8t.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 250 -20 0 0 {name=l1 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 20 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 550 -40 0 1 {name=l3 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 550 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 550 40 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 80 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 0 0 0 {name=vvdd value="\{vdd\}"}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 0 0 0 {name=vwwl value="pwl 0 0 10n 0 1010n \{vdd\} 1060n \{vdd\}"}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l10 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} -100 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 700 -300 0 0 {name=models only_toplevel=true
format="tcleval( @value )"
value=".lib [file join $::env(PDK_ROOT) $::onarow_pdk libs.tech combined sky130.lib.spice] tt
.param vdd=1.2
.option gmin=1e-15
.ic v(xdut.s)=\{vdd\} v(xdut.sb)=0"}
C {devices/code_shown.sym} 700 -150 0 0 {name=control only_toplevel=true value="
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(wwl) v(xdut.s) v(xdut.sb) v(vdd)
tran 1n 1060n
wrdata write.txt v(wwl) v(xdut.s) v(xdut.sb) v(vdd)
quit 0
.endc
"}
