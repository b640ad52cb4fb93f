"""Standard cells from the kit"""

import functools
import os
from pathlib import Path

import klayout.db as db

from onarow.magic import DeviceError

LIBRARY = "sky130_fd_sc_hd"


# A DeviceError, so that the build reports it as it reports Magic's
class KitError(DeviceError):
    pass


def gds_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so the {LIBRARY} cells can't be read")
    path = Path(root) / "sky130A" / "libs.ref" / LIBRARY / "gds" / f"{LIBRARY}.gds"
    if not path.is_file():
        raise KitError(f"no {LIBRARY} GDS under $PDK_ROOT ({path} missing)")
    return path


@functools.cache
def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def kit_cell(library, name):
    """Return the kit's cell of this name in the library's layout, copying it in on first use."""
    layout = library.layout
    if layout.has_cell(name):
        return layout.cell(name)
    source = read(gds_path())
    found = source.cell(name) if source.has_cell(name) else None
    if found is None or not name.startswith(f"{LIBRARY}__"):
        raise KitError(f"{LIBRARY} has no cell {name!r}")

    # Refuse a cell with subcells, because copy_tree would give them new names
    if found.child_cells():
        raise KitError(f"{name} holds subcells, which would not keep the kit's names")
    target = layout.create_cell(name)
    target.copy_tree(found)
    return target


class Driver:
    """A kit buffer with the li spots where the array contacts its input A and its output X, in the cell's
    own frame. Each spot is clear of the pin's edges for an mcon at both heights that the array uses, the
    RWL track (1.34 um above VGND) and the write drivers' pin row (1.19 um)."""

    def __init__(self, name, width, a_pin, x_out):
        self.name = f"{LIBRARY}__{name}"
        self.width = width
        self.a_pin = a_pin
        self.x_out = x_out


# Buffers that can drive RWL and PRE_N, with their li spots read off the kit's LEF
DRIVERS = {driver.name: driver for driver in (
    Driver("buf_4", 2.76, (0.28, 1.195), 1.78),
    Driver("buf_8", 5.52, (0.28, 1.175), 4.42),
    Driver("buf_12", 7.36, (0.28, 1.175), 6.0),
    Driver("clkbuf_16", 9.20, (0.245, 1.175), 8.5),
    Driver("buf_16", 10.12, (0.28, 1.175), 9.845),
)}
