# Onarow 8T SRAM array

The array (onarow_array8t_RxC) holds R words of C bits, with R and C from 8 to 16, and runs from a 1.2 V rail. Each word has its own write port and read port, so you can write one word while you read another. Your chip keeps the decoder and the clocking in its own logic and drives one-hot word enables into the array.

The arrays onarow_array8t_8x8, onarow_array8t_9x15 and onarow_array8t_16x16 are built and signed off in DRC, LVS and extraction, and `python3 -m onarow.arrays WORDS BITS` builds any other size. A smoke transient writes and reads the extracted 16x16 array through its own drivers, and the leak and read benches measure its read path at every corner and at both supplies. The read column (onarow_column8t_16, 16 bitcells on the precharge, keeper and read inverter of one bit) has its own bench on the extracted layout at every corner. Figures that no bench of the project makes come from schematic studies in `benches/review/`.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| WE | input | R | Write enable of each word, active high. A buffer drives WWL of the word. |
| RE | input | R | Read enable of each word, active high. A buffer drives RWL of the word. |
| PRE_N | input | 1 | Precharges every RBL to VDD while low. It must rise before any RE rises, by the lead given under Timing rules, stay high while any RE is high, and stay low between two read phases for the precharge given there. |
| D | input | C | Write data. The write drivers put D on WBL and its complement on WBLB. |
| Q | output | C | Read data, the inverted RBL of each bit. |
| VDD | supply | 1 | 1.2 V, or 1.0 V for the stretch rows. |
| VSS | supply | 1 | Ground, and the only net that taps the substrate. |

## Operation

Every cell powers up in an unknown state, so you must write a word before you read it.

A read starts with PRE_N low and every RE low. The read phase begins when PRE_N rises and, after the lead given under Timing rules, RE of one word is asserted. Each bit of that word whose stored value is 1 discharges its RBL, and Q follows through the column's read inverter. The read phase ends when RE falls and PRE_N goes low again. A keeper holds every RBL that reads 0 at VDD, so the read phase may last as long as your clock needs, including a stopped clock.

Q does not return to 0 when RE falls. After a read of 1, RBL stays low with the precharge device and the keeper both off, so Q stays 1 until PRE_N falls. After a read of 0, the keeper holds RBL high and Q stays 0. Q therefore holds the word read, and the OR of every word whose RE was high in the read phase, until PRE_N falls, and PRE_N must not fall before RE. The floating RBL of a read of 1 is lifted by the off-current of the precharge device and the keeper, so that hold has a limit. Without mismatch it is shortest at the fast and hot corner, 0.708 us at 1.2 V and 0.834 us at 1.0 V at ff_125 (Column bench). Local mismatch shortens that hold well below these figures in some columns, so they are no bound for sampling Q after RE falls. A read sampled while RE is high does not depend on the hold. A read of 0 holds for any length of read phase.

A write asserts WE of one word for one pulse while D is stable. Every bit of the word is written together. The write drivers hold WBL and WBLB at all times, because a cell is written only while its WWL is high.

## Floor plan

![onarow_array8t_16x16](array8t_16x16.png)

The picture shows onarow_array8t_16x16, drawn from `build/gds/onarow_array8t_16x16.gds` by `doc/render.py`. The core sits in the middle: the bitcells inside a ring of dummy edge cells and a p-tap guard ring on VSS (see `doc/bitcell.md`). The periphery is placed around it in three blocks.

- The wordline drivers sit left of the core in one sky130_fd_sc_hd row per word. Each row holds an `onarow_welltap` strip, the WWL buffer (sky130_fd_sc_hd__buf_4) and, next to the core, the RWL buffer (sky130_fd_sc_hd__buf_16), in cell `onarow_wordline_drivers_R`.
- The column foot of every bit (`onarow_read_inverter` over `onarow_precharge`) hangs under the guard ring at the bit pitch, mirrored with the bits as the core is. A met1 and p-implant bridge joins the read inverter's VSS rail to the ring.
- The write drivers sit in two hd rows under the foot (cell `onarow_write_drivers_C`). Row A holds a sky130_fd_sc_hd__buf_4 from D to WBL, and row B, mirrored under it, a sky130_fd_sc_hd__inv_4 from D to WBLB. A buf_16 like the RWL buffer, left of bit 0 in row A, buffers PRE_N, so that the PRE_N pin sees one gate and the buffered PRE_N turns the precharge devices off about as fast as RWL rises.

The kit's cells are read from `$PDK_ROOT` at build time and placed by instance under their own names.

The wordline rows stand on the word pitch of 2.97 um, so each buffer's output meets its wordline with a jog of less than 1 um inside its row and crosses the guard ring on met2. Rows abutted at the hd height of 2.72 um would need a met2 jog of up to 4 um per wordline in a channel beside the core. The rows are mirrored with the words. Two rows of a pair abut on their shared VPWR rail, and the VGND rails of neighbouring pairs stand 0.5 um apart, with met1 and n-implant bridges across the gap. Rows spread evenly, 0.25 um apart, would put the kit's rail contacts of two rows 0.08 um apart, under the 0.19 um contact spacing.

The write drivers are mirrored with the bits, 0.5 um inside each bit. The 3.76 um bit pitch is no multiple of the 0.46 um hd site and leaves the drivers' own n-wells closer than their spacing, so each row carries continuous n-well, implant and rail strips across the array, and the gaps between drivers (1.0 um in row A, 1.0 um and 1.92 um in row B) hold `onarow_welltap` strips drawn to the width of the gap. The strip now takes any width on the 5 nm grid from 0.92 um.

VDD and VSS run on four met3 straps. Two lie over the wordline drivers, and two on the right, one over the core's met2 VDD spine and one over the guard ring's right side. The rails of the write drivers and the foot's VDD rail join both pairs at the bottom. met4 and met5 are free for your power grid.

## Pins

Every pin is labelled on metal in the top cell.

| Pin | Layer | Place |
|---|---|---|
| WE0 to WE(R-1), RE0 to RE(R-1) | met2 | left edge, in the row of their word |
| D0 to D(C-1), Q0 to Q(C-1) | met2 | bottom edge, in the column of their bit |
| PRE_N | met2 | bottom edge, left of bit 0 |
| VDD, VSS | met3 | all four straps, which run from the write drivers' bottom rail to the top edge |

## Area

| Array | Width x height (um) | Area (um2) | Area per bit (um2) |
|---|---|---|---|
| onarow_array8t_8x8 | 56.20 x 43.79 | 2461.0 | 38.5 |
| onarow_array8t_9x15 | 82.52 x 46.76 | 3858.6 | 28.6 |
| onarow_array8t_16x16 | 86.28 x 67.55 | 5828.2 | 22.8 |

The areas are the lvs figures of `signoff run signoff/onarow.toml -j 2` on 2026-12-26 at commit 418341a, and the outlines are the bounding boxes of the built GDS files. The bitcell alone is 11.45 um2, so the periphery and the ring take 50% of the 16x16 array and 70% of the 8x8 array. The buf_16 read wordline driver made every array 7.36 um wider than the buf_4 before it (5331.0 um2 for the 16x16 array).

## Read column

Each bit ends in a foot of two cells, both 3.76 um wide like the bitcell. In the read column they sit directly under word 0, and in the arrays under the guard ring:

| Cell | Device | Model | W/L (um) | Drain, gate, source |
|---|---|---|---|---|
| onarow_read_inverter | MP | sky130_fd_pr__pfet_01v8 | 1.26/0.15 | Q, RBL, VDD |
| | MN | sky130_fd_pr__nfet_01v8 | 0.42/0.15 | Q, RBL, VSS |
| onarow_precharge | PRE | sky130_fd_pr__pfet_01v8 | 0.84/0.15 | RBL, PRE_N, VDD |
| | KEEP | sky130_fd_pr__pfet_01v8 | 0.42/1.0 | RBL, Q, VDD |

The read inverter is skewed towards a high trip point, so Q rises early in the fall of RBL. The keeper is a long-channel pfet whose gate is Q. While the selected cell reads 0, Q stays low and the keeper supplies the leak of the 15 unselected cells. When a cell reads 1, Q rises and turns the keeper off, so the keeper only slows the first part of the swing.

The read inverter sits directly under word 0, with its VSS rail against the bitcell's, and the precharge cell sits under it, with the two VDD rails abutted and one n-well across both. RBL comes down on met2 to the inverter's gate and on to the two drains of the precharge cell. Q leaves the inverter on met2, turns the keeper's gate on its way down, and reaches the bottom edge beside WBL and WBLB, which pass through both cells. PRE_N runs along the bottom of the foot on met1, so that neighbouring bits share it. Every cell of the foot carries its own taps, and each is clean in DRC alone.

![The foot of onarow_column8t_16 with word 0 above it](column_foot.png)

The picture is drawn from `build/gds/onarow_column8t_16.gds` by `doc/render.py`.

onarow_column8t_16 adds two met2 straps, one on VDD at x = 1.0 um and one on VSS over the bitcell's VSS contacts, which join the rails of all 16 words, so that the column is one block with single VDD and VSS pins. Its schematic is typed out by `xschem/column.py`, which also writes the symbol that the column bench places. It is 3.76 um by 52.62 um (197.85 um2).

## Column bench

The column bench (`xschem/column_bench.sch`) runs on the extracted column in three parts. The cells are written through WWL, WBL and WBLB at the start of each part, and the post script (`onarow/measure/column.py`) checks the stored node of all 16 words before the read starts. If one of them is more than 10% of VDD away from its rail, the bench prints no figure.

- The keep part writes 0 into word 15 and 1 into the 15 others, releases the precharge and holds RWL15 high for 20 us with a 5 ns maximum step. keep_ok is 1 when Q stays below VDD/2 for the whole window. RBL is then tied through a 1 S conductance to a source at VDD and then 150 mV lower. The first current is the column's leak, and the difference is the keeper's current.
- The swing part writes 1 into word 15 and 0 into the others, and raises RWL15 from a source at the column's edge with a 50 ps edge and a 25 ps step. swing_ns runs from RWL15 at VDD/2 to RBL 150 mV below VDD, and access_ns to Q at VDD/2. RBL is then tied to VDD for the read current.
- The hold part reads the same 1 and lowers RWL15 at 30 ns with PRE_N still high, so RBL floats low and the keeper stays off. hold1_us runs from RWL15 at VDD/2 to Q falling through VDD/2, within a window of 200 us at a 20 ns maximum step. Where Q holds through the window, the post script prints hold1_floor_us = 200 in its place and says so on stderr. The stored nodes are checked again at the end of the run.

keeper_ratio is the keeper's current over the leak, and keeper_share the keeper's current over the read current. They hold the two bounds that the keeper was sized to: at least ten times the worst leak at ff_125, and at most a fifth of the read current at ss_n40. The leak is below 10 pA at the cold corners and at tt_27, ss_27 and fs_27, too close to ngspice's current tolerance of 1 pA to resolve, so the post script prints keeper_ratio only where the leak is larger, and the row judges it at ff_125.

These rows of `signoff/onarow.toml` gate the column:

| Row | Figure | Limit | Corner | Measured |
|---|---|---|---|---|
| column_keep | keep_ok | at least 1 | ff_125 | 1 |
| column_swing | swing_ns | at most 2.25 ns | ss_n40 | 0.114 ns |
| column_keeper | keeper_ratio | at least 10 | ff_125 | 347.8 |
| column_keeper_share | keeper_share | at most 0.2 | ss_n40 | 0.0152 |

The swing row is held 25% inside the 3 ns of the specification's rbl_swing row, which is measured on the 16x16 array with its wordline driver. The column's swing starts at an ideal source, so the driver's delay is not in it. The other column rows are stretch rows and only print their figures at every corner and at 1.0 V:

| Corner | keep_ok | swing_ns | access_ns | keeper_share | keep_ok, 1.0 V | swing_ns, 1.0 V | access_ns, 1.0 V |
|---|---|---|---|---|---|---|---|
| tt_27 | 1 | 0.086 | 0.539 | 0.02214 | 1 | 0.166 | 1.004 |
| ss_27 | 1 | 0.125 | 0.829 | 0.02715 | 1 | 0.277 | 1.787 |
| ff_27 | 1 | 0.065 | 0.376 | 0.01926 | 1 | 0.114 | 0.631 |
| sf_27 | 1 | 0.065 | 0.474 | 0.01184 | 1 | 0.107 | 0.834 |
| fs_27 | 1 | 0.123 | 0.68 | 0.04112 | 1 | 0.317 | 1.6 |
| ss_n40 | 1 | 0.114 | 0.872 | 0.0152 | 1 | 0.266 | 2.286 |
| ss_125 | 1 | 0.14 | 0.759 | 0.04052 | 1 | 0.295 | 1.431 |
| ff_n40 | 1 | 0.06 | 0.388 | 0.01107 | 1 | 0.104 | 0.712 |
| ff_125 | 1 | 0.074 | 0.354 | 0.02966 | 1 | 0.128 | 0.547 |

The keeper keeps its first size, pfet_01v8 0.42/1.0, because both bounds hold with a wide margin at every corner where they can be measured. keeper_ratio is 194.8 at ff_125 and 1.0 V. At ff_125 and 1.2 V the column leaks 4.54 nA with RBL at VDD, the keeper carries 1.58 uA with 150 mV across it, and the read current is 53.2 uA. At ss_n40 the keeper carries 0.50 uA against a read current of 32.9 uA. Q peaks at 1.3 mV over the 20 us window at ff_125. All figures of this section come from `signoff run signoff/onarow.toml` on 2026-12-25 at commit 0921aa7, and the `.ci/run` of a clean clone of that commit gave the same values.

`tests/test_column_hand.py` checks swing_ns at ss_n40 against a hand calculation on the same extracted netlist. RBL's capacitance is 19.12 fF by a 50 uA current step (11.56 fF of it in the netlist's wiring capacitors), and with RBL 75 mV below VDD the read current is 32.61 uA and the keeper's 0.342 uA. C times 150 mV over their difference gives 88.8 ps against the bench's 113.8 ps. The test takes the ratio between 0.7 and 1.4, which a factor of 2 in C or in the current, or a swing timed from the foot of the RWL edge, would leave. The bench runs about 25 ps behind the hand figure, because RWL15 reaches VDD only half an edge after it crosses VDD/2.

After a read of 1 the off-currents of the precharge device and the keeper charge the floating RBL, and the cells discharge it. The hold part stores 0 in the 15 other cells, because a cell that stores 0 leaks through two off devices in series and so pulls RBL down least. Without mismatch the hold is shortest at ff_125 and 1.2 V, where Q falls 0.708 us after RE. The bench runs without mismatch, and local mismatch shortens the hold well below that figure in some columns, so it is no bound for sampling Q after RE falls. The project states no bound for the hold, so no row judges it. A 5 ns step gave 0.7126 us there against 0.7081 us at 20 ns. `tests/test_column_hold.py` compares that figure with a hand calculation. With RBL held by a source, every RWL low and PRE_N high, 20.85 nA flows into RBL at 0.342 V, midway between the -11.8 mV that the read leaves and the 0.696 V at which Q crosses VDD/2, and the current step gives C_RBL = 19.05 fF at ff_125. C times that rise over the current gives 0.646 us, and the bench runs 9.5% longer because the current falls from 39.6 nA at 0 V to about 11 nA just below the switching point. The test takes the ratio between 0.7 and 1.4, which a factor of 2 in C or in the current would leave. A probe of the hold part alone over 10 ms at a 1 us step put the hold at 0.53 ms at tt_27 and 4.5 ms at ss_27 (1.2 V), and Q still held after 10 ms at sf_27, ff_n40 and ss_n40. The table below comes from `signoff sim signoff/onarow.toml column --corner tt_27,ss_27,ff_27,sf_27,fs_27,ss_n40,ss_125,ff_n40,ff_125 --at vdd=1.2,1.0 -j 3` on 2026-12-26, in which each run took 9.8 to 10.7 s.

| Corner | hold1_us, 1.2 V | hold1_us, 1.0 V |
|---|---|---|
| tt_27 | over 200 | over 200 |
| ss_27 | over 200 | over 200 |
| ff_27 | 63.26 | 89.63 |
| sf_27 | over 200 | over 200 |
| fs_27 | 66.11 | 82.9 |
| ss_n40 | over 200 | over 200 |
| ss_125 | 10.31 | 11.58 |
| ff_n40 | over 200 | over 200 |
| ff_125 | 0.7081 | 0.8335 |

## The keeper and the precharge device

A schematic study with an ideal precharge switch (`benches/review/rbl_droop.sp`) brought RBL to VDD/2 4.7 us after the precharge was released at ff_125, which is why the keeper was added. With the drawn precharge pfet the column holds a read of 0 even without the keeper, because the pfet's off-current balances the column's leak. The planted fault `tests/faults/keeper_removed.patch` takes the keeper out, and a `signoff sim` of the patched column at every corner and both supplies kept Q below 1 mV in every 20 us window. RBL settled 64 mV below VDD at ff_125 and fell furthest at sf_27, to 1.067 V at 1.2 V and 0.889 V at 1.0 V. keep_ok therefore can't show the keeper, and the fault is caught by the column_keeper row instead, which falls from 347.8 to 2.05 at ff_125.

The keeper is kept, because it is the only device that holds RBL by design. Its current is more than 300 times the leak at ff_125, while the precharge device's off-current is about twice the leak, and that margin would be lost to a narrower or higher-threshold precharge device.

The leak is read after the hold window, so a column whose RBL has drooped in the window (which only happens without the keeper) is read while the selected cell's internal node between its two read devices still settles after RBL is tied back to VDD. In the probe above this moved the reading by up to 5 nA, enough that at sf_27 the patched column seemed to push current into the source at VDD, and the post script printed no figure there. With the keeper, RBL stays within 1 mV of VDD in every window, and at ff_125 the leak moves by 0.7% at 1.2 V and 1.2% at 1.0 V over the 100 ns before it is read.

## Smoke transient

The smoke testbench (`xschem/smoke_bench.spice`, typed out by `xschem/smoke.py`) runs the extracted onarow_array8t_16x16 through its own pins. It writes a checkerboard (bit b is 1 for even b, 0x5555) into word 0 through D and WE0, then its complement (0xAAAA) into word 15 through WE15, and then reads word 0 and word 15 through RE and Q, with a precharge between the reads. `.ic` sets every cell before the run: words 0 and 15 at the complement of their data, so that every write must flip its cell, and the 14 other words at all ones, so that every bit that reads 0 carries the column's worst leak. The post script (`onarow/measure/smoke.py`) checks all 256 stored nodes against their rails (within 10% of VDD) up to the moment the first WE rises, and prints no figure when one is off. smoke_ok is 1 when both words read back exactly, every Q is low as its read starts, and no cell of the 14 other words leaves its rail at any time of the run. access_ns runs from RE at VDD/2 to the last Q of the word at VDD/2.

| Step | 1.2 V | 1.0 V |
|---|---|---|
| WE pulse | 4 ns | 60 ns |
| D held after WE falls | 2 ns | 50 ns |
| D to the next WE | 1 ns | 10 ns |
| Read window, RE and PRE_N high | 6 ns | 60 ns |
| Precharge between the reads | 4 ns | 60 ns |
| Pin edges | 100 ps | 100 ps |
| Maximum step | 25 ps | 100 ps |

The deck takes the 1.0 V column below 1.1 V. The smoke_readback row (smoke_ok at least 1 at tt_27 and ss_n40) gates CI, and smoke_access0 and smoke_access15 print the access times as stretch rows against the 3 ns of the swing row.

| Corner, supply | smoke_ok | word 0 read | word 15 read | access0_ns | access15_ns | Run |
|---|---|---|---|---|---|---|
| tt_27, 1.2 V | 1 | 0x5555 | 0xAAAA | 0.849 | 0.849 | `signoff run signoff/onarow.toml -j 2` on 2026-12-26 at commit 418341a |
| ss_n40, 1.2 V | 1 | 0x5555 | 0xAAAA | 1.604 | 1.604 | the same run |
| ss_n40, 1.0 V | 1 | 0x5555 | 0xAAAA | 28.416 | 28.399 | `signoff sim signoff/onarow.toml smoke --corner ss_n40 --at vdd=1.0`, outside CI, commit 9de3eae, with the buf_4 read wordline driver |

The 1.0 V timing above is the third that was tried on the extracted array at ss_n40, each in a `signoff sim` run of 2026-12-25 outside CI:

- A 30 ns WE pulse with D held 20 ns read word 0 as 0xFFFF. WWL0 fell after D had changed, so the next data wrote its ones into word 0.
- A 30 ns pulse with D held 40 ns read both words back, but the cells of word 0 that had to fall to 0 were still at 0.30 V when the read began (write_ok 0). A rerun that saved WWL0 showed it reaching only 0.75 V in the 30 ns pulse and falling to 0 about 33 ns after WE fell.
- A 60 ns pulse with D held 50 ns wrote both words fully, and they read back with every cell on its rail.

The design review's schematic study needed about 25 ns and 16 ns. The extracted array needs more, because its wordlines carry the wiring's capacitance. At 1.0 V the access time is 28.4 ns against the 3 ns of the swing row, which is a stretch row at 1.0 V.

These figures are not the pattern row, which comes with the array's benches. The timings are generous at 1.2 V and are not t_hold(D) or t_pulse(WE), which are still to be measured.

## Leak bench

The leak bench (`xschem/leak_bench.spice`, typed out by `xschem/leak.py`) compares the read current of one cell of the extracted onarow_array8t_16x16 with the leak of the other 15 cells of its bit. It holds every stored node with a source, so each state costs one operating point, and the two states are the two points of one DC sweep.

- RBL15 is held at exactly VDD by a source, so the precharge device and the keeper carry no current. PRE_N is low, RE15 is high, and every other RE and WE is low.
- A source holds S of every cell, and the cell's own inverter drives SB. Every cell stores 1 except X15_15, whose S follows the swept source.
- With X15_15 at 1 the source on RBL15 delivers the read current of X15_15 and the leak of the 15 other cells of bit 15. With X15_15 at 0 it delivers the leak alone, which is the current that the keeper must supply during a read of 0. ratio is the read current (the difference of the two) over the leak.

The leak is read with RWL15 high, as in a read of 0, so it holds the off-current of X15_15 through RD as well as that of the 15 unselected cells, and the ratio is about 6% lower than that of the 15 cells alone. The post script (`onarow/measure/leak.py`) checks in both states that S and SB of all 256 cells lie within 10% of VDD of their rails, that RWL15 is high and every other RWL low, and that RBL15 sits at VDD, and prints no figure when a check fails. SB is driven only by its cell, so the check also shows that every source reaches its cell. A source on a node name that the netlist does not hold would only hold a node of its own.

On "c" extraction every cell of a bit hangs on one RBL node and every cell of a word on one RWL node, and all 256 cells have the same extracted devices, so the read current and the leak are the same for every word and bit (the design review's runs found the ratio equal on all 256 pairs to four digits). The bench takes X15_15, the cell farthest from the column foot and from the RWL driver, where wire resistance would weaken a read most on an "rc" extraction. It stores 1 in the 15 other cells of bit 15, because an unselected cell that stores 1 has RD on and leaks most through RA.

The leak falls to 1.6 fA at ss_n40, so the deck sets gmin to 1e-19 and abstol to 1e-18, and repeats the sweep with gmin at 1e-20. The post script prints no figure when the leak moves by 1% or more between the two. Note that ngspice-45 gives the same current for every gmin from 1e-18 down (a probe of one nfet_01v8_lvt 0.42/0.15 at ss_n40 read 10.10042744 fA at 1e-18, 1e-19, 1e-20 and 1e-21), so the repeat confirms that the first sweep is free of gmin rather than resolving a difference. With gmin at 1e-15 the leak at ss_n40 read 22.6 fA, and with abstol at 1e-20 the initial point at ss_n40 failed gmin and source stepping and took minutes in ngspice's transient fallback (probes outside CI on 2026-12-25).

| Corner | read_ua, 1.2 V | leak_pa, 1.2 V | ratio, 1.2 V | read_ua, 1.0 V | leak_pa, 1.0 V | ratio, 1.0 V |
|---|---|---|---|---|---|---|
| tt_27 | 44.74 | 8.576 | 5.217e+06 | 21.15 | 7.052 | 2.999e+06 |
| ss_27 | 30.18 | 0.8508 | 3.547e+07 | 12.30 | 0.6915 | 1.779e+07 |
| ff_27 | 60.61 | 57.87 | 1.048e+06 | 31.60 | 49.74 | 6.352e+05 |
| sf_27 | 58.58 | 128.8 | 4.548e+05 | 32.49 | 106 | 3.064e+05 |
| fs_27 | 31.51 | 0.568 | 5.548e+07 | 11.21 | 0.4681 | 2.394e+07 |
| ss_n40 | 32.92 | 0.001553 | 2.12e+10 | 12.13 | 0.001193 | 1.016e+10 |
| ss_125 | 27.25 | 299.6 | 9.093e+04 | 12.21 | 272.6 | 4.479e+04 |
| ff_n40 | 67.04 | 0.343 | 1.955e+08 | 33.98 | 0.2848 | 1.193e+08 |
| ff_125 | 53.19 | 4521 | 1.177e+04 | 28.54 | 4024 | 7092 |

The table is printed by `PYTHONPATH=. python3 doc/figures.py leak` from the run folders of `signoff run signoff/onarow.toml -j 2` on 2026-12-26 at commit 418341a, with the buf_16 read wordline driver. The leak bench holds RWL15 and RBL15 with sources, so the driver does not enter it, and the run of 2026-12-25 with the buf_4 gave the same figures but for the leak at ss_n40 (0.00156 pA).

The rows rbl_ratio and rbl_ratio_1v0 ask for at least 10, and the least ratio is 11,765 at ff_125 (7,092 at 1.0 V), where the leak is largest. `tests/test_array_read.py` compares that figure with the characterisation study's window figure for the same stack and corner (12,500, `doc/characterisation_stack.csv`) and requires the two within a factor of 2. They differ by 6%, because the bench counts the selected cell's off-current too and uses the extracted junctions.

The planted fault `tests/faults/read_stack_bypassed.patch` joins RBL to X over RA in the bitcell's layout and schematic, so RD alone connects every cell to RBL. The patched array still passes DRC and LVS, and its ratio falls to about 1/15 at every corner, so the fault fails rbl_ratio.

## Read bench

The read bench (`xschem/read_bench.spice`, typed out by `xschem/read.py`) reads word 15 of the extracted onarow_array8t_16x16 through RE15 and Q. Word 15 is the word farthest from the column foot. It holds 0xB332:

- Bit 15, the bit farthest from the RWL driver, holds 1. Its swing is timed.
- The RBLs of bits 2k+1 and 2k+2 run side by side and couple by about 5.5 fF, so each pair holds a 1 beside a 0, in both orders. The 1 sits on the lower bit of pairs 1-2, 5-6, 9-10 and 13-14 and on the upper bit of pairs 3-4, 7-8 and 11-12. Bit 0 holds 0.
- Every other word holds the complement, so that a bit that reads 1 has no leak to help its swing and a bit that reads 0 carries the most leak.

A switch of 10 Ohm from S of every cell to its rail sets the cells, and every switch opens at 0.5 ns. The initial point is then an ordinary operating point, which takes about 15 s against about 70 s with `.ic` (`doc/ci_budget.md`). Before the transient, the deck sweeps the input of a lone extracted onarow_read_inverter, first in 50 mV steps and then in 2 mV steps within 30 mV of the first crossing. The switching point is the input at which the output equals the input.

| Step | 1.2 V | 1.0 V |
|---|---|---|
| Hold switches open | 0.5 ns | 0.5 ns |
| PRE_N rises | 2 ns | 2 ns |
| Lead of PRE_N over RE15 | 2 ns | 40 ns |
| Read window, RE15 high | 6 ns | 60 ns |
| Pin edges | 100 ps | 100 ps |
| Maximum step | 25 ps | 100 ps |

The deck takes the 1.0 V column below 1.1 V. The post script (`onarow/measure/read.py`) prints no figure when a stored node leaves its rail by more than 10% of VDD at any time of the run, when the buffered PRE_N is below 90% of VDD at any time from RWL15 reaching 10% of VDD to the end of the read window, or when RBL15 is already 150 mV down as RWL15 crosses VDD/2. It prints these figures:

| Figure | Meaning |
|---|---|
| swing_ns | RWL15 at VDD/2 at the edge of the core (the driver's output) to RBL15 150 mV below VDD |
| access_ns | RE15 at VDD/2 at the pin to the last Q of a read-1 bit at VDD/2, with Q unloaded |
| read0_margin_mv | the least distance over the read window between the RBL of a read-0 bit and the switching point |
| read_ok | 1 when every read-1 Q rises through VDD/2 inside the window and stays there, and every read-0 Q stays below VDD/2 |
| switch_mv | the read inverter's switching point |
| rwl_rise_ns | the rise of RWL15 from 10% to 90% of VDD |
| lead_ns | PRE_N at VDD/2 to RE15 at VDD/2, at the pins |
| pre_margin_ns | the buffered PRE_N at 90% of VDD to RWL15 at 10% of VDD, the part of the lead that is spare |

The read window runs from RE15 at VDD/2 to RE15 falling through VDD/2. access_ns is printed only when read_ok is 1. A load on Q adds to access_ns, and the smoke and pattern benches leave Q unloaded too. These rows of `signoff/onarow.toml` judge the bench:

| Row | Figure | Limit | Corners |
|---|---|---|---|
| rbl_swing | swing_ns | at most 3 ns | all nine at 1.2 V |
| read0_margin | read0_margin_mv | at least 100 mV | all nine at 1.2 V |
| read_back | read_ok | at least 1 | all nine at 1.2 V |
| read_access (stretch) | access_ns | at most 3 ns | all nine at 1.2 V |
| rbl_swing_1v0, read0_margin_1v0, read_back_1v0, read_access_1v0 (stretch) | as above | as above | all nine at 1.0 V |

read0_margin holds 100 mV, which covers three sigma of the read inverter's mismatch with room. The specification has no access row, so read_access borrows the 3 ns of the swing row.

| Corner | swing_ns, 1.2 V | access_ns, 1.2 V | read0_margin_mv, 1.2 V | swing_ns, 1.0 V | access_ns, 1.0 V | read0_margin_mv, 1.0 V |
|---|---|---|---|---|---|---|
| tt_27 | 0.128 | 0.842 | 323 | 0.343 | 1.777 | 214 |
| ss_27 | 0.203 | 1.277 | 318 | 0.747 | 3.392 | 197 |
| ff_27 | 0.089 | 0.595 | 315 | 0.183 | 1.066 | 217 |
| sf_27 | 0.119 | 0.825 | 395 | 0.427 | 2.250 | 294 |
| fs_27 | 0.157 | 0.983 | 255 | 0.413 | 2.306 | 152 |
| ss_n40 | 0.296 | 1.600 | 319 | 4.200 | 13.569 | 205 |
| ss_125 | 0.179 | 1.095 | 289 | 0.393 | 2.086 | 195 |
| ff_n40 | 0.100 | 0.652 | 332 | 0.360 | 1.625 | 231 |
| ff_125 | 0.090 | 0.547 | 280 | 0.159 | 0.856 | 194 |

The switching point, the rise of RWL15 and the spare part of the PRE_N lead were these:

| Corner | switch_mv, 1.2 V | rwl_rise_ns, 1.2 V | pre_margin_ns, 1.2 V | switch_mv, 1.0 V | rwl_rise_ns, 1.0 V | pre_margin_ns, 1.0 V |
|---|---|---|---|---|---|---|
| tt_27 | 626 | 0.135 | 1.839 | 547 | 0.426 | 39.500 |
| ss_27 | 642 | 0.207 | 1.753 | 570 | 0.983 | 38.854 |
| ff_27 | 625 | 0.095 | 1.884 | 539 | 0.232 | 39.729 |
| sf_27 | 528 | 0.206 | 1.755 | 448 | 1.155 | 38.686 |
| fs_27 | 726 | 0.101 | 1.879 | 647 | 0.248 | 39.716 |
| ss_n40 | 614 | 0.442 | 1.484 | 547 | 9.323 | 29.731 |
| ss_125 | 695 | 0.128 | 1.846 | 612 | 0.272 | 39.668 |
| ff_n40 | 586 | 0.135 | 1.840 | 509 | 0.642 | 39.267 |
| ff_125 | 686 | 0.080 | 1.900 | 597 | 0.154 | 39.833 |

Both tables are printed by `PYTHONPATH=. python3 doc/figures.py read` and `read_timing` from `signoff run signoff/onarow.toml -j 2` on 2026-12-26 at commit 418341a, with the buf_16 read wordline and PRE_N drivers.

At 1.0 V rbl_swing_1v0 misses at ss_n40 with 4.200 ns, because the buf_16 that drives RWL15 still takes 9.3 ns from 10% to 90% of VDD there, and read_access_1v0 misses at ss_27 (3.392 ns) and ss_n40 (13.569 ns). With the buf_4 that drove RWL before, the figures were 9.135 ns, 5.118 ns and 28.561 ns, and `doc/design_review.rst` (The read wordline driver) gives the three attempts at a faster driver. Both are stretch rows. Every other figure meets its row. The least read-0 margin is 255 mV at fs_27 (152 mV at 1.0 V), where the read inverter switches highest (726 mV), and the read-0 RBL drooped to 0.93 V or less beside its falling neighbour at ss_n40, as the design review's runs found.

![RBL and Q of the read of word 15 at ss_n40 and 1.2 V](read_ss_n40.png)

The picture is drawn by `doc/plot_read.py` from the read bench's run at ss_n40 and 1.2 V. RBL1 falls beside RBL2, which reads 0 and droops to the least distance from the switching point, while Q2 stays at 0.

`tests/test_array_read.py` compares swing_ns at ss_n40 and 1.2 V with a second run of the column bench's swing part, in which RWL15 rises linearly with the rise time that the array's own driver gives there (0.442 ns from 10% to 90%, so a 0.553 ns ramp). The column then gives 0.277 ns against the array's 0.296 ns, and the test requires them within 30%. The column bench's own 50 ps edge gives 0.114 ns. On "c" extraction RWL15 is one node, so the difference comes from the driver's edge and not from delay along the word. The same test adds the array's delay from RE15 to RWL15 at VDD/2 (0.446 ns) to the ramped column's access from RWL15 at VDD/2 (1.036 ns), which gives 1.482 ns against the array's access_ns of 1.600 ns, and requires them within 30% too. These figures come from a run of `python3 -m pytest -s tests/test_array_read.py` on 2026-12-26 with the buf_16 driver.

The same file holds two more figures of that run against a second simulation or a hand calculation. A sweep of the lone read inverter over the whole range in 0.5 mV steps puts its switching point at 614.21 mV, as the bench's coarse and fine sweep does, and the test allows 5 mV. The read-0 RBL that droops most (RBL14, beside RBL13) falls 266.9 mV. Sharing the neighbour's 1.2 V swing over their coupling capacitance in the extracted netlist (5.519 fF) and RBL's own 19.12 fF (measured on the column in `tests/test_column_hand.py`) gives 346.4 mV. The keeper and the neighbour's finite fall can only lessen the droop, so the test takes the bench between half of the hand figure and 5% above it (0.771 here).

## Write timing

`make timing` measures t_pulse(WE), t_hold(D) and t_setup(PRE_N) on the extracted onarow_array8t_16x16 at tt_27, fs_27, ss_n40 and ff_125 at 1.2 V and at tt_27 and ss_n40 at 1.0 V, the corners and supplies of the pattern rows. It runs outside CI. Each search is a command bench of `signoff/timing.toml`, which `signoff sim` runs once per corner and supply, and `python3 -m onarow.characterise.write_timing table` writes the results into `doc/write_timing.csv`. The pattern bench reads that table, and the Liberty files and the datasheet will read it too.

Every search works on word 15, the word farthest from the write drivers under word 0, and judges all 16 of its bits, so the slowest bit decides. Bit 15 is the bit farthest from the wordline drivers. On "c" extraction all cells of a word share one WWL node and all cells of a bit one pair of bitline nodes, so position enters only through the lumped wire capacitance, and the 16 bits of word 15 trip within 0.07 mV of each other in the write trip bench. Hold switches set every cell and open at 0.5 ns, as in the read bench. The other words hold 0x3333 and 0xCCCC in turn, and a search stops with an error if any of their cells leaves its rail by 10% of VDD. Each trial is one transient with a 25 ps maximum step at 1.2 V and 100 ps at 1.0 V, and every pin edge lasts 100 ps. Times are taken between the pins' crossings of VDD/2.

| Figure | Trial | Passes when |
|---|---|---|
| t_pulse(WE) | D is set up 2 ns (1.2 V) or 30 ns (1.0 V) before WE15 rises, and a WE15 pulse of the tried width writes the complement of 0x5555 into word 15. A second pulse writes 0x5555 back. | after each write has settled (3 ns or 40 ns after WE15 falls), S and SB of every bit of word 15 lie within 10% of VDD of their new rails |
| t_hold(D) | A WE15 pulse of 4 ns (1.2 V) or 100 ns (1.0 V) writes word 15, and D changes to the complement the tried time after WE15 falls. This is done for both values. | S and SB of every bit of word 15 stay within 10% of VDD of their rails from WE15 falling until 3 ns or 40 ns after D changes |
| t_setup(PRE_N) | PRE_N rises the tried lead before RE15. A negative lead puts RE15 first. | the buffered PRE_N reaches 90% of VDD, where it has turned every precharge device off, before RWL15 crosses VDD/2 |

The pulse and hold searches try 0 first, then double the upper end from 0.4 ns (1.2 V) or 4 ns (1.0 V) until it passes, at most eight times, and then bisect. A pulse narrower than one edge has no flat top, so it is not simulated and counts as too short. The setup search starts from the bracket of -2 ns to 2 ns (1.2 V) or -40 ns to 40 ns (1.0 V), and both ends are tried. Every search stops when its bracket is narrower than 25 ps (1.2 V) or 100 ps (1.0 V), or than 2% of its upper end, whichever is wider, and after at most 16 bisection steps. The table gives the upper end of the final bracket, which passed. A search that finds no passing value, or any ngspice error, leaves no figure, and the table is then not written.

The setup search also reports the lead computed from the delays of the two buffers, the delay from PRE_N to the buffered PRE_N at 90% of VDD less the delay from RE15 to RWL15 at VDD/2. The two paths share no node, so this direct figure should equal the bisected one within the resolution.

| Corner | Supply (V) | t_pulse(WE) (ns) | t_hold(D) (ns) | t_setup(PRE_N) (ns) | Resolution (ns) |
|---|---|---|---|---|---|
| tt_27 | 1.2 | 0.5625 | 0.35 | 0.1094 | 0.025 |
| fs_27 | 1.2 | 0.525 | 0.175 | 0.0938 | 0.025 |
| ss_n40 | 1.2 | 1.7 | 1.3 | 0.3281 | 0.025 |
| ff_125 | 1.2 | 0.3125 | 0.175 | 0.0781 | 0.025 |
| tt_27 | 1.0 | 1.812 | 1.188 | 0.3906 | 0.1 |
| ss_n40 | 1.0 | 31.5 | 25.5 | 6.719 | 0.5 |

The table is `doc/write_timing.csv`, printed here by `PYTHONPATH=. python3 doc/figures.py timing`. It comes from `make timing` on 2026-12-26, on the array with the buf_16 read wordline and PRE_N drivers, which took 42.5 min on the 8-core machine (159 min of CPU) while other array runs shared it, with the 1.2 V searches two at a time and the 1.0 V searches three at a time. The resolution column gives the widest final bracket of the three searches of the row. Each search took 6 to 12 trials. ss_n40 is the slowest corner at both supplies, where the hvt pull-ups of the wordline and PRE_N buffers are weakest. The lead computed from the two buffers' delays lay inside the final bracket of the bisected t_setup(PRE_N) at every corner and supply (0.1052, 0.0787, 0.3267 and 0.0659 ns at tt_27, fs_27, ss_n40 and ff_125 at 1.2 V, and 0.3280 and 6.6915 ns at tt_27 and ss_n40 at 1.0 V). At 1.2 V and ss_n40 the schematic study had needed a hold of 850 ps, and the extracted array needs 1.3 ns.

The first table, of 2026-12-25 on the array with buf_4 drivers, gave t_setup(PRE_N) of 0.9531 ns at ss_n40 and 1.2 V and 19.375 ns at 1.0 V, so the buf_16 on PRE_N cuts the lead to about a third. t_hold(D) is the same at every row. t_pulse(WE) grew by one or two steps of the resolution at every row but ff_125 (1.65 ns to 1.70 ns at ss_n40 and 1.2 V, 30.5 ns to 31.5 ns at 1.0 V), although the WWL buffer and the write drivers did not change. WWL runs on met2 across the RWL buffer to the core, and that buffer is now 7.36 um wider, so WWL15 carries 23.81 fF of extracted wiring capacitance against 22.75 fF before (the "c" netlists of the driver attempts' runs).

`tests/test_write_timing_runs.py` tries the row of ss_n40 and 1.2 V again through `signoff sim signoff/timing.toml timing_check`. A WE pulse and a D hold of 1.2 times the table's figure must pass, and half of each must fail, so a figure off by a factor of 2 either way fails the test. PRE_N leading RE by the table's t_setup must pass, and the lead from the two buffers' delays must lie within two steps of the resolution of the table's figure. `tests/test_write_timing.py` holds the search's bisection, the trials' edges and the table's reader on synthetic cases.

## Write trip bench

The write trip bench (`xschem/wtrip_bench.spice`, typed out by `xschem/wtrip.py`) measures the bitcell's write margin through the array's own write path. X15_15 is the cell farthest from the write drivers, which sit under word 0, and from the wordline drivers left of bit 0. Every D and WE pin is tied low, so each write driver holds WBL at 0 and WBLB at VDD, and a source on WWL15 at the cell ramps it from 0 to VDD over 1 us with a 1 ns maximum step. WE15 stays low, so the source overdrives the pull-down of the wordline's buf_4. Word 15 stores 1 in every bit, so the ramp writes a 0 into each of its cells, and the other words hold a checkerboard, so that every bitline pair carries unselected cells that agree with its data and cells that oppose it. Hold switches set every cell and open at 0.5 ns, and the ramp starts at 5 ns.

The post script (`onarow/measure/wtrip.py`) prints no figure unless S and SB of all 256 cells lie within 10% of VDD of their rails before the ramp, and every cell of the other 15 words stays there through the whole run. The trip is the WWL15 voltage at which S of X15_15 falls below SB for the last time, and the cell must end written. It prints these figures:

| Figure | Meaning |
|---|---|
| margin_mv | VDD minus the trip of X15_15 |
| least_margin_mv | the least margin of the 16 cells of word 15 |
| flipped | 1 when X15_15 ends written |

The row wtrip_margin holds margin_mv to at least 200 mV at fs_27, the corner with the least write margin, and the stretch rows wtrip_margin_all and wtrip_margin_1v0 print it at every corner at 1.2 V and at fs_27 and ss_n40 at 1.0 V.

| Corner | margin_mv, 1.2 V | least_margin_mv, 1.2 V | bitcell write margin, 1.2 V | margin_mv, 1.0 V | bitcell write margin, 1.0 V |
|---|---|---|---|---|---|
| tt_27 | 376.9 | 376.9 | 381.7 | not run | not run |
| ss_27 | 351.9 | 351.9 | 356.6 | not run | not run |
| ff_27 | 414.2 | 414.2 | 419.0 | not run | not run |
| sf_27 | 505.8 | 505.8 | 508.2 | not run | not run |
| fs_27 | 259.6 | 259.6 | 266.7 | 137.7 | 142.5 |
| ss_n40 | 350.7 | 350.7 | 353.0 | 245.6 | 246.2 |
| ss_125 | 347.0 | 347.0 | 355.4 | not run | not run |
| ff_n40 | 413.2 | 413.2 | 416.7 | not run | not run |
| ff_125 | 404.5 | 404.5 | 414.1 | not run | not run |

The table is printed by `python3 doc/figures.py wtrip` from the sign-off run M15 of `doc/ci_budget.md` (commit 4cbafe4), where the bitcell columns are the write_margin rows of the bitcell's own write bench. wtrip_margin is met at fs_27 with 259.6 mV, and the write path costs 2.3 to 9.6 mV against the bitcell at every corner at 1.2 V. On "c" extraction every cell of word 15 hangs on one WWL15 node and every cell of a bit on one pair of bitline nodes, so the 16 cells of word 15 trip within 0.07 mV of each other. At 1.0 V wtrip_margin_1v0 misses at fs_27, as the bitcell's own write_margin_1v0 does (see `doc/bitcell.md`).

`tests/test_array_write.py` runs the wtrip and write benches at fs_27 and compares the two. The write path must cost between 0 and 30 mV of margin, because a schematic run through buf_4 and inv_4 drivers cost 9 mV (the design review's finding V3). It cost 7.1 mV at 1.2 V and 4.8 mV at 1.0 V in a run of the test on 2026-12-25 (259.6 mV against the bitcell's 266.7 mV, and 137.7 mV against 142.5 mV). The same test reads WWL15 where SB of X15_15 first exceeds S straight from the saved table and holds margin_mv within 5 mV of VDD minus it. A rerun of the fs_27 deck with a 0.25 ns step, outside CI, gave 259.03 mV, 0.53 mV below the 1 ns step, in 169 s against 57 s.

## Pattern bench

The pattern bench writes and reads back the two corner words of the extracted onarow_array8t_16x16 through its own pins, on the write timing that `make timing` measured at the corner and supply of the run. Two write cycles that are not counted store 0xAAAA in word 0 and 0x5555 in word 15, so every corner cell is written. Each of the 24 counted cycles then writes new data into one corner word and reads the other through the independent read port, so word 0 is written in odd cycles and word 15 in even ones. The data comes from `xschem/pattern_data.txt`, which `xschem/pattern_data.py` draws with `random.Random(1)`. Every counted write differs from the word's previous data and from the other word's data, and across the 24 counted cycles every bit of both words is written to 1 and to 0. The behavioural Verilog can replay the same file.

The deck depends on the corner, so the bench is a command bench. `python3 -m onarow.measure.pattern` types out the deck in signoff's run folder with `xschem/pattern.py`, runs ngspice, and measures the run. Hold switches set every cell and open at 0.5 ns. Words 0 and 15 start at the complement of their first write, and the other 14 words hold 0x5555 and 0xAAAA in turn. Every edge is placed by its crossing of VDD/2:

| Edge | Rule |
|---|---|
| WE pulse | 1.2 x t_pulse(WE) of the run's corner and supply |
| D change | 1.2 x t_hold(D) after WE falls |
| PRE_N rise | with WE, at the start of the cycle |
| RE rise | t_setup(PRE_N) plus 20% of its size after PRE_N, and never before it |
| RE fall | after a read window of 4 ns (1.2 V) or 50 ns (1.0 V) |
| PRE_N fall | one edge after RE starts to fall |
| Cycle | the longest over the table's corners at the supply of the write part (pulse, hold and the D lead of the pulse search) and the read part (lead, window, edge and a precharge of at least 4 ns or 60 ns), rounded up to 1 ns (1.2 V) or 10 ns (1.0 V) |

Pin edges last 100 ps, and the maximum step is 100 ps at 1.2 V and 500 ps at 1.0 V. The cycle is 9 ns at 1.2 V, set by the read part at ss_n40 (0.39 ns of lead, 4 ns of window and 4 ns of precharge), and 120 ns at 1.0 V, set by the read part at ss_n40 (8.06 ns of lead, 50 ns of window and 60 ns of precharge).

The measurement prints no figure unless S and SB of all 256 cells lie within 10% of VDD of their rails before the first write, D holds the cycle's data through each WE pulse, PRE_N is high while an RE is high, and the pulses and read windows match the data file. A counted cycle is good when, for every bit of the word read, a bit last written 0 keeps Q below VDD/2 for the whole read window, a bit last written 1 brings Q above VDD/2 inside the window and keeps it there until RE falls, and no cell of the 14 other words leaves its rail by 10% of VDD during the cycle. The bench prints good_cycles and cycle_ns, and names on stderr every bit of every bad cycle.

| Corner | good_cycles, 1.2 V | cycle_ns, 1.2 V | good_cycles, 1.0 V | cycle_ns, 1.0 V |
|---|---|---|---|---|
| tt_27 | 24 | 9 | 24 | 120 |
| fs_27 | 24 | 9 | not run | not run |
| ss_n40 | 24 | 9 | 24 | 120 |
| ff_125 | 24 | 9 | not run | not run |

The table comes from `signoff sim signoff/onarow.toml pattern --corner tt_27,fs_27,ss_n40,ff_125 -j 4` on 2026-12-26, on the write timing of `make timing` of the same day and the buf_16 read wordline driver, four runs at a time. Every counted cycle read back at all six corners and supplies, so the row pattern is met at its four corners and the stretch row pattern_1v0 at its two. That `signoff sim` also tried fs_27 and ff_125 at 1.0 V, which stop with an error, because the table has no row there. The bench also prints, over the good cycles, the slowest read of a 1 (access_ns, from RE at VDD/2 to Q at VDD/2) and the highest Q of a bit that reads 0 (read0_high_mv):

| Corner | Supply (V) | access_ns | read0_high_mv | Seconds |
|---|---|---|---|---|
| tt_27 | 1.2 | 0.854 | 18.5 | 234 |
| fs_27 | 1.2 | 1.017 | 26.1 | 240 |
| ss_n40 | 1.2 | 1.606 | 17.3 | 239 |
| ff_125 | 1.2 | 0.569 | 25.4 | 249 |
| tt_27 | 1.0 | 1.800 | 20.1 | 432 |
| ss_n40 | 1.0 | 13.690 | 10.0 | 472 |

The seconds run from the header that signoff wrote to the last file of the run. The cycle follows the table: a PRE_N lead of t_setup(PRE_N) plus 20%, the read window, an edge and the precharge, rounded up, so the buf_16's shorter t_setup(PRE_N) brought the cycle from 10 ns to 9 ns at 1.2 V and from 140 ns to 120 ns at 1.0 V. The slowest access at ss_n40 and 1.2 V, 1.606 ns over 24 reads of words 0 and 15, lies 0.4% above the read bench's 1.600 ns for word 15, and at 1.0 V 13.690 ns lies 0.9% above 13.569 ns. With the buf_4 drivers of the table of 2026-12-25 (cycles of 10 ns and 140 ns) the same rows read back all 24 cycles too, with 2.363 ns and 29.209 ns.

![The first counted cycles of the pattern bench at ss_n40 and 1.2 V](pattern_ss_n40.png)

The picture is drawn by `doc/plot_pattern.py` from the pattern run at ss_n40 and 1.2 V of that `signoff sim`. It shows WE0, WE15, WWL15 and D1 in the first plot, RE0, RE15 and PRE_N in the second, and the Q bits of each read in the third, red where 1 was last written and blue where 0 was, with the read windows shaded.

The steps were checked against a 25 ps maximum step at ss_n40, outside CI, by rerunning the same deck with only the step changed (scratch runs of 2026-12-25 through `signoff sim`, on the array with the buf_4 drivers and the table of that day). At 1.2 V both steps read back all 24 cycles. The slowest access was 2.3626 ns at 100 ps and 2.3693 ns at 25 ps, the access of no read moved by more than 8.8 ps, and the highest read-0 Q moved by 0.6 mV. The 25 ps run took 645 s against 237 s. At 1.0 V both steps read back all 24 cycles as well. The slowest access was 29.209 ns at 500 ps and 29.254 ns at 25 ps, the access of no read moved by more than 45.3 ps, and the highest read-0 Q was 25.8 mV and 28.0 mV. The 25 ps run took 6,860 s against 473 s, so only the longer steps fit the CI budget.

## Timing rules

You must keep the rules below. The figures of t_hold(D), t_pulse(WE) and t_setup(PRE_N) are the largest of `doc/write_timing.csv` at each supply (Write timing, above), all at ss_n40. The Liberty files and the datasheet will give them per corner.

| Parameter | Rule | Measured |
|---|---|---|
| t_hold(D) | D must not change for at least t_hold(D) after WE falls. | 1.3 ns at 1.2 V, 25.5 ns at 1.0 V |
| t_pulse(WE) | WE must stay high for at least t_pulse(WE). | 1.7 ns at 1.2 V, 31.5 ns at 1.0 V |
| Read phase | Any length, because the keeper holds a read of 0. | keep_ok and keeper_ratio of the column bench, above. |
| End of the read phase | PRE_N must not fall before RE. Q holds the word read from RE falling until PRE_N falls. | Without mismatch a read of 1 held 0.708 us at 1.2 V and 0.834 us at 1.0 V at ff_125 (hold1_us of the column bench, above). Local mismatch shortens that hold well below these figures in some columns, so they are no bound. A read of 0 holds for any length. |
| Precharge | PRE_N must stay low for at least 4 ns at 1.2 V and 60 ns at 1.0 V between two read phases. | The precharge of the pattern bench, above. At ss_n40 and 1.0 V a much shorter precharge leaves RBL low after a read of 1, and the next read returns the 1. |
| t_setup(PRE_N) | PRE_N must rise at least t_setup(PRE_N) before any RE rises, so that the buffered PRE_N has turned every precharge device off before RWL rises. | 0.328 ns at 1.2 V, 6.719 ns at 1.0 V. The read bench keeps its own leads of 2 ns at 1.2 V and 40 ns at 1.0 V, with which the buffered PRE_N reached 90% of VDD at least 1.484 ns (1.2 V) and 29.73 ns (1.0 V) before RWL15 reached 10% of VDD, both at ss_n40. |

t_hold(D) is the shortest hold after which the stored node moves by less than 10% of VDD. The D hold time is needed because, when D changes as WE falls, the write driver moves WBLB through a single inverter stage while WWL falls later through the wordline buffer, and the cell that was just written can take the new value of D. This is worst at ss_n40, where a schematic study with estimated loads (`benches/review/d_hold.sp`) needed 850 ps at 1.2 V. A hold 25 ps shorter than t_hold(D) can leave the cell metastable, so the pattern bench changes D at t_hold(D) plus 20%. On the extracted array ss_n40 needs 1.3 ns at 1.2 V. At 1.0 V and ss_n40 the hvt pull-ups of the hd buffers are so slow that WWL fell 21.5 ns after WE, D had to be held 18 ns, and a WE pulse of 3.5 ns wrote nothing, so both limits are given per supply.

WE and RE of one word must never be asserted in the same read phase. Depending on the skew between the wordlines, a word that is read while it is written can return neither the old nor the new word, so the behavioural Verilog returns X on Q in that case. Writing one word while reading another is allowed.

## Views

Every cell that `signoff/onarow.toml` lists comes with the views that a digital flow and a schematic need. `make` writes them from the layouts and the `.subckt` lines, and copies of the files that you hand over are committed.

| View | Written by | `make` writes | Committed copy |
|---|---|---|---|
| Outline | the cell's own build | the boundary layer 235/4 in every listed cell's GDS under `build/gds/` | none (GDS) |
| LEF | `onarow/views/lef.py` | `build/lef/CELL.lef` for every listed cell | `lef/CELL.lef` |
| Behavioural Verilog | `onarow/views/verilog.py` | `build/verilog/onarow_array8t_RxC.v` for all 81 sizes | `verilog/` for the 8x8, 9x15 and 16x16 arrays |
| xschem symbol | `onarow/views/symbol.py` | `build/symbols/CELL.sym` for every listed cell and all 81 array sizes | `xschem/CELL.sym` for every listed cell |

`signoff run` compares the committed LEF and Verilog files with the ones that `make` has just written (its rebuilt check), and `tests/test_symbol.py` does the same for the committed symbols, so a change to a cell that is not carried into the committed views fails CI. `python3 -m onarow.arrays WORDS BITS` writes the netlist, the LEF, the Verilog and the symbol of any other size beside its GDS in `build/arrays/`.

### Outline

Each listed cell carries one box on the kit's place-and-route boundary layer (prBoundary, GDS 235/4), and the LEF's SIZE is that box. The cells that abut on a pitch take their pitch as their outline: the bitcell and the dummy edge cell 3.76 um by 2.97 um, a tile R x 2.97 um high and C x 3.76 um wide, the read inverter and the precharge 3.76 um wide and 2.90 um and 2.20 um high, and the well-tap strip 0.92 um by 2.72 um, whose rails and wells reach past it into the next row as those of the hd cells do. The blocks (the core, the column and every array) take the rectangle that holds every shape. A block is moved so that its outline starts at (0, 0), because a digital flow places a macro's GDS by its origin, and its LEF then needs no ORIGIN offset.

### LEF

The LEF abstract of a cell is a MACRO of CLASS BLOCK with FOREIGN and ORIGIN at (0, 0). Each port of the cell's `.subckt` line is a PIN of the same name, in the same order, with its direction and use. Its shapes are the metal under each label of the port in the top cell, on the layer of that label. Every other piece of li1, met1, met2 and met3 lies under OBS, which covers the whole outline on those layers and keeps clear of each pin by the kit's spacing to metal wider than 3 um (0.17 um on li1, 0.28 um on met1 and met2, 0.40 um on met3), so that a router can reach the pin from the edge. Drawn metal of other nets inside that clearance is kept in the OBS as drawn. The clearance must be the wide-metal one, because the OBS is one wide piece: with 0.14 um on met2 the router found no access point on four or five signal pins of each array (WE0, D0, PRE_N and an outer D or Q), which stand between two pieces of OBS wider than 3 um (`tests/test_openroad.py::test_narrow_clearance_copy_loses_access`, and the planted fault lef_obs_too_close in the `signoff run` M16 of `doc/ci_budget.md`). signoff counts li1 as a routing metal, so the OBS must cover it too. Nothing of a cell is drawn on met4 or met5, which stay free for your power grid, and the writer stops if a cell draws on them.

| Pin | Direction | Use | Layer | Shape |
|---|---|---|---|---|
| WE0 to WE(R-1), RE0 to RE(R-1) | INPUT | SIGNAL | met2 | from the left edge to the wordline driver's input |
| D0 to D(C-1) | INPUT | SIGNAL | met2 | from the bottom edge to the write drivers' input |
| Q0 to Q(C-1) | OUTPUT | SIGNAL | met2 | from the bottom edge to the read inverter's output |
| PRE_N | INPUT | SIGNAL | met2 | from the bottom edge to the PRE_N buffer's input |
| VDD | INOUT | POWER | met3 | two straps, from 0.31 um above the bottom edge to the top edge |
| VSS | INOUT | GROUND | met3 | two straps, from 0.31 um above the bottom edge to the top edge |

The table is for the arrays. In the bitcell, the tiles, the core and the column, WWL and RWL are inputs, RBL is an output, and WBL and WBLB are inouts, because the cell pulls on them during a write. In onarow_precharge, Q is the keeper's gate and so an input, and RBL is an inout that it shares with the read stacks. In onarow_read_inverter RBL is the input.

`tests/test_openroad.py` reads the kit's hd technology LEF and each array's LEF in OpenROAD 26Q2, links a top module that instances the array by its scalar pins, places the macro FIRM in a die about three times its size and runs the detailed router's pin access. The LEF files read with no warning about the macro, every pin of the instance is connected, and every signal pin has an access point (307 on the 33 signal pins of the 8x8 array, 470 on 49 of the 9x15 and 612 on 65 of the 16x16, at least 5 on each pin, in a run of `python3 -m pytest -s tests/test_openroad.py -k every_signal_pin` on 2026-12-25). Only the R0 orientation is placed, and no global or detailed route is run. A bus port (`.WE(we)`) or a wrong pin name only warns in `link_design` and leaves OpenROAD's exit status at 0, so check your flow's log for STA-0201.

The writer stops with a message and writes no file when the GDS or the netlist is missing, when the cell carries no outline or more than one, when the outline does not start at (0, 0), when a label names no port or lies on no metal, when a port has no label, or when a port's name gives no direction.

### Schematic symbols

Each listed cell and each array size has an xschem symbol whose pins are the ports of the cell's `.subckt` line, in the same order, so the instance line that xschem writes matches the netlist. `onarow/views/symbol.py` draws every symbol by one rule, the one of the bitcell's symbol that the hold, write and retention testbenches place. Inputs are on the left, outputs and inouts on the right, VDD at the top and VSS at the bottom. The pins lie on a 40-unit grid centred on a body 260 units wide, and the body is 40 units high per pin of the longer side, at least 80.

| Cells | Type | What xschem writes for an instance |
|---|---|---|
| onarow_bitcell8t, onarow_precharge, onarow_read_inverter | subcircuit | the instance line, and the subcircuit from the schematic beside the symbol |
| every other cell and every array size | primitive | the instance line only, so you include the cell's netlist in your deck |

To place the symbols, add both folders to `XSCHEM_LIBRARY_PATH` in your xschemrc, with `xschem/` first:

```
append XSCHEM_LIBRARY_PATH :/path/to/onarow/xschem:/path/to/onarow/build/symbols
```

The order matters because xschem looks for a subcircuit's schematic in the folder of its symbol. The copies of the three subcircuit symbols in `build/symbols/` have no schematic beside them, and if xschem finds them first, it writes an empty subcircuit and reports no error. For a primitive, include its netlist, for example `xschem/onarow_array8t_16x16.spice`, or `build/arrays/CELL.spice` for a size that `python3 -m onarow.arrays` built.

The testbench `xschem/views_bench.sch` (written by `xschem/views_bench.py`) places the 16x16 array's symbol once, with a pin on each of its pins named after the port. `make` netlists it into `build/benches/views.spice`, and `tests/test_symbol.py` requires its instance line to list the `.subckt` ports of `xschem/onarow_array8t_16x16.spice` in order. The same file holds every committed symbol equal to the writer's output and netlists each one alone.

### Behavioural Verilog

The model of each size is a module of the array's name whose ports are scalars, named and ordered exactly as on the array's `.subckt` line (WE0, not WE[0]), so that a netlist that instances it links against the LEF. VDD and VSS are ports only when `USE_POWER_PINS` is defined, as in the kit's cell models, and the model does not use them. `python3 -m onarow.views.verilog --out DIR WORDS BITS` writes one size, and with `--netlist FILE` it takes the ports from that netlist's `.subckt` line of the array. The generator stops without writing a file when the ports differ from those of the size in the cell's name. The model is meant for simulation and holds no timing checks, so the timing rules above are yours to keep.

A word follows D while its WE is high, and several WE can be high at once. A read phase is the time that PRE_N is high. Q does not return to 0 when RE falls. After a read of 1 the RBL floats low with the precharge device and the keeper both off, and after a read of 0 the keeper holds it high, so Q holds what was read until PRE_N falls. PRE_N must therefore fall after every RE.

| Condition | Q |
|---|---|
| PRE_N low, every RE low | 0 |
| PRE_N high, no RE high since PRE_N rose | 0 (the keeper holds RBL) |
| PRE_N high, RE of word r high | word r, ORed with every word read earlier in the read phase |
| PRE_N high, every RE low again | held, the bitwise OR of every word whose RE was high since PRE_N rose |
| PRE_N falls | 0 |
| several words read in one read phase, at once or one after the other | the bitwise OR of the words read, where an X bit gives X only if no other word read has a 1 there |
| WE and RE of one word both high in one read phase, in either order | X on every bit until PRE_N falls |
| RE high, X or Z while PRE_N is low | X on every bit until that RE is low, or until PRE_N falls if that RE is still not low when PRE_N rises |
| a word that was never written is read | X, held until PRE_N falls |
| RE is X or Z while PRE_N is high | X on every bit until PRE_N falls |
| PRE_N is X or Z | X on every bit, and once PRE_N is high again every held 1 is X and every held 0 stays 0 |
| WE is X or Z | its word becomes X, and a read of that word in the same read phase is X on every bit until PRE_N falls |

D that is X when written gives X in those bits, and the X is held after RE falls like any other bit read. WE high in the precharge or in an earlier read phase does not make the read X, and you can write one word while you read another. A write of a word after its RE has fallen in the same read phase is still X, because the rule covers the whole read phase. The model holds a read of 1 for any length of read phase, whereas in the array leakage slowly lifts the floating RBL, so a long read phase after a read of 1 is not modelled. The X rules need a four-state simulator such as Icarus Verilog.

If you assert RE of two words in the same read phase, the array returns the bitwise OR of the two words, because the read stack of every selected cell that holds 1 discharges the shared RBL. `tests/test_two_reads.py` shows this on the extracted read column at tt_27 and 1.2 V, with words 3 and 12 read together in all four combinations of their bits while every other cell holds 0 and then 1. With both stacks conducting, RBL fell 150 mV in 53 ps, against 91 ps with one (a run of that test on 2026-12-25). Two REs high one after the other in one read phase give the same OR, because a discharged RBL stays low until PRE_N falls, but no bench simulates that order on the column.

`tests/test_verilog.py` checks the model. Icarus Verilog replays the pattern bench's committed cycles (`xschem/pattern_data.txt`) on the 16x16 model and expects each of the 24 counted cycles to return the word that the pattern bench expects, sampling Q 0.1 ns before RE falls. `tests/cases/verilog_rules.v` drives each X case, the hold of Q after RE falls until PRE_N falls, two RE at once and one after the other in both orders, and the edges of the read phase. Every read in it checks Q again after RE has fallen. Yosys reads every file with `read_verilog` and `hierarchy -top`, with and without `USE_POWER_PINS`, so a synthesis flow can take the module as a black box, and its ports are compared with the `.subckt` ports of each size. `tests/test_views_names.py` holds the Verilog's ports, the `.subckt` ports, the LEF's pins and the symbol's pins equal for the listed arrays, and the Verilog's ports equal to the `.subckt` ports for all 81 sizes.
