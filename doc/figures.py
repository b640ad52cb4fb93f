"""Figure tables for the documents"""

import csv
import sys
from pathlib import Path

VALUES = Path("build/signoff/onarow/spec/values.csv")
CORNERS = ("tt_27", "ss_27", "ff_27", "sf_27", "fs_27", "ss_n40", "ss_125", "ff_n40", "ff_125")
# Row, the run's supply suffix, the column title and the number format of each table
TABLES = {
    "bitcell": (
        ("hold_snm", "", "Hold SNM, 1.2 V (mV)", ".0f"),
        ("hold_snm_1v0", " vdd=1.0", "Hold SNM, 1.0 V (mV)", ".0f"),
        ("write_margin", "", "Write margin, 1.2 V (mV)", ".0f"),
        ("write_margin_1v0", " vdd=1.0", "Write margin, 1.0 V (mV)", ".0f"),
        ("retention", "", "Retention (mV)", ".0f"),
    ),
    "array": (
        ("rbl_ratio", "", "ratio, 1.2 V", ".4g"),
        ("rbl_ratio_1v0", " vdd=1.0", "ratio, 1.0 V", ".4g"),
        ("rbl_swing", "", "swing_ns, 1.2 V", ".3f"),
        ("rbl_swing_1v0", " vdd=1.0", "swing_ns, 1.0 V", ".3f"),
        ("read_access", "", "access_ns, 1.2 V", ".3f"),
        ("read_access_1v0", " vdd=1.0", "access_ns, 1.0 V", ".3f"),
        ("read0_margin", "", "read0_margin_mv, 1.2 V", ".0f"),
        ("read0_margin_1v0", " vdd=1.0", "read0_margin_mv, 1.0 V", ".0f"),
    ),
}


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    return values


def table(values, columns):
    lines = ["| Corner | " + " | ".join(title for _, _, title, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in CORNERS:
        cells = []
        for row, suffix, _, form in columns:
            key = (row, corner + suffix)
            if key not in values:
                raise KeyError(f"{VALUES} has no {row} at {corner + suffix}")
            cells.append(f"{values[key]:{form}}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if argv else "bitcell"
    if len(argv) > 1 or name not in TABLES:
        print(f"usage: python3 doc/figures.py [{' | '.join(TABLES)}]", file=sys.stderr)
        return 2
    if not VALUES.is_file():
        print(f"figures: {VALUES} is missing; run signoff first", file=sys.stderr)
        return 1
    try:
        print(table(read_values(VALUES), TABLES[name]))
    except (KeyError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
