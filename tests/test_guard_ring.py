"""Guard ring check"""

import functools
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from onarow.checks.guard_ring import MAX_CONTACT_GAP_UM, Check, GuardRingError, check, read

ROOT = Path(__file__).resolve().parents[1]
BITCELL = "onarow_bitcell8t"

# GDS layer and datatype
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)

CUT = 170
IMPLANT_ENCLOSURE = 125

# A 2 x 2 core of 3 x 2 um cells, and the inner edges of two rings around it
CELL = (3000, 2000)
CORE = [(0, 0), (3000, 0), (0, 2000), (3000, 2000)]
INNER = (-1000, -1000, 7000, 5000)
OUTER = (-2000, -2000, 8000, 6000)
NO_RING = "no closed p-tap ring encloses the bitcells"


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, bitcell=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")
        self.bitcell = None
        if bitcell:
            self.bitcell = self.layout.create_cell(BITCELL)
            self.bitcell.shapes(self.layout.layer(*DIFF)).insert(db.Box(0, 0, *CELL))

    def box(self, layer, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, side=CUT):
        self.box(layer, x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2)

    def place(self, places):
        for x, y in places:
            self.top.insert(db.CellInstArray(self.bitcell.cell_index(), db.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def side_positions(length, pitch, gap=None):
    """Contact centres along one side, corners included, with one gap widened to the given edge spacing."""
    count, rest = divmod(length, pitch)
    assert rest == 0, "the side must hold a whole number of pitches"
    positions = [index * pitch for index in range(count + 1)]
    if gap is None:
        return positions

    # Remove whole pitches, then move the two contacts beside the hole apart by what is left
    extra = gap - (pitch - CUT)
    removed, shift = divmod(extra, pitch)
    first = count // 2
    assert 1 <= first - 1 and first + removed <= count - 1 and shift <= 2 * (pitch - CUT)
    before, after = positions[first - 1] - shift // 2, positions[first + removed] + shift - shift // 2
    return positions[:first - 1] + [before, after] + positions[first + removed + 1:]


def loop_positions(inner, width, pitch, gaps):
    """Contact centres on the centre line of a ring, the corners once."""
    left, bottom = inner[0] - width // 2, inner[1] - width // 2
    right, top = inner[2] + width // 2, inner[3] + width // 2
    points = set()
    for side, (x, y, dx, dy, length) in {
        "bottom": (left, bottom, 1, 0, right - left),
        "top": (left, top, 1, 0, right - left),
        "left": (left, bottom, 0, 1, top - bottom),
        "right": (right, bottom, 0, 1, top - bottom),
    }.items():
        for step in side_positions(length, pitch, gaps.get(side)):
            points.add((x + dx * step, y + dy * step))
    return sorted(points)


def draw_ring(drawing, inner=INNER, width=500, pitch=500, tap_gap=None, met1_gap=None, licon_gaps=None,
              mcon_gaps=None, implant=PSDM, label=True):
    """Draw a tap ring with its implant, licons, li1, mcons, met1 and label; sizes in nm."""
    left, bottom, right, top = inner
    bars = {
        "bottom": (left - width, bottom - width, right + width, bottom),
        "top": (left - width, top, right + width, top + width),
        "left": (left - width, bottom, left, top),
        "right": (right, bottom, right + width, top),
    }

    # Tap and its implant, with a gap cut in the middle of the bottom side
    for side, (x1, y1, x2, y2) in bars.items():
        if side == "bottom" and tap_gap is not None:
            middle = (x1 + x2) // 2
            drawing.box(TAP, x1, y1, middle - tap_gap // 2, y2)
            drawing.box(TAP, middle + tap_gap - tap_gap // 2, y1, x2, y2)
        else:
            drawing.box(TAP, x1, y1, x2, y2)
        drawing.box(implant, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE,
                    x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)

    # li1 and met1, with a gap cut a quarter of the way up the left side of met1
    for side, (x1, y1, x2, y2) in bars.items():
        drawing.box(LI, x1, y1, x2, y2)
        if side == "left" and met1_gap is not None:
            cut = y1 + (y2 - y1) // 4
            drawing.box(MET1, x1, y1, x2, cut - met1_gap // 2)
            drawing.box(MET1, x1, cut + met1_gap - met1_gap // 2, x2, y2)
        else:
            drawing.box(MET1, x1, y1, x2, y2)

    # Contacts
    for x, y in loop_positions(inner, width, pitch, licon_gaps or {}):
        drawing.square(LICON, x, y)
    for x, y in loop_positions(inner, width, pitch, mcon_gaps or {}):
        drawing.square(MCON, x, y)

    if label:
        drawing.top.shapes(drawing.layout.layer(*MET1_LABEL)).insert(
            db.Text("VSS", db.Trans(left - width // 2, (bottom + top) // 2)))


def good_core(tmp_path, name="ring.gds", **ring):
    drawing = Drawing()
    drawing.place(CORE)
    draw_ring(drawing, **ring)
    return drawing.write(tmp_path / name)


def failure(path, cell=None):
    with pytest.raises(GuardRingError) as error:
        check(path, cell)
    return str(error.value)


def reported_gap(message):
    found = re.search(r"gap of ([0-9.]+) um", message)
    assert found, message
    return float(found.group(1))


# Good ring

def test_good_ring_passes_with_its_figures(tmp_path):
    print("checking a closed ring around a 2 x 2 core", flush=True)
    ring = check(good_core(tmp_path))

    # The hole is 8 x 6 um, and the centre line of 8.5 x 6.5 um holds 17 and 13 pitches of 0.5 um per side
    assert ring.enclosed_um2 == pytest.approx(8.0 * 6.0)
    assert ring.licons == 2 * (17 + 13)
    assert ring.mcons == 2 * (17 + 13)
    assert ring.licon_gap_um == pytest.approx(0.5 - 0.17)
    assert ring.mcon_gap_um == pytest.approx(0.5 - 0.17)
    assert ring.tap_gap_um == 0
    assert ring.bitcells == 4


def test_core_inside_a_subcell_array(tmp_path):
    print("checking bitcells placed as a mirrored array two levels down", flush=True)
    drawing = Drawing()
    tile = drawing.layout.create_cell("tile")
    tile.insert(db.CellInstArray(drawing.bitcell.cell_index(), db.Trans(db.Trans.M0, 0, CELL[1]),
                                 db.Vector(CELL[0], 0), db.Vector(0, CELL[1]), 2, 2))
    drawing.top.insert(db.CellInstArray(tile.cell_index(), db.Trans(0, -CELL[1])))
    draw_ring(drawing, inner=(-1000, -3000, 7000, 3000))
    ring = check(drawing.write(tmp_path / "array.gds"))
    assert ring.bitcells == 4
    assert ring.enclosed_um2 == pytest.approx(8.0 * 6.0)


# Tap gaps

@pytest.mark.parametrize("gap", [0.01, 0.5])
def test_tap_gap_is_reported(tmp_path, gap):
    print(f"checking a tap ring with a gap of {gap} um", flush=True)
    message = failure(good_core(tmp_path, tap_gap=nm(gap)))
    assert NO_RING in message
    assert reported_gap(message) == pytest.approx(gap, abs=0.003)


# Contact gaps

@pytest.mark.parametrize("contact", ["licon", "mcon"])
@pytest.mark.parametrize("gap", [0.59, 0.61])
def test_contact_gap_at_the_limit(tmp_path, contact, gap):
    print(f"checking a {contact} gap of {gap} um on the left side", flush=True)
    path = good_core(tmp_path, **{f"{contact}_gaps": {"left": nm(gap)}})
    if gap <= MAX_CONTACT_GAP_UM:
        ring = check(path)
        assert getattr(ring, f"{contact}_gap_um") == pytest.approx(gap)
        assert getattr(ring, f"{contact}s") == 2 * (17 + 13)
    else:
        message = failure(path)
        assert f"the {contact}s on the" in message
        assert f"leave a gap of {gap} um, over the 0.6 um allowed" in message


@pytest.mark.parametrize("contact", ["licon", "mcon"])
@pytest.mark.parametrize("gaps", [(0.55, 0.45), (0.45, 0.55), (0.8, 0.65), (0.65, 0.8)])
def test_worst_contact_gap_is_reported(tmp_path, contact, gaps):
    print(f"checking {contact} gaps of {gaps[0]} um on the left and {gaps[1]} um on the right", flush=True)
    path = good_core(tmp_path, **{f"{contact}_gaps": {"left": nm(gaps[0]), "right": nm(gaps[1])}})
    worst = max(gaps)
    if worst <= MAX_CONTACT_GAP_UM:
        assert getattr(check(path), f"{contact}_gap_um") == pytest.approx(worst)
    else:
        assert reported_gap(failure(path)) == pytest.approx(worst)


def test_missing_corner_contact_counts_its_diagonal_gap(tmp_path):
    print("checking a ring whose licon row leaves out one corner", flush=True)
    drawing = Drawing()
    drawing.place(CORE)
    draw_ring(drawing)
    licons = drawing.top.shapes(drawing.layout.layer(*LICON))
    corner = [shape for shape in licons.each() if shape.box.center() == db.Point(-1250, -1250)]
    assert len(corner) == 1
    licons.erase(corner[0])

    # The neighbours of the corner are 0.5 um away along x and along y, so the square growth joins them at 0.33 um
    ring = check(drawing.write(tmp_path / "corner.gds"))
    assert ring.licon_gap_um == pytest.approx(0.33, abs=0.003)
    assert ring.licons == 2 * (17 + 13) - 1


# Several rings

GOOD = {}
BAD_LICONS = {"licon_gaps": {"left": nm(0.83)}}
BAD_MCONS = {"mcon_gaps": {"right": nm(0.7)}}


def two_rings(tmp_path, inner, outer, inner_first):
    drawing = Drawing()
    drawing.place(CORE)
    rings = [dict(inner=INNER, **inner), dict(inner=OUTER, **outer)]
    for ring in rings if inner_first else rings[::-1]:
        draw_ring(drawing, **ring)
    return drawing.write(tmp_path / f"two_{'inner' if inner_first else 'outer'}_first.gds")


@pytest.mark.parametrize("inner_first", [True, False])
@pytest.mark.parametrize("good", ["inner", "outer"])
def test_good_ring_beside_a_bad_one_passes(tmp_path, good, inner_first):
    print(f"checking a good {good} ring beside a bad one, inner first {inner_first}", flush=True)
    inner, outer = (GOOD, BAD_LICONS) if good == "inner" else (BAD_LICONS, GOOD)
    ring = check(two_rings(tmp_path, inner, outer, inner_first))

    # The inner hole is 8 x 6 um and the outer 10 x 8 um, with 17 + 13 and 21 + 17 pitches a half ring
    if good == "inner":
        assert (ring.enclosed_um2, ring.licons) == (pytest.approx(8.0 * 6.0), 2 * (17 + 13))
    else:
        assert (ring.enclosed_um2, ring.licons) == (pytest.approx(10.0 * 8.0), 2 * (21 + 17))
    assert ring.licon_gap_um == pytest.approx(0.33)


@pytest.mark.parametrize("swap", [False, True])
def test_two_bad_rings_fail_alike_in_either_order(tmp_path, swap):
    print(f"checking two bad rings drawn in both orders, swapped {swap}", flush=True)
    inner, outer = (BAD_MCONS, BAD_LICONS) if swap else (BAD_LICONS, BAD_MCONS)
    first = failure(two_rings(tmp_path, inner, outer, True))
    second = failure(two_rings(tmp_path, inner, outer, False))
    assert first == second

    # The ring whose licons pass is nearer to passing, so its mcon gap is reported
    assert "the mcons on the met1 ring" in first
    assert reported_gap(first) == pytest.approx(0.7)
    assert ("from (-1.5, -1.5) to (7.5, 5.5) um" in first) == swap


# Faults of one ring

def test_open_met1_ring_fails(tmp_path):
    print("checking a met1 ring with a gap of 0.3 um", flush=True)
    message = failure(good_core(tmp_path, met1_gap=nm(0.3)))
    assert message.startswith("no closed met1 ring encloses the bitcells")
    assert reported_gap(message) == pytest.approx(0.3, abs=0.003)


def test_met1_ring_without_label_fails(tmp_path):
    print("checking a met1 ring without a VSS label", flush=True)
    message = failure(good_core(tmp_path, label=False))
    assert message == "the met1 ring from (-1.5, -1.5) to (7.5, 5.5) um carries no VSS label on 68/5"


def test_label_on_a_rail_of_the_core_counts(tmp_path):
    print("checking a VSS label on a rail that runs into the met1 ring", flush=True)
    drawing = Drawing()
    drawing.place(CORE)
    draw_ring(drawing, label=False)
    drawing.box(MET1, -1000, 1850, 7000, 2150)
    drawing.top.shapes(drawing.layout.layer(*MET1_LABEL)).insert(db.Text("VSS", db.Trans(3000, 2000)))
    assert check(drawing.write(tmp_path / "rail.gds")).licons == 2 * (17 + 13)


def test_ntap_ring_fails(tmp_path):
    print("checking a tap ring under nsdm", flush=True)
    message = failure(good_core(tmp_path, implant=NSDM))
    assert message == f"{NO_RING} (the closed tap ring around them is under nsdm, so it is an n-tap ring)"


def test_bitcell_outside_the_ring_fails(tmp_path):
    print("checking a ring with one bitcell outside it", flush=True)
    drawing = Drawing()
    drawing.place(CORE + [(9000, 0)])
    draw_ring(drawing)
    message = failure(drawing.write(tmp_path / "outside.gds"))
    assert message.startswith(NO_RING)
    assert message == (f"{NO_RING} (the closed p-tap ring from (-1.5, -1.5) to (7.5, 5.5) um encloses only 4 "
                       "of the 5 bitcells, missing one at (9, 0) um)")


def test_no_bitcell_fails(tmp_path):
    print("checking a ring around no bitcell", flush=True)
    drawing = Drawing(bitcell=False)
    draw_ring(drawing)
    message = failure(drawing.write(tmp_path / "empty_core.gds"))
    assert message == f"no {BITCELL} instance lies below TOP"

    # An unplaced bitcell is a second top cell, so the top is named
    drawing = Drawing()
    draw_ring(drawing)
    message = failure(drawing.write(tmp_path / "unplaced.gds"), cell="TOP")
    assert message == f"no {BITCELL} instance lies below TOP"


# Cuts beside other shapes

MET1_CUT_Y = 500
TAP_CUT_X = 3000
SPACING = {"met1": 180, "tap": 100}


def pad_beside(drawing, layer, outside=False):
    """A pad that runs close to the ring, inside or outside it, across the middle of its cut."""
    spacing = SPACING[layer]
    if layer == "met1":
        x = -1500 - spacing - 260 if outside else -1000 + spacing
        drawing.box(MET1, x, MET1_CUT_Y - 160, x + 260, MET1_CUT_Y + 160)
    else:
        y = -1500 - spacing - 260 if outside else -1000 + spacing
        drawing.box(TAP, TAP_CUT_X - 400, y, TAP_CUT_X + 400, y + 260)
        drawing.box(PSDM, TAP_CUT_X - 525, y - 125, TAP_CUT_X + 525, y + 385)


def rail_into(drawing, low, high):
    """A rail from the core's left edge into the ring's met1, up to its centre line."""
    drawing.box(MET1, -1250, low, 0, high)


def cut(drawing, layer, hole):
    """Cut a box out of each shape of a layer in the top cell, keeping the shapes apart."""
    shapes = drawing.top.shapes(drawing.layout.layer(*layer))
    polygons = [shape.polygon for shape in shapes.each()]
    shapes.clear()
    for polygon in polygons:
        shapes.insert(db.Region(polygon) - db.Region(hole))


def cut_beside(tmp_path, layer, gap, stray, stray_first=False):
    drawing = Drawing()
    drawing.place(CORE)
    if stray_first:
        stray(drawing)
    draw_ring(drawing, **{f"{layer}_gap": nm(gap)})
    if not stray_first:
        stray(drawing)
    return drawing.write(tmp_path / f"{layer}_{'first' if stray_first else 'last'}.gds")


@pytest.mark.parametrize("outside", [False, True], ids=["inside", "outside"])
@pytest.mark.parametrize("layer, gap, text", [("met1", 0.3, "no closed met1 ring encloses the bitcells"),
                                              ("tap", 0.5, NO_RING)], ids=["met1", "tap"])
def test_cut_beside_a_pad_reports_the_cut(tmp_path, layer, gap, text, outside):
    print(f"checking a {gap} um cut in the {layer} ring beside a pad {SPACING[layer]} nm "
          f"{'outside' if outside else 'inside'} it, drawn before and after the ring", flush=True)
    stray = functools.partial(pad_beside, layer=layer, outside=outside)
    first = failure(cut_beside(tmp_path, layer, gap, stray, stray_first=True))
    last = failure(cut_beside(tmp_path, layer, gap, stray))
    assert first == last
    assert first.startswith(text)
    assert reported_gap(first) == pytest.approx(gap)


@pytest.mark.parametrize("gap", [0, 0.002])
@pytest.mark.parametrize("layer, stray", [
    ("met1", lambda drawing: pad_beside(drawing, "met1")),
    ("tap", lambda drawing: pad_beside(drawing, "tap")),
    ("met1", lambda drawing: rail_into(drawing, MET1_CUT_Y - 200, MET1_CUT_Y + 200)),
], ids=["met1_pad", "tap_pad", "met1_rail"])
def test_cut_beside_a_shape_at_the_limit(tmp_path, layer, stray, gap):
    print(f"checking a {gap} um cut in the {layer} ring beside another shape", flush=True)
    path = cut_beside(tmp_path, layer, gap, stray)
    if gap == 0:
        ring = check(path)
        assert (ring.licons, ring.mcons) == (2 * (17 + 13), 2 * (17 + 13))
    else:
        assert reported_gap(failure(path)) == pytest.approx(gap)


@pytest.mark.parametrize("low, high", [(MET1_CUT_Y - 200, MET1_CUT_Y + 200), (MET1_CUT_Y - 300, MET1_CUT_Y)],
                         ids=["across", "half"])
def test_rail_into_a_met1_cut_does_not_close_it(tmp_path, low, high):
    print(f"checking a 0.3 um met1 cut with a rail from {low} to {high} nm running into it", flush=True)
    message = failure(cut_beside(tmp_path, "met1", 0.3, lambda drawing: rail_into(drawing, low, high)))
    assert message.startswith("no closed met1 ring encloses the bitcells")
    assert reported_gap(message) == pytest.approx(0.3)


@pytest.mark.parametrize("holes, pads", [
    ([(-1500, 350, -1000, 650), (7000, 3400, 7500, 3600)], [(-820, 340, -560, 660), (6560, 3340, 6820, 3660)]),
    ([(2850, -1500, 3150, -1000), (4900, 5000, 5100, 5500)], [(2840, -820, 3160, -560), (4840, 4560, 5160, 4820)]),
], ids=["sides", "top_and_bottom"])
def test_met1_ring_in_two_pieces_reports_the_wider_cut(tmp_path, holes, pads):
    print(f"checking a met1 ring cut at {holes}, 0.3 and 0.2 um, each cut beside a pad", flush=True)
    drawing = Drawing()
    drawing.place(CORE)
    draw_ring(drawing)
    for hole in holes:
        cut(drawing, MET1, db.Box(*hole))
    for pad in pads:
        drawing.box(MET1, *pad)
    message = failure(drawing.write(tmp_path / "two_pieces.gds"))
    assert message.startswith("no closed met1 ring encloses the bitcells")
    assert reported_gap(message) == pytest.approx(0.3)


# Files

def test_unusable_files_fail(tmp_path):
    print("checking missing, empty, cell-less, unreadable and truncated files", flush=True)
    missing = tmp_path / "missing.gds"
    assert failure(missing) == f"{missing} does not exist"

    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert failure(empty) == f"{empty} is empty"

    cellless = tmp_path / "cellless.gds"
    db.Layout().write(str(cellless))
    assert failure(cellless) == f"{cellless} holds no cells"

    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(7, 256)) * 8)
    assert failure(noise) == f"{noise} is not a GDS file"

    text = tmp_path / "text.gds"
    text.write_text("HEADER 600\nBGNLIB\n")
    assert failure(text) == f"{text} is not a GDS file"

    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good_core(tmp_path).read_bytes()[:300])
    assert failure(truncated).startswith(f"{truncated} cannot be read")

    assert failure(tmp_path) == f"{tmp_path} is not a file"


def test_top_cells_must_be_unique_or_named(tmp_path):
    print("checking a file with two top cells", flush=True)
    drawing = Drawing()
    drawing.place(CORE)
    draw_ring(drawing)
    drawing.layout.create_cell("SPARE").shapes(drawing.layout.layer(*MET1)).insert(db.Box(0, 0, 100, 100))
    path = drawing.write(tmp_path / "two_tops.gds")
    assert failure(path) == f"{path} has 2 top cells (SPARE, TOP), so name one with --cell"
    assert failure(path, cell="NONE") == f"{path} has no cell NONE"
    assert check(path, cell="TOP").bitcells == 4


# A core of 16 x 16

def large_core(tmp_path, **ring):
    """A 16 x 16 core of mirrored row pairs in a subcell, dummies around it and rails run out to the met1 ring."""
    drawing = Drawing()
    layout, width, height = drawing.layout, *CELL

    # Give the bitcell and a dummy a tap, a row of licons, rails and a VSS label
    dummy = layout.create_cell("dummy")
    for cell in (drawing.bitcell, dummy):
        drawing.box(TAP, 2300, 300, 2700, 600, cell)
        drawing.box(PSDM, 2175, 0, 2825, 725, cell)
        drawing.box(LICON, 2415, 365, 2585, 535, cell)
        for x in range(400, 2900, 400):
            drawing.box(LICON, x - 85, 915, x + 85, 1085, cell)
            drawing.box(LI, x - 85, 900, x + 85, 1100, cell)
            drawing.box(MCON, x - 85, 65, x + 85, 235, cell)
        drawing.box(MET1, 0, 0, width, 300, cell)
        drawing.box(MET1, 0, 1700, width, height, cell)
        cell.shapes(layout.layer(*MET1_LABEL)).insert(db.Text("VSS", db.Trans(600, 150)))

    # Place the core and the dummies
    core = layout.create_cell("core")
    core.insert(db.CellInstArray(drawing.bitcell.cell_index(), db.Trans(0, 0),
                                 db.Vector(width, 0), db.Vector(0, 2 * height), 16, 8))
    core.insert(db.CellInstArray(drawing.bitcell.cell_index(), db.Trans(db.Trans.M0, 0, 2 * height),
                                 db.Vector(width, 0), db.Vector(0, 2 * height), 16, 8))
    drawing.top.insert(db.CellInstArray(core.cell_index(), db.Trans(0, 0)))
    for column in range(-1, 17):
        for row in range(-1, 17):
            if column in (-1, 16) or row in (-1, 16):
                drawing.top.insert(db.CellInstArray(dummy.cell_index(), db.Trans(column * width, row * height)))

    # Run the VSS rails out to the met1 ring; mirrored rows carry theirs at the top
    left, right = -width - 1000, 17 * width + 1000
    for row in range(-1, 17):
        bottom = (row + 1) * height - 300 if 0 < row < 16 and row % 2 else row * height
        drawing.box(MET1, left, bottom, right, bottom + 300)
    draw_ring(drawing, inner=(left, -height - 1000, right, 17 * height + 1000), label=False, **ring)
    return drawing.write(tmp_path / "core16.gds")


def test_large_core_is_quick(tmp_path):
    print("checking a 16 x 16 core with a ring of dummies", flush=True)
    path = large_core(tmp_path)
    start = time.monotonic()
    ring = check(path)
    print(f"checked in {time.monotonic() - start:.2f} s", flush=True)
    assert ring.bitcells == 256
    assert ring.licon_gap_um == pytest.approx(0.33)
    assert ring.licons == 2 * (113 + 77)
    assert ring.enclosed_um2 == pytest.approx(56.0 * 38.0)


@pytest.mark.parametrize("fault, gap, text", [
    ({"tap_gap": nm(0.5)}, 0.5, NO_RING),
    ({"met1_gap": nm(0.3)}, 0.3, "no closed met1 ring encloses the bitcells"),
    ({"licon_gaps": {"top": nm(0.83)}}, 0.83, "the licons on the p-tap ring"),
])
def test_large_core_gaps(tmp_path, fault, gap, text):
    print(f"checking a 16 x 16 core with the fault {fault}", flush=True)
    path = large_core(tmp_path, **fault)
    start = time.monotonic()
    message = failure(path)
    print(f"failed in {time.monotonic() - start:.2f} s: {message}", flush=True)
    assert message.startswith(text)
    assert reported_gap(message) == pytest.approx(gap, abs=0.003)


# Built cores

def built(name):
    source = ROOT / "build" / "gds" / f"{name}.gds"
    assert source.is_file(), f"{source} is missing, so run make first"
    layout = db.Layout()
    layout.read(str(source))
    return layout


def ring_cell(layout):
    """The guard ring's cell and its placement in the top cell."""
    ring = next(cell for cell in layout.each_cell() if cell.name.startswith("onarow_guard_ring_"))
    found = layout.top_cell().begin_instances_rec()
    found.targets = [ring.cell_index()]
    return ring, found.trans() * found.inst_trans()


def ring_met1(layout):
    ring, placement = ring_cell(layout)
    return db.Region(ring.shapes(layout.layer(*MET1))).transformed(placement)


def cut_ring(layout, centre, gap, path):
    """Cut the ring's met1 bar through centre across its width, and write the layout."""
    ring, placement = ring_cell(layout)
    shapes = ring.shapes(layout.layer(*MET1))
    bar = next(box for box in (shape.bbox().transformed(placement) for shape in shapes.each()) if box.contains(centre))
    if bar.width() > bar.height():
        hole = db.Box(centre.x - gap // 2, bar.bottom, centre.x + gap - gap // 2, bar.top)
    else:
        hole = db.Box(bar.left, centre.y - gap // 2, bar.right, centre.y + gap - gap // 2)
    hole = hole.transformed(placement.inverted())

    # Cut each of the ring's shapes on its own, so that they stay apart from the rails
    polygons = [shape.polygon for shape in shapes.each()]
    shapes.clear()
    for polygon in polygons:
        shapes.insert(db.Region(polygon) - db.Region(hole))
    layout.write(str(path))
    return path


def test_built_core_cut_beside_a_pad(tmp_path):
    print("cutting 0.3 um out of the met1 ring of onarow_core8t_9x15 beside a shape 0.18 um from it", flush=True)
    layout = built("onarow_core8t_9x15")
    ring = ring_met1(layout)
    others = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*MET1))).not_interacting(ring)
    near = [pair for pair in ring.separation_check(others, 181).each() if pair.distance() == 180]
    assert near, "no met1 shape runs 0.18 um from the ring"
    edge = min((pair.first for pair in near), key=lambda edge: (edge.bbox().bottom, edge.bbox().left))

    path = cut_ring(layout, edge.bbox().center(), 300, tmp_path / "core_cut.gds")

    # Show that the met1 as a whole would close the cut at 0.18 um
    whole = Check(*read(path))
    assert 2 * whole.core.growth(whole.met1 - whole.core.area) == 180

    message = failure(path)
    print(message, flush=True)
    assert message.startswith("no closed met1 ring encloses the bitcells")
    assert reported_gap(message) == pytest.approx(0.3, abs=0.003)


@pytest.mark.parametrize("name", ["onarow_core8t_9x15", "onarow_array8t_16x16"])
def test_built_cut_under_a_rail(tmp_path, name):
    print(f"cutting 0.3 um out of the met1 ring of {name} where a rail of the top cell runs into it", flush=True)
    layout = built(name)
    ring = ring_met1(layout)
    rails = db.Region(layout.top_cell().shapes(layout.layer(*MET1)))
    rails.merged_semantics = False
    rail = max(rails.interacting(ring).each(), key=lambda polygon: (polygon.area(), -polygon.bbox().bottom))
    path = cut_ring(layout, (db.Region(rail) & ring).bbox().center(), 300, tmp_path / f"{name}_cut.gds")
    message = failure(path)
    print(message, flush=True)
    assert message.startswith("no closed met1 ring encloses the bitcells")
    assert reported_gap(message) == pytest.approx(0.3, abs=0.003)


# Command line

def run_check(path):
    return subprocess.run([sys.executable, "-m", "onarow.checks.guard_ring", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_line(tmp_path):
    print("running the check from the command line on a good and a bad ring", flush=True)
    good = run_check(good_core(tmp_path, "good.gds"))
    assert good.returncode == 0, good.stderr
    lines = good.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = -?[0-9]+(\.[0-9]+)?", line) for line in lines), lines
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["ring_tap_gap_um", "ring_licon_gap_um", "ring_mcon_gap_um", "ring_licons",
                             "ring_mcons", "ring_enclosed_um2", "bitcells"]
    assert figures["ring_tap_gap_um"] == "0"
    assert figures["ring_licons"] == "60"
    assert figures["ring_enclosed_um2"] == "48"

    bad = run_check(good_core(tmp_path, "bad.gds", tap_gap=nm(0.5)))
    assert bad.returncode == 1
    assert bad.stderr.startswith(f"guard ring: {NO_RING}")
    assert bad.stdout == ""
