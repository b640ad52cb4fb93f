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
