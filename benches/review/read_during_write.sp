* Read of a word while it is written, tt_27

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/spice/onarow_bitcell8t.spice

.option gmin=1e-15
.option klu
.temp 27

* The word is written bit 1 first, and a bit is the level of its node S.
* The word 01 is bit 1 = 0 and bit 0 = 1, and 10 is the reverse.

* column with RBL precharge, load and read inverter
.subckt read_column rbl q pre vdd
.model sw_pre sw vt=0.6 vh=0.1 ron=100 roff=1e16
s_pre vdd rbl pre 0 sw_pre
* The 25 fF stands in for the RBL wire and the other cells' junctions.
c_rbl rbl 0 25f
xp q rbl vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad='1.26*0.29' as='1.26*0.29' pd='2*(1.26+0.29)' ps='2*(1.26+0.29)' nrd='0.29/1.26' nrs='0.29/1.26'
xn q rbl 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42'
c_q q 0 5f
.ends

vvdd vdd 0 1.2

* precharge until 1 ns, then RWL and WWL rise together for a 3 ns phase
vpre pre 0 pwl(0 1.2 1n 1.2 1.05n 0)
vrwl rwl 0 pwl(0 0 1n 0 1.05n 1.2)
vwwl wwl 0 pwl(0 0 1n 0 1.05n 1.2)

* write data 10 held by ideal sources
vwbl1 wbl1 0 1.2
vwblb1 wblb1 0 0
vwbl0 wbl0 0 0
vwblb0 wblb0 0 1.2

* word 01 in two cells
xbit1 wwl rwl wbl1 wblb1 rbl1 vdd 0 onarow_bitcell8t
xbit0 wwl rwl wbl0 wblb0 rbl0 vdd 0 onarow_bitcell8t
.ic v(xbit1.s)=0 v(xbit1.sb)=1.2 v(xbit0.s)=1.2 v(xbit0.sb)=0

xcol1 rbl1 q1 pre vdd read_column
xcol0 rbl0 q0 pre vdd read_column

.control
set num_threads=1
save v(rwl) v(rbl1) v(rbl0) v(q1) v(q0) v(xbit1.s) v(xbit0.s)
tran 5p 4n

* check the old word before the phase and the new word at its end
meas tran s1_old find v(xbit1.s) at=0.95n
meas tran s0_old find v(xbit0.s) at=0.95n
meas tran s1_new find v(xbit1.s) at=4n
meas tran s0_new find v(xbit0.s) at=4n
let ok = (s1_old lt 0.12) + (s0_old gt 1.08) + (s1_new gt 1.08) + (s0_new lt 0.12)
if ok ne 4
  echo "state check passed in $&ok of 4 cases"
  quit 1
end
echo "state_ok = 1"

* capture Q at the end of the phase
meas tran q1_v find v(q1) at=4n
meas tran q0_v find v(q0) at=4n
meas tran rbl1_v find v(rbl1) at=4n
meas tran rbl0_v find v(rbl0) at=4n
meas tran t_rwl when v(rwl)=0.6 rise=1
meas tran t_s0 when v(xbit0.s)=0.6 fall=1
let q1 = q1_v gt 0.6
let q0 = q0_v gt 0.6
let read_old = (q1 eq 0) * (q0 eq 1)
let read_new = (q1 eq 1) * (q0 eq 0)
let write_ps = (t_s0 - t_rwl) / 1p

echo "q1 = $&q1"
echo "q0 = $&q0"
echo "q1_v = $&q1_v"
echo "q0_v = $&q0_v"
echo "rbl0_v = $&rbl0_v"
echo "rbl1_v = $&rbl1_v"
echo "write_ps = $&write_ps"
echo "read_old = $&read_old"
echo "read_new = $&read_new"
.endc

.end
