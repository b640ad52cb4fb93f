# Test cases

`hold_tt_27/` holds the two sweeps (`hold_s.txt` and `hold_sb.txt`) that the hold bench (`xschem/hold_bench.sch`) wrote with `wrdata` for the extracted onarow_bitcell8t at tt_27 and 1.2 V, in the `signoff run signoff/onarow.toml` of 2026-12-25. They are copied unchanged from `build/signoff/onarow/spec/hold/tt_27/`, and the SNM tests compare two methods on them.

`verilog_pattern_replay.v`, `verilog_rules.v` and `verilog_array16.vh` are the Icarus Verilog testbenches of the behavioural model of the arrays, written for `tests/test_verilog.py`. The replay testbench reads the pattern bench's cycles from a vector file that the test writes, and the rules testbench runs one case of the read and write rules per run, chosen with `+case=NAME`. Both place the 16x16 module through `verilog_array16.vh`.

`openroad_array.tcl` is the OpenROAD script of `tests/test_openroad.py`. It reads the kit's hd technology LEF and one array's LEF, links a top module that instances the array, or places the array in a floorplan and runs the router's pin access, as the environment of the run chooses, and prints `onarow ...` lines that the test reads.
