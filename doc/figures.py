"""Bitcell figures table for the documents"""

import csv
import sys
from pathlib import Path

VALUES = Path("build/signoff/onarow/spec/values.csv")
CORNERS = ("tt_27", "ss_27", "ff_27", "sf_27", "fs_27", "ss_n40", "ss_125", "ff_n40", "ff_125")
COLUMNS = (
    ("hold_snm", "", "Hold SNM, 1.2 V (mV)"),
    ("hold_snm_1v0", " vdd=1.0", "Hold SNM, 1.0 V (mV)"),
    ("write_margin", "", "Write margin, 1.2 V (mV)"),
    ("write_margin_1v0", " vdd=1.0", "Write margin, 1.0 V (mV)"),
    ("retention", "", "Retention (mV)"),
)


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    return values


def table(values):
    lines = ["| Corner | " + " | ".join(title for _, _, title in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for corner in CORNERS:
        cells = []
        for row, suffix, _ in COLUMNS:
            key = (row, corner + suffix)
            if key not in values:
                raise KeyError(f"{VALUES} has no {row} at {corner + suffix}")
            cells.append(f"{values[key]:.0f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    if not VALUES.is_file():
        print(f"figures: {VALUES} is missing; run signoff first", file=sys.stderr)
        return 1
    try:
        print(table(read_values(VALUES)))
    except (KeyError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
