"""Read stack"""

from onarow.primitives import plan
from onarow.layout import NPC, POLY

NAME = "onarow_read_stack"

# Offsets from the X contact: RA on the left, RD on the right
HALF = plan.PITCH / 2
Y_RWL = plan.Y_RWL - plan.Y_NROW
Y_S = plan.Y_CROSS_S - plan.Y_NROW

# RA's pad leans away from RD's so that the two pads keep the poly spacing
SHIFT_RA = -0.03


def build(library):
    sheet = library.cell(NAME)
    lvt = library.device(*plan.READ)
    sheet.place(lvt, -HALF, 0)
    sheet.place(lvt, HALF, 0)

    # Contact RA for the read wordline
    x_ra = sheet.poly_contact(-HALF, Y_RWL, shift=SHIFT_RA)

    # Bring RD's gate up to the S wire
    sheet.box(POLY, HALF - 0.075, 0.21, HALF + 0.075, Y_S)
    x_rd = sheet.poly_contact(HALF, Y_S)

    sheet.box(NPC, x_ra - 0.185, Y_RWL - 0.185, x_rd + 0.185, Y_S + 0.185)
    return sheet
