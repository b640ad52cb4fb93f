# GDS cell merge

import os
import sys
from pathlib import Path

import klayout.db as db


class MergeError(Exception):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MergeError(f"{path}: cannot read as GDS ({error})") from None
    return layout


def content(layout, cell):
    shapes = {}
    for index in layout.layer_indexes():
        listed = sorted(str(shape) for shape in cell.shapes(index).each())
        if listed:
            info = layout.get_info(index)
            shapes[(info.layer, info.datatype)] = listed
    instances = sorted(
        (layout.cell(instance.cell_index).name, str(instance.cplx_trans),
         str(instance.a), str(instance.b), instance.na, instance.nb)
        for instance in cell.each_inst()
    )
    return shapes, instances


def copy_cell(source, cell, target):
    copy = target.cell(cell.name)
    for index in source.layer_indexes():
        layer = target.layer(source.get_info(index))
        for shape in cell.shapes(index).each():
            copy.shapes(layer).insert(shape)
    for instance in cell.each_inst():
        array = instance.cell_inst.dup()
        array.cell_index = target.cell(source.cell(instance.cell_index).name).cell_index()
        copy.insert(array)


def merge(out, inputs):
    if not inputs:
        raise MergeError("no input files")
    target = db.Layout()
    origin = {}
    seen = {}

    # read and compare every cell
    layouts = []
    for number, path in enumerate(inputs):
        layout = read_layout(path)
        if number == 0:
            target.dbu = layout.dbu
        elif layout.dbu != target.dbu:
            raise MergeError(
                f"{path}: database unit {layout.dbu} differs from {target.dbu} in {inputs[0]}")
        for cell in layout.each_cell():
            found = content(layout, cell)
            if cell.name not in origin:
                origin[cell.name] = path
                seen[cell.name] = found
                target.create_cell(cell.name)
                layouts.append((layout, cell))
            elif seen[cell.name] != found:
                raise MergeError(
                    f"cell {cell.name} differs between {origin[cell.name]} and {path}")

    # copy the first of each name
    for layout, cell in layouts:
        copy_cell(layout, cell, target)

    # write beside the output and rename
    out = Path(out)
    partial = out.with_name(out.name + ".partial")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        target.write(str(partial), options)
        os.replace(partial, out)
    finally:
        partial.unlink(missing_ok=True)
    return len(origin)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m onarow.merge OUT IN...", file=sys.stderr)
        return 2
    try:
        count = merge(argv[0], argv[1:])
    except (MergeError, RuntimeError, OSError) as error:
        print(f"onarow.merge: {error}", file=sys.stderr)
        return 1
    print(f"onarow.merge: {count} cells from {len(argv) - 1} files into {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
