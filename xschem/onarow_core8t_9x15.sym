v {xschem version=3.4.7 file_version=1.2
* written by onarow/views/symbol.py from the .subckt ports of onarow_core8t_9x15
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -900 130 -900 {}
L 4 130 -900 130 900 {}
L 4 130 900 -130 900 {}
L 4 -130 900 -130 -900 {}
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
L 4 130 -880 150 -880 {}
L 4 130 -840 150 -840 {}
L 4 130 -800 150 -800 {}
L 4 130 -760 150 -760 {}
L 4 130 -720 150 -720 {}
L 4 130 -680 150 -680 {}
L 4 130 -640 150 -640 {}
L 4 130 -600 150 -600 {}
L 4 130 -560 150 -560 {}
L 4 130 -520 150 -520 {}
L 4 130 -480 150 -480 {}
L 4 130 -440 150 -440 {}
L 4 130 -400 150 -400 {}
L 4 130 -360 150 -360 {}
L 4 130 -320 150 -320 {}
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
L 4 130 320 150 320 {}
L 4 130 360 150 360 {}
L 4 130 400 150 400 {}
L 4 130 440 150 440 {}
L 4 130 480 150 480 {}
L 4 130 520 150 520 {}
L 4 130 560 150 560 {}
L 4 130 600 150 600 {}
L 4 130 640 150 640 {}
L 4 130 680 150 680 {}
L 4 130 720 150 720 {}
L 4 130 760 150 760 {}
L 4 130 800 150 800 {}
L 4 130 840 150 840 {}
L 4 130 880 150 880 {}
L 4 0 -920 0 -900 {}
L 4 0 900 0 920 {}
B 5 -152.5 -342.5 -147.5 -337.5 {name=WWL0 dir=in}
B 5 -152.5 -302.5 -147.5 -297.5 {name=RWL0 dir=in}
B 5 -152.5 -262.5 -147.5 -257.5 {name=WWL1 dir=in}
B 5 -152.5 -222.5 -147.5 -217.5 {name=RWL1 dir=in}
B 5 -152.5 -182.5 -147.5 -177.5 {name=WWL2 dir=in}
B 5 -152.5 -142.5 -147.5 -137.5 {name=RWL2 dir=in}
B 5 -152.5 -102.5 -147.5 -97.5 {name=WWL3 dir=in}
B 5 -152.5 -62.5 -147.5 -57.5 {name=RWL3 dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=WWL4 dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=RWL4 dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=WWL5 dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=RWL5 dir=in}
B 5 -152.5 137.5 -147.5 142.5 {name=WWL6 dir=in}
B 5 -152.5 177.5 -147.5 182.5 {name=RWL6 dir=in}
B 5 -152.5 217.5 -147.5 222.5 {name=WWL7 dir=in}
B 5 -152.5 257.5 -147.5 262.5 {name=RWL7 dir=in}
B 5 -152.5 297.5 -147.5 302.5 {name=WWL8 dir=in}
B 5 -152.5 337.5 -147.5 342.5 {name=RWL8 dir=in}
B 5 147.5 -882.5 152.5 -877.5 {name=WBL0 dir=inout}
B 5 147.5 -842.5 152.5 -837.5 {name=WBLB0 dir=inout}
B 5 147.5 -802.5 152.5 -797.5 {name=RBL0 dir=out}
B 5 147.5 -762.5 152.5 -757.5 {name=WBL1 dir=inout}
B 5 147.5 -722.5 152.5 -717.5 {name=WBLB1 dir=inout}
B 5 147.5 -682.5 152.5 -677.5 {name=RBL1 dir=out}
B 5 147.5 -642.5 152.5 -637.5 {name=WBL2 dir=inout}
B 5 147.5 -602.5 152.5 -597.5 {name=WBLB2 dir=inout}
B 5 147.5 -562.5 152.5 -557.5 {name=RBL2 dir=out}
B 5 147.5 -522.5 152.5 -517.5 {name=WBL3 dir=inout}
B 5 147.5 -482.5 152.5 -477.5 {name=WBLB3 dir=inout}
B 5 147.5 -442.5 152.5 -437.5 {name=RBL3 dir=out}
B 5 147.5 -402.5 152.5 -397.5 {name=WBL4 dir=inout}
B 5 147.5 -362.5 152.5 -357.5 {name=WBLB4 dir=inout}
B 5 147.5 -322.5 152.5 -317.5 {name=RBL4 dir=out}
B 5 147.5 -282.5 152.5 -277.5 {name=WBL5 dir=inout}
B 5 147.5 -242.5 152.5 -237.5 {name=WBLB5 dir=inout}
B 5 147.5 -202.5 152.5 -197.5 {name=RBL5 dir=out}
B 5 147.5 -162.5 152.5 -157.5 {name=WBL6 dir=inout}
B 5 147.5 -122.5 152.5 -117.5 {name=WBLB6 dir=inout}
B 5 147.5 -82.5 152.5 -77.5 {name=RBL6 dir=out}
B 5 147.5 -42.5 152.5 -37.5 {name=WBL7 dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=WBLB7 dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=RBL7 dir=out}
B 5 147.5 77.5 152.5 82.5 {name=WBL8 dir=inout}
B 5 147.5 117.5 152.5 122.5 {name=WBLB8 dir=inout}
B 5 147.5 157.5 152.5 162.5 {name=RBL8 dir=out}
B 5 147.5 197.5 152.5 202.5 {name=WBL9 dir=inout}
B 5 147.5 237.5 152.5 242.5 {name=WBLB9 dir=inout}
B 5 147.5 277.5 152.5 282.5 {name=RBL9 dir=out}
B 5 147.5 317.5 152.5 322.5 {name=WBL10 dir=inout}
B 5 147.5 357.5 152.5 362.5 {name=WBLB10 dir=inout}
B 5 147.5 397.5 152.5 402.5 {name=RBL10 dir=out}
B 5 147.5 437.5 152.5 442.5 {name=WBL11 dir=inout}
B 5 147.5 477.5 152.5 482.5 {name=WBLB11 dir=inout}
B 5 147.5 517.5 152.5 522.5 {name=RBL11 dir=out}
B 5 147.5 557.5 152.5 562.5 {name=WBL12 dir=inout}
B 5 147.5 597.5 152.5 602.5 {name=WBLB12 dir=inout}
B 5 147.5 637.5 152.5 642.5 {name=RBL12 dir=out}
B 5 147.5 677.5 152.5 682.5 {name=WBL13 dir=inout}
B 5 147.5 717.5 152.5 722.5 {name=WBLB13 dir=inout}
B 5 147.5 757.5 152.5 762.5 {name=RBL13 dir=out}
B 5 147.5 797.5 152.5 802.5 {name=WBL14 dir=inout}
B 5 147.5 837.5 152.5 842.5 {name=WBLB14 dir=inout}
B 5 147.5 877.5 152.5 882.5 {name=RBL14 dir=out}
B 5 -2.5 -922.5 2.5 -917.5 {name=VDD dir=inout}
B 5 -2.5 917.5 2.5 922.5 {name=VSS dir=inout}
T {WWL0} -125 -346 0 0 0.2 0.2 {}
T {RWL0} -125 -306 0 0 0.2 0.2 {}
T {WWL1} -125 -266 0 0 0.2 0.2 {}
T {RWL1} -125 -226 0 0 0.2 0.2 {}
T {WWL2} -125 -186 0 0 0.2 0.2 {}
T {RWL2} -125 -146 0 0 0.2 0.2 {}
T {WWL3} -125 -106 0 0 0.2 0.2 {}
T {RWL3} -125 -66 0 0 0.2 0.2 {}
T {WWL4} -125 -26 0 0 0.2 0.2 {}
T {RWL4} -125 14 0 0 0.2 0.2 {}
T {WWL5} -125 54 0 0 0.2 0.2 {}
T {RWL5} -125 94 0 0 0.2 0.2 {}
T {WWL6} -125 134 0 0 0.2 0.2 {}
T {RWL6} -125 174 0 0 0.2 0.2 {}
T {WWL7} -125 214 0 0 0.2 0.2 {}
T {RWL7} -125 254 0 0 0.2 0.2 {}
T {WWL8} -125 294 0 0 0.2 0.2 {}
T {RWL8} -125 334 0 0 0.2 0.2 {}
T {WBL0} 125 -886 0 1 0.2 0.2 {}
T {WBLB0} 125 -846 0 1 0.2 0.2 {}
T {RBL0} 125 -806 0 1 0.2 0.2 {}
T {WBL1} 125 -766 0 1 0.2 0.2 {}
T {WBLB1} 125 -726 0 1 0.2 0.2 {}
T {RBL1} 125 -686 0 1 0.2 0.2 {}
T {WBL2} 125 -646 0 1 0.2 0.2 {}
T {WBLB2} 125 -606 0 1 0.2 0.2 {}
T {RBL2} 125 -566 0 1 0.2 0.2 {}
T {WBL3} 125 -526 0 1 0.2 0.2 {}
T {WBLB3} 125 -486 0 1 0.2 0.2 {}
T {RBL3} 125 -446 0 1 0.2 0.2 {}
T {WBL4} 125 -406 0 1 0.2 0.2 {}
T {WBLB4} 125 -366 0 1 0.2 0.2 {}
T {RBL4} 125 -326 0 1 0.2 0.2 {}
T {WBL5} 125 -286 0 1 0.2 0.2 {}
T {WBLB5} 125 -246 0 1 0.2 0.2 {}
T {RBL5} 125 -206 0 1 0.2 0.2 {}
T {WBL6} 125 -166 0 1 0.2 0.2 {}
T {WBLB6} 125 -126 0 1 0.2 0.2 {}
T {RBL6} 125 -86 0 1 0.2 0.2 {}
T {WBL7} 125 -46 0 1 0.2 0.2 {}
T {WBLB7} 125 -6 0 1 0.2 0.2 {}
T {RBL7} 125 34 0 1 0.2 0.2 {}
T {WBL8} 125 74 0 1 0.2 0.2 {}
T {WBLB8} 125 114 0 1 0.2 0.2 {}
T {RBL8} 125 154 0 1 0.2 0.2 {}
T {WBL9} 125 194 0 1 0.2 0.2 {}
T {WBLB9} 125 234 0 1 0.2 0.2 {}
T {RBL9} 125 274 0 1 0.2 0.2 {}
T {WBL10} 125 314 0 1 0.2 0.2 {}
T {WBLB10} 125 354 0 1 0.2 0.2 {}
T {RBL10} 125 394 0 1 0.2 0.2 {}
T {WBL11} 125 434 0 1 0.2 0.2 {}
T {WBLB11} 125 474 0 1 0.2 0.2 {}
T {RBL11} 125 514 0 1 0.2 0.2 {}
T {WBL12} 125 554 0 1 0.2 0.2 {}
T {WBLB12} 125 594 0 1 0.2 0.2 {}
T {RBL12} 125 634 0 1 0.2 0.2 {}
T {WBL13} 125 674 0 1 0.2 0.2 {}
T {WBLB13} 125 714 0 1 0.2 0.2 {}
T {RBL13} 125 754 0 1 0.2 0.2 {}
T {WBL14} 125 794 0 1 0.2 0.2 {}
T {WBLB14} 125 834 0 1 0.2 0.2 {}
T {RBL14} 125 874 0 1 0.2 0.2 {}
T {VDD} -12 -895 0 0 0.2 0.2 {}
T {VSS} -12 882 0 0 0.2 0.2 {}
T {@symname} -60 -930 0 0 0.25 0.25 {}
T {@name} 30 -930 0 0 0.25 0.25 {}
