# Review-case studies

These ngspice decks study the cases R2-1 to R2-3 of the second design review (see `doc/design_review.rst` and `doc/array.md`), and the finding L1 of the bitcell layout. The array is not built yet, so each deck takes the bitcell's schematic netlist and adds ideal or kit elements for the parts of the array that it needs. Each deck runs one block at one corner. The decks are studies and not sign-off rows, and CI does not run them.

| Deck | Case | Corner | Circuit |
|---|---|---|---|
| `rbl_droop.sp` | R2-2 | ff_125 | Two columns of 16 bitcells on one RBL each, with 25 fF on RBL and an ideal precharge switch that opens at 10 ns. Column a has the selected cell at 0 and the 15 others at 1. Column b has every cell at 0. |
| `d_hold.sp` (written by `d_hold.py`) | R2-1 | ss_n40 | One bitcell with WWL driven by buf_4 from WE, WBL by buf_4 from D and WBLB by inv_4 from D, and lumped loads for the rest of the word and column. 65 copies let D rise from 100 ps before to 1500 ps after WE falls, in 25 ps steps. |
| `pd_width.sp` | L1 | fs_27 | The bitcell with PD0 and PD1 at 0.55/0.15 beside a six-device write core with the bitcell's other sizes and PD at 0.42/0.15, both written by a WWL ramp of 1 us with WBL at 0 V and WBLB at VDD. |
| `read_during_write.sp` | R2-3 | tt_27 | Two bitcells of one word holding 01, each with a precharged RBL, 25 fF and the skewed read inverter (pfet_01v8 1.26/0.15, nfet_01v8 0.42/0.15). RWL and WWL rise together while ideal sources drive the data 10. |

## Running the studies

You need the bitcell netlist and the kit. Build the netlist and run the decks from the repository root:

```
make netlists
python3 benches/review/run.py
```

The runner starts every deck at once with `ngspice -b`, each in its own folder under `build/review/`, where it also copies the kit's `spinit` as `.spiceinit` and leaves `ngspice.log`. Every deck runs with one thread, the KLU solver and gmin 1e-15. The decks name the kit as `$PDK_ROOT/sky130A/...`, which ngspice expands itself, so no include file is generated. A deck stops with exit 1 and prints no figure when its state check fails. The runner fails with a message when a deck exits non-zero, prints an `Error` line, runs longer than 300 s, or leaves out a figure or prints one that is not a number.

Every deck checks the stored nodes before it measures. `rbl_droop.sp` checks that every S node stays on its rail for the whole run. `d_hold.sp` checks that every copy has written its 0 before WE falls. `read_during_write.sp` checks the old word before the phase and the new word at its end.

## Results

The figures below come from one run of `python3 benches/review/run.py` on 2026-12-25, with ngspice 45 and the sky130A models of `libs.tech/combined`. The run took about 60 s, most of it in `d_hold.sp`.

### R2-2, RBL droop at ff_125

Times and voltages are taken from the release of the precharge at 10 ns. The 15.6 us point is one read phase of a 32 kHz clock.

| Figure | 15 cells at 1 | Every cell at 0 |
|---|---|---|
| Time to RBL = VDD/2 (us) | 4.68 | 10.45 |
| RBL at 15.6 us (V) | 0.0002 | 0.347 |
| Droop after 20 us (mV) | 1200 | 1045 |
| Column current just after release (nA) | 3.94 | 1.59 |
| Column current at RBL = VDD/2 (nA) | 2.62 | |

RBL reaches VDD/2 in 4.7 us, which is sooner than the 7 us that the plan's figures gave, because the column leaks 3.9 nA and not 2.1 nA. A column of zeros also droops to VDD/2 in 10.4 us, because the column still leaks about 1.6 nA through the selected cell and the 15 unselected cells. t_read_max at ff_125 must therefore stay well below 4.7 us. A 32 kHz phase of 15.6 us fails even when every cell stores 0, because RBL is then at 0.35 V and Q reads 1. The droop of 61 mV after 20 us that the first review reported is not reproduced with either data pattern.

As a hand check, 25 fF discharged by 0.6 V at a constant 3.94 nA takes 3.8 us, and at 2.62 nA it takes 5.7 us. The simulated 4.68 us lies between them, and the junctions on RBL add a little capacitance to the 25 fF. The same check for the column of zeros gives at least 9.5 us against 10.45 us. A run with a 2 ns step and gmin 1e-16 moved every figure by less than 0.01%.

### R2-1, D hold at ss_n40

| Figure | Value |
|---|---|
| Cell flips when D rises as WE falls (flipped) | 1 |
| S after the write with D rising as WE falls (V) | 1.2 |
| Earliest D edge after WE's fall that keeps the 0 (t_hold_ps) | 850 |
| WE falling to WWL falling, 50% points (ps) | 1239 |
| D rising to WBLB falling, 50% points (ps) | 67 |

The case is real. When D rises as WE falls, WBLB falls 67 ps after D, while WWL falls 1.24 ns after WE, and the cell takes the new value of D. D must be held for 850 ps after WE falls at this corner. At 800 ps the cell flips, and at 825 ps it is still unresolved (0.4 V) at the end of the run, which the deck counts as lost. Both times are taken at the 50% points of the input pins, and a run with a 2 ps step gave the same results.

The loads are estimates. WWL carries 29 fF, which stands for 30 PG gates of 0.55 fF (the cgg of nfet_01v8 0.55/0.15 when on, from the kit model at ss_n40) and 60 um of met1 at 0.2 fF/um. Each bitline carries 18 fF, which stands for 15 PG drains of 0.5 fF (junction and overlap) and 50 um of met2 at 0.2 fF/um. The hold time follows the WWL fall time, so a heavier WWL on the extracted array will raise it.

### R2-3, read during write at tt_27

A bit is the level of its node S, and the word is written bit 1 first, so 01 is bit 1 = 0 and bit 0 = 1. Q is captured 3 ns after RWL and WWL rise.

| Figure | Value |
|---|---|
| Q of bit 1 (q1) | 1 |
| Q of bit 0 (q0) | 0 |
| RBL of bit 1 at capture (V) | 0.00002 |
| RBL of bit 0 at capture (V) | 1.150 |
| RWL rising to S of bit 0 falling, 50% points (ps) | 47 |
| Read returned the old word (read_old) | 0 |
| Read returned the new word (read_new) | 1 |

With ideal, aligned wordline edges at tt_27 the read returns the new word 10, not 11 as the review case says. Bit 0 is written within 47 ps, so its RBL falls by only 50 mV before its read device turns off, which is far above the trip point of the read inverter. The result depends on the skew between RWL and WWL and on the corner, because an RWL that leads WWL lets bit 0 discharge its RBL further. Only this one timing and corner was run, so the rule that WE and RE of one word are not asserted together still stands.

### L1, write trip against the pull-down width at fs_27

These figures come from a run of `python3 benches/review/run.py` on 2026-12-25 after the pull-ups were lengthened to 0.42/0.20 in the bitcell and in the deck's write core. The other decks gave the same figures as the tables above in that run, to the printed digits.

| Figure | Value |
|---|---|
| Write margin with PD at 0.55/0.15 (margin_pd055_mv) | 270.5 |
| Write margin with PD at 0.42/0.15 (margin_pd042_mv) | 277.6 |

The wider pull-down of the other inverter lowers its trip point, so S must fall further before the cell flips, and the margin at fs_27 drops by 7 mV. Both lie above the 200 mV row. An earlier run with the first pull-ups (0.42/0.15) in both gave 234.4 mV and 241.6 mV, the same drop of 7 mV, and its 241.6 mV agreed with the 238 mV to 239 mV of the design review's schematic runs.

## Limits of the method

Every deck is a schematic run with lumped loads and no wire resistance. The precharge is an ideal switch, so the leakage of the real precharge pfet, which would hold RBL up, is left out of `rbl_droop.sp`. The wordline and bitline loads of `d_hold.sp` are estimates from device capacitances and a wire length, not from an extraction. `read_during_write.sp` uses ideal sources for WWL, RWL and the bitlines.
