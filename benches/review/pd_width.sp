* Write trip against the pull-down width, fs_27

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.include ../../build/spice/onarow_bitcell8t.spice

.option gmin=1e-15
.option klu
.temp 27

* write core with the bitcell's sizes but PD at 0.42/0.15
.subckt core_pd042 wwl wbl wblb vdd vss
xpu0 s sb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.20 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42'
xpu1 sb s vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.20 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42'
xpd0 s sb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42'
xpd1 sb s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42'
xpg0 wbl wwl s vss sky130_fd_pr__nfet_01v8 W=0.55 L=0.15 nf=1 ad='0.55*0.29' as='0.55*0.29' pd='2*(0.55+0.29)' ps='2*(0.55+0.29)' nrd='0.29/0.55' nrs='0.29/0.55'
xpg1 wblb wwl sb vss sky130_fd_pr__nfet_01v8 W=0.55 L=0.15 nf=1 ad='0.55*0.29' as='0.55*0.29' pd='2*(0.55+0.29)' ps='2*(0.55+0.29)' nrd='0.29/0.55' nrs='0.29/0.55'
.ends

vvdd vdd 0 1.2
vwbl wbl 0 0
vwblb wblb 0 1.2
vrwl rwl 0 0
vrbl rbl 0 1.2

* A ramp of 1 us keeps both cells near equilibrium, so the crossing is the DC trip.
vwwl wwl 0 pwl(0 0 1u 1.2)

xnew wwl rwl wbl wblb rbl vdd 0 onarow_bitcell8t
xold wwl wbl wblb vdd 0 core_pd042
.ic v(xnew.s)=1.2 v(xnew.sb)=0 v(xold.s)=1.2 v(xold.sb)=0

.control
set num_threads=1
save v(wwl) v(xnew.s) v(xnew.sb) v(xold.s) v(xold.sb)
tran 1n 1u

* check that both cells start at 1 and end written to 0
meas tran new_start find v(xnew.s) at=10n
meas tran old_start find v(xold.s) at=10n
meas tran new_end find v(xnew.s) at=1u
meas tran old_end find v(xold.s) at=1u
let ok = (new_start gt 1.08) + (old_start gt 1.08) + (new_end lt 0.12) + (old_end lt 0.12)
if ok ne 4
  echo "state check passed in $&ok of 4 cases"
  quit 1
end
echo "state_ok = 1"

* take the trip where S and SB cross
meas tran trip_new find v(wwl) when v(xnew.s)=v(xnew.sb)
meas tran trip_old find v(wwl) when v(xold.s)=v(xold.sb)
let margin_pd055_mv = (1.2 - trip_new) / 1m
let margin_pd042_mv = (1.2 - trip_old) / 1m
echo "margin_pd055_mv = $&margin_pd055_mv"
echo "margin_pd042_mv = $&margin_pd042_mv"
quit 0
.endc

.end
