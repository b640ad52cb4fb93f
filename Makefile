PYTHON ?= python3

.PHONY: all netlists cells views rings test characterise sizing timing clean
.DELETE_ON_ERROR:

all: netlists cells build/gds/onarow.gds views

BENCHES = hold write retention
COLUMN_BENCHES = column

# Cells drawn in xschem, each netlisted as a subcircuit
SCHEMATICS = onarow_bitcell8t onarow_precharge onarow_read_inverter

netlists: $(SCHEMATICS:%=build/spice/%.spice) $(BENCHES:%=build/benches/%.spice) $(COLUMN_BENCHES:%=build/benches/%.spice)

build/spice/%.spice: xschem/%.sch
	mkdir -p build/spice "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/spice -N $*.spice --tcl 'set top_is_subckt 1' $<

# Testbenches netlist to plain decks, each with the bitcell's schematic inline
build/benches/%.spice: xschem/%_bench.sch xschem/onarow_bitcell8t.sch xschem/onarow_bitcell8t.sym
	mkdir -p build/benches "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/benches -N $*.spice --tcl 'set undo_type memory' $<

# The column's netlist is typed out by xschem/column.py, so its bench carries no subcircuit
$(COLUMN_BENCHES:%=build/benches/%.spice): build/benches/%.spice: xschem/%_bench.sch xschem/onarow_column8t_16.sym
	mkdir -p build/benches "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/benches -N $*.spice --tcl 'set undo_type memory' $<

cells: netlists
	$(PYTHON) -m onarow.build

# The file list is taken by the shell, because make's own wildcard can miss files written by onarow.build.
build/gds/onarow.gds: cells
	$(PYTHON) -m onarow.merge $@ $$(find build/gds -maxdepth 1 -name '*.gds' ! -name onarow.gds | sort)

# The hand-over views: a LEF per listed cell, a symbol per listed cell and array size, and the behavioural
# Verilog of every array size, with the testbench that places the 16x16 array's symbol
views: build/gds/onarow.gds build/benches/views.spice
	$(PYTHON) -m onarow.views.lef --out build/lef
	$(PYTHON) -m onarow.views.symbol --out build/symbols
	$(PYTHON) -m onarow.views.verilog --out build/verilog

build/benches/views.spice: xschem/views_bench.sch xschem/onarow_array8t_16x16.sym
	mkdir -p build/benches "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/benches -N views.spice --tcl 'set undo_type memory' $<

# Cores and arrays that make builds, as CORES and ARRAYS of onarow/primitives/plan.py list them
CORES = 9x15
ARRAYS = 8x8 9x15 16x16

# The project's own layout check of the guard ring in every built core and array
rings: cells
	for core in $(CORES); do $(PYTHON) -m onarow.checks.guard_ring build/gds/onarow_core8t_$$core.gds || exit 1; done
	for array in $(ARRAYS); do $(PYTHON) -m onarow.checks.guard_ring build/gds/onarow_array8t_$$array.gds || exit 1; done

test: all
	$(PYTHON) -m pytest -v tests
	$(MAKE) rings
	signoff run signoff/onarow.toml

# The whole device study, outside CI. The pictures need Matplotlib.
characterise:
	$(PYTHON) -m onarow.characterise --publish doc
	PYTHONPATH=. $(PYTHON) doc/characterisation_tables.py
	PYTHONPATH=. $(PYTHON) doc/plot_characterisation.py

# The bitcell sizing study, outside CI. The picture needs Matplotlib.
sizing: netlists
	$(PYTHON) benches/sizing/sizing.py --publish doc

# The write timing of the extracted 16x16 array, outside CI. Both supplies run side by side, five searches at
# a time, and each holds the array in about 2.7 GB. The 1.0 V searches take the longer waits, so they get three.
TIMING_SEARCHES = timing_pulse timing_hold timing_setup
timing: all
	rm -rf build/timing
	signoff sim signoff/timing.toml $(TIMING_SEARCHES) --corner tt_27,fs_27,ss_n40,ff_125 \
		--out build/timing/1v2 -j 2 > build/timing_1v2.out 2>&1 & high=$$!; \
	signoff sim signoff/timing.toml $(TIMING_SEARCHES) --corner tt_27,ss_n40 --at vdd=1.0 \
		--out build/timing/1v0 -j 3 > build/timing_1v0.out 2>&1 & low=$$!; \
	wait $$high; wait $$low
	$(PYTHON) -m onarow.characterise.write_timing table build/timing/1v2 build/timing/1v0 \
		--run "make timing $$(date +%F)"

clean:
	rm -rf build
