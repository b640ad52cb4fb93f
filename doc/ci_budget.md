# CI budget

CI runs `signoff run signoff/onarow.toml` on 2 cores and must finish within 60 minutes. The budget aims at 45 minutes for sign-off. Nearly all of the time goes to ngspice on the extracted 16x16 array (3,274 devices, Magic's "c" extraction), one thread per run.

An array run costs a fixed start and then a rate for each simulated nanosecond. The start is about 69 s. Reading the kit's models and the netlist takes about 11 to 18 s of it, and the initial point with every stored node set by `.ic` takes 52 to 70 s. The transient then costs about 2.8 s per simulated ns at a 25 ps maximum step. Every bench of the array is built and measured: the leak and read benches in M14, the wtrip and pattern benches in M15, and all of them again with the buf_16 read wordline driver in M17 and M18. With the deck settings of "Bringing the budget back" the locked rows and the views' checks need 5,006 s on one thread, or 41.7 minutes on 2 cores, without dropping a row. The buf_16 driver brings the extracted 16x16 array from 3,274 to 3,852 devices and each of its runs to about 2.7 GB, and a read run took 9% (1.2 V) to 14% (1.0 V) longer than with the buf_4, while the shorter t_setup(PRE_N) shortened the pattern's cycles.

## Measured runs

Every run was made on 2026-12-25 on the 8-core machine that builds the project, with ngspice-45 and KLU. M1 to M10 are copies of the deck that `signoff sim signoff/onarow.toml smoke --corner tt_27 -j 1` ran, with its `cells.spice` and `.spiceinit` beside it, changed only as the table says. M11 copies the deck of `--corner ss_n40 --at vdd=1.0` (WE pulse 60 ns, D hold 50 ns, read and precharge 60 ns). Each copy ran alone as `/usr/bin/time ngspice -b run.sp`, with `rusage all` added after `run`, and the decks set `num_threads=1`. Load is the one-minute load average that `uptime` gave just before the run. Other project work shared the machine during some runs, so M1 to M4 ran twice. The figures in the last column come from `python3 -m onarow.measure.smoke` on the run's folder.

| Id | Deck | Load | Wall (s) | CPU (s) | Transient (s) | Result |
|---|---|---|---|---|---|---|
| M1 | `.op` in place of `.tran` | 3.45, 1.07 | 17.8, 13.7 | 17.8, 13.7 | none (op 3.1, 2.6) | every stored node at 0.55 V, because an op does not apply `.ic` |
| M2 | as signoff ran it, 33 ns at 25 ps | 3.33, 1.28 | 161.1, 155.6 | 161.0, 155.6 | 94.5, 81.9 | smoke_ok = 1, access0_ns = 1.075 |
| M3 | M2 at a 100 ps maximum step | 2.22, 1.95 | 110.8, 87.9 | 110.6, 87.8 | 27.8, 25.6 | smoke_ok = 1, access0_ns = 1.077 |
| M4 | M2 stopped at 2 ns, before the first edge | 1.32, 1.25 | 74.0, 71.2 | 74.0, 71.2 | 3.5, 4.6 | every stored node on its rail |
| M5 | every edge moved past 1 us, 1 us at a 1 ns maximum step | 1.60 | 106.4 | 106.3 | 38.9 | every stored node on its rail |
| M6 | M2 saving only the 21 nets of `smoke_read.txt` | 0.83 | 163.2 | 163.2 | 100.5 | no faster than M2 |
| M7 | M4 with `.nodeset` in place of `.ic` | 1.08 | 49.0 | 49.0 | 4.5 | stored nodes up to 0.65 V off their rails |
| M8 | M4 and M2 with `uic` | 1.39, 1.53 | 15.3, 98.8 | 15.3, 98.8 | 5.8, 87.0 | stored nodes up to 0.47 V off their rails in the first 2 ns |
| M9 | M4 with ngspice's Sparse solver in place of KLU | 1.56 | 104.5 | 104.5 | 12.5 | the initial point took 82 s |
| M10 | M4 and M2 with hold switches in place of `.ic` | 1.44, 1.22 | 19.4, 112.9 | 19.4, 112.9 | 5.7, 98.2 | smoke_ok = 1, access0_ns = 1.075 |
| M11 | ss_n40 at 1.0 V, 414 ns at 100, 250 and 500 ps | 1.54, 2.98, 3.03 | 324.3, 162.3, 107.0 | 324.2, 162.3, 107.0 | 255.7, 95.9, 49.3 | smoke_ok = 1 at every step, access0_ns = 28.416, 28.391 and 28.399 |
| M12 | `signoff sim` of the smoke at tt_27 and at ss_n40, side by side | not noted | 188.0, 186.0 | 178.4, 180.1 | ngspice 179.6, 177.7 | smoke_ok = 1 at both |
| M13 | `signoff run signoff/onarow.toml`, 11:15 to 11:20, all 8 cores | 2.87 during the run | 262.4 | 829.2 | | SIGNOFF OPEN, the array benches pending |
| M14 | `signoff run signoff/onarow.toml` at commit fbc9949 with the leak and read benches, 13:43 to 13:51, all 8 cores | not noted | 444.5 | | | every leak and read row measured and the read_stack_bypassed fault caught. SIGNOFF FAIL, because `signoff/pending` still listed the leak and read rows and the pullup_widened patch no longer applied to the moved floor plan, both mended after the run |
| M15 | `signoff run signoff/onarow.toml -j 6` with the wtrip and pattern benches, on the files of commit 4cbafe4, 16:49 to 17:06, while two scratch pattern runs shared the machine | not noted | 1009.5 | 4528 (user) | | every row of the array measured, every pattern cycle good at all six corners and supplies. SIGNOFF OPEN, with only the well-tap's lvs (a tool: row) open. spec took 905.8 s and faults 102.2 s |
| M16 | `signoff run signoff/onarow.toml -j 6` with the views (lef and rebuilt checks and three more faults), on the files of commit b55cc5e, 20:54 to 21:11, while pytest shared the machine | not noted | 984.8 | 4207 (user) | | SIGNOFF OPEN, with only the well-tap's lvs open. lef took 3 s, rebuilt 3 s, spec 862 s and faults 122.4 s |
| M17 | `signoff run signoff/onarow.toml -j 2` with the buf_16 read wordline driver and the column's hold part, on the files of commit 418341a, 2026-12-26 01:30 to 02:14, while `make timing` ran five array runs beside it | not noted | 2627 | 4944 (user) | | SIGNOFF OPEN, with only the well-tap's lvs open, on the write timing table of 2026-12-25. spec took 2,466 s and faults 160 s |
| M18 | `signoff sim signoff/onarow.toml pattern --corner tt_27,fs_27,ss_n40,ff_125 -j 4` on the write timing of `make timing` of 2026-12-26, 02:14 to 02:24 | not noted | | | | 24 good cycles at all six corners and supplies, with cycles of 9 ns and 120 ns |

In M10, each of the 512 `.ic` lines becomes a switch (`sw`, 10 Ohm on, 1e15 Ohm off) from the stored node to VDD or ground, and every switch opens between 0.5 and 0.6 ns. The initial point is then an ordinary operating point, and the cells run free from 0.6 ns on.

The run logs of signoff's own runs hold no timing. For M12 and M13, the seconds of ngspice are taken from the time signoff wrote `run.sp` to the time `run.log` (or `post.log`) was last written, in each run's folder. M13 ran up to eight runs at a time.

## How a run is reckoned

The seconds of an array run are its start plus its simulated length times the rate at its step.

| Part | Seconds | From |
|---|---|---|
| start with `.ic` (models, netlist, initial point) | 69 | wall less transient of M2 to M6, eight runs from 62 to 83 s |
| start with hold switches | 14.2 | M10, 13.7 and 14.7 s |
| one operating point, whole run | 15.7 | M1 |
| transient at 25 ps | 2.8 per ns | M2 and M6, 2.48 to 3.04 |
| transient at 100 ps, 1.2 V | 0.81 per ns | M3 |
| transient at 100 ps, 1.0 V | 0.62 per ns | M11 |
| transient at 500 ps, 1.0 V | 0.119 per ns | M11 |
| transient at 1 ns, cells at rest | 0.039 per ns | M5 |

As a check of this reckoning at one point, the start and the rate at 25 ps give 69 + 2.8 x 33 = 161 s for the smoke's 33 ns, against the 179.6 s and 177.7 s that ngspice took for it under `signoff sim` at tt_27 and ss_n40 (M12), 10% more.

Taken over whole runs, the smoke deck costs 4.7 s per simulated ns at 25 ps (M2) and 2.7 s at 100 ps (M3). These figures fold the start into the rate, so they overstate long runs and understate short ones.

The transient of M2 took 94.5 s in one run and 81.9 s in the other, and M6 took 100.5 s for the same 1,382 time points, so read every figure as good to about 20%. The ss_n40 smoke took 1% less than tt_27 side by side in M12 and 7% more in M13, so the table uses the rates of tt_27 at every corner.

## Run lengths

| Bench | Length and step | Basis |
|---|---|---|
| leak | two DC sweeps of two points | Measured in M14. A source holds S of every cell, so each state is one operating point, and the second sweep repeats the first at a tenfold lower gmin. |
| read | 10.2 ns at 25 ps (1.2 V), 102.2 ns at 100 ps (1.0 V) | Measured in M14. Hold switches set the cells, a DC sweep of a lone read inverter (about 55 points) comes first, and the read window is 6 ns at 1.2 V and 60 ns at 1.0 V after a PRE_N lead of 2 ns and 40 ns. |
| pattern | 26 cycles of 9 ns and 2 ns, 236 ns at 100 ps | Measured in M15 with 10 ns cycles and in M18 with 9 ns. The cycle is set by the read part at ss_n40 (`doc/array.md`, Pattern bench), and each cycle writes one corner word and reads the other. |
| pattern_1v0 | 26 cycles of 120 ns and 2 ns, 3,122 ns at 500 ps | Measured in M15 with 140 ns cycles and in M18 with 120 ns, with the cycle set by the read part at ss_n40 and 1.0 V |
| wtrip | 1 us ramp and 25 ns at 1 ns | Measured in M15. A run took 49 to 60 s, half of the 108 s that M5 gave, because the wtrip deck starts from hold switches in place of `.ic`. |

## Budget

Most rows give the seconds of M17's runs from their folders under `build/signoff/onarow/spec/`, including the post script, printed by `python3 doc/run_seconds.py BENCH`, with their mean as the seconds per run. M17 ran two runs at a time beside five runs of `make timing` on 8 cores. The pattern rows give the mean of M18's runs, which used the write timing table of 2026-12-26, because M17's pattern runs still took the table of 2026-12-25. The fault rows and the views' rows keep the seconds of M13, M14 and M16, since M17 gives only the faults' 160 s in all.

| Item | Runs | Simulated length | Step | Seconds per run | Seconds | Basis |
|---|---|---|---|---|---|---|
| leak (rbl_ratio) | 9 | two operating points, twice | none | 14.2 | 127.9 | M17 |
| leak (rbl_ratio_1v0) | 9 | two operating points, twice | none | 14.1 | 127.3 | M17 |
| read (rbl_swing, read0_margin, read_back) | 9 | 10.2 ns | 25 ps | 54.6 | 491.0 | M17 |
| read (the rows at 1.0 V) | 9 | 102.2 ns | 100 ps | 82.5 | 742.7 | M17 |
| pattern | 4 | 236 ns | 100 ps | 240.5 | 962.0 | M18 |
| pattern_1v0 | 2 | 3122 ns | 500 ps | 452.0 | 904.0 | M18 |
| wtrip (wtrip_margin and wtrip_margin_all) | 9 | 1025 ns | 1 ns | 56.2 | 505.9 | M17 |
| wtrip (wtrip_margin_1v0) | 2 | 1025 ns | 1 ns | 55.8 | 111.6 | M17 |
| smoke | 2 | 33 ns | 25 ps | 149.8 | 299.5 | M17 |
| hold | 58 | its own | its own | 1.02 | 58.9 | M17 |
| write | 58 | its own | its own | 0.49 | 28.6 | M17 |
| retention | 9 | its own | its own | 13.61 | 122.5 | M17 |
| column | 18 | its own | its own | 9.97 | 179.4 | M17, with the hold part of a read of 1 |
| drc | 1 | none | none | 12 | 12 | M17 |
| lvs | 1 | none | none | 21 | 21 | M17 |
| pex | 1 | none | none | 21 | 21 | M17 |
| fault poly_diff_spacing | 1 | none | none | 34.2 | 34 | M13 |
| fault pullup_widened | 1 | its own | its own | 14.1 | 14 | M13 |
| fault guard_ring_deleted | 1 | none | none | 5.7 | 6 | M13 |
| fault guard_ring_deleted_array | 1 | none | none | 5.7 | 6 | M13 |
| fault keeper_removed | 1 | its own | its own | 13.2 | 13 | M13 |
| fault rbl_via_removed | 1 | none | none | 20.4 | 20 | M13 |
| fault read stack bypassed | 9 | two operating points, twice | none | 17.7 | 159.3 | M14, the leak's own runs |
| fault read stack shortened | 0 | none | none | 0 | 0 | out of reach |
| lef | 1 | none | none | 3 | 3 | M16 |
| rebuilt | 1 | none | none | 3 | 3 | M16 |
| fault lef_li1_uncovered | 1 | none | none | 13 | 13 | M16 |
| fault lef_obs_too_close | 1 | none | none | 15 | 15 | M16 |
| fault verilog_read_during_write | 1 | none | none | 4 | 4 | M16 |
| Total on one thread | | | | | 5005.6 | |
| On 2 cores | | | | | 2502.8 | |

The `.ci/run` of a clean clone at commit 22a4331, with an empty HOME and held to two cores by `taskset -c 0,1` on 2026-12-25, took 579 s in all. pytest took 191 s, and signoff reported drc 17 s, lvs 32 s, pex 32 s, spec 329 s and faults 37 s, with the array benches other than the smoke still pending. Some of signoff's checks run side by side, so their seconds add up to more than their share of the 579 s. With the leak and read benches and the bypassed read stack fault, the same kind of run at commit eea632f took 1,426 s in all. pytest took 232 s, and signoff reported drc 12 s, lvs 20 s, pex 20 s, spec 879 s and faults 126 s. The leak runs took 211 s and the read runs 1,005 s there, two at a time, against 269 s and 1,101 s in M14. With the wtrip and pattern benches, the same kind of run at commit ab17b8d took 2,747 s in all. pytest took 444 s, and signoff reported drc 14 s, lvs 24 s, pex 24 s, spec 2,166 s and faults 120 s. Its six pattern runs took 221 to 233 s at 1.2 V and 423 and 469 s at 1.0 V, and its eleven wtrip runs 42 to 60 s, two at a time. With the views, the `.ci/run` of a clean clone at commit b55cc5e, with an empty HOME, CI=true, no `../shared` beside it and all 8 cores, took 1,299 s. pytest took 441 s, and signoff reported lef 3 s, rebuilt 3 s, drc 13 s, lvs 9 s, pex 9 s, spec 735 s and faults 105 s.

The `.ci/run` of a clean clone at commit cf1ddb4, with the buf_16 read wordline driver, an empty HOME and two cores (`taskset -c 0,1`) on 2026-12-26, ended with exit 0 in 3,018 s (50.3 min), against 2,425 s with the buf_4. pytest took 533 s, and signoff reported rebuilt 1 s, lef 3 s, drc 13 s, lvs 21 s, pex 21 s, spec 2,300 s and faults 168 s. That leaves under 10 minutes of the 60, so the Liberty models check must be timed against this run.

The sum on 2 cores is the sum on one thread divided by 2. Signoff keeps both cores busy with runs of one thread, and the longest run (pattern_1v0, 2,811 s) is shorter than half the sum. The build and pytest come on top of the table (pytest took 191 s in the CI run above). `tests/test_ci_budget.py` checks that the rows add up.

The longest single run is a pattern_1v0 run of 472 s (M18), well inside the bench's limit of 25 minutes (`minutes = 25`) and signoff's 30. pytest adds two tests that run the extracted array through `signoff sim`: `tests/test_array_write.py` (the wtrip and write benches at fs_27, about 80 s) and `tests/test_write_timing_runs.py` (five trials of the write timing at ss_n40 and 1.2 V, two at a time).

## Bringing the budget back

The settings below are listed in order, and each saving is counted after the ones above it, as they were reckoned before the pattern and wtrip benches were built. The pattern and wtrip benches take the first four. The wtrip ramp stays at 1 us, as the architecture's budget sets it, because with hold switches a run already takes about 55 s.

| Setting | Rows | Saved (s) | 2 cores after it (min) | Cost in accuracy |
|---|---|---|---|---|
| hold switches in place of `.ic` | pattern, pattern_1v0 and wtrip (15 runs) | 822 | 100.4 | None seen at tt_27 and 1.2 V, where M10 gave the figures of M2. An open switch leaks 1.2 fA at 1.2 V, as a gmin of 1e-15 does. |
| 500 ps step | pattern_1v0 | 4431 | 63.5 | M11 read back the same words, and its access times moved by 25 ps or less over 28.4 ns. A run then takes 540 s, inside the 30-minute limit. |
| 100 ps step | pattern | 2500 | 42.7 | M3 read back the same words at 1.077 ns against 1.075 ns. The sources' edges are faster than 10 ns, but ngspice still places a point at every corner of a PWL source, and D changes 2 ns after WE falls, twenty steps. |
| write one word and read the other in the same cycle | pattern, pattern_1v0 | 478 | 38.7 | None, because the write and read ports are independent. The cycle becomes a read and its precharge, 10 ns at 1.2 V and 120 ns at 1.0 V. |
| ramp over 250 ns | wtrip | 264 | 36.5 | The slope is four times steeper, so the trip is read later by the cell's flip time times the slope. This was not measured. |

The first three settings bring the sum to 42.7 minutes on 2 cores, and all five to 36.5 minutes. These settings were tried and do not help:

- Saving fewer nodes: M6, with only the read nets saved, ran no faster than M2.
- `.nodeset` or `uic` in place of `.ic`: both left stored nodes far off their rails (M7 and M8), so the state check fails.
- The Sparse solver: its initial point took longer than KLU's (M9).
