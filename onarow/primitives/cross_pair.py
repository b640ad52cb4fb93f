"""Cross-coupled pair"""

from onarow.primitives import plan
from onarow.layout import LI, NPC, POLY

NAME = "onarow_cross_pair"

# Offsets from the shared VSS contact
HALF = plan.PITCH / 2
ROW = plan.Y_PROW - plan.Y_NROW
Y_SB = plan.Y_CROSS_SB - plan.Y_NROW
Y_S = plan.Y_CROSS_S - plan.Y_NROW


def draw_gates(sheet):
    """Place the four devices with their shared gates and gate pads, and return the pads' x."""
    library = sheet.library
    nfet = library.device(*plan.PD)
    pfet = library.device(*plan.PU)

    # Place PD0 and PU0 on the left gate, PD1 and PU1 on the right
    for x, shift in ((-HALF, -plan.PU_SHIFT), (HALF, plan.PU_SHIFT)):
        sheet.place(nfet, x, 0)
        sheet.place(pfet, x + shift, ROW)
        sheet.box(POLY, x - 0.075, 0.21, x + 0.075, ROW - 0.21)

        # Widen the gate to the pull-up's length above PD's end cap, so that no poly notch faces the pads
        sheet.box(POLY, x + shift - plan.PU[2] / 2, plan.PD[1] / 2 + 0.13, x + shift + plan.PU[2] / 2, ROW - 0.21)

    # Contact both gates; SB's pad keeps 0.21 um from PG0's end cap
    x_sb = sheet.poly_contact(-HALF, Y_SB, shift=-0.02)
    x_s = sheet.poly_contact(HALF, Y_S, shift=0.04)

    # Cover both gate contacts with one npc
    sheet.box(NPC, x_sb - 0.185, Y_SB - 0.185, x_s + 0.185, Y_S + 0.185)
    return x_sb, x_s


def build(library):
    sheet = library.cell(NAME)
    x_sb, x_s = draw_gates(sheet)

    # Tie the left gate (SB) to the right drain
    sheet.box(LI, x_sb, Y_SB - 0.085, 2 * HALF + 0.085, Y_SB + 0.085)
    sheet.box(LI, 2 * HALF - 0.085, 0, 2 * HALF + 0.085, Y_SB + 0.085)

    # Tie the right gate (S) to the left drain of the p row
    sheet.box(LI, -2 * HALF - 0.085, Y_S - 0.085, x_s, Y_S + 0.085)
    sheet.box(LI, -2 * HALF - 0.085, Y_S - 0.085, -2 * HALF + 0.085, ROW)
    return sheet
