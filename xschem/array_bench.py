#!/usr/bin/env python3
# Array testbench helpers

import importlib.util
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
sys.path[:0] = [str(FOLDER.parent)]

from onarow.primitives.plan import array_name  # noqa: E402

# Load the array script by its path, because its name is also that of Python's own array module.
_spec = importlib.util.spec_from_file_location("array_netlist", FOLDER / "array.py")
array_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_netlist)

WORDS = BITS = 16
CELL = array_name(WORDS, BITS)
KIT_LIBRARY = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"


def instance(driven):
    """xdut with the named pins on their own nets, every other enable and data pin tied low."""
    nets = []
    for port in array_netlist.port_list(WORDS, BITS):
        if port in driven or port.startswith(("Q", "VDD", "PRE_N")):
            nets.append(port.lower())
        elif port.startswith(("WE", "RE", "D", "VSS")):
            nets.append("0")
        else:
            raise ValueError(f"no net for the array pin {port}")
    return f"xdut {' '.join(nets)} {CELL}"


def pulse(start, width, edge="tedge"):
    """PWL corners of a pulse to {vdd} that starts rising at start and starts falling width later."""
    return (f"pwl 0 0 {{{start}}} 0 {{{start}+{edge}}} {{vdd}} {{{start}+{width}}} {{vdd}} "
            f"{{{start}+{width}+{edge}}} 0")


def timing(rows):
    """Parameters that take their 1.0 V value below 1.1 V, from rows of (name, 1.2 V value, 1.0 V value)."""
    lines = [".param slow = {vdd < 1.1 ? 1 : 0}"]
    for name, fast, slow in rows:
        if fast == slow:
            lines.append(f".param {name} = {fast}")
        else:
            lines.append(f".param {name} = {{slow*{slow} + (1-slow)*{fast}}}")
    return lines


def stored_node(word, bit, node="s", flat=False):
    """A stored node by the schematic's hierarchical name, or by the extracted array's flat one."""
    return f"xdut.x{word}_{bit}_{node}" if flat else f"xdut.x{word}_{bit}.{node}"


def hold_switches(stored_word, flat=False):
    """A switch from S of every cell to the rail of its bit in stored_word(word), closed while hold is high."""
    lines = []
    for word in range(WORDS):
        data = stored_word(word)
        for bit in range(BITS):
            rail = "vdd" if (data >> bit) & 1 else "0"
            lines.append(f"s{word}_{bit} {stored_node(word, bit, flat=flat)} {rail} hold 0 hold")
    return lines


def included(header, netlist):
    """The first lines of a deck that a command bench types out: signoff's header and netlist."""
    return [f".include {header}", f".include {netlist}", ".option gmin=1e-15"]


# The control block of every array deck starts and ends with these lines
CONTROL = (".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames")
ENDING = ("quit 0", ".endc", ".end")
CORNERS_PER_LINE = 8


def ns(value):
    return f"{round(value, 6):.12g}n" if value else "0"


def edge_pwl(start_high, changes, edge_ns):
    """PWL corners of a pin that starts low or high and crosses VDD/2 at each time in changes, in ns."""
    levels = ["0", "{vdd}"]
    high = start_high
    corners = [("0", levels[high])]
    for moment in changes:
        corners.append((ns(moment - edge_ns / 2), levels[high]))
        high = not high
        corners.append((ns(moment + edge_ns / 2), levels[high]))
    pairs = [f"{moment} {level}" for moment, level in corners]
    lines = [" ".join(pairs[index:index + CORNERS_PER_LINE]) for index in range(0, len(pairs), CORNERS_PER_LINE)]
    return "pwl " + "\n+ ".join(lines)


def write_deck(text, path):
    """Write beside the target and rename, so that a failed write leaves no partial deck."""
    path = Path(path)
    partial = path.with_suffix(".spice.part")
    partial.write_text(text)
    partial.replace(path)
    return path


def deck_main(name, deck_text, default):
    """Type out a committed deck, or write it to the path on the command line."""
    written = write_deck(deck_text(), sys.argv[1] if len(sys.argv) > 1 else default)
    print(f"{name}: wrote {written.name}")
