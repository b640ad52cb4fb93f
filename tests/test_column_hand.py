"""Hand calculation of the column's read swing"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from onarow.characterise import decks, study
from onarow.measure import column
from onarow.measure.wrdata import read_block

ROOT = Path(__file__).resolve().parent.parent
CELL = "onarow_column8t_16"
CORNER = "ss_n40"
SUPPLY = 1.2
SIGNOFF_TIMEOUT_S = 900
SPICE_TIMEOUT_S = 300

# The bench's swing over the hand figure must fall in this window. Half or twice the capacitance or the current
# falls outside it, and so does a swing timed from the foot of the 50 ps RWL edge instead of its middle.
# Expect the bench to run about 25 ps behind the hand figure, because the read current reaches I_read only when
# RWL15 tops out, half an edge after it crosses VDD/2.
RATIO_WINDOW = (0.7, 1.4)

# A current step close to the read current, so that RBL falls at the speed of a read
STEP_A = 50e-6
STEP_AT_S = 3e-9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def simulate_bench(out, corner=CORNER, figure="swing_ns"):
    """Run the column bench at one corner on the extracted column, and return its run folder."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", "signoff/onarow.toml", "column", "--corner", corner,
               "--at", f"vdd={SUPPLY}", "--out", str(out), "-j", "1"]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT_S)
    print(result.stdout, flush=True)

    # signoff sim judges every row at this corner, and keeper_ratio is printed only where the leak is resolved,
    # so its exit status is not the bench's: require the bench's own figures instead
    figures = re.search(rf"^column {corner}\b[^:]*: .*\b{figure}=", result.stdout, re.MULTILINE)
    assert figures, f"the column bench printed no {figure} at {corner}:\n{result.stderr}"
    assert "Extracted netlists" in result.stdout, "signoff did not simulate the extracted column"
    folders = sorted(path.parent for path in (out / "spec" / "column").glob("*/run.sp"))
    assert len(folders) == 1, f"expected one run of the column bench, found {folders}"
    return folders[0]


def bench_swing(folder):
    bits = [int(word == column.SELECTED) for word in range(column.WORDS)]
    supply, time, output, bitline, wordline, _, _ = column.read_part(folder / "column_swing.txt", bits, "swing")
    assert supply == pytest.approx(SUPPLY)
    swing_ns, _ = column.swing(time, output, bitline, wordline, supply)
    return swing_ns * 1e-9


def header(folder):
    """The models, temperature and options of the bench's run, with the cells included by their full path."""
    lines = []
    for line in (folder / "run.sp").read_text().splitlines():
        if line.strip().lower() == ".include cells.spice":
            lines.append(f".include {folder / 'cells.spice'}")
            return "\n".join(lines) + "\n"
        lines.append(line)
    pytest.fail(f"{folder / 'run.sp'} does not include cells.spice")


def stored_nodes(cells, word):
    """The full names of S and SB of one word, in a flat extracted column or a hierarchical schematic."""
    if re.search(rf"\bx{word}_s\b", cells, re.IGNORECASE):
        return f"xdut.x{word}_s", f"xdut.x{word}_sb"
    if re.search(rf"^x{word}\s.*onarow_bitcell8t\s*$", cells, re.IGNORECASE | re.MULTILINE):
        return f"xdut.x{word}.s", f"xdut.x{word}.sb"
    pytest.fail(f"the column netlist has no stored node of word {word}")


def instance():
    ports = []
    for word in range(column.WORDS):
        ports += ["0", "rwl15" if word == column.SELECTED else "0"]
    return f"xdut {' '.join(ports)} 0 0 rbl pre_n q vdd 0 {CELL}\nvvdd vdd 0 {{vdd}}\n"


def nodesets(cells):
    """Word 15 holds 1 and the others 0, as in the swing part of the bench."""
    settings = []
    for word in range(column.WORDS):
        stored, complement = stored_nodes(cells, word)
        bit = int(word == column.SELECTED)
        settings.append(f"v({stored})={SUPPLY * bit:g} v({complement})={SUPPLY * (1 - bit):g}")
    return ".nodeset " + " ".join(settings) + "\n"


def run(text, folder):
    folder.mkdir(parents=True)
    shutil.copyfile(decks.kit_file("spinit"), folder / ".spiceinit")
    study.run_deck(text, folder, timeout=SPICE_TIMEOUT_S)


def held_bitline(title, bench, work, cells, rbl, sweep, name):
    """Run a DC sweep with RBL held by vrbl at rbl, every RWL low and PRE_N high, and return its table of
    the sweep, i(vrbl), Q and S of the selected cell."""
    stored, _ = stored_nodes(cells, column.SELECTED)
    text = f"* {title}\n" + header(bench) + instance() + nodesets(cells) + f"""
vrbl rbl 0 {rbl}
vrwl15 rwl15 0 0
vpre pre_n 0 {{vdd}}
.option gmin=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vrbl) v(q) v({stored})
dc {sweep}
wrdata {name}.txt i(vrbl) v(q) v({stored})
quit 0
.endc
.end
"""
    run(text, work / name)
    return read_block(work / name / f"{name}.txt", ("v-sweep", "i(vrbl)", "v(q)", f"v({stored})"))


def read_currents(bench, work, cells):
    """Return (I_read, I_keeper) with RBL held at VDD - 75 mV."""
    block = held_bitline("read and keeper currents", bench, work, cells, "{vdd - 0.075}",
                         f"vrwl15 0 {SUPPLY} {SUPPLY}", "currents")
    assert block.shape[0] == 2
    assert np.all(block[:, 2] < 0.1 * SUPPLY), "Q is not at 0, so the keeper is not on"
    assert np.all(block[:, 3] > 0.9 * SUPPLY), "word 15 does not hold 1"

    # the source takes the keeper's current and gives the read stack's
    keeper = block[0, 1]
    read = keeper - block[1, 1]
    return read, keeper


def bitline_capacitance(bench, work, cells, keeper):
    """C = I dt / dV for a current step out of RBL with every RWL low, less the keeper's current."""
    text = "* read bitline capacitance\n" + header(bench) + instance() + nodesets(cells) + f"""
vrwl15 rwl15 0 0
vpre pre_n 0 pwl 0 0 1n 0 1.1n {{vdd}}
irbl rbl 0 pwl 0 0 {STEP_AT_S:g} 0 {STEP_AT_S + 1e-12:g} {STEP_A:g}
.option gmin=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rbl)
tran 1p {STEP_AT_S + 1e-9:g} 0 1p
wrdata step.txt v(rbl)
quit 0
.endc
.end
"""
    runs = work / "step"
    run(text, runs)
    block = read_block(runs / "step.txt", ("time", "v(rbl)"))
    time, bitline = block[:, 0], block[:, 1]
    start = STEP_AT_S + 0.5e-12
    before = float(np.interp(start, time, bitline))
    assert before == pytest.approx(SUPPLY, abs=0.01), "RBL is not precharged before the step"
    level = SUPPLY - column.SWING_V
    dropped = column.crossing(time, bitline, level, start, rising=False)
    assert dropped is not None, "RBL never fell 150 mV under the current step"
    return (STEP_A - keeper) * (dropped - start) / (before - level)


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    scale = SUFFIXES.get(match.group(2)[:1].lower(), 1.0) if match.group(2) else 1.0
    return float(match.group(1)) * scale


def wiring_capacitance(cells, top=CELL, net="RBL"):
    """The sum of the capacitors on one net of a subcircuit, through its own subcircuits."""
    subcircuits, current = {}, None
    for line in cells.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = {"ports": [port.lower() for port in tokens[2:]], "caps": [], "children": []}
            subcircuits[tokens[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("c"):
            current["caps"].append((tokens[1].lower(), tokens[2].lower(), value(tokens[3])))
        elif current is not None and keyword.startswith("x"):
            current["children"].append(([token.lower() for token in tokens[1:] if "=" not in token]))

    def total(name, node):
        cell = subcircuits[name]
        found = sum(farad for first, second, farad in cell["caps"] if node in (first, second))
        for pins in cell["children"]:
            child = pins[-1]
            if child in subcircuits and node in pins[:-1]:
                found += total(child, subcircuits[child]["ports"][pins.index(node)])
        return found

    return total(top.lower(), net.lower())


def test_swing_matches_the_hand_calculation(tmp_path):
    folder = simulate_bench(tmp_path / "signoff")
    cells = (folder / "cells.spice").read_text()
    bench = bench_swing(folder)
    print(f"bench swing at {CORNER}: {bench * 1e12:.1f} ps", flush=True)

    print("read and keeper currents with RBL at VDD - 75 mV", flush=True)
    read, keeper = read_currents(folder, tmp_path, cells)
    print(f"I_read {read * 1e6:.2f} uA, I_keeper {keeper * 1e6:.3f} uA", flush=True)
    assert read > 10 * keeper > 0

    print("RBL capacitance from a current step", flush=True)
    capacitance = bitline_capacitance(folder, tmp_path, cells, keeper)
    wiring = wiring_capacitance(cells)
    print(f"C_RBL {capacitance * 1e15:.2f} fF, of which the netlist's wiring capacitors sum to "
          f"{wiring * 1e15:.2f} fF", flush=True)
    assert 0 < wiring < capacitance

    hand = capacitance * column.SWING_V / (read - keeper)
    ratio = bench / hand
    print(f"hand swing {hand * 1e12:.1f} ps, bench {(bench - hand) * 1e12:+.1f} ps from it, "
          f"bench over hand {ratio:.3f}, window {RATIO_WINDOW}", flush=True)
    assert RATIO_WINDOW[0] <= ratio <= RATIO_WINDOW[1]
