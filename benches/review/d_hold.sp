* D hold after WE falls, ss_n40

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/spice/onarow_bitcell8t.spice

.option gmin=1e-15
.option klu
.temp -40

* One bitcell with the real wordline and write drivers. C_WWL stands in for
* the other 15 cells of the word (30 PG gates of 0.55 fF each, the cgg of
* nfet_01v8 0.55/0.15 switched on at ss_n40) and 60 um of met1 at 0.2 fF/um.
* C_BL stands in for the other 15 cells of the column (a PG drain junction
* and overlap of 0.5 fF each) and 50 um of met2 at 0.2 fF/um.
.subckt hold_case we d vdd
xwwl we 0 0 vdd vdd wwl sky130_fd_sc_hd__buf_4
xwbl d 0 0 vdd vdd wbl sky130_fd_sc_hd__buf_4
xwblb d 0 0 vdd vdd wblb sky130_fd_sc_hd__inv_4
c_wwl wwl 0 29f
c_wbl wbl 0 18f
c_wblb wblb 0 18f
xcell wwl 0 wbl wblb vdd vdd 0 onarow_bitcell8t
.ends

vvdd vdd 0 1.2

* WE writes 0 from 0.5 ns and falls at 4.0 ns (50% at 4.025 ns)
vwe we 0 pwl(0 0 500p 0 550p 1.2 4000p 1.2 4050p 0)

* D rises from 100 ps before to 1500 ps after WE falls, in 25 ps steps
vd0 d0 0 pwl(0 0 3900p 0 3950p 1.2)
xh0 we d0 vdd hold_case
vd1 d1 0 pwl(0 0 3925p 0 3975p 1.2)
xh1 we d1 vdd hold_case
vd2 d2 0 pwl(0 0 3950p 0 4000p 1.2)
xh2 we d2 vdd hold_case
vd3 d3 0 pwl(0 0 3975p 0 4025p 1.2)
xh3 we d3 vdd hold_case
vd4 d4 0 pwl(0 0 4000p 0 4050p 1.2)
xh4 we d4 vdd hold_case
vd5 d5 0 pwl(0 0 4025p 0 4075p 1.2)
xh5 we d5 vdd hold_case
vd6 d6 0 pwl(0 0 4050p 0 4100p 1.2)
xh6 we d6 vdd hold_case
vd7 d7 0 pwl(0 0 4075p 0 4125p 1.2)
xh7 we d7 vdd hold_case
vd8 d8 0 pwl(0 0 4100p 0 4150p 1.2)
xh8 we d8 vdd hold_case
vd9 d9 0 pwl(0 0 4125p 0 4175p 1.2)
xh9 we d9 vdd hold_case
vd10 d10 0 pwl(0 0 4150p 0 4200p 1.2)
xh10 we d10 vdd hold_case
vd11 d11 0 pwl(0 0 4175p 0 4225p 1.2)
xh11 we d11 vdd hold_case
vd12 d12 0 pwl(0 0 4200p 0 4250p 1.2)
xh12 we d12 vdd hold_case
vd13 d13 0 pwl(0 0 4225p 0 4275p 1.2)
xh13 we d13 vdd hold_case
vd14 d14 0 pwl(0 0 4250p 0 4300p 1.2)
xh14 we d14 vdd hold_case
vd15 d15 0 pwl(0 0 4275p 0 4325p 1.2)
xh15 we d15 vdd hold_case
vd16 d16 0 pwl(0 0 4300p 0 4350p 1.2)
xh16 we d16 vdd hold_case
vd17 d17 0 pwl(0 0 4325p 0 4375p 1.2)
xh17 we d17 vdd hold_case
vd18 d18 0 pwl(0 0 4350p 0 4400p 1.2)
xh18 we d18 vdd hold_case
vd19 d19 0 pwl(0 0 4375p 0 4425p 1.2)
xh19 we d19 vdd hold_case
vd20 d20 0 pwl(0 0 4400p 0 4450p 1.2)
xh20 we d20 vdd hold_case
vd21 d21 0 pwl(0 0 4425p 0 4475p 1.2)
xh21 we d21 vdd hold_case
vd22 d22 0 pwl(0 0 4450p 0 4500p 1.2)
xh22 we d22 vdd hold_case
vd23 d23 0 pwl(0 0 4475p 0 4525p 1.2)
xh23 we d23 vdd hold_case
vd24 d24 0 pwl(0 0 4500p 0 4550p 1.2)
xh24 we d24 vdd hold_case
vd25 d25 0 pwl(0 0 4525p 0 4575p 1.2)
xh25 we d25 vdd hold_case
vd26 d26 0 pwl(0 0 4550p 0 4600p 1.2)
xh26 we d26 vdd hold_case
vd27 d27 0 pwl(0 0 4575p 0 4625p 1.2)
xh27 we d27 vdd hold_case
vd28 d28 0 pwl(0 0 4600p 0 4650p 1.2)
xh28 we d28 vdd hold_case
vd29 d29 0 pwl(0 0 4625p 0 4675p 1.2)
xh29 we d29 vdd hold_case
vd30 d30 0 pwl(0 0 4650p 0 4700p 1.2)
xh30 we d30 vdd hold_case
vd31 d31 0 pwl(0 0 4675p 0 4725p 1.2)
xh31 we d31 vdd hold_case
vd32 d32 0 pwl(0 0 4700p 0 4750p 1.2)
xh32 we d32 vdd hold_case
vd33 d33 0 pwl(0 0 4725p 0 4775p 1.2)
xh33 we d33 vdd hold_case
vd34 d34 0 pwl(0 0 4750p 0 4800p 1.2)
xh34 we d34 vdd hold_case
vd35 d35 0 pwl(0 0 4775p 0 4825p 1.2)
xh35 we d35 vdd hold_case
vd36 d36 0 pwl(0 0 4800p 0 4850p 1.2)
xh36 we d36 vdd hold_case
vd37 d37 0 pwl(0 0 4825p 0 4875p 1.2)
xh37 we d37 vdd hold_case
vd38 d38 0 pwl(0 0 4850p 0 4900p 1.2)
xh38 we d38 vdd hold_case
vd39 d39 0 pwl(0 0 4875p 0 4925p 1.2)
xh39 we d39 vdd hold_case
vd40 d40 0 pwl(0 0 4900p 0 4950p 1.2)
xh40 we d40 vdd hold_case
vd41 d41 0 pwl(0 0 4925p 0 4975p 1.2)
xh41 we d41 vdd hold_case
vd42 d42 0 pwl(0 0 4950p 0 5000p 1.2)
xh42 we d42 vdd hold_case
vd43 d43 0 pwl(0 0 4975p 0 5025p 1.2)
xh43 we d43 vdd hold_case
vd44 d44 0 pwl(0 0 5000p 0 5050p 1.2)
xh44 we d44 vdd hold_case
vd45 d45 0 pwl(0 0 5025p 0 5075p 1.2)
xh45 we d45 vdd hold_case
vd46 d46 0 pwl(0 0 5050p 0 5100p 1.2)
xh46 we d46 vdd hold_case
vd47 d47 0 pwl(0 0 5075p 0 5125p 1.2)
xh47 we d47 vdd hold_case
vd48 d48 0 pwl(0 0 5100p 0 5150p 1.2)
xh48 we d48 vdd hold_case
vd49 d49 0 pwl(0 0 5125p 0 5175p 1.2)
xh49 we d49 vdd hold_case
vd50 d50 0 pwl(0 0 5150p 0 5200p 1.2)
xh50 we d50 vdd hold_case
vd51 d51 0 pwl(0 0 5175p 0 5225p 1.2)
xh51 we d51 vdd hold_case
vd52 d52 0 pwl(0 0 5200p 0 5250p 1.2)
xh52 we d52 vdd hold_case
vd53 d53 0 pwl(0 0 5225p 0 5275p 1.2)
xh53 we d53 vdd hold_case
vd54 d54 0 pwl(0 0 5250p 0 5300p 1.2)
xh54 we d54 vdd hold_case
vd55 d55 0 pwl(0 0 5275p 0 5325p 1.2)
xh55 we d55 vdd hold_case
vd56 d56 0 pwl(0 0 5300p 0 5350p 1.2)
xh56 we d56 vdd hold_case
vd57 d57 0 pwl(0 0 5325p 0 5375p 1.2)
xh57 we d57 vdd hold_case
vd58 d58 0 pwl(0 0 5350p 0 5400p 1.2)
xh58 we d58 vdd hold_case
vd59 d59 0 pwl(0 0 5375p 0 5425p 1.2)
xh59 we d59 vdd hold_case
vd60 d60 0 pwl(0 0 5400p 0 5450p 1.2)
xh60 we d60 vdd hold_case
vd61 d61 0 pwl(0 0 5425p 0 5475p 1.2)
xh61 we d61 vdd hold_case
vd62 d62 0 pwl(0 0 5450p 0 5500p 1.2)
xh62 we d62 vdd hold_case
vd63 d63 0 pwl(0 0 5475p 0 5525p 1.2)
xh63 we d63 vdd hold_case
vd64 d64 0 pwl(0 0 5500p 0 5550p 1.2)
xh64 we d64 vdd hold_case

* every cell starts at 1, so the write of 0 is a real flip
.ic v(xh0.xcell.s)=1.2 v(xh0.xcell.sb)=0
.ic v(xh1.xcell.s)=1.2 v(xh1.xcell.sb)=0
.ic v(xh2.xcell.s)=1.2 v(xh2.xcell.sb)=0
.ic v(xh3.xcell.s)=1.2 v(xh3.xcell.sb)=0
.ic v(xh4.xcell.s)=1.2 v(xh4.xcell.sb)=0
.ic v(xh5.xcell.s)=1.2 v(xh5.xcell.sb)=0
.ic v(xh6.xcell.s)=1.2 v(xh6.xcell.sb)=0
.ic v(xh7.xcell.s)=1.2 v(xh7.xcell.sb)=0
.ic v(xh8.xcell.s)=1.2 v(xh8.xcell.sb)=0
.ic v(xh9.xcell.s)=1.2 v(xh9.xcell.sb)=0
.ic v(xh10.xcell.s)=1.2 v(xh10.xcell.sb)=0
.ic v(xh11.xcell.s)=1.2 v(xh11.xcell.sb)=0
.ic v(xh12.xcell.s)=1.2 v(xh12.xcell.sb)=0
.ic v(xh13.xcell.s)=1.2 v(xh13.xcell.sb)=0
.ic v(xh14.xcell.s)=1.2 v(xh14.xcell.sb)=0
.ic v(xh15.xcell.s)=1.2 v(xh15.xcell.sb)=0
.ic v(xh16.xcell.s)=1.2 v(xh16.xcell.sb)=0
.ic v(xh17.xcell.s)=1.2 v(xh17.xcell.sb)=0
.ic v(xh18.xcell.s)=1.2 v(xh18.xcell.sb)=0
.ic v(xh19.xcell.s)=1.2 v(xh19.xcell.sb)=0
.ic v(xh20.xcell.s)=1.2 v(xh20.xcell.sb)=0
.ic v(xh21.xcell.s)=1.2 v(xh21.xcell.sb)=0
.ic v(xh22.xcell.s)=1.2 v(xh22.xcell.sb)=0
.ic v(xh23.xcell.s)=1.2 v(xh23.xcell.sb)=0
.ic v(xh24.xcell.s)=1.2 v(xh24.xcell.sb)=0
.ic v(xh25.xcell.s)=1.2 v(xh25.xcell.sb)=0
.ic v(xh26.xcell.s)=1.2 v(xh26.xcell.sb)=0
.ic v(xh27.xcell.s)=1.2 v(xh27.xcell.sb)=0
.ic v(xh28.xcell.s)=1.2 v(xh28.xcell.sb)=0
.ic v(xh29.xcell.s)=1.2 v(xh29.xcell.sb)=0
.ic v(xh30.xcell.s)=1.2 v(xh30.xcell.sb)=0
.ic v(xh31.xcell.s)=1.2 v(xh31.xcell.sb)=0
.ic v(xh32.xcell.s)=1.2 v(xh32.xcell.sb)=0
.ic v(xh33.xcell.s)=1.2 v(xh33.xcell.sb)=0
.ic v(xh34.xcell.s)=1.2 v(xh34.xcell.sb)=0
.ic v(xh35.xcell.s)=1.2 v(xh35.xcell.sb)=0
.ic v(xh36.xcell.s)=1.2 v(xh36.xcell.sb)=0
.ic v(xh37.xcell.s)=1.2 v(xh37.xcell.sb)=0
.ic v(xh38.xcell.s)=1.2 v(xh38.xcell.sb)=0
.ic v(xh39.xcell.s)=1.2 v(xh39.xcell.sb)=0
.ic v(xh40.xcell.s)=1.2 v(xh40.xcell.sb)=0
.ic v(xh41.xcell.s)=1.2 v(xh41.xcell.sb)=0
.ic v(xh42.xcell.s)=1.2 v(xh42.xcell.sb)=0
.ic v(xh43.xcell.s)=1.2 v(xh43.xcell.sb)=0
.ic v(xh44.xcell.s)=1.2 v(xh44.xcell.sb)=0
.ic v(xh45.xcell.s)=1.2 v(xh45.xcell.sb)=0
.ic v(xh46.xcell.s)=1.2 v(xh46.xcell.sb)=0
.ic v(xh47.xcell.s)=1.2 v(xh47.xcell.sb)=0
.ic v(xh48.xcell.s)=1.2 v(xh48.xcell.sb)=0
.ic v(xh49.xcell.s)=1.2 v(xh49.xcell.sb)=0
.ic v(xh50.xcell.s)=1.2 v(xh50.xcell.sb)=0
.ic v(xh51.xcell.s)=1.2 v(xh51.xcell.sb)=0
.ic v(xh52.xcell.s)=1.2 v(xh52.xcell.sb)=0
.ic v(xh53.xcell.s)=1.2 v(xh53.xcell.sb)=0
.ic v(xh54.xcell.s)=1.2 v(xh54.xcell.sb)=0
.ic v(xh55.xcell.s)=1.2 v(xh55.xcell.sb)=0
.ic v(xh56.xcell.s)=1.2 v(xh56.xcell.sb)=0
.ic v(xh57.xcell.s)=1.2 v(xh57.xcell.sb)=0
.ic v(xh58.xcell.s)=1.2 v(xh58.xcell.sb)=0
.ic v(xh59.xcell.s)=1.2 v(xh59.xcell.sb)=0
.ic v(xh60.xcell.s)=1.2 v(xh60.xcell.sb)=0
.ic v(xh61.xcell.s)=1.2 v(xh61.xcell.sb)=0
.ic v(xh62.xcell.s)=1.2 v(xh62.xcell.sb)=0
.ic v(xh63.xcell.s)=1.2 v(xh63.xcell.sb)=0
.ic v(xh64.xcell.s)=1.2 v(xh64.xcell.sb)=0

.control
set num_threads=1
save v(we) v(d4) v(xh4.wwl) v(xh4.wblb)
save v(xh0.xcell.s) v(xh1.xcell.s) v(xh2.xcell.s) v(xh3.xcell.s) v(xh4.xcell.s) v(xh5.xcell.s) v(xh6.xcell.s) v(xh7.xcell.s) v(xh8.xcell.s) v(xh9.xcell.s) v(xh10.xcell.s) v(xh11.xcell.s) v(xh12.xcell.s) v(xh13.xcell.s) v(xh14.xcell.s) v(xh15.xcell.s) v(xh16.xcell.s) v(xh17.xcell.s) v(xh18.xcell.s) v(xh19.xcell.s) v(xh20.xcell.s) v(xh21.xcell.s) v(xh22.xcell.s) v(xh23.xcell.s) v(xh24.xcell.s) v(xh25.xcell.s) v(xh26.xcell.s) v(xh27.xcell.s) v(xh28.xcell.s) v(xh29.xcell.s) v(xh30.xcell.s) v(xh31.xcell.s) v(xh32.xcell.s) v(xh33.xcell.s) v(xh34.xcell.s) v(xh35.xcell.s) v(xh36.xcell.s) v(xh37.xcell.s) v(xh38.xcell.s) v(xh39.xcell.s) v(xh40.xcell.s) v(xh41.xcell.s) v(xh42.xcell.s) v(xh43.xcell.s) v(xh44.xcell.s) v(xh45.xcell.s) v(xh46.xcell.s) v(xh47.xcell.s) v(xh48.xcell.s) v(xh49.xcell.s) v(xh50.xcell.s) v(xh51.xcell.s) v(xh52.xcell.s) v(xh53.xcell.s) v(xh54.xcell.s) v(xh55.xcell.s) v(xh56.xcell.s) v(xh57.xcell.s) v(xh58.xcell.s) v(xh59.xcell.s) v(xh60.xcell.s) v(xh61.xcell.s) v(xh62.xcell.s) v(xh63.xcell.s) v(xh64.xcell.s)
tran 5p 7.5n

* check that the 0 was written before WE falls
let ok = 0
meas tran s_written_0 find v(xh0.xcell.s) at=3.85n
meas tran s_end_0 find v(xh0.xcell.s) at=7.5n
let ok = ok + (s_written_0 lt 0.12)
meas tran s_written_1 find v(xh1.xcell.s) at=3.85n
meas tran s_end_1 find v(xh1.xcell.s) at=7.5n
let ok = ok + (s_written_1 lt 0.12)
meas tran s_written_2 find v(xh2.xcell.s) at=3.85n
meas tran s_end_2 find v(xh2.xcell.s) at=7.5n
let ok = ok + (s_written_2 lt 0.12)
meas tran s_written_3 find v(xh3.xcell.s) at=3.85n
meas tran s_end_3 find v(xh3.xcell.s) at=7.5n
let ok = ok + (s_written_3 lt 0.12)
meas tran s_written_4 find v(xh4.xcell.s) at=3.85n
meas tran s_end_4 find v(xh4.xcell.s) at=7.5n
let ok = ok + (s_written_4 lt 0.12)
meas tran s_written_5 find v(xh5.xcell.s) at=3.85n
meas tran s_end_5 find v(xh5.xcell.s) at=7.5n
let ok = ok + (s_written_5 lt 0.12)
meas tran s_written_6 find v(xh6.xcell.s) at=3.85n
meas tran s_end_6 find v(xh6.xcell.s) at=7.5n
let ok = ok + (s_written_6 lt 0.12)
meas tran s_written_7 find v(xh7.xcell.s) at=3.85n
meas tran s_end_7 find v(xh7.xcell.s) at=7.5n
let ok = ok + (s_written_7 lt 0.12)
meas tran s_written_8 find v(xh8.xcell.s) at=3.85n
meas tran s_end_8 find v(xh8.xcell.s) at=7.5n
let ok = ok + (s_written_8 lt 0.12)
meas tran s_written_9 find v(xh9.xcell.s) at=3.85n
meas tran s_end_9 find v(xh9.xcell.s) at=7.5n
let ok = ok + (s_written_9 lt 0.12)
meas tran s_written_10 find v(xh10.xcell.s) at=3.85n
meas tran s_end_10 find v(xh10.xcell.s) at=7.5n
let ok = ok + (s_written_10 lt 0.12)
meas tran s_written_11 find v(xh11.xcell.s) at=3.85n
meas tran s_end_11 find v(xh11.xcell.s) at=7.5n
let ok = ok + (s_written_11 lt 0.12)
meas tran s_written_12 find v(xh12.xcell.s) at=3.85n
meas tran s_end_12 find v(xh12.xcell.s) at=7.5n
let ok = ok + (s_written_12 lt 0.12)
meas tran s_written_13 find v(xh13.xcell.s) at=3.85n
meas tran s_end_13 find v(xh13.xcell.s) at=7.5n
let ok = ok + (s_written_13 lt 0.12)
meas tran s_written_14 find v(xh14.xcell.s) at=3.85n
meas tran s_end_14 find v(xh14.xcell.s) at=7.5n
let ok = ok + (s_written_14 lt 0.12)
meas tran s_written_15 find v(xh15.xcell.s) at=3.85n
meas tran s_end_15 find v(xh15.xcell.s) at=7.5n
let ok = ok + (s_written_15 lt 0.12)
meas tran s_written_16 find v(xh16.xcell.s) at=3.85n
meas tran s_end_16 find v(xh16.xcell.s) at=7.5n
let ok = ok + (s_written_16 lt 0.12)
meas tran s_written_17 find v(xh17.xcell.s) at=3.85n
meas tran s_end_17 find v(xh17.xcell.s) at=7.5n
let ok = ok + (s_written_17 lt 0.12)
meas tran s_written_18 find v(xh18.xcell.s) at=3.85n
meas tran s_end_18 find v(xh18.xcell.s) at=7.5n
let ok = ok + (s_written_18 lt 0.12)
meas tran s_written_19 find v(xh19.xcell.s) at=3.85n
meas tran s_end_19 find v(xh19.xcell.s) at=7.5n
let ok = ok + (s_written_19 lt 0.12)
meas tran s_written_20 find v(xh20.xcell.s) at=3.85n
meas tran s_end_20 find v(xh20.xcell.s) at=7.5n
let ok = ok + (s_written_20 lt 0.12)
meas tran s_written_21 find v(xh21.xcell.s) at=3.85n
meas tran s_end_21 find v(xh21.xcell.s) at=7.5n
let ok = ok + (s_written_21 lt 0.12)
meas tran s_written_22 find v(xh22.xcell.s) at=3.85n
meas tran s_end_22 find v(xh22.xcell.s) at=7.5n
let ok = ok + (s_written_22 lt 0.12)
meas tran s_written_23 find v(xh23.xcell.s) at=3.85n
meas tran s_end_23 find v(xh23.xcell.s) at=7.5n
let ok = ok + (s_written_23 lt 0.12)
meas tran s_written_24 find v(xh24.xcell.s) at=3.85n
meas tran s_end_24 find v(xh24.xcell.s) at=7.5n
let ok = ok + (s_written_24 lt 0.12)
meas tran s_written_25 find v(xh25.xcell.s) at=3.85n
meas tran s_end_25 find v(xh25.xcell.s) at=7.5n
let ok = ok + (s_written_25 lt 0.12)
meas tran s_written_26 find v(xh26.xcell.s) at=3.85n
meas tran s_end_26 find v(xh26.xcell.s) at=7.5n
let ok = ok + (s_written_26 lt 0.12)
meas tran s_written_27 find v(xh27.xcell.s) at=3.85n
meas tran s_end_27 find v(xh27.xcell.s) at=7.5n
let ok = ok + (s_written_27 lt 0.12)
meas tran s_written_28 find v(xh28.xcell.s) at=3.85n
meas tran s_end_28 find v(xh28.xcell.s) at=7.5n
let ok = ok + (s_written_28 lt 0.12)
meas tran s_written_29 find v(xh29.xcell.s) at=3.85n
meas tran s_end_29 find v(xh29.xcell.s) at=7.5n
let ok = ok + (s_written_29 lt 0.12)
meas tran s_written_30 find v(xh30.xcell.s) at=3.85n
meas tran s_end_30 find v(xh30.xcell.s) at=7.5n
let ok = ok + (s_written_30 lt 0.12)
meas tran s_written_31 find v(xh31.xcell.s) at=3.85n
meas tran s_end_31 find v(xh31.xcell.s) at=7.5n
let ok = ok + (s_written_31 lt 0.12)
meas tran s_written_32 find v(xh32.xcell.s) at=3.85n
meas tran s_end_32 find v(xh32.xcell.s) at=7.5n
let ok = ok + (s_written_32 lt 0.12)
meas tran s_written_33 find v(xh33.xcell.s) at=3.85n
meas tran s_end_33 find v(xh33.xcell.s) at=7.5n
let ok = ok + (s_written_33 lt 0.12)
meas tran s_written_34 find v(xh34.xcell.s) at=3.85n
meas tran s_end_34 find v(xh34.xcell.s) at=7.5n
let ok = ok + (s_written_34 lt 0.12)
meas tran s_written_35 find v(xh35.xcell.s) at=3.85n
meas tran s_end_35 find v(xh35.xcell.s) at=7.5n
let ok = ok + (s_written_35 lt 0.12)
meas tran s_written_36 find v(xh36.xcell.s) at=3.85n
meas tran s_end_36 find v(xh36.xcell.s) at=7.5n
let ok = ok + (s_written_36 lt 0.12)
meas tran s_written_37 find v(xh37.xcell.s) at=3.85n
meas tran s_end_37 find v(xh37.xcell.s) at=7.5n
let ok = ok + (s_written_37 lt 0.12)
meas tran s_written_38 find v(xh38.xcell.s) at=3.85n
meas tran s_end_38 find v(xh38.xcell.s) at=7.5n
let ok = ok + (s_written_38 lt 0.12)
meas tran s_written_39 find v(xh39.xcell.s) at=3.85n
meas tran s_end_39 find v(xh39.xcell.s) at=7.5n
let ok = ok + (s_written_39 lt 0.12)
meas tran s_written_40 find v(xh40.xcell.s) at=3.85n
meas tran s_end_40 find v(xh40.xcell.s) at=7.5n
let ok = ok + (s_written_40 lt 0.12)
meas tran s_written_41 find v(xh41.xcell.s) at=3.85n
meas tran s_end_41 find v(xh41.xcell.s) at=7.5n
let ok = ok + (s_written_41 lt 0.12)
meas tran s_written_42 find v(xh42.xcell.s) at=3.85n
meas tran s_end_42 find v(xh42.xcell.s) at=7.5n
let ok = ok + (s_written_42 lt 0.12)
meas tran s_written_43 find v(xh43.xcell.s) at=3.85n
meas tran s_end_43 find v(xh43.xcell.s) at=7.5n
let ok = ok + (s_written_43 lt 0.12)
meas tran s_written_44 find v(xh44.xcell.s) at=3.85n
meas tran s_end_44 find v(xh44.xcell.s) at=7.5n
let ok = ok + (s_written_44 lt 0.12)
meas tran s_written_45 find v(xh45.xcell.s) at=3.85n
meas tran s_end_45 find v(xh45.xcell.s) at=7.5n
let ok = ok + (s_written_45 lt 0.12)
meas tran s_written_46 find v(xh46.xcell.s) at=3.85n
meas tran s_end_46 find v(xh46.xcell.s) at=7.5n
let ok = ok + (s_written_46 lt 0.12)
meas tran s_written_47 find v(xh47.xcell.s) at=3.85n
meas tran s_end_47 find v(xh47.xcell.s) at=7.5n
let ok = ok + (s_written_47 lt 0.12)
meas tran s_written_48 find v(xh48.xcell.s) at=3.85n
meas tran s_end_48 find v(xh48.xcell.s) at=7.5n
let ok = ok + (s_written_48 lt 0.12)
meas tran s_written_49 find v(xh49.xcell.s) at=3.85n
meas tran s_end_49 find v(xh49.xcell.s) at=7.5n
let ok = ok + (s_written_49 lt 0.12)
meas tran s_written_50 find v(xh50.xcell.s) at=3.85n
meas tran s_end_50 find v(xh50.xcell.s) at=7.5n
let ok = ok + (s_written_50 lt 0.12)
meas tran s_written_51 find v(xh51.xcell.s) at=3.85n
meas tran s_end_51 find v(xh51.xcell.s) at=7.5n
let ok = ok + (s_written_51 lt 0.12)
meas tran s_written_52 find v(xh52.xcell.s) at=3.85n
meas tran s_end_52 find v(xh52.xcell.s) at=7.5n
let ok = ok + (s_written_52 lt 0.12)
meas tran s_written_53 find v(xh53.xcell.s) at=3.85n
meas tran s_end_53 find v(xh53.xcell.s) at=7.5n
let ok = ok + (s_written_53 lt 0.12)
meas tran s_written_54 find v(xh54.xcell.s) at=3.85n
meas tran s_end_54 find v(xh54.xcell.s) at=7.5n
let ok = ok + (s_written_54 lt 0.12)
meas tran s_written_55 find v(xh55.xcell.s) at=3.85n
meas tran s_end_55 find v(xh55.xcell.s) at=7.5n
let ok = ok + (s_written_55 lt 0.12)
meas tran s_written_56 find v(xh56.xcell.s) at=3.85n
meas tran s_end_56 find v(xh56.xcell.s) at=7.5n
let ok = ok + (s_written_56 lt 0.12)
meas tran s_written_57 find v(xh57.xcell.s) at=3.85n
meas tran s_end_57 find v(xh57.xcell.s) at=7.5n
let ok = ok + (s_written_57 lt 0.12)
meas tran s_written_58 find v(xh58.xcell.s) at=3.85n
meas tran s_end_58 find v(xh58.xcell.s) at=7.5n
let ok = ok + (s_written_58 lt 0.12)
meas tran s_written_59 find v(xh59.xcell.s) at=3.85n
meas tran s_end_59 find v(xh59.xcell.s) at=7.5n
let ok = ok + (s_written_59 lt 0.12)
meas tran s_written_60 find v(xh60.xcell.s) at=3.85n
meas tran s_end_60 find v(xh60.xcell.s) at=7.5n
let ok = ok + (s_written_60 lt 0.12)
meas tran s_written_61 find v(xh61.xcell.s) at=3.85n
meas tran s_end_61 find v(xh61.xcell.s) at=7.5n
let ok = ok + (s_written_61 lt 0.12)
meas tran s_written_62 find v(xh62.xcell.s) at=3.85n
meas tran s_end_62 find v(xh62.xcell.s) at=7.5n
let ok = ok + (s_written_62 lt 0.12)
meas tran s_written_63 find v(xh63.xcell.s) at=3.85n
meas tran s_end_63 find v(xh63.xcell.s) at=7.5n
let ok = ok + (s_written_63 lt 0.12)
meas tran s_written_64 find v(xh64.xcell.s) at=3.85n
meas tran s_end_64 find v(xh64.xcell.s) at=7.5n
let ok = ok + (s_written_64 lt 0.12)
if ok ne 65
  echo "write check passed in $&ok of 65 cases"
  quit 1
end
echo "state_ok = 1"

* find the earliest D edge from which every later edge keeps the 0
* A cell still between 0.12 V and 1.08 V at the end counts as lost.
let streak = 1
let t_hold = 10000
let streak = streak * (s_end_64 lt 0.12)
let t_hold = streak * (1500) + (1 - streak) * t_hold
let streak = streak * (s_end_63 lt 0.12)
let t_hold = streak * (1475) + (1 - streak) * t_hold
let streak = streak * (s_end_62 lt 0.12)
let t_hold = streak * (1450) + (1 - streak) * t_hold
let streak = streak * (s_end_61 lt 0.12)
let t_hold = streak * (1425) + (1 - streak) * t_hold
let streak = streak * (s_end_60 lt 0.12)
let t_hold = streak * (1400) + (1 - streak) * t_hold
let streak = streak * (s_end_59 lt 0.12)
let t_hold = streak * (1375) + (1 - streak) * t_hold
let streak = streak * (s_end_58 lt 0.12)
let t_hold = streak * (1350) + (1 - streak) * t_hold
let streak = streak * (s_end_57 lt 0.12)
let t_hold = streak * (1325) + (1 - streak) * t_hold
let streak = streak * (s_end_56 lt 0.12)
let t_hold = streak * (1300) + (1 - streak) * t_hold
let streak = streak * (s_end_55 lt 0.12)
let t_hold = streak * (1275) + (1 - streak) * t_hold
let streak = streak * (s_end_54 lt 0.12)
let t_hold = streak * (1250) + (1 - streak) * t_hold
let streak = streak * (s_end_53 lt 0.12)
let t_hold = streak * (1225) + (1 - streak) * t_hold
let streak = streak * (s_end_52 lt 0.12)
let t_hold = streak * (1200) + (1 - streak) * t_hold
let streak = streak * (s_end_51 lt 0.12)
let t_hold = streak * (1175) + (1 - streak) * t_hold
let streak = streak * (s_end_50 lt 0.12)
let t_hold = streak * (1150) + (1 - streak) * t_hold
let streak = streak * (s_end_49 lt 0.12)
let t_hold = streak * (1125) + (1 - streak) * t_hold
let streak = streak * (s_end_48 lt 0.12)
let t_hold = streak * (1100) + (1 - streak) * t_hold
let streak = streak * (s_end_47 lt 0.12)
let t_hold = streak * (1075) + (1 - streak) * t_hold
let streak = streak * (s_end_46 lt 0.12)
let t_hold = streak * (1050) + (1 - streak) * t_hold
let streak = streak * (s_end_45 lt 0.12)
let t_hold = streak * (1025) + (1 - streak) * t_hold
let streak = streak * (s_end_44 lt 0.12)
let t_hold = streak * (1000) + (1 - streak) * t_hold
let streak = streak * (s_end_43 lt 0.12)
let t_hold = streak * (975) + (1 - streak) * t_hold
let streak = streak * (s_end_42 lt 0.12)
let t_hold = streak * (950) + (1 - streak) * t_hold
let streak = streak * (s_end_41 lt 0.12)
let t_hold = streak * (925) + (1 - streak) * t_hold
let streak = streak * (s_end_40 lt 0.12)
let t_hold = streak * (900) + (1 - streak) * t_hold
let streak = streak * (s_end_39 lt 0.12)
let t_hold = streak * (875) + (1 - streak) * t_hold
let streak = streak * (s_end_38 lt 0.12)
let t_hold = streak * (850) + (1 - streak) * t_hold
let streak = streak * (s_end_37 lt 0.12)
let t_hold = streak * (825) + (1 - streak) * t_hold
let streak = streak * (s_end_36 lt 0.12)
let t_hold = streak * (800) + (1 - streak) * t_hold
let streak = streak * (s_end_35 lt 0.12)
let t_hold = streak * (775) + (1 - streak) * t_hold
let streak = streak * (s_end_34 lt 0.12)
let t_hold = streak * (750) + (1 - streak) * t_hold
let streak = streak * (s_end_33 lt 0.12)
let t_hold = streak * (725) + (1 - streak) * t_hold
let streak = streak * (s_end_32 lt 0.12)
let t_hold = streak * (700) + (1 - streak) * t_hold
let streak = streak * (s_end_31 lt 0.12)
let t_hold = streak * (675) + (1 - streak) * t_hold
let streak = streak * (s_end_30 lt 0.12)
let t_hold = streak * (650) + (1 - streak) * t_hold
let streak = streak * (s_end_29 lt 0.12)
let t_hold = streak * (625) + (1 - streak) * t_hold
let streak = streak * (s_end_28 lt 0.12)
let t_hold = streak * (600) + (1 - streak) * t_hold
let streak = streak * (s_end_27 lt 0.12)
let t_hold = streak * (575) + (1 - streak) * t_hold
let streak = streak * (s_end_26 lt 0.12)
let t_hold = streak * (550) + (1 - streak) * t_hold
let streak = streak * (s_end_25 lt 0.12)
let t_hold = streak * (525) + (1 - streak) * t_hold
let streak = streak * (s_end_24 lt 0.12)
let t_hold = streak * (500) + (1 - streak) * t_hold
let streak = streak * (s_end_23 lt 0.12)
let t_hold = streak * (475) + (1 - streak) * t_hold
let streak = streak * (s_end_22 lt 0.12)
let t_hold = streak * (450) + (1 - streak) * t_hold
let streak = streak * (s_end_21 lt 0.12)
let t_hold = streak * (425) + (1 - streak) * t_hold
let streak = streak * (s_end_20 lt 0.12)
let t_hold = streak * (400) + (1 - streak) * t_hold
let streak = streak * (s_end_19 lt 0.12)
let t_hold = streak * (375) + (1 - streak) * t_hold
let streak = streak * (s_end_18 lt 0.12)
let t_hold = streak * (350) + (1 - streak) * t_hold
let streak = streak * (s_end_17 lt 0.12)
let t_hold = streak * (325) + (1 - streak) * t_hold
let streak = streak * (s_end_16 lt 0.12)
let t_hold = streak * (300) + (1 - streak) * t_hold
let streak = streak * (s_end_15 lt 0.12)
let t_hold = streak * (275) + (1 - streak) * t_hold
let streak = streak * (s_end_14 lt 0.12)
let t_hold = streak * (250) + (1 - streak) * t_hold
let streak = streak * (s_end_13 lt 0.12)
let t_hold = streak * (225) + (1 - streak) * t_hold
let streak = streak * (s_end_12 lt 0.12)
let t_hold = streak * (200) + (1 - streak) * t_hold
let streak = streak * (s_end_11 lt 0.12)
let t_hold = streak * (175) + (1 - streak) * t_hold
let streak = streak * (s_end_10 lt 0.12)
let t_hold = streak * (150) + (1 - streak) * t_hold
let streak = streak * (s_end_9 lt 0.12)
let t_hold = streak * (125) + (1 - streak) * t_hold
let streak = streak * (s_end_8 lt 0.12)
let t_hold = streak * (100) + (1 - streak) * t_hold
let streak = streak * (s_end_7 lt 0.12)
let t_hold = streak * (75) + (1 - streak) * t_hold
let streak = streak * (s_end_6 lt 0.12)
let t_hold = streak * (50) + (1 - streak) * t_hold
let streak = streak * (s_end_5 lt 0.12)
let t_hold = streak * (25) + (1 - streak) * t_hold
let streak = streak * (s_end_4 lt 0.12)
let t_hold = streak * (0) + (1 - streak) * t_hold
let streak = streak * (s_end_3 lt 0.12)
let t_hold = streak * (-25) + (1 - streak) * t_hold
let streak = streak * (s_end_2 lt 0.12)
let t_hold = streak * (-50) + (1 - streak) * t_hold
let streak = streak * (s_end_1 lt 0.12)
let t_hold = streak * (-75) + (1 - streak) * t_hold
let streak = streak * (s_end_0 lt 0.12)
let t_hold = streak * (-100) + (1 - streak) * t_hold
if s_end_64 ge 0.12
  echo "the cell flips even with D 1500 ps after WE, so the sweep is too short"
  quit 1
end
if streak eq 1
  echo "the cell keeps 0 across the whole sweep, so t_hold is below -100 ps"
  quit 1
end

* driver delays with D and WE switching together
meas tran t_we when v(we)=0.6 fall=1
meas tran t_wwl when v(xh4.wwl)=0.6 fall=1
meas tran t_d when v(d4)=0.6 rise=1
meas tran t_wblb when v(xh4.wblb)=0.6 fall=1
let wwl_fall_ps = (t_wwl - t_we) / 1p
let wblb_fall_ps = (t_wblb - t_d) / 1p
let flipped = s_end_4 gt 0.6

echo "flipped = $&flipped"
echo "s_final = $&s_end_4"
echo "t_hold_ps = $&t_hold"
echo "wwl_fall_ps = $&wwl_fall_ps"
echo "wblb_fall_ps = $&wblb_fall_ps"
.endc

.end
