"""Write timing search of the extracted 16x16 array"""

import argparse
import csv
import math
import os
import subprocess
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from onarow import timing
from onarow.measure.column import crossing
from onarow.measure.wrdata import DataError, read_block

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "xschem")]

from array_bench import BITS, WORDS, hold_switches, included, instance, stored_node  # noqa: E402

# The searched word and bit: word 15 is farthest from the write drivers under word 0, and bit 15 from the
# wordline drivers left of bit 0
WORD = 15
BIT = 15
SEARCHES = ("pulse", "hold", "setup")
FIGURE = {"pulse": "t_pulse_ns", "hold": "t_hold_ns", "setup": "t_setup_ns"}

# The word searched holds WRITTEN and its complement in turn. The other words hold two patterns that put
# both values on every bitline, and no cell of theirs may move.
WRITTEN = 0x5555
OTHERS = (0x3333, 0xCCCC)
STATE_SHARE = 0.1
PRE_OFF_SHARE = 0.9


@dataclass(frozen=True)
class Supply:
    """Search settings of one supply"""
    step_ns: float
    edge_ns: float
    settle_ns: float
    long_pulse_ns: float
    setup_range_ns: float
    read_ns: float
    start_ns: dict
    resolution_ns: float
    share: float


# At 1.0 V and ss_n40 WWL fell 21.5 ns after WE on a schematic, so every wait there is long.
SUPPLIES = {
    1.2: Supply(step_ns=0.025, edge_ns=0.1, settle_ns=3.0, long_pulse_ns=4.0, setup_range_ns=2.0, read_ns=4.0,
                start_ns={"pulse": 0.4, "hold": 0.4}, resolution_ns=0.025, share=0.02),
    1.0: Supply(step_ns=0.1, edge_ns=0.1, settle_ns=40.0, long_pulse_ns=100.0, setup_range_ns=40.0, read_ns=40.0,
                start_ns={"pulse": 4.0, "hold": 4.0}, resolution_ns=0.1, share=0.02),
}
MAX_DOUBLINGS = 8
MAX_STEPS = 16
RELEASE_NS = 0.5
FIRST_NS = 1.0


class SearchError(Exception):
    pass


def bit_of(word, bit):
    return (word >> bit) & 1


def stored_word(word):
    if word == WORD:
        return WRITTEN
    return OTHERS[word % 2]


def node_name(word, bit, node, flat):
    return stored_node(word, bit, node, flat)


def netlist_is_flat(path):
    """An extracted array is one flat subcircuit; a schematic netlist still holds the bitcell's."""
    text = Path(path).read_text(errors="replace").lower()
    if ".subckt onarow_array8t_16x16" not in text:
        raise SearchError(f"{path} holds no onarow_array8t_16x16")
    return ".subckt onarow_bitcell8t" not in text


def pwl(points):
    return "pwl " + " ".join(f"{when:.6g}n {level}" for when, level in points)


def edge_points(events, first, edge):
    """PWL corners of a pin that starts at level first and toggles at each event time, its VDD/2 crossing."""
    level = first
    points = [(0.0, "{vdd}" if level else "0")]
    for when in events:
        start = when - edge / 2
        points.append((start, "{vdd}" if level else "0"))
        level ^= 1
        points.append((start + edge, "{vdd}" if level else "0"))
    return points


def stimulus(search, value, vdd):
    """Pin events of one trial in ns: {pin: (first level, [crossings])}, the checks and the stop time."""
    settings = SUPPLIES[timing.supply_key(vdd)]
    lead = timing.d_lead_ns(vdd)
    pins = {f"WE{WORD}": (0, []), "PRE_N": (0, []), f"RE{WORD}": (0, [])}

    if search == "pulse":
        # write the complement, then WRITTEN again, each with D set up by the lead
        first_d = FIRST_NS
        first_we = first_d + lead
        first_check = first_we + value + settings.settle_ns
        second_d = first_check
        second_we = second_d + lead
        second_check = second_we + value + settings.settle_ns
        data = [first_d, second_d]
        pins[f"WE{WORD}"] = (0, [first_we, first_we + value, second_we, second_we + value])
        checks = [("written", first_check, WRITTEN ^ 0xFFFF), ("written", second_check, WRITTEN)]
        stop = second_check + settings.edge_ns

    elif search == "hold":
        # D changes value ns after each WE falls, and the word just written must stay put
        width = settings.long_pulse_ns
        first_we = FIRST_NS + lead
        first_change = first_we + width + value
        first_end = max(first_we + width, first_change) + settings.settle_ns
        second_we = max(first_end, first_change + lead)
        second_change = second_we + width + value
        second_end = max(second_we + width, second_change) + settings.settle_ns
        data = [FIRST_NS, first_change, second_change]
        pins[f"WE{WORD}"] = (0, [first_we, first_we + width, second_we, second_we + width])
        checks = [("kept", first_we + width, first_end, WRITTEN ^ 0xFFFF),
                  ("kept", second_we + width, second_end, WRITTEN)]
        stop = second_end + settings.edge_ns

    elif search == "setup":
        # PRE_N leads RE by value ns; both start after the cells are released
        precharge = FIRST_NS + max(0.0, -value)
        enable = precharge + value
        pins["PRE_N"] = (0, [precharge])
        pins[f"RE{WORD}"] = (0, [enable])
        checks = [("setup", precharge, enable)]
        data = []
        stop = max(precharge, enable) + settings.read_ns

    else:
        raise SearchError(f"no search named {search}")

    # every D bit toggles together: WRITTEN is held, so D starts at WRITTEN and toggles at each change
    for bit in range(BITS):
        pins[f"D{bit}"] = (bit_of(WRITTEN, bit), list(data))
    return pins, checks, stop


def deck_text(search, value, vdd, header, netlist, flat):
    settings = SUPPLIES[timing.supply_key(vdd)]
    pins, checks, stop = stimulus(search, value, vdd)
    driven = set(pins)
    lines = [
        f"* Write timing search of onarow_array8t_16x16: {search} at {value:.4f} ns",
        "* Generated by onarow/characterise/write_timing.py.",
        *included(header, netlist),
        "",
        instance(driven),
        "vvdd vdd 0 {vdd}",
    ]
    for pin in sorted(pins):
        first, events = pins[pin]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(edge_points(events, first, settings.edge_ns))}")

    # set every cell through a switch that opens before the first edge
    lines += [
        "",
        f"vhold hold 0 pwl 0 1 {RELEASE_NS}n 1 {RELEASE_NS + settings.edge_ns}n 0",
        ".model hold sw vt=0.5 vh=0 ron=10 roff=1e15",
    ]
    lines += hold_switches(stored_word, flat)

    vectors = ["v(vdd)", f"v(we{WORD})", "v(pre_n)", f"v(re{WORD})", "v(xdut.pre_nb)", f"v(xdut.rwl{WORD})",
               f"v(xdut.wwl{WORD})", *(node_name(word, bit, node, flat).join(("v(", ")"))
                                        for node in ("s", "sb") for word in range(WORDS) for bit in range(BITS))]
    lines += [
        "",
        f".tran {settings.step_ns}n {stop:.6g}n 0 {settings.step_ns}n",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        "run",
        f"wrdata trial.txt {' '.join(vectors)}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", checks


def columns(flat):
    return ("time", "v(vdd)", f"v(we{WORD})", "v(pre_n)", f"v(re{WORD})", "v(xdut.pre_nb)", f"v(xdut.rwl{WORD})",
            f"v(xdut.wwl{WORD})", *(node_name(word, bit, node, flat).join(("v(", ")"))
                                     for node in ("s", "sb") for word in range(WORDS) for bit in range(BITS)))


def rails(word, data, supply):
    """Rails of S and SB of every bit of a word that holds data."""
    stored = np.array([supply * bit_of(data, bit) for bit in range(BITS)])
    return stored, supply - stored


def judge(block, checks, names, flat):
    """Return (passed, detail, direct setup estimate in ns or None) of one trial's table."""
    time = block[:, 0] * 1e9
    supply = float(block[0, names.index("v(vdd)")])
    if supply <= 0 or np.max(np.abs(block[:, names.index("v(vdd)")] - supply)) > 1e-6 * supply:
        raise DataError("the supply column is not one positive value")
    first_s = names.index(node_name(0, 0, "s", flat).join(("v(", ")")))
    cells = block[:, first_s:first_s + WORDS * BITS].reshape(len(time), WORDS, BITS)
    complements = block[:, first_s + WORDS * BITS:first_s + 2 * WORDS * BITS].reshape(len(time), WORDS, BITS)
    limit = STATE_SHARE * supply

    # no cell of another word may leave its rail at any sample
    for word in range(WORDS):
        if word == WORD:
            continue
        stored, complement = rails(word, stored_word(word), supply)
        moved = max(np.max(np.abs(cells[:, word] - stored)), np.max(np.abs(complements[:, word] - complement)))
        if moved > limit:
            raise DataError(f"word {word} moves {moved * 1e3:.1f} mV off its rails")

    # the searched word starts on its rails once the switches open
    released = time >= RELEASE_NS + 0.2
    start = np.argmax(released)
    stored, complement = rails(WORD, WRITTEN, supply)
    if max(np.max(np.abs(cells[start, WORD] - stored)), np.max(np.abs(complements[start, WORD] - complement))) > limit:
        raise DataError(f"word {WORD} is not on its rails after the hold switches open")

    passed, details, direct = True, [], None
    for check in checks:
        kind = check[0]
        if kind == "written":
            _, when, data = check
            if when > time[-1]:
                raise DataError(f"the run ends at {time[-1]:g} ns, before the check at {when:g} ns")
            stored, complement = rails(WORD, data, supply)
            at = np.array([[np.interp(when, time, cells[:, WORD, bit]) for bit in range(BITS)],
                           [np.interp(when, time, complements[:, WORD, bit]) for bit in range(BITS)]])
            off = np.maximum(np.abs(at[0] - stored), np.abs(at[1] - complement))
            worst = int(np.argmax(off))
            details.append(f"write of 0x{data:04X}: bit {worst} {off[worst] * 1e3:.1f} mV off")
            passed &= bool(np.all(off < limit))
        elif kind == "kept":
            _, begin, end, data = check
            if end > time[-1]:
                raise DataError(f"the run ends at {time[-1]:g} ns, before the check window ends at {end:g} ns")
            stored, complement = rails(WORD, data, supply)
            inside = (time >= begin) & (time <= end)
            if not np.any(inside):
                raise DataError(f"no sample between {begin:g} and {end:g} ns")
            off = np.maximum(np.max(np.abs(cells[inside, WORD] - stored), axis=0),
                             np.max(np.abs(complements[inside, WORD] - complement), axis=0))
            worst = int(np.argmax(off))
            details.append(f"hold of 0x{data:04X}: bit {worst} moves {off[worst] * 1e3:.1f} mV")
            passed &= bool(np.all(off < limit))
        elif kind == "setup":
            _, precharge, enable = check
            buffered = block[:, names.index("v(xdut.pre_nb)")]
            wordline = block[:, names.index(f"v(xdut.rwl{WORD})")]
            off_at = crossing(time, buffered, PRE_OFF_SHARE * supply, 0.0, True)
            half_at = crossing(time, wordline, supply / 2, 0.0, True)
            if off_at is None or half_at is None:
                raise DataError("the buffered PRE_N or RWL does not rise in the run")
            direct = (off_at - precharge) - (half_at - enable)
            details.append(f"buffered PRE_N at 90% {off_at - half_at:+.4f} ns from RWL{WORD} at VDD/2")
            passed &= off_at < half_at
        else:
            raise SearchError(f"no check named {kind}")
    return passed, "; ".join(details), direct


def search(trial, low, high, resolution, share, grow=True, floor=None):
    """Bisect for the least passing value between low (fails) and high (passes).

    trial(value) returns True when value passes. The upper end is doubled while it fails, when grow is set.
    A value below floor counts as failing and is not tried, and low is then not tried either.
    Return (figure, bracket, [(value, passed), ...]). A low end that passes is the figure itself.
    """
    history = []

    def run(value):
        if floor is not None and value < floor:
            history.append((value, False))
            return False
        passed = bool(trial(value))
        history.append((value, passed))
        return passed

    if run(low):
        return low, (low, low), history
    doublings = 0
    while not run(high):
        if not grow or doublings >= MAX_DOUBLINGS:
            raise SearchError(f"no passing value up to {high:g} ns")
        low, high = high, high * 2 if high > 0 else high + abs(high) + resolution
        doublings += 1

    steps = 0
    while high - low > max(resolution, share * abs(high)):
        if steps >= MAX_STEPS:
            raise SearchError(f"the bracket {low:g} to {high:g} ns did not close in {MAX_STEPS} steps")
        middle = (low + high) / 2
        if run(middle):
            high = middle
        else:
            low = middle
        steps += 1
    if floor is not None and low < floor <= high and high - floor <= max(resolution, share * abs(high)):
        raise SearchError(f"the figure lies within one step of the shortest pulse tried, {floor:g} ns")
    return high, (low, high), history


def run_trial(folder, number, search_name, value, vdd, header, netlist, flat):
    folder = Path(folder)
    text, checks = deck_text(search_name, value, vdd, header, netlist, flat)
    deck = folder / f"trial{number}.sp"
    deck.write_text(text)
    table = folder / "trial.txt"
    if table.exists():
        table.unlink()
    started = clock.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name, "-o", f"trial{number}.log"], cwd=folder)
    if done.returncode != 0 or not table.is_file():
        raise SearchError(f"ngspice failed on {deck.name} (exit {done.returncode}), see trial{number}.log")
    names = columns(flat)
    block = read_block(table, names)
    passed, detail, direct = judge(block, checks, names, flat)
    table.rename(folder / f"trial{number}.txt")
    seconds = clock.monotonic() - started
    print(f"write_timing: {search_name} {value:.4f} ns {'passes' if passed else 'fails'} ({detail}) in {seconds:.0f} s",
          file=sys.stderr)
    return passed, direct


def command(search_name):
    """signoff's command: search one figure at the run's corner and supply, in its folder."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    flat = netlist_is_flat(netlist)
    settings = SUPPLIES[timing.supply_key(vdd)]
    directs, count = [], [0]

    def trial(value):
        count[0] += 1
        passed, direct = run_trial(folder, count[0], search_name, value, vdd, header, netlist, flat)
        if direct is not None:
            directs.append(direct)
        return passed

    if search_name == "setup":
        width = settings.setup_range_ns
        figure, bracket, history = search(trial, -width, width, settings.resolution_ns, settings.share, grow=False)
    else:
        # A WE pulse shorter than one edge has no flat top, so it is taken as too short and not simulated
        floor = settings.edge_ns if search_name == "pulse" else None
        figure, bracket, history = search(trial, 0.0, settings.start_ns[search_name], settings.resolution_ns,
                                          settings.share, floor=floor)

    with (folder / "search.txt").open("w") as record:
        record.write("value_ns passed\n")
        for value, passed in history:
            record.write(f"{value:.6g} {int(passed)}\n")
    print(f"{FIGURE[search_name]} = {figure:.4f}")
    print(f"{search_name}_low_ns = {bracket[0]:.4f}")
    print(f"{search_name}_trials = {len(history)}")
    if directs:
        print(f"t_setup_direct_ns = {float(np.median(directs)):.4f}")


def figures_of(log):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in Path(log).read_text().splitlines() if " = " in line)}


def collect(outs):
    """Rows of the table from signoff sim's run folders under each out folder."""
    rows = {}
    for out in outs:
        for bench in sorted(Path(out, "spec").glob("timing_*")):
            search_name = bench.name.removeprefix("timing_")
            for folder in sorted(bench.iterdir()):
                corner, _, supply = folder.name.partition("_vdd_")
                vdd = float(supply) if supply else 1.2
                log = folder / "command.log"
                if not log.is_file():
                    raise SearchError(f"{folder} has no command.log")
                found = figures_of(log)
                for name in (FIGURE[search_name], f"{search_name}_low_ns"):
                    if name not in found:
                        raise SearchError(f"{log} prints no {name}")
                bracket = found[FIGURE[search_name]] - found[f"{search_name}_low_ns"]
                if bracket < 0:
                    raise SearchError(f"{log}: the search printed a lower end above its figure")
                row = rows.setdefault((corner, vdd), {"bracket": 0.0})
                row[FIGURE[search_name]] = found[FIGURE[search_name]]
                row["bracket"] = max(row["bracket"], bracket)
    table = []
    for (corner, vdd), found in rows.items():
        missing = [name for name in timing.FIGURES if name not in found]
        if missing:
            raise SearchError(f"{corner} at {vdd:g} V lacks {', '.join(missing)}")
        settings = SUPPLIES[timing.supply_key(vdd)]
        if found["t_pulse_ns"] >= settings.long_pulse_ns:
            raise SearchError(f"{corner} at {vdd:g} V: t_pulse reaches the hold search's own pulse")

        # the widest final bracket of the three searches, at least the stated resolution
        table.append((corner, vdd, found, max(found["bracket"], settings.resolution_ns)))
    return table


def write_table(table, path, run_name):
    order = {"tt_27": 0, "fs_27": 1, "ss_n40": 2, "ff_125": 3}
    table = sorted(table, key=lambda row: (-row[1], order.get(row[0], 9), row[0]))
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by `make timing` (python3 -m onarow.characterise.write_timing); "
                     "edit the search, not this table.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(timing.COLUMNS)
        for corner, vdd, found, resolution in table:
            writer.writerow([corner, f"{vdd:g}", *(f"{found[name]:.4f}" for name in timing.FIGURES),
                             f"{resolution:g}", run_name])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search t_pulse(WE), t_hold(D) and t_setup(PRE_N) on the extracted array.")
    sub = parser.add_subparsers(dest="action", required=True)
    one = sub.add_parser("search", help="signoff's command for one search in $SIGNOFF_DIR")
    one.add_argument("name", choices=SEARCHES)
    table = sub.add_parser("table", help="write the table from signoff sim's out folders")
    table.add_argument("outs", nargs="+")
    table.add_argument("--out", default=str(timing.TABLE))
    table.add_argument("--run", required=True, help="the name of the run, written into every row")
    args = parser.parse_args(argv)
    try:
        if args.action == "search":
            command(args.name)
        else:
            write_table(collect(args.outs), args.out, args.run)
            print(f"write_timing: wrote {args.out}", file=sys.stderr)
    except (SearchError, DataError, KeyError, ValueError) as error:
        print(f"write_timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
