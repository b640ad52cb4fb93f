v {xschem version=3.4.7 file_version=1.2
* written by onarow/views/symbol.py from the .subckt ports of onarow_precharge
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -40 130 -40 {}
L 4 130 -40 130 40 {}
L 4 130 40 -130 40 {}
L 4 -130 40 -130 -40 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 130 0 150 0 {}
L 4 0 -60 0 -40 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=PRE_N dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=Q dir=in}
B 5 147.5 -2.5 152.5 2.5 {name=RBL dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {PRE_N} -125 -26 0 0 0.2 0.2 {}
T {Q} -125 14 0 0 0.2 0.2 {}
T {RBL} 125 -6 0 1 0.2 0.2 {}
T {VDD} -12 -35 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} 30 -70 0 0 0.25 0.25 {}
