v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -200 -20 -200 {lab=SB}
N 20 -170 80 -170 {lab=S}
N 20 -200 80 -200 {lab=VDD}
N 20 -230 80 -230 {lab=VDD}
N -60 0 -20 0 {lab=SB}
N 20 -30 80 -30 {lab=S}
N 20 0 80 0 {lab=VSS}
N 20 30 80 30 {lab=VSS}
N 260 -200 300 -200 {lab=S}
N 340 -170 400 -170 {lab=SB}
N 340 -200 400 -200 {lab=VDD}
N 340 -230 400 -230 {lab=VDD}
N 260 0 300 0 {lab=S}
N 340 -30 400 -30 {lab=SB}
N 340 0 400 0 {lab=VSS}
N 340 30 400 30 {lab=VSS}
N -60 240 -20 240 {lab=WWL}
N 20 210 80 210 {lab=WBL}
N 20 240 80 240 {lab=VSS}
N 20 270 80 270 {lab=S}
N 260 240 300 240 {lab=WWL}
N 340 210 400 210 {lab=WBLB}
N 340 240 400 240 {lab=VSS}
N 340 270 400 270 {lab=SB}
N 580 0 620 0 {lab=S}
N 660 -30 720 -30 {lab=X}
N 660 0 720 0 {lab=VSS}
N 660 30 720 30 {lab=VSS}
N 580 -200 620 -200 {lab=RWL}
N 660 -230 720 -230 {lab=RBL}
N 660 -200 720 -200 {lab=VSS}
N 660 -170 720 -170 {lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=PU0
W=0.42
L=0.20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l1 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 80 -170 0 1 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -230 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=PD0
W=0.55
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -60 0 0 0 {name=l5 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l6 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 80 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 0 {name=PU1
W=0.42
L=0.20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l10 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=PD1
W=0.55
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 0 0 0 {name=l13 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l14 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 400 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=PG0
W=0.55
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -60 240 0 0 {name=l17 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 80 210 0 1 {name=l18 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 80 240 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 270 0 1 {name=l20 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 320 240 0 0 {name=PG1
W=0.55
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 240 0 0 {name=l21 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 400 210 0 1 {name=l22 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 400 240 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 270 0 1 {name=l24 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=RD
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l26 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 720 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -200 0 0 {name=RA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l29 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l30 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l32 sig_type=std_logic lab=X}
C {devices/ipin.sym} -300 -240 0 0 {name=p1 lab=WWL}
C {devices/ipin.sym} -300 -200 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -300 -120 0 0 {name=p4 lab=WBLB}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -300 -40 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p7 lab=VSS}
