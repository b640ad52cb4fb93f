v {xschem version=3.4.7 file_version=1.2
* written by onarow/views/symbol.py from the .subckt ports of onarow_dummy_edge
}
G {}
K {type=primitive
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
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VDD} -12 -35 0 0 0.2 0.2 {}
T {VSS} -12 22 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} 30 -70 0 0 0.25 0.25 {}
