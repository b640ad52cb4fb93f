v {xschem version=3.4.7 file_version=1.2
* written by onarow/views/symbol.py from the .subckt ports of onarow_tile8t_3x3
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -180 130 -180 {}
L 4 130 -180 130 180 {}
L 4 130 180 -130 180 {}
L 4 -130 180 -130 -180 {}
L 4 -150 -100 -130 -100 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 60 -130 60 {}
L 4 -150 100 -130 100 {}
L 4 130 -160 150 -160 {}
L 4 130 -120 150 -120 {}
L 4 130 -80 150 -80 {}
L 4 130 -40 150 -40 {}
L 4 130 0 150 0 {}
L 4 130 40 150 40 {}
L 4 130 80 150 80 {}
L 4 130 120 150 120 {}
L 4 130 160 150 160 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=WWL0 dir=in}
B 5 -152.5 -62.5 -147.5 -57.5 {name=RWL0 dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=WWL1 dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=RWL1 dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=WWL2 dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=RWL2 dir=in}
B 5 147.5 -162.5 152.5 -157.5 {name=WBL0 dir=inout}
B 5 147.5 -122.5 152.5 -117.5 {name=WBLB0 dir=inout}
B 5 147.5 -82.5 152.5 -77.5 {name=RBL0 dir=out}
B 5 147.5 -42.5 152.5 -37.5 {name=WBL1 dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=WBLB1 dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=RBL1 dir=out}
B 5 147.5 77.5 152.5 82.5 {name=WBL2 dir=inout}
B 5 147.5 117.5 152.5 122.5 {name=WBLB2 dir=inout}
B 5 147.5 157.5 152.5 162.5 {name=RBL2 dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {WWL0} -125 -106 0 0 0.2 0.2 {}
T {RWL0} -125 -66 0 0 0.2 0.2 {}
T {WWL1} -125 -26 0 0 0.2 0.2 {}
T {RWL1} -125 14 0 0 0.2 0.2 {}
T {WWL2} -125 54 0 0 0.2 0.2 {}
T {RWL2} -125 94 0 0 0.2 0.2 {}
T {WBL0} 125 -166 0 1 0.2 0.2 {}
T {WBLB0} 125 -126 0 1 0.2 0.2 {}
T {RBL0} 125 -86 0 1 0.2 0.2 {}
T {WBL1} 125 -46 0 1 0.2 0.2 {}
T {WBLB1} 125 -6 0 1 0.2 0.2 {}
T {RBL1} 125 34 0 1 0.2 0.2 {}
T {WBL2} 125 74 0 1 0.2 0.2 {}
T {WBLB2} 125 114 0 1 0.2 0.2 {}
T {RBL2} 125 154 0 1 0.2 0.2 {}
T {VDD} -12 -175 0 0 0.2 0.2 {}
T {VSS} -12 162 0 0 0.2 0.2 {}
T {@symname} -60 -210 0 0 0.25 0.25 {}
T {@name} 30 -210 0 0 0.25 0.25 {}
