"""xschem symbols of the cells and arrays"""

import argparse
import sys
from pathlib import Path

from onarow.primitives.plan import COUNTS
from onarow.views import ports as cell_ports
from onarow.views.ports import PortError

GENERATOR = "onarow/views/symbol.py"
SCHEMATICS = cell_ports.ROOT / "xschem"
VERSION = "xschem version=3.4.7 file_version=1.2"

# Geometry of the hand-drawn bitcell symbol, which every symbol follows
HALF_WIDTH = 130
STUB = 20
PITCH = 40

# A body is at least two pin places high, so that the supply labels of a cell with one signal a side, or none,
# stay clear of each other
LEAST_PLACES = 2
DIRECTIONS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}


class UsageError(ValueError):
    pass


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def number(value):
    return f"{value:g}"


def layout(cell, ports):
    """The body's half-height, and each port as (name, dir, side, x, y) of its pin point in the .subckt order."""
    sides = {}
    for port in ports:
        direction, use = cell_ports.kind(cell, port)
        if use == "POWER":
            side = "top"
        elif use == "GROUND":
            side = "bottom"
        elif direction == "INPUT":
            side = "left"
        else:
            side = "right"
        sides[port] = (DIRECTIONS[direction], side)

    # size the body by the longer side
    columns = {side: [port for port in ports if sides[port][1] == side] for side in ("left", "right")}
    half = PITCH / 2 * max(len(columns["left"]), len(columns["right"]), LEAST_PLACES)

    # centre each side's pins on the body, on the pin grid
    where = {}
    for side, names in columns.items():
        x = -(HALF_WIDTH + STUB) if side == "left" else HALF_WIDTH + STUB
        for index, port in enumerate(names):
            where[port] = (x, PITCH * index - PITCH * (len(names) - 1) / 2)
    for port in ports:
        if sides[port][1] == "top":
            where[port] = (0, -(half + STUB))
        elif sides[port][1] == "bottom":
            where[port] = (0, half + STUB)
    return half, [(port, *sides[port], *where[port]) for port in ports]


def symbol_type(cell, schematics=SCHEMATICS):
    """subcircuit where xschem has a schematic to descend into, primitive where a script types out the netlist."""
    return "subcircuit" if (Path(schematics) / f"{cell}.sch").is_file() else "primitive"


def symbol_text(cell, ports, schematics=SCHEMATICS):
    half, placed = layout(cell, list(ports))
    width = HALF_WIDTH

    # put the note inside the version record, where xschem's own library keeps its notices and the netlister
    # never looks
    lines = [
        f"v {{{VERSION}",
        f"* written by {GENERATOR} from the .subckt ports of {cell}",
        "}",
        "G {}",
        f"K {{type={symbol_type(cell, schematics)}",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # draw the body
    corners = [(-width, -half), (width, -half), (width, half), (-width, half), (-width, -half)]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        lines.append(f"L 4 {number(x0)} {number(y0)} {number(x1)} {number(y1)} {{}}")

    # draw the stubs
    for port, _, side, x, y in placed:
        if side == "left":
            lines.append(f"L 4 {number(x)} {number(y)} {number(x + STUB)} {number(y)} {{}}")
        elif side == "right":
            lines.append(f"L 4 {number(x - STUB)} {number(y)} {number(x)} {number(y)} {{}}")
        elif side == "top":
            lines.append(f"L 4 {number(x)} {number(y)} {number(x)} {number(y + STUB)} {{}}")
        else:
            lines.append(f"L 4 {number(x)} {number(y - STUB)} {number(x)} {number(y)} {{}}")

    # place the pins in the .subckt order, which @pinlist keeps
    for port, direction, _, x, y in placed:
        lines.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} "
                     f"{{name={port} dir={direction}}}")

    # label the pins and the instance
    for port, _, side, x, y in placed:
        if side == "left":
            lines.append(f"T {{{port}}} {number(-width + 5)} {number(y - 6)} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            lines.append(f"T {{{port}}} {number(width - 5)} {number(y - 6)} 0 1 0.2 0.2 {{}}")
        elif side == "top":
            lines.append(f"T {{{port}}} -12 {number(-half + 5)} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} -12 {number(half - 18)} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -60 {number(-half - 30)} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} 30 {number(-half - 30)} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


def write(cell, ports, folder, schematics=SCHEMATICS):
    return cell_ports.save(symbol_text(cell, ports, schematics), Path(folder) / f"{cell}.sym")


def every_symbol(config=cell_ports.CONFIG, root=cell_ports.ROOT):
    """(cell, ports) of every listed cell and every array size, each cell once."""
    found = {}

    def add(cell, ports):
        if cell in found and found[cell] != ports:
            raise PortError(f"{cell} has two port lists, {' '.join(found[cell])} and {' '.join(ports)}")
        found[cell] = ports

    for cell, paths in cell_ports.listed_cells(config, root).items():
        add(cell, cell_ports.read_ports(paths["schematic"], cell))
    for words in COUNTS:
        for bits in COUNTS:
            add(*cell_ports.array_ports(words, bits))
    return found


def main(argv=None):
    parser = Arguments(prog="python3 -m onarow.views.symbol",
                       description="Write an xschem symbol of every listed cell and every array size.")
    parser.add_argument("--out", required=True, type=Path, help="folder for the .sym files")
    parser.add_argument("--config", type=Path, default=cell_ports.CONFIG,
                        help="signoff configuration that lists the cells")
    try:
        arguments = parser.parse_args(argv)

        # read and lay out every symbol before the first file is written
        print("symbol: reading the ports of every cell and array size", flush=True)
        found = every_symbol(arguments.config)
        for cell, ports in found.items():
            symbol_text(cell, ports)

        for cell in sorted(found):
            write(cell, found[cell], arguments.out)
    except (PortError, UsageError, OSError) as error:
        print(f"symbol: {error}", file=sys.stderr)
        return 1
    print(f"symbol: wrote {len(found)} symbols into {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
