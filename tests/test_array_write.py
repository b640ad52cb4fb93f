"""Array write trip against the bitcell's and the saved waveforms"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from onarow.measure import wtrip

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_TIMEOUT_S = 900
CORNER = "fs_27"

# The bitcell's margin minus the array's, in mV. Through buf_4 and inv_4 drivers the write path cost about 9 mV
# at schematic level, so 30 mV leaves room for the extracted wiring and still fails the rejected buf_1 drivers.
COST_WINDOW_MV = (0.0, 30.0)
# The first sample at which SB of X15_15 stands above S, against the interpolated trip. The ramp moves about
# 1.2 mV per 1 ns step, so a few steps either way stay well inside this.
SAMPLE_TOLERANCE_MV = 5.0


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run both write benches at CORNER on the extracted cells once, and return the run folders by bench and
    supply folder name."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("signoff")
    command = ["signoff", "sim", "signoff/onarow.toml", "wtrip", "write", "--corner", CORNER, "-j", "2",
               "--samples", "0", "--out", str(out)]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT_S)
    print(result.stdout, flush=True)
    assert "Extracted netlists" in result.stdout, f"signoff did not simulate the extracted cells:\n{result.stderr}"
    folders = {}
    for bench in ("wtrip", "write"):
        for name in (CORNER, f"{CORNER}_vdd_1.0"):
            folder = out / "spec" / bench / name
            assert (folder / "run.sp").is_file(), f"no run of the {bench} bench in {folder}"
            folders[bench, name] = folder
    return folders


def printed(folder, name):
    """One figure that a post script printed into its run folder's post.log."""
    log = folder / "post.log"
    assert log.is_file(), f"{log} is missing"
    found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{log} prints {name} {len(found)} times"
    return float(found[0])


def first_flip(folder):
    """(supply, WWL15 at the first sample where SB of X15_15 stands above S), read straight from the table."""
    table = folder / wtrip.TABLE
    names = table.read_text().split("\n", 1)[0].split()
    values = np.loadtxt(table, skiprows=1)
    assert values.ndim == 2 and values.shape[1] == len(names), f"{table} does not match its header"

    def column(*choices):
        found = [names.index(name) for name in choices if name in names]
        assert len(found) == 1, f"{table} has no single column of {choices}"
        return values[:, found[0]]

    supply = column("v(vdd)")[0]
    wordline = column(f"v(xdut.wwl{wtrip.WORD})")
    stored = column(f"v(xdut.x{wtrip.WORD}_{wtrip.BIT}.s)", f"v(xdut.x{wtrip.WORD}_{wtrip.BIT}_s)")
    complement = column(f"v(xdut.x{wtrip.WORD}_{wtrip.BIT}.sb)", f"v(xdut.x{wtrip.WORD}_{wtrip.BIT}_sb)")
    above = np.nonzero(complement > stored)[0]
    assert above.size, f"SB of X{wtrip.WORD}_{wtrip.BIT} never stands above S in {table}"
    return supply, wordline[above[0]]


def test_write_path_costs_little_margin(runs):
    costs = {}
    for name in (CORNER, f"{CORNER}_vdd_1.0"):
        array, bitcell = printed(runs["wtrip", name], "margin_mv"), printed(runs["write", name], "margin_mv")
        costs[name] = bitcell - array
        print(f"{name}: bitcell {bitcell:.3f} mV, array {array:.3f} mV, write path costs {costs[name]:.3f} mV",
              flush=True)
    print(f"window at {CORNER} and 1.2 V: {COST_WINDOW_MV[0]:g} to {COST_WINDOW_MV[1]:g} mV", flush=True)
    assert COST_WINDOW_MV[0] <= costs[CORNER] <= COST_WINDOW_MV[1]


@pytest.mark.parametrize("name", [CORNER, f"{CORNER}_vdd_1.0"])
def test_margin_matches_the_first_flipped_sample(runs, name):
    folder = runs["wtrip", name]
    margin = printed(folder, "margin_mv")
    supply, level = first_flip(folder)
    hand = (supply - level) * 1e3
    print(f"{name}: margin_mv {margin:.3f}, VDD {supply:g} V minus WWL15 at the first sample with SB above S "
          f"({level:.4f} V) is {hand:.3f} mV", flush=True)
    assert printed(folder, "flipped") == 1
    assert abs(margin - hand) <= SAMPLE_TOLERANCE_MV
