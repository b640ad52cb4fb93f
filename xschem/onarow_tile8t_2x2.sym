v {xschem version=3.4.7 file_version=1.2
* written by onarow/views/symbol.py from the .subckt ports of onarow_tile8t_2x2
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -120 130 -120 {}
L 4 130 -120 130 120 {}
L 4 130 120 -130 120 {}
L 4 -130 120 -130 -120 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 60 -130 60 {}
L 4 130 -100 150 -100 {}
L 4 130 -60 150 -60 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
L 4 130 60 150 60 {}
L 4 130 100 150 100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=WWL0 dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=RWL0 dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=WWL1 dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=RWL1 dir=in}
B 5 147.5 -102.5 152.5 -97.5 {name=WBL0 dir=inout}
B 5 147.5 -62.5 152.5 -57.5 {name=WBLB0 dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=RBL0 dir=out}
B 5 147.5 17.5 152.5 22.5 {name=WBL1 dir=inout}
B 5 147.5 57.5 152.5 62.5 {name=WBLB1 dir=inout}
B 5 147.5 97.5 152.5 102.5 {name=RBL1 dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {WWL0} -125 -66 0 0 0.2 0.2 {}
T {RWL0} -125 -26 0 0 0.2 0.2 {}
T {WWL1} -125 14 0 0 0.2 0.2 {}
T {RWL1} -125 54 0 0 0.2 0.2 {}
T {WBL0} 125 -106 0 1 0.2 0.2 {}
T {WBLB0} 125 -66 0 1 0.2 0.2 {}
T {RBL0} 125 -26 0 1 0.2 0.2 {}
T {WBL1} 125 14 0 1 0.2 0.2 {}
T {WBLB1} 125 54 0 1 0.2 0.2 {}
T {RBL1} 125 94 0 1 0.2 0.2 {}
T {VDD} -12 -115 0 0 0.2 0.2 {}
T {VSS} -12 102 0 0 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.25 0.25 {}
T {@name} 30 -150 0 0 0.25 0.25 {}
