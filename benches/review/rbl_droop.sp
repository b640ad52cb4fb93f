* RBL droop with no keeper, ff_125

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../build/spice/onarow_bitcell8t.spice

.option gmin=1e-15
.option klu
.temp 125

* supplies and held ports
vvdd vdd 0 1.2
vwwl wwl 0 0
vrwl_sel rwl_sel 0 1.2
vrwl_off rwl_off 0 0
vwbl wbl 0 0
vwblb wblb 0 1.2

* precharge until 10 ns
vpre pre 0 pwl(0 1.2 10n 1.2 10.05n 0)
.model sw_pre sw vt=0.6 vh=0.1 ron=100 roff=1e16
s_pre_a vdd rbl_a pre 0 sw_pre
s_pre_b vdd rbl_b pre 0 sw_pre

* The 25 fF stands in for the RBL wire and the read inverter's gate.
c_rbl_a rbl_a 0 25f
c_rbl_b rbl_b 0 25f

* sense the column current
vsense_a rbl_a rbl_cells_a 0
vsense_b rbl_b rbl_cells_b 0

* column a holds 0 in the selected cell and 1 in the others
* column b holds 0 in every cell
xa0 wwl rwl_sel wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa1 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa2 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa3 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa4 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa5 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa6 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa7 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa8 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa9 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa10 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa11 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa12 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa13 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa14 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t
xa15 wwl rwl_off wbl wblb rbl_cells_a vdd 0 onarow_bitcell8t

.ic v(xa0.s)=0 v(xa0.sb)=1.2
.ic v(xa1.s)=1.2 v(xa1.sb)=0
.ic v(xa2.s)=1.2 v(xa2.sb)=0
.ic v(xa3.s)=1.2 v(xa3.sb)=0
.ic v(xa4.s)=1.2 v(xa4.sb)=0
.ic v(xa5.s)=1.2 v(xa5.sb)=0
.ic v(xa6.s)=1.2 v(xa6.sb)=0
.ic v(xa7.s)=1.2 v(xa7.sb)=0
.ic v(xa8.s)=1.2 v(xa8.sb)=0
.ic v(xa9.s)=1.2 v(xa9.sb)=0
.ic v(xa10.s)=1.2 v(xa10.sb)=0
.ic v(xa11.s)=1.2 v(xa11.sb)=0
.ic v(xa12.s)=1.2 v(xa12.sb)=0
.ic v(xa13.s)=1.2 v(xa13.sb)=0
.ic v(xa14.s)=1.2 v(xa14.sb)=0
.ic v(xa15.s)=1.2 v(xa15.sb)=0

xb0 wwl rwl_sel wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb1 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb2 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb3 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb4 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb5 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb6 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb7 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb8 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb9 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb10 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb11 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb12 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb13 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb14 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t
xb15 wwl rwl_off wbl wblb rbl_cells_b vdd 0 onarow_bitcell8t

.ic v(xb0.s)=0 v(xb0.sb)=1.2
.ic v(xb1.s)=0 v(xb1.sb)=1.2
.ic v(xb2.s)=0 v(xb2.sb)=1.2
.ic v(xb3.s)=0 v(xb3.sb)=1.2
.ic v(xb4.s)=0 v(xb4.sb)=1.2
.ic v(xb5.s)=0 v(xb5.sb)=1.2
.ic v(xb6.s)=0 v(xb6.sb)=1.2
.ic v(xb7.s)=0 v(xb7.sb)=1.2
.ic v(xb8.s)=0 v(xb8.sb)=1.2
.ic v(xb9.s)=0 v(xb9.sb)=1.2
.ic v(xb10.s)=0 v(xb10.sb)=1.2
.ic v(xb11.s)=0 v(xb11.sb)=1.2
.ic v(xb12.s)=0 v(xb12.sb)=1.2
.ic v(xb13.s)=0 v(xb13.sb)=1.2
.ic v(xb14.s)=0 v(xb14.sb)=1.2
.ic v(xb15.s)=0 v(xb15.sb)=1.2

.control
set num_threads=1
save v(rbl_a) v(rbl_b) i(vsense_a) i(vsense_b)
save v(xa0.s) v(xa1.s) v(xa2.s) v(xa3.s) v(xa4.s) v(xa5.s) v(xa6.s) v(xa7.s) v(xa8.s) v(xa9.s) v(xa10.s) v(xa11.s) v(xa12.s) v(xa13.s) v(xa14.s) v(xa15.s) v(xb0.s) v(xb1.s) v(xb2.s) v(xb3.s) v(xb4.s) v(xb5.s) v(xb6.s) v(xb7.s) v(xb8.s) v(xb9.s) v(xb10.s) v(xb11.s) v(xb12.s) v(xb13.s) v(xb14.s) v(xb15.s)
tran 5n 30.01u

* check every stored node over the whole run
* A missing vector makes its line fail, so the count falls short.
let ok = 0
let ok = ok + (vecmax(v(xa0.s)) lt 0.12)
let ok = ok + (vecmin(v(xa1.s)) gt 1.08)
let ok = ok + (vecmin(v(xa2.s)) gt 1.08)
let ok = ok + (vecmin(v(xa3.s)) gt 1.08)
let ok = ok + (vecmin(v(xa4.s)) gt 1.08)
let ok = ok + (vecmin(v(xa5.s)) gt 1.08)
let ok = ok + (vecmin(v(xa6.s)) gt 1.08)
let ok = ok + (vecmin(v(xa7.s)) gt 1.08)
let ok = ok + (vecmin(v(xa8.s)) gt 1.08)
let ok = ok + (vecmin(v(xa9.s)) gt 1.08)
let ok = ok + (vecmin(v(xa10.s)) gt 1.08)
let ok = ok + (vecmin(v(xa11.s)) gt 1.08)
let ok = ok + (vecmin(v(xa12.s)) gt 1.08)
let ok = ok + (vecmin(v(xa13.s)) gt 1.08)
let ok = ok + (vecmin(v(xa14.s)) gt 1.08)
let ok = ok + (vecmin(v(xa15.s)) gt 1.08)
let ok = ok + (vecmax(v(xb0.s)) lt 0.12)
let ok = ok + (vecmax(v(xb1.s)) lt 0.12)
let ok = ok + (vecmax(v(xb2.s)) lt 0.12)
let ok = ok + (vecmax(v(xb3.s)) lt 0.12)
let ok = ok + (vecmax(v(xb4.s)) lt 0.12)
let ok = ok + (vecmax(v(xb5.s)) lt 0.12)
let ok = ok + (vecmax(v(xb6.s)) lt 0.12)
let ok = ok + (vecmax(v(xb7.s)) lt 0.12)
let ok = ok + (vecmax(v(xb8.s)) lt 0.12)
let ok = ok + (vecmax(v(xb9.s)) lt 0.12)
let ok = ok + (vecmax(v(xb10.s)) lt 0.12)
let ok = ok + (vecmax(v(xb11.s)) lt 0.12)
let ok = ok + (vecmax(v(xb12.s)) lt 0.12)
let ok = ok + (vecmax(v(xb13.s)) lt 0.12)
let ok = ok + (vecmax(v(xb14.s)) lt 0.12)
let ok = ok + (vecmax(v(xb15.s)) lt 0.12)
if ok ne 32
  echo "state check passed in $&ok of 32 cells"
  quit 1
end
echo "state_ok = 1"

* measure from the release at 10 ns
meas tran ta_half when v(rbl_a)=0.6 fall=1
meas tran tb_half when v(rbl_b)=0.6 fall=1
meas tran va_15u6 find v(rbl_a) at=15.61u
meas tran va_20u find v(rbl_a) at=20.01u
meas tran vb_15u6 find v(rbl_b) at=15.61u
meas tran vb_20u find v(rbl_b) at=20.01u
meas tran ia_start find i(vsense_a) at=20n
meas tran ia_half find i(vsense_a) when v(rbl_a)=0.6 fall=1
meas tran ib_start find i(vsense_b) at=20n

let t_half_us = (ta_half - 10n) / 1u
let droop_20u_mv = (1.2 - va_20u) * 1000
let leak_start_na = ia_start / 1n
let leak_half_na = ia_half / 1n
let t_half_all0_us = (tb_half - 10n) / 1u
let droop_20u_all0_mv = (1.2 - vb_20u) * 1000
let leak_start_all0_na = ib_start / 1n
echo "t_half_us = $&t_half_us"
echo "v_rbl_15u6 = $&va_15u6"
echo "droop_20u_mv = $&droop_20u_mv"
echo "leak_start_na = $&leak_start_na"
echo "leak_half_na = $&leak_half_na"
echo "t_half_all0_us = $&t_half_all0_us"
echo "v_rbl_15u6_all0 = $&vb_15u6"
echo "droop_20u_all0_mv = $&droop_20u_all0_mv"
echo "leak_start_all0_na = $&leak_start_all0_na"
.endc

.end
