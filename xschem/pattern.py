#!/usr/bin/env python3
# Pattern bench deck

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
sys.path[:0] = [str(FOLDER.parent), str(FOLDER)]

from array_bench import CELL, hold_switches, included, instance, write_deck  # noqa: E402
from onarow import timing  # noqa: E402
from onarow.measure import pattern  # noqa: E402

EDGE_NS = 0.1
START_NS = 2.0
RELEASE_NS = 0.5
# WE pulses and D holds take the table's figure plus 20%, and the PRE_N lead its setup plus 20% of its size
GUARD = 1.2
LEAD_GUARD = 0.2

# Figures per supply. The read bench measured access up to 2.35 ns at ss_n40 and 1.2 V and 28.6 ns at 1.0 V.
READ_NS = {1.2: 4.0, 1.0: 50.0}
PRECHARGE_NS = {1.2: 4.0, 1.0: 60.0}
STEP_NS = {1.2: 0.1, 1.0: 0.5}
ROUND_NS = {1.2: 1.0, 1.0: 10.0}

# Source corners per line
CORNERS_PER_LINE = 8


@dataclass(frozen=True)
class Timing:
    supply: float
    pulse_ns: float
    hold_ns: float
    lead_ns: float
    read_ns: float
    cycle_ns: float
    step_ns: float
    corners: tuple

    def start(self, number):
        return START_NS + (number - 1) * self.cycle_ns

    @property
    def stop_ns(self):
        return self.start(pattern.CYCLES + 1) + EDGE_NS


def pre_lead_ns(setup_ns):
    """The PRE_N lead over RE, never negative, because RE must not rise while PRE_N is low."""
    return max(setup_ns + LEAD_GUARD * abs(setup_ns), 0.0)


def write_part_ns(row, supply):
    return GUARD * row.t_pulse_ns + GUARD * row.t_hold_ns + timing.d_lead_ns(supply)


def read_part_ns(row, supply):
    return pre_lead_ns(row.t_setup_ns) + READ_NS[supply] + EDGE_NS + PRECHARGE_NS[supply]


def cycle_timing(corner, vdd, table=timing.TABLE):
    """The run's own edges, and one cycle per supply that fits every corner the table lists at it."""
    supply = timing.supply_key(vdd)
    row = timing.entry(corner, vdd, table)
    rows = {key: value for key, value in timing.load(table).items() if timing.supply_key(key[1]) == supply}
    longest = max(max(write_part_ns(value, supply), read_part_ns(value, supply)) for value in rows.values())
    unit = ROUND_NS[supply]
    return Timing(supply, GUARD * row.t_pulse_ns, GUARD * row.t_hold_ns, pre_lead_ns(row.t_setup_ns),
                  READ_NS[supply], math.ceil(longest / unit - 1e-9) * unit, STEP_NS[supply],
                  tuple(sorted(key[0] for key in rows)))


def ns(value):
    return f"{round(value, 6):.12g}n" if value else "0"


def pwl(start_high, changes):
    """PWL corners of a pin that starts low or high and crosses VDD/2 at each time in changes, in ns."""
    levels = ["0", "{vdd}"]
    high = start_high
    corners = [("0", levels[high])]
    for moment in changes:
        corners.append((ns(moment - EDGE_NS / 2), levels[high]))
        high = not high
        corners.append((ns(moment + EDGE_NS / 2), levels[high]))
    pairs = [f"{moment} {level}" for moment, level in corners]
    lines = [" ".join(pairs[index:index + CORNERS_PER_LINE]) for index in range(0, len(pairs), CORNERS_PER_LINE)]
    return "pwl " + "\n+ ".join(lines)


def sources(cycles, plan):
    """Every driven pin: a WE pulse per cycle, D changing after each write, and RE inside PRE_N for each read."""
    enables = {f"we{word}": [] for word in pattern.CORNER_WORDS}
    enables.update({f"re{word}": [] for word in pattern.CORNER_WORDS})
    precharge = []
    data_changes = {bit: [] for bit in range(pattern.BITS)}
    for cycle, following in zip(cycles, [*cycles[1:], None]):
        start = plan.start(cycle.number)
        enables[f"we{cycle.written}"] += [start, start + plan.pulse_ns]
        if following is not None:
            for bit in range(pattern.BITS):
                if pattern.bit_of(cycle.data ^ following.data, bit):
                    data_changes[bit].append(start + plan.pulse_ns + plan.hold_ns)
        if cycle.read is not None:
            rise = start + plan.lead_ns
            fall = rise + plan.read_ns
            enables[f"re{cycle.read}"] += [rise, fall]
            precharge += [start, fall + EDGE_NS]

    lines = [f"v{name} {name} 0 {pwl(False, changes)}" for name, changes in enables.items()]
    lines.append(f"vpre pre_n 0 {pwl(False, precharge)}")
    first = cycles[0].data
    lines += [f"vd{bit} d{bit} 0 {pwl(pattern.bit_of(first, bit), data_changes[bit])}"
              for bit in range(pattern.BITS)]
    return lines



def deck_text(corner, vdd, header, netlist, flat, table=timing.TABLE, data=pattern.DATA):
    cycles = pattern.read_data(data)
    plan = cycle_timing(corner, vdd, table)
    row = timing.entry(corner, vdd, table)
    pins = " ".join(pattern.COLUMNS[1:])
    states = pattern.EXTRACTED_STATE_COLUMNS if flat else pattern.STATE_COLUMNS
    states = " ".join(states[1:])
    driven = {f"WE{word}" for word in pattern.CORNER_WORDS} | {f"RE{word}" for word in pattern.CORNER_WORDS}
    driven |= {f"D{bit}" for bit in range(pattern.BITS)}
    lines = [
        f"* Pattern bench of {CELL} at {corner} and {plan.supply:.1f} V",
        f"* Generated by xschem/pattern.py from {Path(data).name} and the write timing in {table}.",
        f"* {corner}: t_pulse(WE) {row.t_pulse_ns:g} ns, t_hold(D) {row.t_hold_ns:g} ns, "
        f"t_setup(PRE_N) {row.t_setup_ns:g} ns.",
        f"* The cycle of {plan.cycle_ns:g} ns fits {', '.join(plan.corners)} at {plan.supply:.1f} V.",
        "",
        *included(header, netlist),
        "",
        instance(driven),
        "vvdd vdd 0 {vdd}",
        "",
        "* Cross VDD/2 at the cycle's start with WE and PRE_N, change D after the guarded hold, and raise RE",
        "* after the guarded PRE_N lead",
        *sources(cycles, plan),
        "",
        "* Set every cell through a switch that opens at the release, so that the initial point is an ordinary one",
        f"vhold hold 0 pwl 0 1 {ns(RELEASE_NS)} 1 {ns(RELEASE_NS + EDGE_NS)} 0",
        ".model hold sw vt=0.5 vh=0 ron=10 roff=1e15",
        *hold_switches(pattern.initial_word, flat),
        "",
        f".tran {ns(plan.step_ns)} {ns(plan.stop_ns)} 0 {ns(plan.step_ns)}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {pins} {states}",
        "run",
        f"wrdata {pattern.TABLE} {pins}",
        f"wrdata {pattern.STATE_TABLE} {states}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the pattern deck for one corner and supply.")
    parser.add_argument("corner")
    parser.add_argument("vdd", type=float)
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--schematic", action="store_true", help="the netlist is hierarchical")
    parser.add_argument("--table", type=Path, default=timing.TABLE)
    options = parser.parse_args(argv)
    text = deck_text(options.corner, options.vdd, options.header, options.netlist, not options.schematic,
                     options.table)
    written = write_deck(text, options.deck)
    print(f"pattern: wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
