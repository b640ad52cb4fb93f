* onarow_welltap, written by hand with no device, because LVS takes its n-tap and p-tap as wires
.subckt onarow_welltap VDD VSS
.ends
