"""Cell ports for the views"""

import functools
import importlib.util
import os
import re
import tomllib
from pathlib import Path

from onarow.primitives.plan import array_name

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "onarow.toml"

# Direction by port name, with the cells whose foot takes a read net in
INPUTS = re.compile(r"(WE|RE|D|WWL|RWL)\d*|PRE_N")
BITLINES = re.compile(r"(WBL|WBLB)\d*")
OUTPUTS = re.compile(r"(Q|RBL)\d*")
TAKEN_IN = {("onarow_precharge", "Q"), ("onarow_read_inverter", "RBL")}
# The precharge and keeper share RBL with the read stacks, as the schematic's iopin has it
SHARED = {("onarow_precharge", "RBL")}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class PortError(ValueError):
    pass


def joined_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell):
    """The ports of cell's .subckt line in their order."""
    found = [line.split()[2:] for line in joined_lines(text)
             if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if not found:
        raise PortError(f"the netlist has no .subckt {cell}")
    if len(found) > 1:
        raise PortError(f"the netlist has {len(found)} .subckt lines of {cell}")
    ports = [word for word in found[0] if "=" not in word]
    if not ports:
        raise PortError(f".subckt {cell} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise PortError(f".subckt {cell} names {', '.join(repeated)} more than once")
    return ports


def read_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise PortError(f"{path} is missing")
    return subckt_ports(path.read_text(), cell)


def kind(cell, port):
    """Direction and use of one port: INPUT, OUTPUT or INOUT, and SIGNAL, POWER or GROUND."""
    if port in SUPPLIES:
        return "INOUT", SUPPLIES[port]
    if (cell, port) in SHARED:
        return "INOUT", "SIGNAL"
    if (cell, port) in TAKEN_IN or INPUTS.fullmatch(port):
        return "INPUT", "SIGNAL"
    if OUTPUTS.fullmatch(port):
        return "OUTPUT", "SIGNAL"
    if BITLINES.fullmatch(port):
        return "INOUT", "SIGNAL"
    raise PortError(f"{cell} has a port {port} of no known direction")


def listed_cells(config=CONFIG, root=ROOT):
    """Each cell that the sign-off configuration lists, with the paths of its layout and schematic."""
    config = Path(config)
    if not config.is_file():
        raise PortError(f"{config} is missing")
    try:
        settings = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PortError(f"{config} cannot be read: {error}") from error
    library = settings.get("library", {})
    cells = library.get("cells")
    if not cells:
        raise PortError(f"{config} lists no cells")
    own = {entry["name"]: entry for entry in settings.get("cell", [])}
    listed = {}
    for cell in cells:
        entry = own.get(cell, {})
        paths = {}
        for key in ("layout", "schematic"):
            pattern = entry.get(key) or library.get(key)
            if not pattern:
                raise PortError(f"{config} gives no {key} for {cell}")
            paths[key] = Path(root) / pattern.replace("{cell}", cell)
        listed[cell] = paths
    return listed


@functools.cache
def array_script():
    """xschem/array.py, which types out the netlist of an array of any size."""
    path = ROOT / "xschem" / "array.py"
    spec = importlib.util.spec_from_file_location("onarow_array_script", path)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def array_ports(words, bits):
    """The ports of the .subckt line that xschem/array.py types out for one size."""
    cell = array_name(words, bits)
    return cell, subckt_ports(array_script().array_netlist(words, bits), cell)


def save(text, path):
    """Write text under a temporary name and rename it, so that no partial view is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path
