"""Bench decks against second methods"""

import re
from pathlib import Path

import numpy as np
import pytest

from onarow.characterise import study
from onarow.measure import butterfly, retention, write_trip
from onarow.measure.wrdata import read_blocks

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "build" / "benches"
TIMEOUT_S = 300
CONTROL = re.compile(r"^\.control$.*?^\.endc$", re.MULTILINE | re.DOTALL)


def deck(name, corner, control=None, nodeset=False):
    """The netlisted bench at another corner, with its control block replaced if asked."""
    path = BENCHES / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    text = path.read_text()
    text, count = re.subn(r"^(\s*\.lib\s+\S+)\s+tt\s*$", rf"\1 {corner}", text, flags=re.MULTILINE)
    assert count == 1, "the deck must load the kit's library once"
    if nodeset:
        text = text.replace(".ic ", ".nodeset ")
    if control is not None:
        text, count = CONTROL.subn(lambda match: control.strip(), text)
        assert count == 1
    return text


def run(text, folder):
    study.run_deck(text, folder, timeout=TIMEOUT_S)


def test_write_ramp_trip_matches_a_dc_sweep(tmp_path):
    # A DC sweep continued from S = VDD follows the written state until it vanishes, which is the static trip.
    print("write trip at fs_27 from the 1 us ramp", flush=True)
    ramp = tmp_path / "ramp"
    ramp.mkdir()
    run(deck("write", "fs"), ramp)
    supply, time, wordline, stored, complement = write_trip.read_write(ramp)
    flipped, ramp_level = write_trip.trip(time, wordline, stored, complement, supply)
    assert flipped

    print("write trip at fs_27 from a DC sweep of WWL", flush=True)
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    control = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.s) v(xdut.sb)
dc vwwl 0 1.2 0.5m
wrdata sweep.txt v(xdut.s) v(xdut.sb)
quit 0
.endc
"""
    run(deck("write", "fs", control, nodeset=True), sweep)
    (block,) = read_blocks(sweep / "sweep.txt", ("v-sweep", "v(xdut.s)", "v(xdut.sb)"))
    assert block[0, 1] > 1.08, "the sweep does not start from the written 1"
    crossed = np.nonzero(block[:, 1] < block[:, 2])[0]
    assert crossed.size, "the DC sweep never flips the cell"
    dc_level = block[crossed[0], 0]
    print(f"trip from the ramp {ramp_level:.4f} V, from the DC sweep {dc_level:.4f} V", flush=True)
    # The ramp crosses a few mV after the fold, because the cell slows down near it.
    assert 0 <= ramp_level - dc_level < 0.005


def loop_gain(first, second):
    """The largest product of the two inverters' slopes where the curves cross."""
    first_slope = np.gradient(first[:, 1], first[:, 0])
    second_slope = np.gradient(second[:, 1], second[:, 0])
    inputs = np.linspace(0, first[-1, 0], 20001)
    outputs = np.interp(inputs, first[:, 0], first[:, 1])
    returned = np.interp(outputs, second[:, 0], second[:, 1]) - inputs
    roots = np.nonzero(np.sign(returned[:-1]) != np.sign(returned[1:]))[0]
    gains = [np.interp(inputs[root], first[:, 0], first_slope) * np.interp(outputs[root], second[:, 0], second_slope)
             for root in roots]
    return max(gains, default=0.0)


def gain_retention(firsts, seconds):
    """A second method: the lowest supply down to which the loop gain at the crossing stays above one."""
    lowest = None
    for first, second in zip(firsts, seconds):
        if loop_gain(first, second) <= 1:
            break
        lowest = first[0, 2]
    return lowest


def test_retention_matches_the_gain_of_the_inverters(tmp_path):
    print("retention sweep at tt_27", flush=True)
    run(deck("retention", "tt"), tmp_path)
    rows = retention.butterflies(tmp_path)
    lowest, closed = retention.retention(rows)
    assert closed

    firsts = read_blocks(tmp_path / "retention_s.txt", butterfly.S_COLUMNS)
    seconds = read_blocks(tmp_path / "retention_sb.txt", butterfly.SB_COLUMNS)
    by_gain = gain_retention(firsts, seconds)
    print(f"retention from the lobes {lowest * 1e3:.0f} mV, from the gain {by_gain * 1e3:.0f} mV", flush=True)
    assert abs(lowest - by_gain) <= 0.0201
