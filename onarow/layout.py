"""Layout helpers for the sky130 primitives"""

from pathlib import Path

import klayout.db as db

from onarow import magic

# GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
BOUNDARY = (235, 4)

# Cut sizes and enclosures (um)
LICON_SIZE = 0.17
MCON_SIZE = 0.17
VIA1_SIZE = 0.15
VIA2_SIZE = 0.20


def nm(value):
    return int(round(value * 1000))


class Library:
    """One layout database for every cell that a build writes."""

    def __init__(self, out_dir):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.out_dir = Path(out_dir)
        self.devices = {}
        self.device_files = set()

    def cell(self, name):
        if self.layout.has_cell(name):
            raise ValueError(f"cell {name} is made twice")
        return Sheet(self, self.layout.create_cell(name))

    def device(self, model, w, l):
        """Return the Magic-generated device cell, making it on first use."""
        key = (model, round(w, 3), round(l, 3))
        if key not in self.devices:
            made = magic.device(model, w, l, self.out_dir)
            self.device_files.add(made.gds.name)
            source = db.Layout()
            source.read(str(made.gds))
            found = source.cell(made.cell)
            if found is None:
                raise magic.DeviceError(f"{made.gds.name} holds no cell {made.cell}")
            target = self.layout.create_cell(made.cell)
            target.copy_tree(found)
            self.devices[key] = target
        return self.devices[key]

    def drop_stale_devices(self):
        """Remove device GDS files that an earlier build made and this one no longer uses."""
        stale = [path for path in self.out_dir.glob("sky130_fd_pr__*.gds") if path.name not in self.device_files]
        for path in stale:
            path.unlink()
        return stale

    def write(self, sheet):
        self.out_dir.mkdir(parents=True, exist_ok=True)
        path = self.out_dir / f"{sheet.cell.name}.gds"
        partial = path.with_suffix(".gds.part")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.add_cell(sheet.cell.cell_index())
        self.layout.write(str(partial), options)
        partial.replace(path)
        return path


class Sheet:
    """A cell being drawn, in um."""

    def __init__(self, library, cell):
        self.library = library
        self.layout = library.layout
        self.cell = cell

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def around(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def outline(self, x1=None, y1=None, x2=None, y2=None):
        """Draw the place-and-route boundary over a box, or over every shape of the cell when none is given."""
        if x1 is None:
            box = self.cell.dbbox()
            x1, y1, x2, y2 = box.left, box.bottom, box.right, box.top
        self.box(BOUNDARY, x1, y1, x2, y2)

    def move_to_origin(self):
        """Move every shape and placement so that the lower left corner of the cell is (0, 0).

        A digital flow places a block's GDS by its origin, so a block starts at (0, 0) to keep its LEF free of
        an ORIGIN offset. Returns where the old origin now lies (um)."""
        box = self.cell.bbox()
        self.cell.transform(db.Trans(-box.left, -box.bottom))
        return -box.left / 1000, -box.bottom / 1000

    def place(self, child, x, y, mirror_x=False, mirror_y=False):
        """Place a child cell at (x, y); mirror_x flips left and right, mirror_y flips up and down."""
        cell = child.cell if isinstance(child, Sheet) else child
        if mirror_x and mirror_y:
            rotation, mirror = 2, False
        elif mirror_x:
            rotation, mirror = 2, True
        elif mirror_y:
            rotation, mirror = 0, True
        else:
            rotation, mirror = 0, False
        trans = db.Trans(rotation, mirror, nm(x), nm(y))
        return self.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    def label(self, layer, text, x, y, half=0.07):
        self.shapes(LABEL[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        self.around(PIN[layer], x, y, half, half)

    # Contacts
    def poly_contact(self, x, y, shift=0.0):
        """A licon on a poly pad over the gate at x, moved sideways by shift, with an li landing."""
        x += shift
        self.around(POLY, x, y, 0.135, 0.165)
        self.square(LICON, x, y, LICON_SIZE)
        self.around(LI, x, y, 0.165, 0.085)
        return x

    def mcon(self, x, y):
        """An mcon alone; its met1 comes from a rail, a track or a via landing."""
        self.square(MCON, x, y, MCON_SIZE)

    def via1(self, x, y):
        """A via1 with its met1 and met2 landings."""
        self.square(VIA1, x, y, VIA1_SIZE)
        self.around(MET1, x, y, 0.13, 0.16)
        self.around(MET2, x, y, 0.13, 0.16)
