v {xschem version=3.4.7 file_version=1.2
* written by onarow/views/symbol.py from the .subckt ports of onarow_array8t_9x15
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -680 130 -680 {}
L 4 130 -680 130 680 {}
L 4 130 680 -130 680 {}
L 4 -130 680 -130 -680 {}
L 4 -150 -660 -130 -660 {}
L 4 -150 -620 -130 -620 {}
L 4 -150 -580 -130 -580 {}
L 4 -150 -540 -130 -540 {}
L 4 -150 -500 -130 -500 {}
L 4 -150 -460 -130 -460 {}
L 4 -150 -420 -130 -420 {}
L 4 -150 -380 -130 -380 {}
L 4 -150 -340 -130 -340 {}
L 4 -150 -300 -130 -300 {}
L 4 -150 -260 -130 -260 {}
L 4 -150 -220 -130 -220 {}
L 4 -150 -180 -130 -180 {}
L 4 -150 -140 -130 -140 {}
L 4 -150 -100 -130 -100 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 60 -130 60 {}
L 4 -150 100 -130 100 {}
L 4 -150 140 -130 140 {}
L 4 -150 180 -130 180 {}
L 4 -150 220 -130 220 {}
L 4 -150 260 -130 260 {}
L 4 -150 300 -130 300 {}
L 4 -150 340 -130 340 {}
L 4 -150 380 -130 380 {}
L 4 -150 420 -130 420 {}
L 4 -150 460 -130 460 {}
L 4 -150 500 -130 500 {}
L 4 -150 540 -130 540 {}
L 4 -150 580 -130 580 {}
L 4 -150 620 -130 620 {}
L 4 130 -280 150 -280 {}
L 4 130 -240 150 -240 {}
L 4 130 -200 150 -200 {}
L 4 130 -160 150 -160 {}
L 4 130 -120 150 -120 {}
L 4 130 -80 150 -80 {}
L 4 130 -40 150 -40 {}
L 4 130 0 150 0 {}
L 4 130 40 150 40 {}
L 4 130 80 150 80 {}
L 4 130 120 150 120 {}
L 4 130 160 150 160 {}
L 4 130 200 150 200 {}
L 4 130 240 150 240 {}
L 4 130 280 150 280 {}
L 4 -150 660 -130 660 {}
L 4 0 -700 0 -680 {}
L 4 0 680 0 700 {}
B 5 -152.5 -662.5 -147.5 -657.5 {name=WE0 dir=in}
B 5 -152.5 -622.5 -147.5 -617.5 {name=WE1 dir=in}
B 5 -152.5 -582.5 -147.5 -577.5 {name=WE2 dir=in}
B 5 -152.5 -542.5 -147.5 -537.5 {name=WE3 dir=in}
B 5 -152.5 -502.5 -147.5 -497.5 {name=WE4 dir=in}
B 5 -152.5 -462.5 -147.5 -457.5 {name=WE5 dir=in}
B 5 -152.5 -422.5 -147.5 -417.5 {name=WE6 dir=in}
B 5 -152.5 -382.5 -147.5 -377.5 {name=WE7 dir=in}
B 5 -152.5 -342.5 -147.5 -337.5 {name=WE8 dir=in}
B 5 -152.5 -302.5 -147.5 -297.5 {name=RE0 dir=in}
B 5 -152.5 -262.5 -147.5 -257.5 {name=RE1 dir=in}
B 5 -152.5 -222.5 -147.5 -217.5 {name=RE2 dir=in}
B 5 -152.5 -182.5 -147.5 -177.5 {name=RE3 dir=in}
B 5 -152.5 -142.5 -147.5 -137.5 {name=RE4 dir=in}
B 5 -152.5 -102.5 -147.5 -97.5 {name=RE5 dir=in}
B 5 -152.5 -62.5 -147.5 -57.5 {name=RE6 dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=RE7 dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=RE8 dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=D0 dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=D1 dir=in}
B 5 -152.5 137.5 -147.5 142.5 {name=D2 dir=in}
B 5 -152.5 177.5 -147.5 182.5 {name=D3 dir=in}
B 5 -152.5 217.5 -147.5 222.5 {name=D4 dir=in}
B 5 -152.5 257.5 -147.5 262.5 {name=D5 dir=in}
B 5 -152.5 297.5 -147.5 302.5 {name=D6 dir=in}
B 5 -152.5 337.5 -147.5 342.5 {name=D7 dir=in}
B 5 -152.5 377.5 -147.5 382.5 {name=D8 dir=in}
B 5 -152.5 417.5 -147.5 422.5 {name=D9 dir=in}
B 5 -152.5 457.5 -147.5 462.5 {name=D10 dir=in}
B 5 -152.5 497.5 -147.5 502.5 {name=D11 dir=in}
B 5 -152.5 537.5 -147.5 542.5 {name=D12 dir=in}
B 5 -152.5 577.5 -147.5 582.5 {name=D13 dir=in}
B 5 -152.5 617.5 -147.5 622.5 {name=D14 dir=in}
B 5 147.5 -282.5 152.5 -277.5 {name=Q0 dir=out}
B 5 147.5 -242.5 152.5 -237.5 {name=Q1 dir=out}
B 5 147.5 -202.5 152.5 -197.5 {name=Q2 dir=out}
B 5 147.5 -162.5 152.5 -157.5 {name=Q3 dir=out}
B 5 147.5 -122.5 152.5 -117.5 {name=Q4 dir=out}
B 5 147.5 -82.5 152.5 -77.5 {name=Q5 dir=out}
B 5 147.5 -42.5 152.5 -37.5 {name=Q6 dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=Q7 dir=out}
B 5 147.5 37.5 152.5 42.5 {name=Q8 dir=out}
B 5 147.5 77.5 152.5 82.5 {name=Q9 dir=out}
B 5 147.5 117.5 152.5 122.5 {name=Q10 dir=out}
B 5 147.5 157.5 152.5 162.5 {name=Q11 dir=out}
B 5 147.5 197.5 152.5 202.5 {name=Q12 dir=out}
B 5 147.5 237.5 152.5 242.5 {name=Q13 dir=out}
B 5 147.5 277.5 152.5 282.5 {name=Q14 dir=out}
B 5 -152.5 657.5 -147.5 662.5 {name=PRE_N dir=in}
B 5 -2.5 -702.5 2.5 -697.5 {name=VDD dir=inout}
B 5 -2.5 697.5 2.5 702.5 {name=VSS dir=inout}
T {WE0} -125 -666 0 0 0.2 0.2 {}
T {WE1} -125 -626 0 0 0.2 0.2 {}
T {WE2} -125 -586 0 0 0.2 0.2 {}
T {WE3} -125 -546 0 0 0.2 0.2 {}
T {WE4} -125 -506 0 0 0.2 0.2 {}
T {WE5} -125 -466 0 0 0.2 0.2 {}
T {WE6} -125 -426 0 0 0.2 0.2 {}
T {WE7} -125 -386 0 0 0.2 0.2 {}
T {WE8} -125 -346 0 0 0.2 0.2 {}
T {RE0} -125 -306 0 0 0.2 0.2 {}
T {RE1} -125 -266 0 0 0.2 0.2 {}
T {RE2} -125 -226 0 0 0.2 0.2 {}
T {RE3} -125 -186 0 0 0.2 0.2 {}
T {RE4} -125 -146 0 0 0.2 0.2 {}
T {RE5} -125 -106 0 0 0.2 0.2 {}
T {RE6} -125 -66 0 0 0.2 0.2 {}
T {RE7} -125 -26 0 0 0.2 0.2 {}
T {RE8} -125 14 0 0 0.2 0.2 {}
T {D0} -125 54 0 0 0.2 0.2 {}
T {D1} -125 94 0 0 0.2 0.2 {}
T {D2} -125 134 0 0 0.2 0.2 {}
T {D3} -125 174 0 0 0.2 0.2 {}
T {D4} -125 214 0 0 0.2 0.2 {}
T {D5} -125 254 0 0 0.2 0.2 {}
T {D6} -125 294 0 0 0.2 0.2 {}
T {D7} -125 334 0 0 0.2 0.2 {}
T {D8} -125 374 0 0 0.2 0.2 {}
T {D9} -125 414 0 0 0.2 0.2 {}
T {D10} -125 454 0 0 0.2 0.2 {}
T {D11} -125 494 0 0 0.2 0.2 {}
T {D12} -125 534 0 0 0.2 0.2 {}
T {D13} -125 574 0 0 0.2 0.2 {}
T {D14} -125 614 0 0 0.2 0.2 {}
T {Q0} 125 -286 0 1 0.2 0.2 {}
T {Q1} 125 -246 0 1 0.2 0.2 {}
T {Q2} 125 -206 0 1 0.2 0.2 {}
T {Q3} 125 -166 0 1 0.2 0.2 {}
T {Q4} 125 -126 0 1 0.2 0.2 {}
T {Q5} 125 -86 0 1 0.2 0.2 {}
T {Q6} 125 -46 0 1 0.2 0.2 {}
T {Q7} 125 -6 0 1 0.2 0.2 {}
T {Q8} 125 34 0 1 0.2 0.2 {}
T {Q9} 125 74 0 1 0.2 0.2 {}
T {Q10} 125 114 0 1 0.2 0.2 {}
T {Q11} 125 154 0 1 0.2 0.2 {}
T {Q12} 125 194 0 1 0.2 0.2 {}
T {Q13} 125 234 0 1 0.2 0.2 {}
T {Q14} 125 274 0 1 0.2 0.2 {}
T {PRE_N} -125 654 0 0 0.2 0.2 {}
T {VDD} -12 -675 0 0 0.2 0.2 {}
T {VSS} -12 662 0 0 0.2 0.2 {}
T {@symname} -60 -710 0 0 0.25 0.25 {}
T {@name} 30 -710 0 0 0.25 0.25 {}
