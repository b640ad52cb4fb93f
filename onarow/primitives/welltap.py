"""Well tap strip"""

from onarow.layout import LI, LICON, LICON_SIZE, MCON_SIZE, MET1, NSDM, NWELL, PSDM, TAP, nm

NAME = "onarow_welltap"
PORTS = ("VDD", "VSS")

# sky130_fd_sc_hd row (um)
SITE = 0.46
WIDTH = 2 * SITE
HEIGHT = 2.72
RAIL_HALF = 0.24
LI_RAIL_HALF = 0.085
NWELL_BOTTOM = 1.305
NWELL_REACH = 0.19

# Implant bands of the hd row: nsdm at the bottom edge and psdm at the top edge, so that the strip
# continues its neighbours' implants and a mirrored row's
NSDM_BAND = (-0.19, 0.19)
PSDM_BAND = (2.53, 2.91)

# The hd cells' own implants end at 1.015 (nsdm) and start at 1.355 (psdm), so the islands over the
# taps keep the 0.38 um implant spacing from them across the cell edge
NSDM_ISLAND_BOTTOM = 1.015 + 0.38
PSDM_ISLAND_TOP = 1.355 - 0.38

# Manufacturing grid (um)
GRID = 0.005

# Taps, from the drawing rules (um)
TAP_WIDTH = 0.29
LICON_PITCH = 0.34
MCON_SPACE = 0.19
TAP_LICON_END = 0.12
LI_LICON_END = 0.08
NWELL_TAP_ENCLOSURE = 0.18
PTAP_NWELL_SPACE = 0.13
IMPLANT_ENCLOSURE = 0.125


def name(width=WIDTH):
    """Return the cell name for a width in um, or raise ValueError for a width that is not allowed."""
    least_nm, grid_nm = nm(WIDTH), nm(GRID)
    exact = isinstance(width, (int, float)) and not isinstance(width, bool) and abs(width * 1000 - nm(width)) < 1e-6
    if not exact or nm(width) < least_nm or nm(width) % grid_nm:
        raise ValueError(f"welltap width {width!r} um is not allowed; allowed widths are multiples of "
                         f"{GRID} um from {WIDTH} um (0.92, 0.925, 0.93, ...)")
    return NAME if nm(width) == least_nm else f"{NAME}_{nm(width)}"


def rail_contacts(width):
    """x of the mcons on each rail, on the site grid of the left neighbour up to the middle and of the right
    neighbour past it, so that they meet those of any cell that shares the rail beside or across the strip."""
    left = [SITE / 2 + index * SITE for index in range(nm(width) // nm(SITE) + 1)]
    left = [x for x in left if nm(x) <= nm(width / 2)]
    right = sorted(width - x for x in left if nm(width - x) > nm(width / 2))

    # The innermost pair can fall closer than the mcon spacing, and then the right one goes
    if right and nm(right[0] - left[-1]) < nm(MCON_SIZE + MCON_SPACE):
        right = right[1:]
    return [round(x, 3) for x in left + right]


def licon_column(sheet, x, bottom, top):
    """Fill a tap from bottom to top with centred licons; return the y of the lowest and highest."""
    count = int((top - bottom - 2 * TAP_LICON_END - LICON_SIZE) / LICON_PITCH + 1e-6) + 1
    first = (bottom + top) / 2 - (count - 1) * LICON_PITCH / 2
    rows = [round((first + index * LICON_PITCH) / GRID) * GRID for index in range(count)]
    for y in rows:
        sheet.square(LICON, x, y, LICON_SIZE)
    return rows[0], rows[-1]


def build(library, width=WIDTH):
    sheet = library.cell(name(width))
    x_tap = round(round(width / 2 / GRID) * GRID, 3)
    half_tap = TAP_WIDTH / 2
    half_cut = LICON_SIZE / 2

    # Draw the rails as the hd rows have them
    for y in (0, HEIGHT):
        sheet.box(MET1, 0, y - RAIL_HALF, width, y + RAIL_HALF)
        sheet.box(LI, 0, y - LI_RAIL_HALF, width, y + LI_RAIL_HALF)
        for x in rail_contacts(width):
            sheet.mcon(x, y)

    # The n-well reaches 0.19 past both sides, as the hd cells' wells do, so that it overlaps a
    # neighbour's well across an abutment or a gap of up to 0.19 um instead of leaving a sliver
    # under the 1.27 um n-well spacing. It is then at least 1.30 um wide, over the 0.84 um minimum.
    nwell_top = HEIGHT + NWELL_REACH
    sheet.box(NWELL, -NWELL_REACH, NWELL_BOTTOM, width + NWELL_REACH, nwell_top)

    # Continue the row's implant bands across the strip
    sheet.box(NSDM, 0, NSDM_BAND[0], width, NSDM_BAND[1])
    sheet.box(PSDM, 0, PSDM_BAND[0], width, PSDM_BAND[1])

    # Fit each tap inside its implant island, which fills the width between the bands
    ntap_bottom = max(NWELL_BOTTOM + NWELL_TAP_ENCLOSURE, NSDM_ISLAND_BOTTOM + IMPLANT_ENCLOSURE)
    ntap_top = PSDM_BAND[0] - IMPLANT_ENCLOSURE
    ptap_bottom = NSDM_BAND[1] + IMPLANT_ENCLOSURE
    ptap_top = min(NWELL_BOTTOM - PTAP_NWELL_SPACE, PSDM_ISLAND_TOP - IMPLANT_ENCLOSURE)

    # Tie the n-well to VDD
    sheet.box(TAP, x_tap - half_tap, ntap_bottom, x_tap + half_tap, ntap_top)
    sheet.box(NSDM, 0, NSDM_ISLAND_BOTTOM, width, PSDM_BAND[0])
    lowest, _ = licon_column(sheet, x_tap, ntap_bottom, ntap_top)
    sheet.box(LI, x_tap - half_cut, lowest - half_cut - LI_LICON_END, x_tap + half_cut, HEIGHT)

    # Tie the substrate to VSS
    sheet.box(TAP, x_tap - half_tap, ptap_bottom, x_tap + half_tap, ptap_top)
    sheet.box(PSDM, 0, NSDM_BAND[1], width, PSDM_ISLAND_TOP)
    _, highest = licon_column(sheet, x_tap, ptap_bottom, ptap_top)
    sheet.box(LI, x_tap - half_cut, 0, x_tap + half_cut, highest + half_cut + LI_LICON_END)

    # Label the ports
    sheet.label(MET1, "VDD", x_tap, HEIGHT)
    sheet.label(MET1, "VSS", x_tap, 0)
    sheet.outline(0, 0, width, HEIGHT)
    return sheet
