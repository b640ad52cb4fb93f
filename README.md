# Onarow

Onarow is a library of layout primitives for the SKY130 process and of the low-voltage 8T SRAM arrays that are built from them. An array holds from 8 to 16 words of 8 to 16 bits (8x8 up to 16x16) and runs from a 1.2 V rail. Every word has a write wordline and a read wordline, so one word can be written while another is read. The bitcell (onarow_bitcell8t), its mirrored tiles (onarow_tile8t_2x2 and onarow_tile8t_3x3), the dummy edge cell (onarow_dummy_edge), the guard ring, the well-tap strip for the periphery rows (onarow_welltap), the core of R words by C bits (onarow_core8t_RxC, the bitcells inside a ring of dummies and a p-tap guard ring), the read column (onarow_column8t_16, 16 bitcells over the RBL precharge and keeper, onarow_precharge, and the read inverter, onarow_read_inverter) and the arrays onarow_array8t_RxC are built. An array is its core with the wordline drivers, the column foot of every bit and the write drivers around it, and onarow_array8t_8x8, onarow_array8t_9x15 and onarow_array8t_16x16 are signed off in DRC, LVS and extraction. The bitcell's hold, write and retention testbenches run on its extracted layout at every corner, and `doc/bitcell.md` gives their figures and describes the edge cells, the guard ring and the core. The column bench runs on the extracted column at every corner and measures how long Q of a read of 1 holds after RE falls, a smoke transient writes and reads back the extracted 16x16 array through its own drivers, the leak and read benches measure the array's read current against its leak, its read swing and access time and the read-0 margin at every corner at 1.2 V and 1.0 V, the write trip bench measures the write margin through the array's own write drivers, the pattern bench writes and reads back the corner words for 24 cycles on the measured write timing, and `doc/array.md` gives the array's floor plan, pins, areas, figures and timing rules. `doc/ci_budget.md` gives the time that the sign-off's simulations take.

## What you need

The build and the tests run these tools from your PATH:

| Tool | Used for |
|---|---|
| Magic | device layout and extraction |
| Netgen | LVS |
| KLayout, with its Python module `klayout.db` | cell placement and the GDS merge |
| ngspice | simulation |
| xschem 3.4 | schematics, symbols and netlists |
| Icarus Verilog (iverilog, vvp) | simulation of the behavioural Verilog in the tests |
| Yosys | reading the behavioural Verilog in the tests |
| OpenROAD | reading the arrays' LEF, linking and pin access in the tests |
| `signoff` | sign-off checks |

Magic and OpenROAD have no package in Debian 13, so they must come with the machine, as they do on the chip machine image. `.ci/run` installs the other tools from Debian (netgen-lvs, klayout, ngspice, xschem, make, iverilog, yosys) when they are missing. The SKY130 process kit (sky130A) must be installed under `$PDK_ROOT`, with its device models and the sky130_fd_sc_hd standard cells, whose layouts the arrays place as they are. You also need Python 3.11 with NumPy and pytest, which you can install with `python3 -m pip install ".[test]"`. The pictures in `doc/` are drawn with Matplotlib (`python3 -m pip install ".[doc]"`), which the build and the tests do not need.

The project needs the `signoff` command and does not ship it. A design is signed off only when the last line of `signoff run signoff/onarow.toml` is SIGNOFF PASS. A last line of SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`.

## Building and testing

On a fresh machine, run these two commands from the root of the repository. The first builds everything, and the second runs the tests.

```
make
make test
```

`make` netlists the schematics into `build/spice/` and the testbenches into `build/benches/`, writes every cell to `build/gds/` with `python3 -m onarow.build`, and merges the cells into `build/gds/onarow.gds`. It then writes the hand-over views: a LEF abstract of every listed cell into `build/lef/` (`python3 -m onarow.views.lef`), an xschem symbol of every listed cell and of every array size into `build/symbols/` (`python3 -m onarow.views.symbol`), and the behavioural Verilog of every array size into `build/verilog/` (`python3 -m onarow.views.verilog`). The LEF files are for a digital flow such as OpenROAD, the symbols for xschem, and the Verilog for Icarus Verilog or another four-state simulator and, as a black box, for Yosys. Copies are committed in `lef/`, `verilog/` (the 8x8, 9x15 and 16x16 arrays) and `xschem/`, and the sign-off fails when they differ from the files just built. `doc/array.md` (Views) describes them. The merge stops with an error when two files hold different cells of the same name. `make test` runs the pytest tests, the project's guard-ring check on every core and array that `make` built, and then the sign-off.

The signed-off arrays are onarow_array8t_8x8, onarow_array8t_9x15 and onarow_array8t_16x16, and the signed-off core is onarow_core8t_9x15. The dummy edge cell onarow_dummy_edge is also signed off alone, in DRC, LVS and extraction. You can build an array of any other size from 8 to 16 words and 8 to 16 bits with `python3 -m onarow.arrays WORDS BITS`, which writes `build/arrays/onarow_array8t_WORDSxBITS.gds`, its netlist, LEF, Verilog and symbol beside it, and its core `build/arrays/onarow_core8t_WORDSxBITS.gds` (apart from `build/gds/`, so that the merge never meets a cell built from older cells). `python3 xschem/array.py WORDS BITS` types out the array's netlist and `python3 xschem/core.py WORDS BITS` the core's. Without counts, `python3 xschem/core.py` types out the signed-off core's netlist and the dummy edge cell's (`xschem/onarow_dummy_edge.spice`), which are committed. A count outside that range, or one that is not an integer, stops each of them with a message and writes no file. `python3 xschem/smoke.py`, `python3 xschem/leak.py`, `python3 xschem/read.py` and `python3 xschem/wtrip.py` type out the smoke, leak, read and write trip testbenches of the 16x16 array (`xschem/*_bench.spice`), which are committed beside their scripts. The pattern bench takes its edges from the corner and supply of each run, so `python3 -m onarow.measure.pattern` types out its deck in signoff's run folder from the committed data of `xschem/pattern_data.txt` (written by `python3 xschem/pattern_data.py` from a fixed seed) and the write timing table `doc/write_timing.csv`. `python3 xschem/column.py` types out the column's netlist and the symbol that its testbench places. `python3 -m onarow.checks.guard_ring GDS` checks that every bitcell of a core or an array lies inside a closed p-tap ring contacted to a VSS met1 ring. You can choose another interpreter with `make PYTHON=python3.11`, and `make clean` removes `build/`.

`make characterise` reruns the device characterisation study, which sweeps the channel length of nfet_01v8 and nfet_01v8_lvt at every corner and chooses the read-stack length (`doc/characterisation.md`). It is not part of `make test`, which runs a short form of it (two corners, three lengths) among the pytest tests. Its pictures need Matplotlib.

`make timing` searches the write timing of the extracted 16x16 array, t_pulse(WE), t_hold(D) and t_setup(PRE_N), at the corners and supplies of the pattern rows, and writes `doc/write_timing.csv` (`doc/array.md`, Write timing). It runs outside CI, with five array runs at a time of about 2.7 GB each, and took 42.5 minutes on the 8-core machine on 2026-12-26. `make test` tries the row of ss_n40 and 1.2 V again.

`make sizing` reruns the bitcell sizing study, which scans the write margin against the pull-up length and the access and pull-down widths at every corner and shows why the bitcell has its sizes (`doc/bitcell.md`). `make test` runs two of its candidates at fs_27 among the pytest tests. Its picture needs Matplotlib.

## Repository

| Folder | Contents |
|---|---|
| `onarow/` | the Python package, which generates the devices with Magic, places the cells with klayout.db, tiles the cores and the arrays (`tiler.py`, with `arrays.py` for any other size) and merges the GDS, whose `measure/` folder turns the bench data into figures, whose `checks/` folder holds the guard-ring layout check, whose `views/` folder writes the LEF, Verilog and symbols, and whose `characterise/` folder holds the device study and the write timing search, with `timing.py` reading the write timing table |
| `xschem/` | schematics, symbols, the testbenches (`*_bench.sch`), the scripts that type out the tile, core, column and array netlists and the smoke testbench with their outputs, and the xschem set-up |
| `lef/` | the committed LEF abstracts of the listed cells, written by `onarow/views/lef.py` |
| `verilog/` | the committed behavioural Verilog of the 8x8, 9x15 and 16x16 arrays, written by `onarow/views/verilog.py` |
| `signoff/` | the sign-off configuration, the specification, the pending list and `timing.toml`, which `make timing` runs through `signoff sim` |
| `benches/` | studies that are not sign-off rows, such as the review cases in `benches/review/`, the bitcell sizing study in `benches/sizing/` and the read wordline driver attempts in `benches/drivers/` |
| `tests/` | pytest tests, with the inputs that the project writes in `tests/cases/` and the planted-fault patches in `tests/faults/` |
| `doc/` | the bitcell's description, the device characterisation, the design review, the CI budget, and the array's read column, read and write benches, write timing table, ports and timing rules, with the scripts that print their tables (`figures.py`, `run_seconds.py`) and draw their pictures from a signoff run |
| `.ci/` | the CI script, which installs the tools, builds, runs the tests and prints the pending list |
| `build/` | everything that the build writes, which is not kept in git |

## Specification

`signoff/onarow.limits.toml` is the locked specification. You must not edit it, because `signoff lock` compares it with the locked copy. `signoff/pending` lists what is not met yet, one row per open item with its reason. A row is removed when its item passes.
