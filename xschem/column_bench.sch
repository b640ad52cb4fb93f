v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column bench of onarow_column8t_16. The keep part reads a 0 from word 15 for 20 us while the 15 other
words hold 1. The swing part reads a 1 from word 15 while the 15 other words hold 0.
After each window a 1 S conductance (Bforce, switched by ctl) ties RBL to vforce, whose current gives the
column's leak at VDD and the keeper's current at VDD - 150 mV (keep part) and the read current (swing part).
The hold part reads the same 1, lowers RWL15 at 30 ns with PRE_N high and RBL left floating, and watches Q for 200 us.} -40 -760 0 0 0.3 0.3 {}
C {onarow_column8t_16.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 250 -640 0 0 {name=l1 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 -600 0 0 {name=l2 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 -560 0 0 {name=l3 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 -520 0 0 {name=l4 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 -480 0 0 {name=l5 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 -440 0 0 {name=l6 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 -400 0 0 {name=l7 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 -360 0 0 {name=l8 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 -320 0 0 {name=l9 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 -280 0 0 {name=l10 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 -240 0 0 {name=l11 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 -200 0 0 {name=l12 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 -160 0 0 {name=l13 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 -120 0 0 {name=l14 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 -80 0 0 {name=l15 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 -40 0 0 {name=l16 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 0 0 0 {name=l17 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 40 0 0 {name=l18 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 80 0 0 {name=l19 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 120 0 0 {name=l20 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 160 0 0 {name=l21 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 200 0 0 {name=l22 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 240 0 0 {name=l23 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 280 0 0 {name=l24 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 320 0 0 {name=l25 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 360 0 0 {name=l26 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 400 0 0 {name=l27 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 440 0 0 {name=l28 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 480 0 0 {name=l29 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 250 520 0 0 {name=l30 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 250 560 0 0 {name=l31 sig_type=std_logic lab=wwl15}
C {devices/lab_pin.sym} 250 600 0 0 {name=l32 sig_type=std_logic lab=rwl15}
C {devices/lab_pin.sym} 250 640 0 0 {name=l33 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 550 -60 0 1 {name=l34 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 550 -20 0 1 {name=l35 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 550 20 0 1 {name=l36 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 550 60 0 1 {name=l37 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 400 -680 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 680 0 0 {name=l39 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 -200 0 0 {name=vvdd value="\{vdd\}"}
C {devices/lab_pin.sym} -600 -230 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -600 -170 0 0 {name=l41 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 -200 0 0 {name=vwwl value="pwl 0 0 1n 0 1.1n \{vdd\} 6n \{vdd\} 6.1n 0"}
C {devices/lab_pin.sym} -500 -230 0 0 {name=l42 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} -500 -170 0 0 {name=l43 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 -200 0 0 {name=vwwl15 value="pwl 0 0 8n 0 8.1n \{vdd\} 13n \{vdd\} 13.1n 0"}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l44 sig_type=std_logic lab=wwl15}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l45 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 -200 0 0 {name=vwbl value="pwl 0 \{vdd*keep\} 7n \{vdd*keep\} 7.1n \{vdd*(1-keep)\}"}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l46 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} -300 -170 0 0 {name=l47 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 0 0 0 {name=vwblb value="pwl 0 \{vdd*(1-keep)\} 7n \{vdd*(1-keep)\} 7.1n \{vdd*keep\}"}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l48 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} -600 30 0 0 {name=l49 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 0 0 0 {name=vrwl value=0}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l50 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} -500 30 0 0 {name=l51 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=vrwl15 value="pwl 0 0 20n 0 20.05n \{vdd\} 30n \{vdd\} 30.05n \{vdd*(1-hold)\}"}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l52 sig_type=std_logic lab=rwl15}
C {devices/lab_pin.sym} -400 30 0 0 {name=l53 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=vpre value="pwl 0 0 19n 0 19.1n \{vdd\}"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l54 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -300 30 0 0 {name=l55 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 200 0 0 {name=vctl value="pwl 0 0 \{keep*20.1u+(1-keep)*35n\} 0 \{keep*20.1u+(1-keep)*35n+2n\} \{1-hold\}"}
C {devices/lab_pin.sym} -600 170 0 0 {name=l56 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} -600 230 0 0 {name=l57 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 200 0 0 {name=vforce value="pwl 0 \{vdd\} \{keep*20.25u+(1-keep)\} \{vdd\} \{keep*20.25u+(1-keep)+1n\} \{vdd-0.15\}"}
C {devices/lab_pin.sym} -500 170 0 0 {name=l58 sig_type=std_logic lab=frc}
C {devices/lab_pin.sym} -500 230 0 0 {name=l59 sig_type=std_logic lab=0}
C {devices/bsource.sym} -400 200 0 0 {name=Bforce VAR=I FUNC="'v(ctl)*(v(rbl)-v(frc))'" m=1}
C {devices/lab_pin.sym} -400 170 0 0 {name=l60 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} -400 230 0 0 {name=l61 sig_type=std_logic lab=frc}
C {devices/code_shown.sym} 700 -700 0 0 {name=models only_toplevel=true
format="tcleval( @value )"
value=".lib [file join $::env(PDK_ROOT) $::onarow_pdk libs.tech combined sky130.lib.spice] tt
.param vdd=1.2
.param keep=1
.param hold=0
.option gmin=1e-15"}
C {devices/code_shown.sym} 700 -550 0 0 {name=control only_toplevel=true value="
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q) v(rbl) v(rwl15) v(pre_n) v(xdut.x0.s) v(xdut.x1.s) v(xdut.x2.s) v(xdut.x3.s) v(xdut.x4.s) v(xdut.x5.s) v(xdut.x6.s) v(xdut.x7.s) v(xdut.x8.s) v(xdut.x9.s) v(xdut.x10.s) v(xdut.x11.s) v(xdut.x12.s) v(xdut.x13.s) v(xdut.x14.s) v(xdut.x15.s) v(vdd) i(vforce)

* The cells are written through WBL and WBLB rather than set by .ic, because the two parts need opposite
* states and a write reaches the schematic and the extracted column alike.
* keep part, word 15 reads a 0 for 20 us
tran 5n 20.4u 0 5n
wrdata column_keep.txt v(q) v(rbl) v(rwl15) v(pre_n) v(xdut.x0.s) v(xdut.x1.s) v(xdut.x2.s) v(xdut.x3.s) v(xdut.x4.s) v(xdut.x5.s) v(xdut.x6.s) v(xdut.x7.s) v(xdut.x8.s) v(xdut.x9.s) v(xdut.x10.s) v(xdut.x11.s) v(xdut.x12.s) v(xdut.x13.s) v(xdut.x14.s) v(xdut.x15.s) v(vdd) i(vforce)

* swing part, word 15 reads a 1
alterparam keep=0
reset
tran 25p 50n 0 25p
wrdata column_swing.txt v(q) v(rbl) v(rwl15) v(pre_n) v(xdut.x0.s) v(xdut.x1.s) v(xdut.x2.s) v(xdut.x3.s) v(xdut.x4.s) v(xdut.x5.s) v(xdut.x6.s) v(xdut.x7.s) v(xdut.x8.s) v(xdut.x9.s) v(xdut.x10.s) v(xdut.x11.s) v(xdut.x12.s) v(xdut.x13.s) v(xdut.x14.s) v(xdut.x15.s) v(vdd) i(vforce)

* hold part, word 15 reads the same 1, then RWL15 falls and RBL floats low with PRE_N high
* Q falls over about 150 ns at ff_125, and a 50 or 100 ns maximum step drew that fall from a few points and
* cut the hold by 4%, so the hold runs at 20 ns. The 200 us window is fixed, because Q may hold for
* milliseconds at the cold corners.
alterparam hold=1
reset
tran 20n 200.1u 0 20n
wrdata column_hold.txt v(q) v(rbl) v(rwl15) v(pre_n) v(xdut.x0.s) v(xdut.x1.s) v(xdut.x2.s) v(xdut.x3.s) v(xdut.x4.s) v(xdut.x5.s) v(xdut.x6.s) v(xdut.x7.s) v(xdut.x8.s) v(xdut.x9.s) v(xdut.x10.s) v(xdut.x11.s) v(xdut.x12.s) v(xdut.x13.s) v(xdut.x14.s) v(xdut.x15.s) v(vdd) i(vforce)
quit 0
.endc
"}
