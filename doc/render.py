"""Layout pictures for the documents"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Cells to draw and the PNG each becomes
PICTURES = {
    "onarow_bitcell8t": "doc/bitcell8t.png",
    "onarow_tile8t_2x2": "doc/tile8t_2x2.png",
    "onarow_dummy_edge": "doc/dummy_edge.png",
    "onarow_welltap": "doc/welltap.png",
    "onarow_core8t_9x15": "doc/core8t_9x15.png",
    "onarow_column8t_16": "doc/column_foot.png",
    "onarow_array8t_16x16": "doc/array8t_16x16.png",
}

# Part of a cell to draw, in um, where the whole cell is too tall to read
REGIONS = {
    "onarow_column8t_16": (-0.2, -5.3, 3.96, 3.2),
}


def render(cell, gds, png, width=800, region=None):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    if region:
        box = db.DBox(*region)
        height = int(width * box.height() / box.width())
        view.resize(width, height)
        view.zoom_box(box)
        view.save_image(str(png), width, height)
        return
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), width, int(width * box.height() / box.width()))


def main():
    if not os.environ.get("PDK_ROOT"):
        print("render: PDK_ROOT is not set", file=sys.stderr)
        return 1
    for cell, png in PICTURES.items():
        gds = Path("build/gds") / f"{cell}.gds"
        if not gds.is_file():
            print(f"render: {gds} is missing; run make first", file=sys.stderr)
            return 1
        region = REGIONS.get(cell)
        render(cell, gds, png, width=400 if region else 800, region=region)
        print(f"render: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
