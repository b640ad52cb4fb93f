v {xschem version=3.4.7 file_version=1.2
* written by onarow/views/symbol.py from the .subckt ports of onarow_column8t_16
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -660 130 -660 {}
L 4 130 -660 130 660 {}
L 4 130 660 -130 660 {}
L 4 -130 660 -130 -660 {}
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
L 4 130 -60 150 -60 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
L 4 -150 640 -130 640 {}
L 4 130 60 150 60 {}
L 4 0 -680 0 -660 {}
L 4 0 660 0 680 {}
B 5 -152.5 -642.5 -147.5 -637.5 {name=WWL0 dir=in}
B 5 -152.5 -602.5 -147.5 -597.5 {name=RWL0 dir=in}
B 5 -152.5 -562.5 -147.5 -557.5 {name=WWL1 dir=in}
B 5 -152.5 -522.5 -147.5 -517.5 {name=RWL1 dir=in}
B 5 -152.5 -482.5 -147.5 -477.5 {name=WWL2 dir=in}
B 5 -152.5 -442.5 -147.5 -437.5 {name=RWL2 dir=in}
B 5 -152.5 -402.5 -147.5 -397.5 {name=WWL3 dir=in}
B 5 -152.5 -362.5 -147.5 -357.5 {name=RWL3 dir=in}
B 5 -152.5 -322.5 -147.5 -317.5 {name=WWL4 dir=in}
B 5 -152.5 -282.5 -147.5 -277.5 {name=RWL4 dir=in}
B 5 -152.5 -242.5 -147.5 -237.5 {name=WWL5 dir=in}
B 5 -152.5 -202.5 -147.5 -197.5 {name=RWL5 dir=in}
B 5 -152.5 -162.5 -147.5 -157.5 {name=WWL6 dir=in}
B 5 -152.5 -122.5 -147.5 -117.5 {name=RWL6 dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=WWL7 dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=RWL7 dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=WWL8 dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=RWL8 dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=WWL9 dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=RWL9 dir=in}
B 5 -152.5 157.5 -147.5 162.5 {name=WWL10 dir=in}
B 5 -152.5 197.5 -147.5 202.5 {name=RWL10 dir=in}
B 5 -152.5 237.5 -147.5 242.5 {name=WWL11 dir=in}
B 5 -152.5 277.5 -147.5 282.5 {name=RWL11 dir=in}
B 5 -152.5 317.5 -147.5 322.5 {name=WWL12 dir=in}
B 5 -152.5 357.5 -147.5 362.5 {name=RWL12 dir=in}
B 5 -152.5 397.5 -147.5 402.5 {name=WWL13 dir=in}
B 5 -152.5 437.5 -147.5 442.5 {name=RWL13 dir=in}
B 5 -152.5 477.5 -147.5 482.5 {name=WWL14 dir=in}
B 5 -152.5 517.5 -147.5 522.5 {name=RWL14 dir=in}
B 5 -152.5 557.5 -147.5 562.5 {name=WWL15 dir=in}
B 5 -152.5 597.5 -147.5 602.5 {name=RWL15 dir=in}
B 5 147.5 -62.5 152.5 -57.5 {name=WBL dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=WBLB dir=inout}
B 5 147.5 17.5 152.5 22.5 {name=RBL dir=out}
B 5 -152.5 637.5 -147.5 642.5 {name=PRE_N dir=in}
B 5 147.5 57.5 152.5 62.5 {name=Q dir=out}
B 5 -2.5 -682.5 2.5 -677.5 {name=VDD dir=inout}
B 5 -2.5 677.5 2.5 682.5 {name=VSS dir=inout}
T {WWL0} -125 -646 0 0 0.2 0.2 {}
T {RWL0} -125 -606 0 0 0.2 0.2 {}
T {WWL1} -125 -566 0 0 0.2 0.2 {}
T {RWL1} -125 -526 0 0 0.2 0.2 {}
T {WWL2} -125 -486 0 0 0.2 0.2 {}
T {RWL2} -125 -446 0 0 0.2 0.2 {}
T {WWL3} -125 -406 0 0 0.2 0.2 {}
T {RWL3} -125 -366 0 0 0.2 0.2 {}
T {WWL4} -125 -326 0 0 0.2 0.2 {}
T {RWL4} -125 -286 0 0 0.2 0.2 {}
T {WWL5} -125 -246 0 0 0.2 0.2 {}
T {RWL5} -125 -206 0 0 0.2 0.2 {}
T {WWL6} -125 -166 0 0 0.2 0.2 {}
T {RWL6} -125 -126 0 0 0.2 0.2 {}
T {WWL7} -125 -86 0 0 0.2 0.2 {}
T {RWL7} -125 -46 0 0 0.2 0.2 {}
T {WWL8} -125 -6 0 0 0.2 0.2 {}
T {RWL8} -125 34 0 0 0.2 0.2 {}
T {WWL9} -125 74 0 0 0.2 0.2 {}
T {RWL9} -125 114 0 0 0.2 0.2 {}
T {WWL10} -125 154 0 0 0.2 0.2 {}
T {RWL10} -125 194 0 0 0.2 0.2 {}
T {WWL11} -125 234 0 0 0.2 0.2 {}
T {RWL11} -125 274 0 0 0.2 0.2 {}
T {WWL12} -125 314 0 0 0.2 0.2 {}
T {RWL12} -125 354 0 0 0.2 0.2 {}
T {WWL13} -125 394 0 0 0.2 0.2 {}
T {RWL13} -125 434 0 0 0.2 0.2 {}
T {WWL14} -125 474 0 0 0.2 0.2 {}
T {RWL14} -125 514 0 0 0.2 0.2 {}
T {WWL15} -125 554 0 0 0.2 0.2 {}
T {RWL15} -125 594 0 0 0.2 0.2 {}
T {WBL} 125 -66 0 1 0.2 0.2 {}
T {WBLB} 125 -26 0 1 0.2 0.2 {}
T {RBL} 125 14 0 1 0.2 0.2 {}
T {PRE_N} -125 634 0 0 0.2 0.2 {}
T {Q} 125 54 0 1 0.2 0.2 {}
T {VDD} -12 -655 0 0 0.2 0.2 {}
T {VSS} -12 642 0 0 0.2 0.2 {}
T {@symname} -60 -690 0 0 0.25 0.25 {}
T {@name} 30 -690 0 0 0.25 0.25 {}
