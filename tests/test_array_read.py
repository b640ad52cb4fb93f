"""Array read figures against a second simulation"""

import csv
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from onarow.measure import column, leak, read
from test_column_hand import run

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_TIMEOUT_S = 900

# The array's ratio over the characterisation study's must fall in this window (a factor of 2 either way)
LEAK_WINDOW = (0.5, 2.0)
# The array's swing over that of a column whose RWL ramps as the array's driver does
SWING_WINDOW = (1 / 1.3, 1.3)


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
    """The characterisation study's window figure for the bitcell's read stack."""
    with (ROOT / "doc" / "characterisation_stack.csv").open() as table:
        rows = [row for row in csv.DictReader(line for line in table if not line.startswith("#"))
                if row["device"] == "sky130_fd_pr__nfet_01v8_lvt" and row["corner"] == corner
                and float(row["length_um"]) == 0.15 and float(row["vdd"]) == supply]
    assert len(rows) == 1, f"the study has {len(rows)} rows for the read stack at {corner} and {supply} V"
    return float(rows[0]["ratio"])


def test_leak_ratio_matches_the_characterisation(tmp_path):
    folder = simulate("leak", "ff_125", 1.2, tmp_path / "signoff")
    supply, current, leaked = leak.measure(folder)
    array = current / leaked
    study = study_ratio("ff_125", 1.2)
    print(f"array ratio {array:.1f} (read {current * 1e6:.3f} uA, leak {leaked * 1e12:.1f} pA), "
          f"study {study:.1f}, array over study {array / study:.3f}, window {LEAK_WINDOW}", flush=True)
    assert supply == pytest.approx(1.2)
    assert LEAK_WINDOW[0] <= array / study <= LEAK_WINDOW[1]


def ramped(text, ramp):
    """The column bench's deck with RWL15 rising over ramp seconds instead of its 50 ps edge."""
    pattern = r"^(vrwl15 \S+ \S+ pwl 0 0 20n 0) 20\.05n (\{vdd\})$"
    changed, count = re.subn(pattern, rf"\1 {20e-9 + ramp:.6g} \2", text, flags=re.MULTILINE | re.IGNORECASE)
    assert count == 1, "the column deck has no vrwl15 source of the expected form"
    return changed


def test_array_swing_matches_a_column_with_the_driver_edge(tmp_path):
    corner, supply = "ss_n40", 1.2
    array = read.measure(simulate("read", corner, supply, tmp_path / "array"))
    print(f"array swing {array['swing'] * 1e9:.4f} ns, RWL15 rises in {array['rise'] * 1e9:.4f} ns "
          f"(10% to 90%)", flush=True)

    # rerun the column bench with a linear RWL ramp whose 10% to 90% time is the driver's
    bench = simulate("column", corner, supply, tmp_path / "column")
    ramp = array["rise"] / (read.RISE_SHARES[1] - read.RISE_SHARES[0])
    text, count = re.subn(r"^\.include cells\.spice$", f".include {bench / 'cells.spice'}",
                          (bench / "run.sp").read_text(), flags=re.MULTILINE | re.IGNORECASE)
    assert count == 1, "the column deck does not include cells.spice once"
    work = tmp_path / "ramped"
    run(ramped(text, ramp), work)

    bits = [int(word == column.SELECTED) for word in range(column.WORDS)]
    swing_supply, time, output, bitline, wordline, _, _ = column.read_part(work / "column_swing.txt", bits, "swing")
    swing_ns, _ = column.swing(time, output, bitline, wordline, swing_supply)
    ratio = array["swing"] * 1e9 / swing_ns
    print(f"column swing with a {ramp * 1e9:.3f} ns ramp: {swing_ns:.4f} ns, array over column {ratio:.3f}, "
          f"window {SWING_WINDOW}", flush=True)
    assert SWING_WINDOW[0] <= ratio <= SWING_WINDOW[1]
