"""Hand calculation of the hold of a read of 1"""

import numpy as np
import pytest

from onarow.measure import column
from test_column_hand import SUPPLY, bitline_capacitance, held_bitline, read_currents, simulate_bench

CORNER = "ff_125"
SWEEP_STEP_V = 0.005

# The bench's hold over the hand figure must fall in this window, which half or twice the capacitance or the
# charging current leaves. The current into RBL falls from about 40 nA at 0 V to about 11 nA just below the
# switching point, so the current at the middle of the rise puts the hand figure about 10% under the bench.
# Timing the hold from RWL15 rising moves it by only 10 ns, which no window here can see, so the post script's
# own tests hold that edge.
RATIO_WINDOW = (0.7, 1.4)


def bench_hold(folder):
    """Return (hold, RBL as RWL15 falls) of the bench's hold part."""
    bits = [int(word == column.SELECTED) for word in range(column.WORDS)]
    supply, time, output, bitline, wordline, precharge, _ = column.read_part(
        folder / "column_hold.txt", bits, "hold", settled=True)
    assert supply == pytest.approx(SUPPLY)
    held, left, _ = column.hold(time, output, bitline, wordline, precharge, supply)
    assert held is not None, f"Q held through the {column.HOLD_WINDOW_S * 1e6:g} us window at {CORNER}"
    return held, left


def charging_sweep(bench, work, cells):
    """Return (RBL, current into RBL, Q) with RBL held by a source from 0 to VDD, every RWL low and PRE_N high."""
    block = held_bitline("charging current of a floating read bitline", bench, work, cells, "0",
                         f"vrbl 0 {SUPPLY} {SWEEP_STEP_V}", "sweep")
    assert block.shape[0] == round(SUPPLY / SWEEP_STEP_V) + 1
    assert np.all(block[:, 3] > 0.9 * SUPPLY), "word 15 does not hold 1 through the sweep"

    # the source takes what the precharge device and the keeper push in, less what the cells pull out
    return block[:, 0], block[:, 1], block[:, 2]


def test_hold_matches_the_hand_calculation(tmp_path):
    folder = simulate_bench(tmp_path / "signoff", corner=CORNER, figure="hold1_us")
    cells = (folder / "cells.spice").read_text()
    bench, left = bench_hold(folder)
    print(f"bench hold at {CORNER}: {bench * 1e6:.4f} us from RBL at {left * 1e3:.1f} mV", flush=True)

    print("current into RBL with RBL held from 0 to VDD", flush=True)
    bitline, current, output = charging_sweep(folder, tmp_path, cells)
    assert output[0] > 0.9 * SUPPLY, "Q is not high with RBL at 0, so the keeper is not off"
    switching = column.crossing(bitline, output, SUPPLY / 2, bitline[0], rising=False)
    assert switching is not None, "Q never falls through VDD/2 in the sweep"
    middle = (left + switching) / 2
    charging = float(np.interp(middle, bitline, current))
    print(f"Q at VDD/2 with RBL at {switching:.4f} V; into RBL {current[0] * 1e9:.3f} nA at {bitline[0]:g} V, "
          f"{charging * 1e9:.3f} nA at {middle:.4f} V and "
          f"{np.interp(switching, bitline, current) * 1e9:.3f} nA at {switching:.4f} V", flush=True)
    assert charging > 0
    assert np.all(current[bitline <= switching] > 0), "RBL does not charge all the way to the switching point"

    print("RBL capacitance from a current step", flush=True)
    _, keeper = read_currents(folder, tmp_path, cells)
    capacitance = bitline_capacitance(folder, tmp_path, cells, keeper)
    print(f"C_RBL {capacitance * 1e15:.2f} fF at {CORNER}", flush=True)

    hand = capacitance * (switching - left) / charging
    ratio = bench / hand
    print(f"hand hold {hand * 1e6:.4f} us, bench over hand {ratio:.3f}, window {RATIO_WINDOW}", flush=True)

    # sum C dV / I over the sweep too, for the share of the gap that the middle current explains
    rise = np.linspace(max(left, bitline[0]), switching, 1000)
    summed = np.trapezoid(capacitance / np.interp(rise, bitline, current), rise)
    print(f"C dV / I summed over the sweep: {summed * 1e6:.4f} us, bench over it {bench / summed:.3f}", flush=True)
    assert RATIO_WINDOW[0] <= ratio <= RATIO_WINDOW[1]
