v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Data retention of onarow_bitcell8t. The hold butterfly is swept at every supply from VDD down to 50 mV in 10 mV steps,
with WWL and RWL at 0 V and the bitlines on the supply.} -40 -330 0 0 0.3 0.3 {}
C {onarow_bitcell8t.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 250 -20 0 0 {name=l1 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 20 0 0 {name=l2 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 550 -40 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 550 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 550 40 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 80 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 0 0 0 {name=vvdd value="\{vdd\}"}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 0 0 0 {name=vwwl value=0}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l10 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} -100 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 0 0 0 {name=vrwl value=0}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l12 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 200 0 0 {name=vsweep value=0}
C {devices/lab_pin.sym} -200 170 0 0 {name=l14 sig_type=std_logic lab=sweep}
C {devices/lab_pin.sym} -200 230 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/res.sym} -100 200 0 0 {name=rs value=1m footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -100 170 0 0 {name=l16 sig_type=std_logic lab=sweep}
C {devices/lab_pin.sym} -100 230 0 0 {name=l17 sig_type=std_logic lab=xdut.s}
C {devices/res.sym} 0 200 0 0 {name=rsb value=1e15 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l18 sig_type=std_logic lab=sweep}
C {devices/lab_pin.sym} 0 230 0 0 {name=l19 sig_type=std_logic lab=xdut.sb}
C {devices/code_shown.sym} 700 -300 0 0 {name=models only_toplevel=true
format="tcleval( @value )"
value=".lib [file join $::env(PDK_ROOT) $::onarow_pdk libs.tech combined sky130.lib.spice] tt
.param vdd=1.2
.option gmin=1e-15"}
C {devices/code_shown.sym} 700 -150 0 0 {name=control only_toplevel=true value="
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f retention_s.txt retention_sb.txt
save v(xdut.s) v(xdut.sb) v(vdd)
let supply = @vvdd[dc]
let level = supply

* sweep both curves at each supply
while level > 0.045
  let dstep = level / 200
  alter vvdd dc = $&level
  alter rs r=1m
  alter rsb r=1e15
  dc vsweep 0 $&level $&dstep
  wrdata retention_s.txt v(xdut.sb) v(vdd)
  alter rs r=1e15
  alter rsb r=1m
  dc vsweep 0 $&level $&dstep
  wrdata retention_sb.txt v(xdut.s) v(vdd)
  let level = level - 0.01
end
quit 0
.endc
"}
