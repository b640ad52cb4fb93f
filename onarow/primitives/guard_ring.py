"""Guard ring"""

import math

from onarow.layout import LI, LICON, LICON_SIZE, MCON, MCON_SIZE, MET1, PSDM, TAP, nm

# Ring bands outside the enclosed box (um); the p implant starts at the box edge
IMPLANT = 0.66
CENTRE = 0.33
TAP_HALF = 0.205
LI_HALF = 0.205
MET1_HALF = 0.24

# Largest contact pitch along the ring
PITCH = 0.5
GRID = 0.005


def name(width, height):
    return f"onarow_guard_ring_{nm(width)}x{nm(height)}"


def positions(start, stop):
    """Contact centres from start to stop, both ends included, at most PITCH apart on the grid."""
    steps = max(1, math.ceil((stop - start) / PITCH - 1e-9))
    return [round((start + (stop - start) * step / steps) / GRID) * GRID for step in range(steps + 1)]


def band(sheet, layer, left, bottom, right, top, half):
    """Four bars of a ring of the given half width around the centre line."""
    sheet.box(layer, left - half, bottom - half, right + half, bottom + half)
    sheet.box(layer, left - half, top - half, right + half, top + half)
    sheet.box(layer, left - half, bottom - half, left + half, top + half)
    sheet.box(layer, right - half, bottom - half, right + half, top + half)


def build(library, width, height):
    """A closed p-tap ring on VSS around the box from (0, 0) to (width, height)."""
    if width <= 0 or height <= 0:
        raise ValueError(f"a guard ring needs a box of positive size, not {width} x {height} um")
    if any(abs(round(side / GRID) * GRID - side) > 1e-9 for side in (width, height)):
        raise ValueError(f"a guard ring needs a box on the {GRID} um grid, not {width} x {height} um")
    sheet = library.cell(name(width, height))
    left, bottom = -CENTRE, -CENTRE
    right, top = width + CENTRE, height + CENTRE

    # Draw the tap, its implant, li and met1 as four bars each
    band(sheet, TAP, left, bottom, right, top, TAP_HALF)
    band(sheet, PSDM, left, bottom, right, top, IMPLANT / 2)
    band(sheet, LI, left, bottom, right, top, LI_HALF)
    band(sheet, MET1, left, bottom, right, top, MET1_HALF)

    # Contact the tap to li and li to met1 along every side, corners included
    along = positions(left, right)
    up = positions(bottom, top)[1:-1]
    centres = [(x, y) for x in along for y in (bottom, top)] + [(x, y) for x in (left, right) for y in up]
    for x, y in centres:
        sheet.square(LICON, x, y, LICON_SIZE)
        sheet.square(MCON, x, y, MCON_SIZE)
    return sheet
