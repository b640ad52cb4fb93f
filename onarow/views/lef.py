"""LEF abstracts of the cells"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from onarow.layout import BOUNDARY
from onarow.views import ports

# LEF layer, drawing layer, label layer, and the clearance kept free of OBS around a pin (um). The OBS is
# a blanket, so it takes the kit's spacing to metal wider than 3 um; at the narrow spacing the router finds
# no access point on a pin between two wide pieces.
METALS = (
    ("li1", (67, 20), (67, 5), 0.17),
    ("met1", (68, 20), (68, 5), 0.28),
    ("met2", (69, 20), (69, 5), 0.28),
    ("met3", (70, 20), (70, 5), 0.40),
)
FREE = {"met4": (71, 20), "met5": (72, 20)}
DBU = 1000


class LefError(ValueError):
    pass


def read_cell(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds} cannot be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{gds} holds no cell {cell}")
    if abs(layout.dbu - 1 / DBU) > 1e-12:
        raise LefError(f"{gds} has a database unit of {layout.dbu} um, not {1 / DBU} um")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def outline(layout, top):
    """The one boundary box that the cell itself carries, which must start at (0, 0)."""
    index = layout.find_layer(*BOUNDARY)
    boxes = [] if index is None else [shape for shape in top.shapes(index).each()]
    if len(boxes) != 1 or not boxes[0].is_box():
        raise LefError(f"{top.name} carries {len(boxes)} boundary shapes on {BOUNDARY[0]}/{BOUNDARY[1]}, "
                       "where one box is needed")
    box = boxes[0].box
    if (box.left, box.bottom) != (0, 0):
        raise LefError(f"the outline of {top.name} starts at ({box.left / DBU}, {box.bottom / DBU}), not at (0, 0)")
    return box


def pin_shapes(layout, top, port_list):
    """{port: {LEF layer: region}} from the labels of the top cell and the metal under each."""
    found = {}
    for name, drawing, label, _ in METALS:
        index = layout.find_layer(*label)
        if index is None:
            continue
        metal = region(layout, top, drawing)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            if text.string not in port_list:
                raise LefError(f"{top.name} has a label {text.string} on {name}, which is no port of its .subckt")
            point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            under = metal.interacting(point)
            if under.is_empty():
                raise LefError(f"the label {text.string} of {top.name} at ({text.x / DBU}, {text.y / DBU}) "
                               f"lies on no {name}")
            layers = found.setdefault(text.string, {})
            layers[name] = (layers.get(name, db.Region()) + under).merged()
    missing = [port for port in port_list if port not in found]
    if missing:
        raise LefError(f"{top.name} has no label on metal for {', '.join(missing)}")
    return found


def obstructions(layout, top, pins, box):
    """{LEF layer: region} that covers the outline and every other shape, clear of each pin by its spacing."""
    blocked = {}
    for name, drawing, _, clearance in METALS:
        metal = region(layout, top, drawing)
        pinned = db.Region()
        for layers in pins.values():
            pinned += layers.get(name, db.Region())
        pinned.merge()
        blanket = (db.Region(box) + metal).merged() - pinned.sized(round(clearance * DBU))
        blocked[name] = (blanket + (metal - pinned)).merged()
    return blocked


def rectangles(shapes):
    """Sorted boxes that tile a Manhattan region."""
    boxes = []
    for polygon in shapes.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise LefError(f"a shape at {polygon.bbox()} is not Manhattan")
        boxes.append(polygon.bbox())
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def um(value):
    return f"{value / DBU:.3f}"


def geometry(layers, indent):
    lines = []
    for name, _, _, _ in METALS:
        if name not in layers or layers[name].is_empty():
            continue
        lines.append(f"{indent}LAYER {name} ;")
        for left, bottom, right, top in rectangles(layers[name]):
            lines.append(f"{indent}  RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;")
    return lines


def lef_text(cell, box, port_list, pins, blocked):
    lines = [
        f"# LEF abstract of {cell}",
        "# Written by onarow/views/lef.py from the cell's GDS and the ports of its .subckt line; edit the generator, "
        "not this file.",
        'VERSION 5.7 ;',
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in port_list:
        direction, use = ports.kind(cell, port)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT", *geometry(pins[port], "      "), "    END", f"  END {port}"]
    lines += ["  OBS", *geometry(blocked, "    "), "  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def abstract(cell, gds, port_list):
    """The LEF text of one cell."""
    layout, top = read_cell(gds, cell)
    for name, layer in FREE.items():
        if not region(layout, top, layer).is_empty():
            raise LefError(f"{cell} draws on {name}, which is left free for the chip's power grid")
    box = outline(layout, top)
    pins = pin_shapes(layout, top, port_list)
    return lef_text(cell, box, port_list, pins, obstructions(layout, top, pins, box))


def write(cell, gds, port_list, folder):
    """Write FOLDER/CELL.lef, and leave no file behind when the cell cannot be abstracted."""
    for port in port_list:
        ports.kind(cell, port)
    return ports.save(abstract(cell, gds, port_list), Path(folder) / f"{cell}.lef")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of every listed cell.")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every cell that the configuration lists)")
    parser.add_argument("--out", default="build/lef", help="folder for the LEF files")
    parser.add_argument("--config", default=str(ports.CONFIG), help="sign-off configuration that lists the cells")
    args = parser.parse_args(argv)
    try:
        listed = ports.listed_cells(args.config)
        unknown = [cell for cell in args.cells if cell not in listed]
        if unknown:
            raise LefError(f"{', '.join(unknown)} is not listed in {args.config}")
        for cell in args.cells or listed:
            paths = listed[cell]
            port_list = ports.read_ports(paths["schematic"], cell)
            print(f"lef: wrote {write(cell, paths['layout'], port_list, args.out)}")
    except (LefError, ports.PortError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
