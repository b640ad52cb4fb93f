v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column read inverter, skewed to a high trip point} -300 -380 0 0 0.3 0.3 {}
N -60 0 -20 0 {lab=RBL}
N 20 -30 80 -30 {lab=VDD}
N 20 0 80 0 {lab=VDD}
N 20 30 80 30 {lab=Q}
N 260 0 300 0 {lab=RBL}
N 340 -30 400 -30 {lab=Q}
N 340 0 400 0 {lab=VSS}
N 340 30 400 30 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP
W=1.26
L=0.15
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
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 30 0 1 {name=l4 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 0 0 0 {name=l5 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l6 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 400 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -300 -240 0 0 {name=p1 lab=RBL}
C {devices/opin.sym} -300 -200 0 0 {name=p2 lab=Q}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 -120 0 0 {name=p4 lab=VSS}
