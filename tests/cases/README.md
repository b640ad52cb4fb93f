# Test cases

`hold_tt_27/` holds the two sweeps (`hold_s.txt` and `hold_sb.txt`) that the hold bench (`xschem/hold_bench.sch`) wrote with `wrdata` for the extracted onarow_bitcell8t at tt_27 and 1.2 V, in the `signoff run signoff/onarow.toml` of 2026-12-25. They are copied unchanged from `build/signoff/onarow/spec/hold/tt_27/`, and the SNM tests compare two methods on them.
