"""Array read figures against a second simulation"""

import csv
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from onarow.measure import column, leak, read
from onarow.measure.wrdata import read_block
from test_column_hand import run, value

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_TIMEOUT_S = 900

# The array's ratio over the characterisation study's must fall in this window (a factor of 2 either way)
LEAK_WINDOW = (0.5, 2.0)
# The array's swing and access over those of a column whose RWL ramps as the array's driver does
SWING_WINDOW = (1 / 1.3, 1.3)

# The read's corner and supply, shared by the comparisons below
CORNER, SUPPLY = "ss_n40", 1.2

# The switching point of the bench's coarse and fine sweep against a 0.5 mV sweep of the whole range
SWITCH_TOLERANCE_V = 5e-3
# RBL's capacitance, measured by a current step in tests/test_column_hand.py on the column, which holds the same
# 16 cells and foot as a bit of the array
RBL_FARAD = 19.12e-15
# A read-0 RBL droops by its neighbour's swing shared over its coupling capacitance and RBL's own. The keeper and
# the neighbour's finite fall only lessen that, so the bench may not exceed the hand figure by more than 5%, and a
# factor of 2 either way falls outside the window.
DROOP_WINDOW = (0.5, 1.05)


def simulate(bench, corner, supply, out):
    """Run one bench at one corner and supply on the extracted cells, and return its run folder."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", "signoff/onarow.toml", bench, "--corner", corner, "--at", f"vdd={supply}",
               "--out", str(out), "-j", "1"]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT_S)
    print(result.stdout, flush=True)
    assert "Extracted netlists" in result.stdout, f"signoff did not simulate the extracted cells:\n{result.stderr}"
    folders = sorted(path.parent for path in (out / "spec" / bench).glob("*/run.sp"))
    assert len(folders) == 1, f"expected one run of the {bench} bench, found {folders}"
    return folders[0]


def study_ratio(corner, supply):
    """The characterisation study's window figure for the bitcell's read stack, with its read current and one
    stack's leak."""
    with (ROOT / "doc" / "characterisation_stack.csv").open() as table:
        rows = [row for row in csv.DictReader(line for line in table if not line.startswith("#"))
                if row["device"] == "sky130_fd_pr__nfet_01v8_lvt" and row["corner"] == corner
                and float(row["length_um"]) == 0.15 and float(row["vdd"]) == supply]
    assert len(rows) == 1, f"the study has {len(rows)} rows for the read stack at {corner} and {supply} V"
    return float(rows[0]["ratio"]), float(rows[0]["read_ua"]) * 1e-6, float(rows[0]["leak_pa"]) * 1e-12


def test_leak_ratio_matches_the_characterisation(tmp_path):
    folder = simulate("leak", "ff_125", 1.2, tmp_path / "signoff")
    supply, current, leaked = leak.measure(folder)
    array = current / leaked
    study, study_read, study_leak = study_ratio("ff_125", 1.2)
    print(f"array ratio {array:.1f} (read {current * 1e6:.3f} uA, leak {leaked * 1e12:.1f} pA), "
          f"study {study:.1f}, array over study {array / study:.3f}, window {LEAK_WINDOW}", flush=True)
    assert supply == pytest.approx(1.2)
    assert LEAK_WINDOW[0] <= array / study <= LEAK_WINDOW[1]

    # hold the two currents to the study's too: one read stack, and the leak of 15 stacks
    print(f"study read {study_read * 1e6:.3f} uA, 15 stacks leak {15 * study_leak * 1e12:.1f} pA", flush=True)
    assert LEAK_WINDOW[0] <= current / study_read <= LEAK_WINDOW[1]
    assert LEAK_WINDOW[0] <= leaked / (15 * study_leak) <= LEAK_WINDOW[1]


def ramped(text, ramp):
    """The column bench's deck with RWL15 rising over ramp seconds instead of its 50 ps edge. The ramp must
    end before RWL15 falls at 30 ns for the hold part."""
    assert ramp < 9e-9, f"a ramp of {ramp * 1e9:.3f} ns runs into RWL15's fall at 30 ns"
    pattern = r"^(vrwl15 \S+ \S+ pwl 0 0 20n 0) 20\.05n (\{vdd\} 30n .*)$"
    changed, count = re.subn(pattern, rf"\1 {20e-9 + ramp:.6g} \2", text, flags=re.MULTILINE | re.IGNORECASE)
    assert count == 1, "the column deck has no vrwl15 source of the expected form"
    return changed


@pytest.fixture(scope="module")
def array_read(tmp_path_factory):
    """The read bench's run folder and figures at CORNER and SUPPLY."""
    folder = simulate("read", CORNER, SUPPLY, tmp_path_factory.mktemp("array"))
    return folder, read.measure(folder)


def deck_with_cells(folder):
    """A run's deck with its cells included by their full path."""
    text, count = re.subn(r"^\.include cells\.spice$", f".include {folder / 'cells.spice'}",
                          (folder / "run.sp").read_text(), flags=re.MULTILINE | re.IGNORECASE)
    assert count == 1, f"{folder / 'run.sp'} does not include cells.spice once"
    return text


def test_array_swing_and_access_match_a_column_with_the_driver_edge(array_read, tmp_path):
    _, array = array_read
    print(f"array swing {array['swing'] * 1e9:.4f} ns, access {array['access'] * 1e9:.4f} ns, RWL15 at VDD/2 "
          f"{array['delay'] * 1e9:.4f} ns after RE15, rising in {array['rise'] * 1e9:.4f} ns (10% to 90%)", flush=True)

    # rerun the column bench with a linear RWL ramp whose 10% to 90% time is the driver's
    bench = simulate("column", CORNER, SUPPLY, tmp_path / "column")
    ramp = array["rise"] / (read.RISE_SHARES[1] - read.RISE_SHARES[0])
    work = tmp_path / "ramped"
    run(ramped(deck_with_cells(bench), ramp), work)

    bits = [int(word == column.SELECTED) for word in range(column.WORDS)]
    swing_supply, time, output, bitline, wordline, _, _ = column.read_part(work / "column_swing.txt", bits, "swing")
    swing_ns, access_ns = column.swing(time, output, bitline, wordline, swing_supply)
    ratio = array["swing"] * 1e9 / swing_ns
    print(f"column swing with a {ramp * 1e9:.3f} ns ramp: {swing_ns:.4f} ns, array over column {ratio:.3f}, "
          f"window {SWING_WINDOW}", flush=True)
    assert SWING_WINDOW[0] <= ratio <= SWING_WINDOW[1]

    # the array's access is its RE to RWL delay and then the column's access from RWL at VDD/2
    second = array["delay"] * 1e9 + access_ns
    ratio = array["access"] * 1e9 / second
    print(f"column access from RWL15 at VDD/2 {access_ns:.4f} ns, with the array's RE to RWL delay "
          f"{second:.4f} ns, array over that {ratio:.3f}, window {SWING_WINDOW}", flush=True)
    assert SWING_WINDOW[0] <= ratio <= SWING_WINDOW[1]


def coupling(cells, first, second):
    """The sum of the capacitors between two nets of the extracted array."""
    pair = {f"rbl{first}", f"rbl{second}"}
    found = sum(value(tokens[3]) for tokens in (line.split() for line in cells.splitlines())
                if len(tokens) >= 4 and tokens[0][:1].lower() == "c" and {tokens[1].lower(), tokens[2].lower()} == pair)
    assert found > 0, f"the netlist has no capacitor between RBL{first} and RBL{second}"
    return found


def test_read0_droop_and_switching_point_at_one_point(array_read, tmp_path):
    folder, array = array_read

    # sweep the lone read inverter again over the whole range in 0.5 mV steps
    deck = deck_with_cells(folder)
    cells = f".include {folder / 'cells.spice'}\n"
    text = deck[:deck.index(cells) + len(cells)] + f""".param vdd={SUPPLY}
xinv vin vout vdd 0 onarow_read_inverter
vvdd vdd 0 {{vdd}}
vin vin 0 0
.control
set wr_singlescale
set wr_vecnames
dc vin 0 {SUPPLY} 0.0005
wrdata sweep.txt v(vout)
quit 0
.endc
.end
"""
    work = tmp_path / "sweep"
    run(text, work)
    block = read_block(work / "sweep.txt", ("v-sweep", "v(vout)"))
    distance = block[:, 1] - block[:, 0]
    index = int(np.nonzero((distance[:-1] > 0) & (distance[1:] <= 0))[0][0])
    share = distance[index] / (distance[index] - distance[index + 1])
    switch = block[index, 0] + share * (block[index + 1, 0] - block[index, 0])
    print(f"switching point: bench {array['switch'] * 1e3:.2f} mV, whole sweep {switch * 1e3:.2f} mV", flush=True)
    assert abs(array["switch"] - switch) <= SWITCH_TOLERANCE_V

    # share the neighbour's swing over the coupling capacitance and RBL's own
    worst = array["worst"]
    neighbour = worst + 1 if worst % 2 else worst - 1
    assert read.bit_of(read.READ_WORD, neighbour), f"RBL{worst} has no read-1 neighbour in its pair"
    coupled = coupling((folder / "cells.spice").read_text(), worst, neighbour)
    droop = SUPPLY - (array["margin"] + array["switch"])
    hand = SUPPLY * coupled / RBL_FARAD
    ratio = droop / hand
    print(f"RBL{worst} droops {droop * 1e3:.1f} mV beside RBL{neighbour}, coupled by {coupled * 1e15:.3f} fF: "
          f"hand {hand * 1e3:.1f} mV, bench over hand {ratio:.3f}, window {DROOP_WINDOW}", flush=True)
    assert DROOP_WINDOW[0] <= ratio <= DROOP_WINDOW[1]
