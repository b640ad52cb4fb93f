#!/usr/bin/env python3
# Views bench

import re
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
CELL = "onarow_array8t_16x16"
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$", re.MULTILINE)

# A lab_pin neither drives nor loads its net, so xschem flags every input as undriven and exits 10. The pins of
# a top level do, so each pin of the array gets the one of its own direction.
TOP_PINS = {"in": "ipin", "out": "opin", "inout": "iopin"}


def number(value):
    return f"{value:g}"


def symbol_pins(text):
    """Each pin of a symbol as (name, dir, x, y) of its centre, in the file's order."""
    found = []
    for match in PIN.finditer(text):
        x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
        if match[6] not in TOP_PINS:
            raise ValueError(f"pin {match[5]} has the direction {match[6]!r}")
        found.append((match[5], match[6], (x0 + x1) / 2, (y0 + y1) / 2))
    if not found:
        raise ValueError("the symbol has no pins")
    return found


def bench_text(symbol_text, cell=CELL):
    pins = symbol_pins(symbol_text)
    top = min(y for *_, y in pins)
    lines = [
        "v {xschem version=3.4.7 file_version=1.2",
        "* written by xschem/views_bench.py from the pins of xschem/" + cell + ".sym",
        "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        f"T {{Views bench of {cell}. Its symbol is placed once, and every pin's net carries the name of "
        f"its port,\nso the instance line of the netlist must list the .subckt ports in their order.}} "
        f"-400 {number(top - 120)} 0 0 0.3 0.3 {{}}",
        f"C {{{cell}.sym}} 0 0 0 0 {{name=xarray}}",
    ]

    # name each pin's net after its port
    for index, (name, direction, x, y) in enumerate(pins, start=1):
        lines.append(f"C {{devices/{TOP_PINS[direction]}.sym}} {number(x)} {number(y)} 0 0 "
                     f"{{name=p{index} lab={name}}}")
    return "\n".join(lines) + "\n"


def write_bench(folder=FOLDER, cell=CELL):
    target = Path(folder) / "views_bench.sch"
    target.write_text(bench_text((FOLDER / f"{cell}.sym").read_text(), cell))
    return target


if __name__ == "__main__":
    written = write_bench(sys.argv[1] if len(sys.argv) > 1 else FOLDER)
    print(f"views_bench: wrote {written.name}")
