# Read wordline driver attempts

The array drives every RWL and the buffered PRE_N with one sky130_fd_sc_hd__buf_16. The patches in this folder rebuild the array with the other drivers that were tried for the stretch row rbl_swing_1v0, and `table.py` tabulates their runs. `doc/design_review.rst` (The read wordline driver) gives the table and the choice.

| Patch | RWL and PRE_N driver | Width added to every array (um) |
|---|---|---|
| `buf_4.patch` | one buf_4, the driver before the attempts | none, 7.36 less than buf_16 |
| `buf_8.patch` | one buf_8 (attempt 1) | 2.76 |
| `clkbuf_16.patch` | one clkbuf_16 (attempt 2) | 6.44 |
| `pair_clkbuf_16.patch` | two clkbuf_16 in parallel, a welltap apart, with their A pins tied on met2 (attempt 3) | 16.56 |

The width is counted from a single buf_4. Everything left of the RWL buffer moves out by it, and so do the left straps and the write drivers' rows.

## Running an attempt

Apply a patch in a copy of the repository, never in your working tree, and build and run it there:

```
git apply benches/drivers/buf_8.patch
python3 xschem/array.py
make
signoff run signoff/onarow.toml --only drc,lvs,pex
signoff sim signoff/onarow.toml read leak --corner tt_27,ss_27,ff_27,sf_27,fs_27,ss_n40,ss_125,ff_n40,ff_125 --at vdd=1.2,1.0 -j 2 --out full
```

The 36 runs of one attempt took 1,286 s (buf_4) to 1,806 s (two clkbuf_16) of ngspice in all on the 8-core machine while other runs shared it, so plan about 15 minutes on 2 cores. A run holds 2.3 GB (buf_4) to 3.1 GB (two clkbuf_16). Then, from the repository, tabulate any number of attempts, each named and given the copy that holds its `build/` and its `full/` run:

```
python3 benches/drivers/table.py buf_4=COPY1 buf_8=COPY2 clkbuf_16=COPY3 pair_clkbuf_16=COPY4 buf_16=COPY5
```

For each attempt it prints the 16x16 array's width and area per bit, swing_ns and access_ns at ss_n40, ss_27 and sf_27 at 1.0 V and at ss_n40 at 1.2 V, read0_margin_mv at fs_27 at both supplies, the worst swing and access at each supply, the binding rows at 1.2 V that miss (rbl_swing, rbl_ratio, read0_margin, read_back), and t_setup(PRE_N) at ss_n40 at both supplies. t_setup(PRE_N) is taken from the delays of the two buffers in the read run: the buffered PRE_N at 90% of VDD after PRE_N at VDD/2, less RWL15 at VDD/2 after RE15 at VDD/2. It stops with exit status 1 when a run folder, a figure or an edge is missing or a table can't be read. `tests/test_driver_table.py` holds its tests.
