v {xschem version=3.4.7 file_version=1.2
* written by onarow/views/symbol.py from the .subckt ports of onarow_array8t_16x16
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -980 130 -980 {}
L 4 130 -980 130 980 {}
L 4 130 980 -130 980 {}
L 4 -130 980 -130 -980 {}
L 4 -150 -960 -130 -960 {}
L 4 -150 -920 -130 -920 {}
L 4 -150 -880 -130 -880 {}
L 4 -150 -840 -130 -840 {}
L 4 -150 -800 -130 -800 {}
L 4 -150 -760 -130 -760 {}
L 4 -150 -720 -130 -720 {}
L 4 -150 -680 -130 -680 {}
L 4 -150 -640 -130 -640 {}
L 4 -150 -600 -130 -600 {}
L 4 -150 -560 -130 -560 {}
L 4 -150 -520 -130 -520 {}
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
L 4 -150 480 -130 480 {}
L 4 -150 520 -130 520 {}
L 4 -150 560 -130 560 {}
L 4 -150 600 -130 600 {}
L 4 -150 640 -130 640 {}
L 4 -150 680 -130 680 {}
L 4 -150 720 -130 720 {}
L 4 -150 760 -130 760 {}
L 4 -150 800 -130 800 {}
L 4 -150 840 -130 840 {}
L 4 -150 880 -130 880 {}
L 4 -150 920 -130 920 {}
L 4 130 -300 150 -300 {}
L 4 130 -260 150 -260 {}
L 4 130 -220 150 -220 {}
L 4 130 -180 150 -180 {}
L 4 130 -140 150 -140 {}
L 4 130 -100 150 -100 {}
L 4 130 -60 150 -60 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
L 4 130 60 150 60 {}
L 4 130 100 150 100 {}
L 4 130 140 150 140 {}
L 4 130 180 150 180 {}
L 4 130 220 150 220 {}
L 4 130 260 150 260 {}
L 4 130 300 150 300 {}
L 4 -150 960 -130 960 {}
L 4 0 -1000 0 -980 {}
L 4 0 980 0 1000 {}
B 5 -152.5 -962.5 -147.5 -957.5 {name=WE0 dir=in}
B 5 -152.5 -922.5 -147.5 -917.5 {name=WE1 dir=in}
B 5 -152.5 -882.5 -147.5 -877.5 {name=WE2 dir=in}
B 5 -152.5 -842.5 -147.5 -837.5 {name=WE3 dir=in}
B 5 -152.5 -802.5 -147.5 -797.5 {name=WE4 dir=in}
B 5 -152.5 -762.5 -147.5 -757.5 {name=WE5 dir=in}
B 5 -152.5 -722.5 -147.5 -717.5 {name=WE6 dir=in}
B 5 -152.5 -682.5 -147.5 -677.5 {name=WE7 dir=in}
B 5 -152.5 -642.5 -147.5 -637.5 {name=WE8 dir=in}
B 5 -152.5 -602.5 -147.5 -597.5 {name=WE9 dir=in}
B 5 -152.5 -562.5 -147.5 -557.5 {name=WE10 dir=in}
B 5 -152.5 -522.5 -147.5 -517.5 {name=WE11 dir=in}
B 5 -152.5 -482.5 -147.5 -477.5 {name=WE12 dir=in}
B 5 -152.5 -442.5 -147.5 -437.5 {name=WE13 dir=in}
B 5 -152.5 -402.5 -147.5 -397.5 {name=WE14 dir=in}
B 5 -152.5 -362.5 -147.5 -357.5 {name=WE15 dir=in}
B 5 -152.5 -322.5 -147.5 -317.5 {name=RE0 dir=in}
B 5 -152.5 -282.5 -147.5 -277.5 {name=RE1 dir=in}
B 5 -152.5 -242.5 -147.5 -237.5 {name=RE2 dir=in}
B 5 -152.5 -202.5 -147.5 -197.5 {name=RE3 dir=in}
B 5 -152.5 -162.5 -147.5 -157.5 {name=RE4 dir=in}
B 5 -152.5 -122.5 -147.5 -117.5 {name=RE5 dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=RE6 dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=RE7 dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=RE8 dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=RE9 dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=RE10 dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=RE11 dir=in}
B 5 -152.5 157.5 -147.5 162.5 {name=RE12 dir=in}
B 5 -152.5 197.5 -147.5 202.5 {name=RE13 dir=in}
B 5 -152.5 237.5 -147.5 242.5 {name=RE14 dir=in}
B 5 -152.5 277.5 -147.5 282.5 {name=RE15 dir=in}
B 5 -152.5 317.5 -147.5 322.5 {name=D0 dir=in}
B 5 -152.5 357.5 -147.5 362.5 {name=D1 dir=in}
B 5 -152.5 397.5 -147.5 402.5 {name=D2 dir=in}
B 5 -152.5 437.5 -147.5 442.5 {name=D3 dir=in}
B 5 -152.5 477.5 -147.5 482.5 {name=D4 dir=in}
B 5 -152.5 517.5 -147.5 522.5 {name=D5 dir=in}
B 5 -152.5 557.5 -147.5 562.5 {name=D6 dir=in}
B 5 -152.5 597.5 -147.5 602.5 {name=D7 dir=in}
B 5 -152.5 637.5 -147.5 642.5 {name=D8 dir=in}
B 5 -152.5 677.5 -147.5 682.5 {name=D9 dir=in}
B 5 -152.5 717.5 -147.5 722.5 {name=D10 dir=in}
B 5 -152.5 757.5 -147.5 762.5 {name=D11 dir=in}
B 5 -152.5 797.5 -147.5 802.5 {name=D12 dir=in}
B 5 -152.5 837.5 -147.5 842.5 {name=D13 dir=in}
B 5 -152.5 877.5 -147.5 882.5 {name=D14 dir=in}
B 5 -152.5 917.5 -147.5 922.5 {name=D15 dir=in}
B 5 147.5 -302.5 152.5 -297.5 {name=Q0 dir=out}
B 5 147.5 -262.5 152.5 -257.5 {name=Q1 dir=out}
B 5 147.5 -222.5 152.5 -217.5 {name=Q2 dir=out}
B 5 147.5 -182.5 152.5 -177.5 {name=Q3 dir=out}
B 5 147.5 -142.5 152.5 -137.5 {name=Q4 dir=out}
B 5 147.5 -102.5 152.5 -97.5 {name=Q5 dir=out}
B 5 147.5 -62.5 152.5 -57.5 {name=Q6 dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=Q7 dir=out}
B 5 147.5 17.5 152.5 22.5 {name=Q8 dir=out}
B 5 147.5 57.5 152.5 62.5 {name=Q9 dir=out}
B 5 147.5 97.5 152.5 102.5 {name=Q10 dir=out}
B 5 147.5 137.5 152.5 142.5 {name=Q11 dir=out}
B 5 147.5 177.5 152.5 182.5 {name=Q12 dir=out}
B 5 147.5 217.5 152.5 222.5 {name=Q13 dir=out}
B 5 147.5 257.5 152.5 262.5 {name=Q14 dir=out}
B 5 147.5 297.5 152.5 302.5 {name=Q15 dir=out}
B 5 -152.5 957.5 -147.5 962.5 {name=PRE_N dir=in}
B 5 -2.5 -1002.5 2.5 -997.5 {name=VDD dir=inout}
B 5 -2.5 997.5 2.5 1002.5 {name=VSS dir=inout}
T {WE0} -125 -966 0 0 0.2 0.2 {}
T {WE1} -125 -926 0 0 0.2 0.2 {}
T {WE2} -125 -886 0 0 0.2 0.2 {}
T {WE3} -125 -846 0 0 0.2 0.2 {}
T {WE4} -125 -806 0 0 0.2 0.2 {}
T {WE5} -125 -766 0 0 0.2 0.2 {}
T {WE6} -125 -726 0 0 0.2 0.2 {}
T {WE7} -125 -686 0 0 0.2 0.2 {}
T {WE8} -125 -646 0 0 0.2 0.2 {}
T {WE9} -125 -606 0 0 0.2 0.2 {}
T {WE10} -125 -566 0 0 0.2 0.2 {}
T {WE11} -125 -526 0 0 0.2 0.2 {}
T {WE12} -125 -486 0 0 0.2 0.2 {}
T {WE13} -125 -446 0 0 0.2 0.2 {}
T {WE14} -125 -406 0 0 0.2 0.2 {}
T {WE15} -125 -366 0 0 0.2 0.2 {}
T {RE0} -125 -326 0 0 0.2 0.2 {}
T {RE1} -125 -286 0 0 0.2 0.2 {}
T {RE2} -125 -246 0 0 0.2 0.2 {}
T {RE3} -125 -206 0 0 0.2 0.2 {}
T {RE4} -125 -166 0 0 0.2 0.2 {}
T {RE5} -125 -126 0 0 0.2 0.2 {}
T {RE6} -125 -86 0 0 0.2 0.2 {}
T {RE7} -125 -46 0 0 0.2 0.2 {}
T {RE8} -125 -6 0 0 0.2 0.2 {}
T {RE9} -125 34 0 0 0.2 0.2 {}
T {RE10} -125 74 0 0 0.2 0.2 {}
T {RE11} -125 114 0 0 0.2 0.2 {}
T {RE12} -125 154 0 0 0.2 0.2 {}
T {RE13} -125 194 0 0 0.2 0.2 {}
T {RE14} -125 234 0 0 0.2 0.2 {}
T {RE15} -125 274 0 0 0.2 0.2 {}
T {D0} -125 314 0 0 0.2 0.2 {}
T {D1} -125 354 0 0 0.2 0.2 {}
T {D2} -125 394 0 0 0.2 0.2 {}
T {D3} -125 434 0 0 0.2 0.2 {}
T {D4} -125 474 0 0 0.2 0.2 {}
T {D5} -125 514 0 0 0.2 0.2 {}
T {D6} -125 554 0 0 0.2 0.2 {}
T {D7} -125 594 0 0 0.2 0.2 {}
T {D8} -125 634 0 0 0.2 0.2 {}
T {D9} -125 674 0 0 0.2 0.2 {}
T {D10} -125 714 0 0 0.2 0.2 {}
T {D11} -125 754 0 0 0.2 0.2 {}
T {D12} -125 794 0 0 0.2 0.2 {}
T {D13} -125 834 0 0 0.2 0.2 {}
T {D14} -125 874 0 0 0.2 0.2 {}
T {D15} -125 914 0 0 0.2 0.2 {}
T {Q0} 125 -306 0 1 0.2 0.2 {}
T {Q1} 125 -266 0 1 0.2 0.2 {}
T {Q2} 125 -226 0 1 0.2 0.2 {}
T {Q3} 125 -186 0 1 0.2 0.2 {}
T {Q4} 125 -146 0 1 0.2 0.2 {}
T {Q5} 125 -106 0 1 0.2 0.2 {}
T {Q6} 125 -66 0 1 0.2 0.2 {}
T {Q7} 125 -26 0 1 0.2 0.2 {}
T {Q8} 125 14 0 1 0.2 0.2 {}
T {Q9} 125 54 0 1 0.2 0.2 {}
T {Q10} 125 94 0 1 0.2 0.2 {}
T {Q11} 125 134 0 1 0.2 0.2 {}
T {Q12} 125 174 0 1 0.2 0.2 {}
T {Q13} 125 214 0 1 0.2 0.2 {}
T {Q14} 125 254 0 1 0.2 0.2 {}
T {Q15} 125 294 0 1 0.2 0.2 {}
T {PRE_N} -125 954 0 0 0.2 0.2 {}
T {VDD} -12 -975 0 0 0.2 0.2 {}
T {VSS} -12 962 0 0 0.2 0.2 {}
T {@symname} -60 -1010 0 0 0.25 0.25 {}
T {@name} 30 -1010 0 0 0.25 0.25 {}
