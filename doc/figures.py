"""Figure tables for the documents"""

import csv
import re
import sys
from pathlib import Path

RUNS = Path("build/signoff/onarow/spec")
VALUES = RUNS / "values.csv"
CORNERS = ("tt_27", "ss_27", "ff_27", "sf_27", "fs_27", "ss_n40", "ss_125", "ff_n40", "ff_125")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Each column: where the figure comes from (a row of values.csv, or a bench whose post script or command printed
# it), the row or figure, the supply of the run (None for 1.2 V), the title and the number format, and the corners
# that its rows run at where they are fewer than nine
PATTERN_CORNERS = ("tt_27", "fs_27", "ss_n40", "ff_125")
TABLES = {
    "bitcell": (
        ("row", "hold_snm", None, "Hold SNM, 1.2 V (mV)", ".0f"),
        ("row", "hold_snm_1v0", 1.0, "Hold SNM, 1.0 V (mV)", ".0f"),
        ("row", "write_margin", None, "Write margin, 1.2 V (mV)", ".0f"),
        ("row", "write_margin_1v0", 1.0, "Write margin, 1.0 V (mV)", ".0f"),
        ("row", "retention", None, "Retention (mV)", ".0f"),
    ),
    "leak": (
        ("leak", "read_ua", None, "read_ua, 1.2 V", ".2f"),
        ("leak", "leak_pa", None, "leak_pa, 1.2 V", ".4g"),
        ("leak", "ratio", None, "ratio, 1.2 V", ".4g"),
        ("leak", "read_ua", 1.0, "read_ua, 1.0 V", ".2f"),
        ("leak", "leak_pa", 1.0, "leak_pa, 1.0 V", ".4g"),
        ("leak", "ratio", 1.0, "ratio, 1.0 V", ".4g"),
    ),
    "read": (
        ("read", "swing_ns", None, "swing_ns, 1.2 V", ".3f"),
        ("read", "access_ns", None, "access_ns, 1.2 V", ".3f"),
        ("read", "read0_margin_mv", None, "read0_margin_mv, 1.2 V", ".0f"),
        ("read", "swing_ns", 1.0, "swing_ns, 1.0 V", ".3f"),
        ("read", "access_ns", 1.0, "access_ns, 1.0 V", ".3f"),
        ("read", "read0_margin_mv", 1.0, "read0_margin_mv, 1.0 V", ".0f"),
    ),
    "read_timing": (
        ("read", "switch_mv", None, "switch_mv, 1.2 V", ".0f"),
        ("read", "rwl_rise_ns", None, "rwl_rise_ns, 1.2 V", ".3f"),
        ("read", "pre_margin_ns", None, "pre_margin_ns, 1.2 V", ".3f"),
        ("read", "switch_mv", 1.0, "switch_mv, 1.0 V", ".0f"),
        ("read", "rwl_rise_ns", 1.0, "rwl_rise_ns, 1.0 V", ".3f"),
        ("read", "pre_margin_ns", 1.0, "pre_margin_ns, 1.0 V", ".3f"),
    ),
    "wtrip": (
        ("wtrip", "margin_mv", None, "margin_mv, 1.2 V", ".1f"),
        ("wtrip", "least_margin_mv", None, "least_margin_mv, 1.2 V", ".1f"),
        ("row", "write_margin", None, "bitcell write margin, 1.2 V", ".1f"),
        ("wtrip", "margin_mv", 1.0, "margin_mv, 1.0 V", ".1f", ("fs_27", "ss_n40")),
        ("row", "write_margin_1v0", 1.0, "bitcell write margin, 1.0 V", ".1f", ("fs_27", "ss_n40")),
    ),
    "pattern": (
        ("pattern", "good_cycles", None, "good_cycles, 1.2 V", ".0f", PATTERN_CORNERS),
        ("pattern", "cycle_ns", None, "cycle_ns, 1.2 V", ".0f", PATTERN_CORNERS),
        ("pattern", "good_cycles", 1.0, "good_cycles, 1.0 V", ".0f", ("tt_27", "ss_n40")),
        ("pattern", "cycle_ns", 1.0, "cycle_ns, 1.0 V", ".0f", ("tt_27", "ss_n40")),
    ),
}


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    return values


def printed(bench, corner, supply):
    """The figures that a bench's post script printed for one run."""
    folder = RUNS / bench / (corner if supply is None else f"{corner}_vdd_{supply:.1f}")
    log = folder / "post.log"
    if not log.is_file():
        log = folder / "command.log"
    if not log.is_file():
        raise KeyError(f"{folder} holds neither post.log nor command.log")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def lookup(values, source, key, corner, supply):
    if source == "row":
        where = corner if supply is None else f"{corner} vdd={supply:.1f}"
        if (key, where) not in values:
            raise KeyError(f"{VALUES} has no {key} at {where}")
        return values[(key, where)]
    figures = printed(source, corner, supply)
    if key not in figures:
        raise KeyError(f"the {source} bench printed no {key} at {corner}")
    return figures[key]


def table(columns, values=None):
    lines = ["| Corner | " + " | ".join(column[3] for column in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in CORNERS:
        cells = []
        for source, key, supply, _, form, *where in columns:
            if where and corner not in where[0]:
                cells.append("not run")
            else:
                cells.append(f"{lookup(values, source, key, corner, supply):{form}}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def timing_table():
    """The committed write timing, with the pattern's edges that follow from it."""
    from onarow import timing
    lines = ["| Corner | Supply (V) | t_pulse(WE) (ns) | t_hold(D) (ns) | t_setup(PRE_N) (ns) | Resolution (ns) |",
             "|---|---|---|---|---|---|"]
    for (corner, vdd), entry in timing.load().items():
        lines.append(f"| {corner} | {vdd:.1f} | {entry.t_pulse_ns:.4g} | {entry.t_hold_ns:.4g} | "
                     f"{entry.t_setup_ns:.4g} | {entry.resolution_ns:g} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if argv else "bitcell"
    if argv == ["timing"]:
        print(timing_table())
        return 0
    if len(argv) > 1 or name not in TABLES:
        print(f"usage: python3 doc/figures.py [{' | '.join((*TABLES, 'timing'))}]", file=sys.stderr)
        return 2
    columns = TABLES[name]
    needs_values = any(source == "row" for source, *_ in columns)
    if needs_values and not VALUES.is_file():
        print(f"figures: {VALUES} is missing; run signoff first", file=sys.stderr)
        return 1
    try:
        print(table(columns, read_values(VALUES) if needs_values else None))
    except (KeyError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
