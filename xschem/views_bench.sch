v {xschem version=3.4.7 file_version=1.2
* written by xschem/views_bench.py from the pins of xschem/onarow_array8t_16x16.sym
}
G {}
K {}
V {}
S {}
E {}
T {Views bench of onarow_array8t_16x16. Its symbol is placed once, and every pin's net carries the name of its port,
so the instance line of the netlist must list the .subckt ports in their order.} -400 -1120 0 0 0.3 0.3 {}
C {onarow_array8t_16x16.sym} 0 0 0 0 {name=xarray}
C {devices/ipin.sym} -150 -960 0 0 {name=p1 lab=WE0}
C {devices/ipin.sym} -150 -920 0 0 {name=p2 lab=WE1}
C {devices/ipin.sym} -150 -880 0 0 {name=p3 lab=WE2}
C {devices/ipin.sym} -150 -840 0 0 {name=p4 lab=WE3}
C {devices/ipin.sym} -150 -800 0 0 {name=p5 lab=WE4}
C {devices/ipin.sym} -150 -760 0 0 {name=p6 lab=WE5}
C {devices/ipin.sym} -150 -720 0 0 {name=p7 lab=WE6}
C {devices/ipin.sym} -150 -680 0 0 {name=p8 lab=WE7}
C {devices/ipin.sym} -150 -640 0 0 {name=p9 lab=WE8}
C {devices/ipin.sym} -150 -600 0 0 {name=p10 lab=WE9}
C {devices/ipin.sym} -150 -560 0 0 {name=p11 lab=WE10}
C {devices/ipin.sym} -150 -520 0 0 {name=p12 lab=WE11}
C {devices/ipin.sym} -150 -480 0 0 {name=p13 lab=WE12}
C {devices/ipin.sym} -150 -440 0 0 {name=p14 lab=WE13}
C {devices/ipin.sym} -150 -400 0 0 {name=p15 lab=WE14}
C {devices/ipin.sym} -150 -360 0 0 {name=p16 lab=WE15}
C {devices/ipin.sym} -150 -320 0 0 {name=p17 lab=RE0}
C {devices/ipin.sym} -150 -280 0 0 {name=p18 lab=RE1}
C {devices/ipin.sym} -150 -240 0 0 {name=p19 lab=RE2}
C {devices/ipin.sym} -150 -200 0 0 {name=p20 lab=RE3}
C {devices/ipin.sym} -150 -160 0 0 {name=p21 lab=RE4}
C {devices/ipin.sym} -150 -120 0 0 {name=p22 lab=RE5}
C {devices/ipin.sym} -150 -80 0 0 {name=p23 lab=RE6}
C {devices/ipin.sym} -150 -40 0 0 {name=p24 lab=RE7}
C {devices/ipin.sym} -150 0 0 0 {name=p25 lab=RE8}
C {devices/ipin.sym} -150 40 0 0 {name=p26 lab=RE9}
C {devices/ipin.sym} -150 80 0 0 {name=p27 lab=RE10}
C {devices/ipin.sym} -150 120 0 0 {name=p28 lab=RE11}
C {devices/ipin.sym} -150 160 0 0 {name=p29 lab=RE12}
C {devices/ipin.sym} -150 200 0 0 {name=p30 lab=RE13}
C {devices/ipin.sym} -150 240 0 0 {name=p31 lab=RE14}
C {devices/ipin.sym} -150 280 0 0 {name=p32 lab=RE15}
C {devices/ipin.sym} -150 320 0 0 {name=p33 lab=D0}
C {devices/ipin.sym} -150 360 0 0 {name=p34 lab=D1}
C {devices/ipin.sym} -150 400 0 0 {name=p35 lab=D2}
C {devices/ipin.sym} -150 440 0 0 {name=p36 lab=D3}
C {devices/ipin.sym} -150 480 0 0 {name=p37 lab=D4}
C {devices/ipin.sym} -150 520 0 0 {name=p38 lab=D5}
C {devices/ipin.sym} -150 560 0 0 {name=p39 lab=D6}
C {devices/ipin.sym} -150 600 0 0 {name=p40 lab=D7}
C {devices/ipin.sym} -150 640 0 0 {name=p41 lab=D8}
C {devices/ipin.sym} -150 680 0 0 {name=p42 lab=D9}
C {devices/ipin.sym} -150 720 0 0 {name=p43 lab=D10}
C {devices/ipin.sym} -150 760 0 0 {name=p44 lab=D11}
C {devices/ipin.sym} -150 800 0 0 {name=p45 lab=D12}
C {devices/ipin.sym} -150 840 0 0 {name=p46 lab=D13}
C {devices/ipin.sym} -150 880 0 0 {name=p47 lab=D14}
C {devices/ipin.sym} -150 920 0 0 {name=p48 lab=D15}
C {devices/opin.sym} 150 -300 0 0 {name=p49 lab=Q0}
C {devices/opin.sym} 150 -260 0 0 {name=p50 lab=Q1}
C {devices/opin.sym} 150 -220 0 0 {name=p51 lab=Q2}
C {devices/opin.sym} 150 -180 0 0 {name=p52 lab=Q3}
C {devices/opin.sym} 150 -140 0 0 {name=p53 lab=Q4}
C {devices/opin.sym} 150 -100 0 0 {name=p54 lab=Q5}
C {devices/opin.sym} 150 -60 0 0 {name=p55 lab=Q6}
C {devices/opin.sym} 150 -20 0 0 {name=p56 lab=Q7}
C {devices/opin.sym} 150 20 0 0 {name=p57 lab=Q8}
C {devices/opin.sym} 150 60 0 0 {name=p58 lab=Q9}
C {devices/opin.sym} 150 100 0 0 {name=p59 lab=Q10}
C {devices/opin.sym} 150 140 0 0 {name=p60 lab=Q11}
C {devices/opin.sym} 150 180 0 0 {name=p61 lab=Q12}
C {devices/opin.sym} 150 220 0 0 {name=p62 lab=Q13}
C {devices/opin.sym} 150 260 0 0 {name=p63 lab=Q14}
C {devices/opin.sym} 150 300 0 0 {name=p64 lab=Q15}
C {devices/ipin.sym} -150 960 0 0 {name=p65 lab=PRE_N}
C {devices/iopin.sym} 0 -1000 0 0 {name=p66 lab=VDD}
C {devices/iopin.sym} 0 1000 0 0 {name=p67 lab=VSS}
