# Onarow 8T SRAM array

The array (onarow_array8t_RxC) holds R words of C bits, with R and C from 8 to 16, and runs from a 1.2 V rail. Each word has its own write port and read port, so you can write one word while you read another. Your chip keeps the decoder and the clocking in its own logic and drives one-hot word enables into the array.

The arrays onarow_array8t_8x8, onarow_array8t_9x15 and onarow_array8t_16x16 are built and signed off in DRC, LVS and extraction, and `python3 -m onarow.tiler WORDS BITS` builds any other size. A smoke transient writes and reads the extracted 16x16 array through its own drivers. The read column (onarow_column8t_16, 16 bitcells on the precharge, keeper and read inverter of one bit) has its own bench on the extracted layout at every corner. Figures that no bench of the project makes come from schematic studies in `benches/review/`.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| WE | input | R | Write enable of each word, active high. A buffer drives WWL of the word. |
| RE | input | R | Read enable of each word, active high. A buffer drives RWL of the word. |
| PRE_N | input | 1 | Precharges every RBL to VDD while low. It must be high while any RE is high. |
| D | input | C | Write data. The write drivers put D on WBL and its complement on WBLB. |
| Q | output | C | Read data, the inverted RBL of each bit. |
| VDD | supply | 1 | 1.2 V, or 1.0 V for the stretch rows. |
| VSS | supply | 1 | Ground, and the only net that taps the substrate. |

## Operation

Every cell powers up in an unknown state, so you must write a word before you read it.

A read starts with PRE_N low and every RE low. The read phase begins when PRE_N rises and RE of one word is asserted. Each bit of that word whose stored value is 1 discharges its RBL, and Q follows through the column's read inverter. The read phase ends when RE falls and PRE_N goes low again. A keeper holds every RBL that reads 0 at VDD, so the read phase may last as long as your clock needs, including a stopped clock.

A write asserts WE of one word for one pulse while D is stable. Every bit of the word is written together. The write drivers hold WBL and WBLB at all times, because a cell is written only while its WWL is high.

## Floor plan

![onarow_array8t_16x16](array8t_16x16.png)

The picture shows onarow_array8t_16x16, drawn from `build/gds/onarow_array8t_16x16.gds` by `doc/render.py`. The core sits in the middle: the bitcells inside a ring of dummy edge cells and a p-tap guard ring on VSS (see `doc/bitcell.md`). The periphery is placed around it in three blocks.

- The wordline drivers sit left of the core in one sky130_fd_sc_hd row per word. Each row holds an `onarow_welltap` strip, the WWL buffer and, next to the core, the RWL buffer, both sky130_fd_sc_hd__buf_4 (cell `onarow_wordline_drivers_R`).
- The column foot of every bit (`onarow_read_inverter` over `onarow_precharge`) hangs under the guard ring at the bit pitch, mirrored with the bits as the core is. A met1 and p-implant bridge joins the read inverter's VSS rail to the ring.
- The write drivers sit in two hd rows under the foot (cell `onarow_write_drivers_C`). Row A holds a sky130_fd_sc_hd__buf_4 from D to WBL, and row B, mirrored under it, a sky130_fd_sc_hd__inv_4 from D to WBLB. One more buf_4, left of bit 0 in row A, buffers PRE_N, so that the PRE_N pin sees one gate.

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
| VDD, VSS | met3 | the left straps, which run the height of the array |

## Area

| Array | Width x height (um) | Area (um2) | Area per bit (um2) |
|---|---|---|---|
| onarow_array8t_8x8 | 48.84 x 43.79 | 2138.7 | 33.4 |
| onarow_array8t_9x15 | 75.16 x 46.76 | 3514.5 | 26.0 |
| onarow_array8t_16x16 | 78.92 x 67.55 | 5331.0 | 20.8 |

The areas are the lvs figures of `signoff run signoff/onarow.toml` on 2026-12-25, and the outlines are the bounding boxes of the built GDS files. The bitcell alone is 11.45 um2, so the periphery and the ring take 45% of the 16x16 array and 66% of the 8x8 array.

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

The column bench (`xschem/column_bench.sch`) runs on the extracted column in two parts. The cells are written through WWL, WBL and WBLB at the start of each part, and the post script (`onarow/measure/column.py`) checks the stored node of all 16 words before the read starts. If one of them is more than 10% of VDD away from its rail, the bench prints no figure.

- The keep part writes 0 into word 15 and 1 into the 15 others, releases the precharge and holds RWL15 high for 20 us with a 5 ns maximum step. keep_ok is 1 when Q stays below VDD/2 for the whole window. RBL is then tied through a 1 S conductance to a source at VDD and then 150 mV lower. The first current is the column's leak, and the difference is the keeper's current.
- The swing part writes 1 into word 15 and 0 into the others, and raises RWL15 from a source at the column's edge with a 50 ps edge and a 25 ps step. swing_ns runs from RWL15 at VDD/2 to RBL 150 mV below VDD, and access_ns to Q at VDD/2. RBL is then tied to VDD for the read current.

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
| tt_27, 1.2 V | 1 | 0x5555 | 0xAAAA | 1.075 | 1.075 | `signoff run signoff/onarow.toml`, commit 2d27275 |
| ss_n40, 1.2 V | 1 | 0x5555 | 0xAAAA | 2.344 | 2.345 | the same run |
| ss_n40, 1.0 V | 1 | 0x5555 | 0xAAAA | 28.416 | 28.399 | `signoff sim signoff/onarow.toml smoke --corner ss_n40 --at vdd=1.0`, outside CI, commit 9de3eae |

The 1.0 V timing above is the third that was tried on the extracted array at ss_n40, each in a `signoff sim` run of 2026-12-25 outside CI:

- A 30 ns WE pulse with D held 20 ns read word 0 as 0xFFFF. WWL0 fell after D had changed, so the next data wrote its ones into word 0.
- A 30 ns pulse with D held 40 ns read both words back, but the cells of word 0 that had to fall to 0 were still at 0.30 V when the read began (write_ok 0). A rerun that saved WWL0 showed it reaching only 0.75 V in the 30 ns pulse and falling to 0 about 33 ns after WE fell.
- A 60 ns pulse with D held 50 ns wrote both words fully, and they read back with every cell on its rail.

The design review's schematic study needed about 25 ns and 16 ns. The extracted array needs more, because its wordlines carry the wiring's capacitance. At 1.0 V the access time is 28.4 ns against the 3 ns of the swing row, which is a stretch row at 1.0 V.

These figures are not the pattern row, which comes with the array's benches. The timings are generous at 1.2 V and are not t_hold(D) or t_pulse(WE), which are still to be measured.

## Timing rules

You must keep the rules below. t_hold(D) and t_pulse(WE) will be measured on the extracted array and given in the Liberty files and the datasheet.

| Parameter | Rule | Measured |
|---|---|---|
| t_hold(D) | D must not change for at least t_hold(D) after WE falls. | At every corner and supply that a pattern row runs at, on the extracted 16x16 array. Not built yet. |
| t_pulse(WE) | WE must stay high for at least t_pulse(WE). | As t_hold(D). Not built yet. |
| Read phase | Any length, because the keeper holds a read of 0. | keep_ok and keeper_ratio of the column bench, above. |

t_hold(D) is the shortest hold after which the stored node moves by less than 10% of VDD. The D hold time is needed because, when D changes as WE falls, the write driver moves WBLB through a single inverter stage while WWL falls later through the wordline buffer, and the cell that was just written can take the new value of D. This is worst at ss_n40, where a schematic study with estimated loads (`benches/review/d_hold.sp`) needed 850 ps at 1.2 V. A hold 25 ps shorter than t_hold(D) can leave the cell metastable, so the pattern bench changes D at t_hold(D) plus 20%. At 1.0 V and ss_n40 the hvt pull-ups of the hd buffers are so slow that WWL fell 21.5 ns after WE, D had to be held 18 ns, and a WE pulse of 3.5 ns wrote nothing, so both limits are given per supply.

WE and RE of one word must never be asserted in the same read phase. Depending on the skew between the wordlines, a word that is read while it is written can return neither the old nor the new word, so the behavioural Verilog returns X on Q in that case. Writing one word while reading another is allowed.
