v {xschem version=3.4.7 file_version=1.2
* written by onarow/views/symbol.py from the .subckt ports of onarow_bitcell8t
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 130 -60 130 60 {}
L 4 130 60 -130 60 {}
L 4 -130 60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 130 -40 150 -40 {}
L 4 130 0 150 0 {}
L 4 130 40 150 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=WWL dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=RWL dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=WBL dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=WBLB dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=RBL dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {WWL} -125 -26 0 0 0.2 0.2 {}
T {RWL} -125 14 0 0 0.2 0.2 {}
T {WBL} 125 -46 0 1 0.2 0.2 {}
T {WBLB} 125 -6 0 1 0.2 0.2 {}
T {RBL} 125 34 0 1 0.2 0.2 {}
T {VDD} -12 -55 0 0 0.2 0.2 {}
T {VSS} -12 42 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} 30 -90 0 0 0.25 0.25 {}
