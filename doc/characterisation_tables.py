"""Characterisation tables for the documents"""

import math
import sys
from pathlib import Path

from onarow.characterise import extract, study, window
from onarow.measure.wrdata import DataError

DOC = Path(__file__).resolve().parent
OUT = DOC / "characterisation_tables.md"
DEVICES = {"sky130_fd_pr__nfet_01v8": "nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt": "nfet_01v8_lvt"}

DEVICE_HEADINGS = ("L (um)", "Vt (mV)", ".op vth (mV)", "DIBL (mV)", "S (mV/dec)", "I_D0 (nA)",
                   "Ioff (pA)", "eq. (10) (pA)", "Ron (Ohm)", ".op Ron (Ohm)", "eq. (1) (Ohm)")


BELOW = f"below {extract.FLOOR_A * 1e12:g}"


def number(value, digits=4):
    if math.isnan(value):
        return BELOW
    return f"{value:.{digits}g}"


def device_tables(rows):
    lines = []
    for device, label in DEVICES.items():
        lines += [f"## {label}", ""]
        for corner in dict.fromkeys(row["corner"] for row in rows):
            picked = sorted((row for row in rows if row["device"] == device and row["corner"] == corner),
                            key=lambda row: row["length_um"])
            if not picked:
                continue
            lines += [f"### {label} at {corner}", "",
                      f"uCox from the longest device: {picked[0]['mu_cox_ua_v2']:.4g} uA/V2.", "",
                      "| " + " | ".join(DEVICE_HEADINGS) + " |",
                      "|" + "---|" * len(DEVICE_HEADINGS)]
            for row in picked:
                cells = [f"{row['length_um']:g}", f"{row['vt_mv']:.1f}", f"{row['vt_op_mv']:.1f}",
                         f"{row['dibl_mv']:.1f}", f"{row['swing_mv_dec']:.1f}", f"{row['id0_na']:.1f}",
                         number(row["ioff_pa"]), number(row["ioff_eq10_pa"]), f"{row['ron_ohm']:.0f}",
                         f"{row['ron_op_ohm']:.0f}", f"{row['ron_eq1_ohm']:.0f}"]
                lines.append("| " + " | ".join(cells) + " |")
            lines.append("")
    return lines


def stack_tables(rows):
    lines = ["## Leakage window", ""]
    for device, label in DEVICES.items():
        for supply in sorted({row["vdd"] for row in rows}, reverse=True):
            lines += [f"### Read stacks of {label} at {supply:g} V", "",
                      "| L (um) | Least ratio | at | Least read current (uA) | at | Greatest leak (pA) | at |",
                      "|---|---|---|---|---|---|---|"]
            for entry in window.worst_corners(rows, device, supply):
                group = [row for row in rows if row["device"] == device and row["vdd"] == supply
                         and row["length_um"] == entry["length_um"] and not math.isnan(row["leak_pa"])]
                leak = window.greatest(group, "leak_pa") if group else None
                cells = [f"{entry['length_um']:g}", f"{entry['ratio']['ratio']:.4g}", entry["ratio"]["corner"],
                         f"{entry['read']['read_ua']:.3g}", entry["read"]["corner"],
                         f"{leak['leak_pa']:.4g}" if leak else BELOW, leak["corner"] if leak else ""]
                lines.append("| " + " | ".join(cells) + " |")
            lines.append("")
    return lines


def main():
    try:
        rows, stacks = study.read_tables(DOC)
    except DataError as error:
        print(f"characterisation_tables: {error}; run make characterise first", file=sys.stderr)
        return 1
    lines = ["# Characterisation tables", "",
             "This file is written by `PYTHONPATH=. python3 doc/characterisation_tables.py` from "
             "`doc/characterisation_devices.csv` and `doc/characterisation_stack.csv`, which "
             "`python3 -m onarow.characterise --publish doc` wrote. Do not edit it by hand. "
             "`doc/characterisation.md` gives the method. A current given as "
             f"{BELOW} pA is under what the run resolves.", ""]
    lines += device_tables(rows) + stack_tables(stacks)
    OUT.write_text("\n".join(lines))
    print(f"characterisation_tables: wrote {OUT.relative_to(DOC.parent)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
