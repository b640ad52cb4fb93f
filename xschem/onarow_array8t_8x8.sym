v {xschem version=3.4.7 file_version=1.2
* written by onarow/views/symbol.py from the .subckt ports of onarow_array8t_8x8
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -500 130 -500 {}
L 4 130 -500 130 500 {}
L 4 130 500 -130 500 {}
L 4 -130 500 -130 -500 {}
L 4 -150 -480 -130 -480 {}
L 4 -150 -440 -130 -440 {}
L 4 -150 -400 -130 -400 {}
L 4 -150 -360 -130 -360 {}
L 4 -150 -320 -130 -320 {}
L 4 -150 -280 -130 -280 {}
L 4 -150 -240 -130 -240 {}
L 4 -150 -200 -130 -200 {}
L 4 -150 -160 -130 -160 {}
L 4 -150 -120 -130 -120 {}
L 4 -150 -80 -130 -80 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 -150 80 -130 80 {}
L 4 -150 120 -130 120 {}
L 4 -150 160 -130 160 {}
L 4 -150 200 -130 200 {}
L 4 -150 240 -130 240 {}
L 4 -150 280 -130 280 {}
L 4 -150 320 -130 320 {}
L 4 -150 360 -130 360 {}
L 4 -150 400 -130 400 {}
L 4 -150 440 -130 440 {}
L 4 130 -140 150 -140 {}
L 4 130 -100 150 -100 {}
L 4 130 -60 150 -60 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
L 4 130 60 150 60 {}
L 4 130 100 150 100 {}
L 4 130 140 150 140 {}
L 4 -150 480 -130 480 {}
L 4 0 -520 0 -500 {}
L 4 0 500 0 520 {}
B 5 -152.5 -482.5 -147.5 -477.5 {name=WE0 dir=in}
B 5 -152.5 -442.5 -147.5 -437.5 {name=WE1 dir=in}
B 5 -152.5 -402.5 -147.5 -397.5 {name=WE2 dir=in}
B 5 -152.5 -362.5 -147.5 -357.5 {name=WE3 dir=in}
B 5 -152.5 -322.5 -147.5 -317.5 {name=WE4 dir=in}
B 5 -152.5 -282.5 -147.5 -277.5 {name=WE5 dir=in}
B 5 -152.5 -242.5 -147.5 -237.5 {name=WE6 dir=in}
B 5 -152.5 -202.5 -147.5 -197.5 {name=WE7 dir=in}
B 5 -152.5 -162.5 -147.5 -157.5 {name=RE0 dir=in}
B 5 -152.5 -122.5 -147.5 -117.5 {name=RE1 dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=RE2 dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=RE3 dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=RE4 dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=RE5 dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=RE6 dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=RE7 dir=in}
B 5 -152.5 157.5 -147.5 162.5 {name=D0 dir=in}
B 5 -152.5 197.5 -147.5 202.5 {name=D1 dir=in}
B 5 -152.5 237.5 -147.5 242.5 {name=D2 dir=in}
B 5 -152.5 277.5 -147.5 282.5 {name=D3 dir=in}
B 5 -152.5 317.5 -147.5 322.5 {name=D4 dir=in}
B 5 -152.5 357.5 -147.5 362.5 {name=D5 dir=in}
B 5 -152.5 397.5 -147.5 402.5 {name=D6 dir=in}
B 5 -152.5 437.5 -147.5 442.5 {name=D7 dir=in}
B 5 147.5 -142.5 152.5 -137.5 {name=Q0 dir=out}
B 5 147.5 -102.5 152.5 -97.5 {name=Q1 dir=out}
B 5 147.5 -62.5 152.5 -57.5 {name=Q2 dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=Q3 dir=out}
B 5 147.5 17.5 152.5 22.5 {name=Q4 dir=out}
B 5 147.5 57.5 152.5 62.5 {name=Q5 dir=out}
B 5 147.5 97.5 152.5 102.5 {name=Q6 dir=out}
B 5 147.5 137.5 152.5 142.5 {name=Q7 dir=out}
B 5 -152.5 477.5 -147.5 482.5 {name=PRE_N dir=in}
B 5 -2.5 -522.5 2.5 -517.5 {name=VDD dir=inout}
B 5 -2.5 517.5 2.5 522.5 {name=VSS dir=inout}
T {WE0} -125 -486 0 0 0.2 0.2 {}
T {WE1} -125 -446 0 0 0.2 0.2 {}
T {WE2} -125 -406 0 0 0.2 0.2 {}
T {WE3} -125 -366 0 0 0.2 0.2 {}
T {WE4} -125 -326 0 0 0.2 0.2 {}
T {WE5} -125 -286 0 0 0.2 0.2 {}
T {WE6} -125 -246 0 0 0.2 0.2 {}
T {WE7} -125 -206 0 0 0.2 0.2 {}
T {RE0} -125 -166 0 0 0.2 0.2 {}
T {RE1} -125 -126 0 0 0.2 0.2 {}
T {RE2} -125 -86 0 0 0.2 0.2 {}
T {RE3} -125 -46 0 0 0.2 0.2 {}
T {RE4} -125 -6 0 0 0.2 0.2 {}
T {RE5} -125 34 0 0 0.2 0.2 {}
T {RE6} -125 74 0 0 0.2 0.2 {}
T {RE7} -125 114 0 0 0.2 0.2 {}
T {D0} -125 154 0 0 0.2 0.2 {}
T {D1} -125 194 0 0 0.2 0.2 {}
T {D2} -125 234 0 0 0.2 0.2 {}
T {D3} -125 274 0 0 0.2 0.2 {}
T {D4} -125 314 0 0 0.2 0.2 {}
T {D5} -125 354 0 0 0.2 0.2 {}
T {D6} -125 394 0 0 0.2 0.2 {}
T {D7} -125 434 0 0 0.2 0.2 {}
T {Q0} 125 -146 0 1 0.2 0.2 {}
T {Q1} 125 -106 0 1 0.2 0.2 {}
T {Q2} 125 -66 0 1 0.2 0.2 {}
T {Q3} 125 -26 0 1 0.2 0.2 {}
T {Q4} 125 14 0 1 0.2 0.2 {}
T {Q5} 125 54 0 1 0.2 0.2 {}
T {Q6} 125 94 0 1 0.2 0.2 {}
T {Q7} 125 134 0 1 0.2 0.2 {}
T {PRE_N} -125 474 0 0 0.2 0.2 {}
T {VDD} -12 -495 0 0 0.2 0.2 {}
T {VSS} -12 482 0 0 0.2 0.2 {}
T {@symname} -60 -530 0 0 0.25 0.25 {}
T {@name} 30 -530 0 0 0.25 0.25 {}
