#!/usr/bin/env python3
# Bitcell sizing study

import argparse
import csv
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# The runner is started by its path, so the package is found from the repository root
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from onarow.characterise import decks  # noqa: E402
from onarow.characterise.decks import DeckError  # noqa: E402
from onarow.characterise.study import RunError, run_deck  # noqa: E402
from onarow.measure import butterfly, write_trip  # noqa: E402
from onarow.measure.wrdata import DataError, read_block, supply_of  # noqa: E402

NETLIST = ROOT / "build" / "spice" / "onarow_bitcell8t.spice"
CELL = "onarow_bitcell8t"
RUNS = ROOT / "build" / "sizing"
GENERATOR = "python3 benches/sizing/sizing.py --publish doc"
SUMMARY_TABLE = "sizing.csv"
CORNER_TABLE = "sizing_corners.csv"
PICTURE = "sizing.png"

# Sizes in um
PU_WIDTH_UM = 0.42
GATE_LENGTH_UM = 0.15
PU_LENGTHS_UM = (0.15, 0.18, 0.20, 0.22, 0.25, 0.30, 0.35)
SHARED_WIDTHS_UM = (0.55, 0.60, 0.65)
WIDER_ACCESS = ((0.20, 0.65), (0.20, 0.75), (0.15, 0.75))
NARROW_PD_UM = 0.55
FAULT_FACTOR = 4

# Supplies and benches
SUPPLY_V = 1.2
LOW_SUPPLY_V = 1.0
SUPPLIES = ((SUPPLY_V, "12"), (LOW_SUPPLY_V, "10"))
GMIN = 1e-15
SWEEP_STEPS = 400
RAMP_START_NS = 10
RAMP_END_NS = 1010
STOP_NS = 1060
STEP_NS = 1

# The instances of a deck share one time axis, so the step is capped to keep every trip
# independent of the others. With the bench's 1 ns a deck of two candidates and one of 24
# differed by up to 0.9 mV at fs_27, and with 0.1 ns by less than 0.01 mV.
MAX_STEP_NS = 0.1

# A hung ngspice is stopped after this long, about seven times the longest deck, and the run fails
TIMEOUT_S = 1200

# Targets of the choice
SPEC_MARGIN_MV = 200.0
TARGET_MARGIN_MV = 250.0
FAULT_SHORTFALL_MV = 20.0
FAULT_LIMIT_MV = SPEC_MARGIN_MV - FAULT_SHORTFALL_MV
TARGET_HOLD_MV = 120.0
TARGET_AREA_UM2 = 12.0

# Floor plan in um
CELL_WIDTH_UM = 3.76
CELL_HEIGHT_UM = 2.97
WELL_OVERHANG_UM = 0.075
POLY_DIFFUSION_UM = 0.075
LONGEST_PU_UM = 0.45

# Sizes (PU L, PG W, PD W) whose layout has been drawn and passed drc and lvs. PG and PD
# at 0.65 was drawn in a copy with every row above the n row raised by 0.10 um.
DRAWN = {(0.15, 0.55, 0.55), (0.20, 0.55, 0.55), (0.20, 0.65, 0.65)}

# Earlier schematic run of the 6T core with ideal bitlines, (PU L, PG = PD W) to
# (worst at 1.2 V, fs_27 at 1.0 V, fourfold pull-up worst at 1.2 V) in mV
EARLIER = {
    (0.15, 0.55): (231.0, 110.0, 111.0),
    (0.20, 0.55): (269.0, 146.0, 172.0),
    (0.15, 0.65): (260.0, 134.0, 146.0),
    (0.20, 0.65): (296.0, 168.0, 203.0),
}
AGREEMENT_MV = 5.0

SIZED = ("XPU0", "XPU1", "XPD0", "XPD1", "XPG0", "XPG1")
PORTS = ("WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS")
FIGURES = ("write_1v2", "write_1v0", "fault_1v2", "hold_1v2", "hold_1v0")
NO_FLIP = "no flip"

CORNER_COLUMNS = ("pu_l_um", "pg_w_um", "pd_w_um", "corner",
                  "write_1v2_mv", "write_1v0_mv", "fault_1v2_mv", "hold_1v2_mv", "hold_1v0_mv")
SUMMARY_COLUMNS = (
    "pu_l_um", "pg_w_um", "pd_w_um",
    "write_1v2_mv", "write_1v2_corner", "write_1v0_mv", "write_1v0_corner", "write_1v0_fs_27_mv",
    "fault_1v2_mv", "fault_1v2_corner", "hold_1v2_mv", "hold_1v2_corner", "hold_1v0_mv", "hold_1v0_corner",
    "area_um2", "area_basis",
    "meets_margin", "meets_fault", "meets_hold", "meets_area", "chosen",
)


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    pu_length: float
    pg_width: float
    pd_width: float

    @property
    def tag(self):
        return f"l{round(self.pu_length * 100):03d}_g{round(self.pg_width * 100):03d}_d{round(self.pd_width * 100):03d}"

    @property
    def label(self):
        return f"PU {PU_WIDTH_UM:.2f}/{self.pu_length:.2f}, PG {self.pg_width:.2f}, PD {self.pd_width:.2f}"


def candidates():
    """The study's candidates, the grid first and then those with PG wider than PD."""
    found = [Candidate(length, width, width) for width in SHARED_WIDTHS_UM for length in PU_LENGTHS_UM]
    found += [Candidate(length, width, NARROW_PD_UM) for length, width in WIDER_ACCESS]
    return found


def area(candidate):
    """Footprint in um2 and its basis, from the bitcell's floor plan.

    The cell is 3.76 um wide along the word and 2.97 um high, and the n-well reaches
    0.075 um past the top edge. A longer pull-up moves the S and SB contacts of the p row
    outward by L - 0.15 um each, and the p row has room for that up to L = 0.45 um, so the
    width holds over that range. The present drawing of the p row follows this only up to
    L = 0.20 um: at 0.35 um its S and SB straps and the widened gate broke li.3 and poly.2,
    so a longer pull-up needs those redrawn, and its area is not drawn. The n row already sits at the licon spacing from the
    contacts above and below it, so PG and PD wider than 0.55 um add their extra width to
    the height. When PG is wider than PD, the shared drain contact of each pull-down and
    access device needs a diffusion jog at least 0.075 um from the narrower gate (Magic's
    poly.4), which adds 2 x 0.075 um to the width. That layout is not drawn, so its area
    is an estimate.
    """
    length, access, pull_down = candidate.pu_length, candidate.pg_width, candidate.pd_width
    if not GATE_LENGTH_UM <= length <= LONGEST_PU_UM:
        raise SizingError(f"PU L = {length:g} um lies outside the floor plan's {GATE_LENGTH_UM:g} to {LONGEST_PU_UM:g} um")
    if pull_down < NARROW_PD_UM:
        raise SizingError(f"PD W = {pull_down:g} um is narrower than the floor plan's {NARROW_PD_UM:g} um")
    if access < pull_down:
        raise SizingError(f"PG W = {access:g} um is narrower than PD W = {pull_down:g} um, which the floor plan does not cover")

    height = CELL_HEIGHT_UM + WELL_OVERHANG_UM + (access - NARROW_PD_UM)
    if not math.isclose(access, pull_down):
        return (CELL_WIDTH_UM + 2 * POLY_DIFFUSION_UM) * height, "estimate, not drawn"
    drawn = any(all(math.isclose(a, b) for a, b in zip(size, (length, access, pull_down))) for size in DRAWN)
    return CELL_WIDTH_UM * height, "floor plan, drawn" if drawn else "floor plan, not drawn"


# Netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def read_cell(path=NETLIST):
    """Ports and logical lines of the bitcell's subcircuit in the schematic netlist."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing, run make netlists first")
    block = None
    for line in logical_lines(path.read_text()):
        tokens = line.split()
        if not tokens:
            continue
        if block is None:
            if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == CELL:
                block = [line]
            continue
        block.append(line)
        if tokens[0].lower() == ".ends":
            break
    if block is None:
        raise SizingError(f"{path} holds no subcircuit {CELL}")
    if block[-1].split()[0].lower() != ".ends":
        raise SizingError(f"{path}: the subcircuit {CELL} has no .ends")
    ports = tuple(block[0].split()[2:])
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise SizingError(f"{path}: {CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return ports, block


def replace_size(line, key, value):
    pattern = re.compile(rf"(?<=\s){key}=\S+", re.IGNORECASE)
    found = pattern.findall(line)
    if len(found) != 1:
        name = line.split()[0]
        raise SizingError(f"{name} carries {len(found)} {key}= where one is expected")
    return pattern.sub(f"{key}={value:g}", line)


def resize(block, name, sizes):
    """The subcircuit renamed to name, with (W, L) of each device in sizes."""
    seen = set()
    lines = []
    for index, line in enumerate(block):
        tokens = line.split()
        if index == 0:
            lines.append(" ".join([tokens[0], name, *tokens[2:]]))
            continue
        device = tokens[0].upper() if tokens else ""
        if device in sizes:
            if device in seen:
                raise SizingError(f"{device} appears twice in {CELL}")
            seen.add(device)
            width, length = sizes[device]
            line = replace_size(replace_size(line, "W", width), "L", length)
        lines.append(line)
    missing = [device for device in sizes if device not in seen]
    if missing:
        raise SizingError(f"{CELL} lacks {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def sizes_of(candidate, pu_width=PU_WIDTH_UM):
    return {
        "XPU0": (pu_width, candidate.pu_length),
        "XPU1": (pu_width, candidate.pu_length),
        "XPD0": (candidate.pd_width, GATE_LENGTH_UM),
        "XPD1": (candidate.pd_width, GATE_LENGTH_UM),
        "XPG0": (candidate.pg_width, GATE_LENGTH_UM),
        "XPG1": (candidate.pg_width, GATE_LENGTH_UM),
    }


# Decks

def connect(ports, nets):
    return " ".join(nets[port.upper()] for port in ports)


def write_columns(candidate):
    tag = candidate.tag
    return ("time",
            "v(wwl12)", f"v(xw12_{tag}.s)", f"v(xw12_{tag}.sb)", "v(vdd12)",
            "v(wwl10)", f"v(xw10_{tag}.s)", f"v(xw10_{tag}.sb)", "v(vdd10)",
            f"v(xwf_{tag}.s)", f"v(xwf_{tag}.sb)")


def hold_columns(candidate, recorded):
    tag = candidate.tag
    return ("v-sweep", f"v(xh12_{tag}.{recorded})", f"v(xh10_{tag}.{recorded})")


def corner_deck(corner, chosen, cell, library):
    """One deck of every candidate at one corner, with write and hold instances side by side."""
    ports, block = cell
    lines = [
        f"* Bitcell sizing at {corner.name}, {len(chosen)} candidates",
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        f".option gmin={GMIN:g} klu",
        "",
    ]

    # copy the bitcell once per size
    for candidate in chosen:
        lines.append(resize(block, f"cell_{candidate.tag}", sizes_of(candidate)))
        fault = sizes_of(candidate, FAULT_FACTOR * PU_WIDTH_UM)
        lines.append(resize(block, f"cell_{candidate.tag}_fault", fault))

    # drive the supplies, wordline ramps and the hold sweep
    sweep_step = 1 / SWEEP_STEPS
    for supply, key in SUPPLIES:
        lines += [
            f"vvdd{key} vdd{key} 0 {supply:g}",
            f"vwwl{key} wwl{key} 0 pwl 0 0 {RAMP_START_NS}n 0 {RAMP_END_NS}n {supply:g} {STOP_NS}n {supply:g}",
            f"esweep{key} sweep{key} 0 sweep 0 {supply:g}",
        ]
    lines += ["vsweep sweep 0 0", ""]

    # place the write instances with WBL at 0 V and WBLB at the supply
    initial = []
    saved = ["v(wwl12)", "v(wwl10)", "v(vdd12)", "v(vdd10)"]
    for candidate in chosen:
        tag = candidate.tag
        for instance, key, supply, suffix in (("xw12", "12", SUPPLY_V, ""), ("xw10", "10", LOW_SUPPLY_V, ""),
                                              ("xwf", "12", SUPPLY_V, "_fault")):
            nets = {"WWL": f"wwl{key}", "RWL": "0", "WBL": "0", "WBLB": f"vdd{key}",
                    "RBL": f"vdd{key}", "VDD": f"vdd{key}", "VSS": "0"}
            lines.append(f"{instance}_{tag} {connect(ports, nets)} cell_{tag}{suffix}")
            initial.append(f"v({instance}_{tag}.s)={supply:g} v({instance}_{tag}.sb)=0")
            saved += [f"v({instance}_{tag}.s)", f"v({instance}_{tag}.sb)"]
    lines.append("")

    # place the hold instances, the swept node through 1 mOhm and the other behind 1e15 Ohm
    swaps = []
    for candidate in chosen:
        tag = candidate.tag
        for _, key in SUPPLIES:
            nets = {"WWL": "0", "RWL": "0", "WBL": f"vdd{key}", "WBLB": f"vdd{key}",
                    "RBL": f"vdd{key}", "VDD": f"vdd{key}", "VSS": "0"}
            lines += [
                f"xh{key}_{tag} {connect(ports, nets)} cell_{tag}",
                f"rs{key}_{tag} sweep{key} xh{key}_{tag}.s 1m",
                f"rsb{key}_{tag} sweep{key} xh{key}_{tag}.sb 1e15",
            ]
            swaps += [f"alter rs{key}_{tag} r=1e15", f"alter rsb{key}_{tag} r=1m"]
            saved += [f"v(xh{key}_{tag}.s)", f"v(xh{key}_{tag}.sb)"]
    lines += ["", *(f".ic {item}" for item in initial), ""]

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        "",
        "* write ramps",
        f"tran {STEP_NS}n {STOP_NS}n 0 {MAX_STEP_NS:g}n",
    ]
    lines += [f"wrdata write_{candidate.tag}.txt {' '.join(write_columns(candidate)[1:])}" for candidate in chosen]
    lines += ["", "* sweep S and record SB", f"dc vsweep 0 1 {sweep_step:g}"]
    lines += [f"wrdata hold_s_{candidate.tag}.txt {' '.join(hold_columns(candidate, 'sb')[1:])}" for candidate in chosen]
    lines += ["", "* sweep SB and record S", *swaps, f"dc vsweep 0 1 {sweep_step:g}"]
    lines += [f"wrdata hold_sb_{candidate.tag}.txt {' '.join(hold_columns(candidate, 's')[1:])}" for candidate in chosen]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kit_init():
    try:
        return decks.kit_file("spinit")
    except DeckError as error:
        raise SizingError(str(error)) from None


# Measurements

def check_supply(block, column, supply, path):
    found = supply_of(block, column)
    if abs(found - supply) > 1e-6 * supply:
        raise DataError(f"{path}: the supply is {found:g} V, not {supply:g} V")


def margin_mv(time_s, wordline, stored, complement, supply):
    """Write margin in mV, or None when the cell does not end written."""
    flipped, level = write_trip.trip(time_s, wordline, stored, complement, supply)
    if not flipped:
        return None
    return (supply - level) * 1e3


def read_write(folder, candidate):
    path = Path(folder) / f"write_{candidate.tag}.txt"
    block = read_block(path, write_columns(candidate))
    check_supply(block, 4, SUPPLY_V, path)
    check_supply(block, 8, LOW_SUPPLY_V, path)
    time_s = block[:, 0]
    return {
        "write_1v2": margin_mv(time_s, block[:, 1], block[:, 2], block[:, 3], SUPPLY_V),
        "write_1v0": margin_mv(time_s, block[:, 5], block[:, 6], block[:, 7], LOW_SUPPLY_V),
        "fault_1v2": margin_mv(time_s, block[:, 1], block[:, 9], block[:, 10], SUPPLY_V),
    }


def read_hold(folder, candidate):
    folder = Path(folder)
    first = read_block(folder / f"hold_s_{candidate.tag}.txt", hold_columns(candidate, "sb"))
    second = read_block(folder / f"hold_sb_{candidate.tag}.txt", hold_columns(candidate, "s"))
    figures = {}
    for column, (supply, key) in enumerate(SUPPLIES, start=1):
        s_sweep, sb_sweep = first[:, 0] * supply, second[:, 0] * supply
        butterfly.check_curve(s_sweep, first[:, column], supply, f"S of {candidate.tag} at {supply:g} V")
        butterfly.check_curve(sb_sweep, second[:, column], supply, f"SB of {candidate.tag} at {supply:g} V")
        low, high = butterfly.lobes(s_sweep, first[:, column], sb_sweep, second[:, column])
        figures[f"hold_1v{key[1]}"] = min(low, high) * 1e3
    return figures


def read_corner(folder, chosen):
    figures = {}
    for candidate in chosen:
        try:
            figures[candidate] = {**read_write(folder, candidate), **read_hold(folder, candidate)}
        except (DataError, ValueError) as error:
            raise DataError(f"{candidate.label}: {error}") from None
    return figures


def run_corner(corner, chosen, cell, out, timeout=TIMEOUT_S):
    folder = Path(out) / corner.name
    folder.mkdir(parents=True, exist_ok=True)

    # copy the kit's init, so that ngspice starts as signoff starts it for the benches
    shutil.copyfile(kit_init(), folder / ".spiceinit")
    text = corner_deck(corner, chosen, cell, decks.library())
    started = time.monotonic()
    run_deck(text, folder, timeout=timeout)
    seconds = time.monotonic() - started
    return read_corner(folder, chosen), seconds


def study(corner_list, chosen, out=RUNS, jobs=None, netlist=NETLIST, log=print):
    """Figures of every candidate at every corner, as {(candidate, corner name): figures}."""
    cell = read_cell(netlist)
    kit_init()
    decks.library()
    workers = max(1, min(jobs or os.cpu_count() or 1, os.cpu_count() or 1, len(corner_list)))
    log(f"sizing: {len(chosen)} candidates at {len(corner_list)} corners, {workers} ngspice runs at once", flush=True)

    def work(corner):
        figures, seconds = run_corner(corner, chosen, cell, out)
        log(f"sizing: {corner.name} ran in {seconds:.0f} s", flush=True)
        return corner, figures

    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = [pool.submit(work, corner) for corner in corner_list]
        for corner, job in zip(corner_list, pending):
            try:
                _, figures = job.result()
            except (RunError, DataError, DeckError, SizingError, OSError) as error:
                failures.append(f"{corner.name}: {error}")
                log(f"sizing: {corner.name} failed", flush=True)
                continue
            for candidate, values in figures.items():
                results[(candidate, corner.name)] = values
    if failures:
        raise SizingError("; ".join(failures))
    return results


# Worst corners and the choice

def least(by_corner):
    """(corner, value) of the least value, where None, a cell that did not flip, is below every number."""
    if not by_corner:
        raise SizingError("no corner to judge")
    worst = None
    for corner, value in by_corner.items():
        if value is not None and not math.isfinite(value):
            raise SizingError(f"{corner}: the figure is {value}")
        if worst is None:
            worst = (corner, value)
        elif worst[1] is not None and (value is None or value < worst[1]):
            worst = (corner, value)
    return worst


def meets(row):
    """Whether a summary row meets each target. A nominal cell that does not flip fails,
    and a fourfold pull-up that does not flip fails the 200 mV row, so it is caught."""
    try:
        margin = row["write_1v2_mv"]
        fault = row["fault_1v2_mv"]
        holds = (row["hold_1v2_mv"], row["hold_1v0_mv"])
        footprint = row["area_um2"]
    except KeyError as error:
        raise SizingError(f"a row lacks {error}") from None
    for value in (margin, fault, *holds, footprint):
        if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise SizingError(f"a row holds {value!r} where a number is expected")
    if any(value is None for value in (*holds, footprint)):
        raise SizingError("a row lacks a hold SNM or an area")
    return {
        "margin": margin is not None and margin >= TARGET_MARGIN_MV,
        "fault": fault is None or fault <= FAULT_LIMIT_MV,
        "hold": min(holds) >= TARGET_HOLD_MV,
        "area": footprint <= TARGET_AREA_UM2,
    }


REASONS = {
    "margin": f"worst write margin at {SUPPLY_V:g} V below {TARGET_MARGIN_MV:g} mV",
    "fault": f"fourfold pull-up not below {FAULT_LIMIT_MV:g} mV",
    "hold": f"hold SNM below {TARGET_HOLD_MV:g} mV",
    "area": f"area above {TARGET_AREA_UM2:g} um2",
}


def choose(rows):
    """The row of the smallest area that meets every target, and of those the largest worst margin at 1.0 V.

    The area comes first, because the periphery is matched to the cell's pitch. A cell
    that does not flip at 1.0 V ranks below every margin, and a full tie goes to the
    earlier row.
    """
    if not rows:
        raise SizingError("no candidate to choose from")
    qualified = []
    misses = {key: 0 for key in REASONS}
    for row in rows:
        verdict = meets(row)
        if all(verdict.values()):
            qualified.append(row)
        for key, passed in verdict.items():
            misses[key] += not passed
    if not qualified:
        reasons = ", ".join(f"{count} with {REASONS[key]}" for key, count in misses.items() if count)
        raise SizingError(f"none of {len(rows)} candidates meets every target ({reasons})")

    def rank(row):
        low = row.get("write_1v0_mv", math.nan)
        if low is not None and not (isinstance(low, (int, float)) and math.isfinite(low)):
            raise SizingError(f"the worst margin at {LOW_SUPPLY_V:g} V is {low!r}")
        return (-round(row["area_um2"], 3), low is not None, low if low is not None else 0.0)

    ranks = [rank(row) for row in qualified]
    best = 0
    for index, value in enumerate(ranks):
        if value > ranks[best]:
            best = index
    return qualified[best]


def summarise(results, chosen, corner_names):
    rows = []
    for candidate in chosen:
        figures = {}
        for name in corner_names:
            if (candidate, name) not in results:
                raise SizingError(f"{candidate.label} has no figures at {name}")
            figures[name] = results[(candidate, name)]
        footprint, basis = area(candidate)
        row = {"pu_l_um": candidate.pu_length, "pg_w_um": candidate.pg_width, "pd_w_um": candidate.pd_width}
        for figure in FIGURES:
            corner, value = least({name: figures[name][figure] for name in corner_names})
            row[f"{figure}_mv"] = value
            row[f"{figure}_corner"] = corner
        row["write_1v0_fs_27_mv"] = figures["fs_27"]["write_1v0"] if "fs_27" in figures else "not run"
        row["area_um2"] = footprint
        row["area_basis"] = basis
        row["candidate"] = candidate
        rows.append(row)
    return rows


# Tables

def text_of(value, digits=1):
    if value is None:
        return NO_FLIP
    if isinstance(value, float):
        return f"{value:.{digits}f}"
    return str(value)


def write_csv(path, rows, columns, about):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {GENERATOR}, {about}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n", extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: text_of(row[key], 3 if key in ("area_um2",) or key.endswith("_um") else 2)
                             for key in columns})
    return path


def corner_rows(results, chosen, corner_names):
    rows = []
    for candidate in chosen:
        for name in corner_names:
            figures = results[(candidate, name)]
            rows.append({"pu_l_um": candidate.pu_length, "pg_w_um": candidate.pg_width,
                         "pd_w_um": candidate.pd_width, "corner": name,
                         **{f"{figure}_mv": figures[figure] for figure in FIGURES}})
    return rows


def read_corner_table(path):
    """{(candidate, corner): figures} from a per-corner table that this runner wrote."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(f"# generated by {GENERATOR}"):
        raise DataError(f"{path} does not begin with the generator's comment")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != CORNER_COLUMNS:
        raise DataError(f"{path} has the columns {reader.fieldnames}, not {list(CORNER_COLUMNS)}")
    found = {}
    for number, row in enumerate(reader, start=3):
        if None in row or any(row[key] is None for key in CORNER_COLUMNS):
            raise DataError(f"{path}:{number}: the row does not have {len(CORNER_COLUMNS)} fields")
        try:
            candidate = Candidate(float(row["pu_l_um"]), float(row["pg_w_um"]), float(row["pd_w_um"]))
            figures = {}
            for figure in FIGURES:
                text = row[f"{figure}_mv"]
                value = None if text == NO_FLIP else float(text)
                if value is not None and not math.isfinite(value):
                    raise ValueError(text)
                figures[figure] = value
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {row}") from None
        found[(candidate, row["corner"])] = figures
    if not found:
        raise DataError(f"{path} holds no row")
    return found


def print_table(rows, chosen_row):
    def pair(row, figure):
        return f"{text_of(row[f'{figure}_mv']):>8} {row[f'{figure}_corner']:<7}"

    print(f"{'PU L':>5} {'PG':>5} {'PD':>5}  {'write 1.2 V':<16} {'write 1.0 V':<16} {'fs_27 1.0':>9}  "
          f"{'fault 1.2 V':<16} {'hold 1.2 V':<16} {'hold 1.0 V':<16} {'area':>6}  targets", flush=True)
    for row in rows:
        verdict = meets(row)
        missed = [key for key, passed in verdict.items() if not passed]
        mark = "chosen" if row is chosen_row else ("all met" if not missed else "misses " + ", ".join(missed))
        print(f"{row['pu_l_um']:5.2f} {row['pg_w_um']:5.2f} {row['pd_w_um']:5.2f}  {pair(row, 'write_1v2')} "
              f"{pair(row, 'write_1v0')} {text_of(row['write_1v0_fs_27_mv']):>9}  {pair(row, 'fault_1v2')} "
              f"{pair(row, 'hold_1v2')} {pair(row, 'hold_1v0')} {row['area_um2']:6.3f}{' ' if row['area_basis'] == 'floor plan, drawn' else '*'} "
              f"{mark}", flush=True)
    print("* area not drawn", flush=True)


def comparison(rows):
    """Lines comparing the study with the earlier 6T schematic run."""
    by_size = {(row["pu_l_um"], row["pg_w_um"], row["pd_w_um"]): row for row in rows}
    lines = [f"{'PU':<10} {'PG and PD':<10} {'worst 1.2 V':>19} {'fs_27 1.0 V':>19} {'fourfold 1.2 V':>19}",
             f"{'':<21} {'earlier  study diff':>19} {'earlier  study diff':>19} {'earlier  study diff':>19}"]
    for (length, width), earlier in EARLIER.items():
        row = by_size.get((length, width, width))
        cells = []
        for value, key in zip(earlier, ("write_1v2_mv", "write_1v0_fs_27_mv", "fault_1v2_mv")):
            found = row[key] if row else "not run"
            if isinstance(found, float):
                cells.append(f"{value:7.0f} {found:6.1f} {found - value:+5.1f}")
            else:
                cells.append(f"{value:7.0f} {text_of(found):>12}")
        lines.append(f"0.42/{length:.2f}  {width:.2f}/0.15  {cells[0]:>19} {cells[1]:>19} {cells[2]:>19}")
    return lines


def agreement(rows):
    """How many of the earlier figures that were run lie within AGREEMENT_MV of the study's."""
    by_size = {(row["pu_l_um"], row["pg_w_um"], row["pd_w_um"]): row for row in rows}
    agreed = compared = 0
    for (length, width), earlier in EARLIER.items():
        row = by_size.get((length, width, width))
        if row is None:
            continue
        for value, key in zip(earlier, ("write_1v2_mv", "write_1v0_fs_27_mv", "fault_1v2_mv")):
            if isinstance(row[key], float):
                compared += 1
                agreed += abs(row[key] - value) <= AGREEMENT_MV
    return agreed, compared


def plot(rows, chosen_row, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def values(selected, key):
        return [math.nan if row[key] is None else row[key] for row in selected]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.0, 8.0), dpi=120, sharex=True)
    colours = dict(zip(SHARED_WIDTHS_UM, ("tab:blue", "tab:orange", "tab:green")))
    for width, colour in colours.items():
        selected = [row for row in rows if row["pg_w_um"] == width and row["pd_w_um"] == width]
        lengths = [row["pu_l_um"] for row in selected]
        upper.plot(lengths, values(selected, "write_1v2_mv"), "o-", color=colour, label=f"PG = PD = {width:.2f}")
        upper.plot(lengths, values(selected, "fault_1v2_mv"), "s--", color=colour, markerfacecolor="none",
                   label=f"fourfold PU, PG = PD = {width:.2f}")
        lower.plot(lengths, values(selected, "write_1v0_mv"), "o-", color=colour, label=f"PG = PD = {width:.2f}")
    wider = [row for row in rows if row["pg_w_um"] != row["pd_w_um"]]
    for row in wider:
        label = f"PG {row['pg_w_um']:.2f}, PD {row['pd_w_um']:.2f}"
        upper.plot([row["pu_l_um"]], values([row], "write_1v2_mv"), "^", color="tab:purple", markerfacecolor="none")
        upper.annotate(label, (row["pu_l_um"], row["write_1v2_mv"] or 0), fontsize=6, xytext=(4, 0),
                       textcoords="offset points")
        lower.plot([row["pu_l_um"]], values([row], "write_1v0_mv"), "^", color="tab:purple", markerfacecolor="none")
        lower.annotate(label, (row["pu_l_um"], row["write_1v0_mv"] or 0), fontsize=6, xytext=(4, 0),
                       textcoords="offset points")
    for level, style, label in ((SPEC_MARGIN_MV, "-", "200 mV row"), (TARGET_MARGIN_MV, ":", "250 mV target"),
                                (FAULT_LIMIT_MV, "-.", "180 mV fault line")):
        upper.axhline(level, color="grey", linestyle=style, linewidth=1, label=label)
    lower.axhline(SPEC_MARGIN_MV, color="grey", linewidth=1, label="200 mV row")
    if chosen_row is not None:
        for axes, key in ((upper, "write_1v2_mv"), (lower, "write_1v0_mv")):
            axes.plot([chosen_row["pu_l_um"]], [chosen_row[key]], "*", color="black", markersize=12, label="chosen")
    upper.set_ylabel("worst write margin at 1.2 V (mV)")
    lower.set_ylabel("worst write margin at 1.0 V (mV)")
    lower.set_xlabel("PU L (um), PU W = 0.42 um")
    upper.legend(fontsize=6, ncol=2)
    lower.legend(fontsize=6)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.005, f"generated by {GENERATOR}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": GENERATOR})
    plt.close(figure)
    return path


# Command line

def pick_corners(text):
    corner_list = decks.corners()
    if not text:
        return corner_list
    names = text.split(",")
    known = {corner.name for corner in corner_list}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SizingError(f"unknown corner {', '.join(unknown)}")
    return [corner for corner in corner_list if corner.name in names]


def pick_candidates(text):
    every = candidates()
    if not text:
        return every
    chosen = []
    for item in text.split(","):
        try:
            numbers = [float(part) for part in item.split(":")]
        except ValueError:
            raise SizingError(f"{item!r} is not L:PG or L:PG:PD in um") from None
        if len(numbers) not in (2, 3):
            raise SizingError(f"{item!r} is not L:PG or L:PG:PD in um")
        wanted = Candidate(numbers[0], numbers[1], numbers[2] if len(numbers) == 3 else numbers[1])
        matches = [candidate for candidate in every if candidate == wanted]
        if not matches:
            raise SizingError(f"{item} is not one of the study's candidates")
        chosen.append(matches[0])
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scan the bitcell's write margin against the PU length and the PG and PD widths.")
    parser.add_argument("--corners", help="comma-separated corner names (default: every corner of the specification)")
    parser.add_argument("--candidates", help="comma-separated L:PG or L:PG:PD in um (default: every candidate)")
    parser.add_argument("--out", default=str(RUNS), help="folder for the run folders")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--publish", help="folder for the tables and the picture (doc for the study)")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        corner_list = pick_corners(args.corners)
        chosen = pick_candidates(args.candidates)
        full = len(corner_list) == len(decks.corners()) and len(chosen) == len(candidates())
        if args.publish and not full:
            raise SizingError("--publish needs every corner and every candidate")
        results = study(corner_list, chosen, args.out, args.jobs)
        names = [corner.name for corner in corner_list]
        rows = summarise(results, chosen, names)
    except (SizingError, DeckError, RunError, DataError) as error:
        print(f"sizing: {error}", file=sys.stderr, flush=True)
        return 1

    # choose only when every corner ran
    chosen_row, failure = None, None
    if full:
        try:
            chosen_row = choose(rows)
        except SizingError as error:
            failure = str(error)
    for row in rows:
        verdict = meets(row)
        for key in REASONS:
            row[f"meets_{key}"] = "yes" if verdict[key] else "no"
        row["chosen"] = "yes" if row is chosen_row else "no"

    print(flush=True)
    print_table(rows, chosen_row)
    print(flush=True)
    print("sizing: against the earlier schematic run of the 6T core with ideal bitlines", flush=True)
    for line in comparison(rows):
        print(line, flush=True)
    agreed, compared = agreement(rows)
    print(f"sizing: {agreed} of {compared} figures run agree with the earlier table within {AGREEMENT_MV:g} mV", flush=True)
    print(flush=True)
    if failure:
        print(f"sizing: {failure}", file=sys.stderr, flush=True)
    elif chosen_row is not None:
        candidate = chosen_row["candidate"]
        print(f"sizing: chosen {candidate.label}, worst write margin {chosen_row['write_1v2_mv']:.1f} mV at "
              f"{chosen_row['write_1v2_corner']} and {text_of(chosen_row['write_1v0_mv'])} mV at "
              f"{chosen_row['write_1v0_corner']} (1.0 V), fourfold pull-up {text_of(chosen_row['fault_1v2_mv'])} mV at "
              f"{chosen_row['fault_1v2_corner']}, area {chosen_row['area_um2']:.3f} um2", flush=True)
    else:
        print(f"sizing: no choice, because the choice needs every corner and {len(names)} of "
              f"{len(decks.corners())} were run", flush=True)

    # publish the tables and the picture
    if args.publish and not failure:
        folder = Path(args.publish)
        write_csv(folder / SUMMARY_TABLE, rows, SUMMARY_COLUMNS,
                  "worst figures of every bitcell sizing candidate over the nine corners")
        write_csv(folder / CORNER_TABLE, corner_rows(results, chosen, names), CORNER_COLUMNS,
                  "figures of every bitcell sizing candidate at every corner")
        plot(rows, chosen_row, folder / PICTURE)
        print(f"sizing: wrote {folder / SUMMARY_TABLE}, {folder / CORNER_TABLE} and {folder / PICTURE}", flush=True)
    print(f"sizing: {time.monotonic() - started:.0f} s", flush=True)
    return 1 if failure else 0


if __name__ == "__main__":
    sys.exit(main())
