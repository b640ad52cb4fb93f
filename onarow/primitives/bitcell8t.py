"""8T bitcell"""

from onarow.primitives import access, cross_pair, plan, read_stack
from onarow.layout import LI, LICON, LICON_SIZE, MET1, MET2, NSDM, NWELL, PSDM, TAP

NAME = "onarow_bitcell8t"
PORTS = ("WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS")


def via_stack(sheet, x, y):
    sheet.mcon(x, y)
    sheet.via1(x, y)


def draw_frame(sheet):
    """Draw the taps, supply contacts, rails, wells and implants that every cell of the core shares."""
    width, height = plan.WIDTH, plan.HEIGHT

    # Tap the substrate under the VSS contact
    sheet.around(TAP, plan.X_VSS, plan.Y_PTAP, 0.205, 0.145)
    sheet.square(LICON, plan.X_VSS, plan.Y_PTAP, LICON_SIZE)
    sheet.box(PSDM, plan.X_VSS - 0.33, 0, plan.X_VSS + 0.33, plan.Y_PTAP + 0.27)

    # Tap the n-well beside the p row
    x_ntap = plan.X_NTAP
    sheet.box(TAP, x_ntap - 0.35, plan.Y_PROW - 0.21, x_ntap + 0.35, plan.Y_PROW + 0.21)
    sheet.square(LICON, x_ntap, plan.Y_PROW, LICON_SIZE)
    sheet.box(NSDM, x_ntap - 0.475, plan.Y_PROW - 0.335, x_ntap + 0.475, height)

    # Run the supply contacts to the rails
    for x in (plan.X_VSS, plan.X_RVSS):
        sheet.box(LI, x - 0.085, 0, x + 0.085, plan.Y_NROW)
        sheet.mcon(x, plan.Y_VSS_MCON)
    for x in (plan.X_VSS, x_ntap):
        sheet.box(LI, x - 0.085, plan.Y_PROW - 0.165, x + 0.085, height)
        sheet.mcon(x, plan.Y_VDD_MCON)

    # Draw the rails along the word
    for bottom, top in (plan.VSS_RAIL, plan.VDD_RAIL):
        sheet.box(MET1, 0, bottom, width, top)

    # Fill the wells and implants to the outline so that mirrored neighbours merge
    sheet.box(NWELL, 0, plan.Y_PROW - 0.52, width, plan.Y_PROW + 0.52)
    # p implant from the pull-up diffusion (0.29 past the gate) plus its 0.125 enclosure
    sheet.box(PSDM, plan.X_PU0 - plan.PU[2] / 2 - 0.415, plan.Y_PROW - 0.335, width, height)
    sheet.box(NSDM, 0, plan.Y_NROW - 0.40, width, plan.Y_NROW + 0.40)


def build(library, pair=None, gate=None, stack=None):
    pair = pair or cross_pair.build(library)
    gate = gate or access.build(library)
    stack = stack or read_stack.build(library)
    sheet = library.cell(NAME)
    width, height = plan.WIDTH, plan.HEIGHT

    # Place the primitives
    sheet.place(stack, plan.X_X, plan.Y_NROW)
    sheet.place(gate, plan.X_PG0, plan.Y_NROW)
    sheet.place(pair, plan.X_VSS, plan.Y_NROW)
    sheet.place(gate, plan.X_PG1, plan.Y_NROW)
    draw_frame(sheet)

    # Extend the S wire to the read device's gate
    sheet.box(LI, plan.X_RD, plan.Y_CROSS_S - 0.085, plan.X_S, plan.Y_CROSS_S + 0.085)

    # Draw the wordlines along the word
    for bottom, top in (plan.WWL_TRACK, plan.RWL_TRACK):
        sheet.box(MET1, 0, bottom, width, top)
    for x in (plan.X_PG0, plan.X_PG1):
        sheet.mcon(x, plan.Y_WWL)
    sheet.mcon(plan.X_RA + read_stack.SHIFT_RA, plan.Y_RWL)

    # Drop the bitlines to their contacts
    for x in (plan.X_RBL, plan.X_WBL, plan.X_WBLB):
        via_stack(sheet, x, plan.Y_NROW)
        sheet.box(MET2, x - 0.13, 0, x + 0.13, height)

    # Join the n and p drains of each inverter on met2
    for x in (plan.X_S, plan.X_SB):
        sheet.box(LI, x - 0.085, plan.Y_PLAND - 0.12, x + 0.085, plan.Y_PROW)
        via_stack(sheet, x, plan.Y_NROW)
        via_stack(sheet, x, plan.Y_PLAND)
        sheet.box(MET2, x - 0.13, plan.Y_NROW - 0.16, x + 0.13, plan.Y_PLAND + 0.16)

    # Label the ports
    sheet.label(MET1, "VSS", 0.6, plan.Y_VSS_MCON)
    sheet.label(MET1, "WWL", 0.6, sum(plan.WWL_TRACK) / 2)
    sheet.label(MET1, "RWL", 1.5, sum(plan.RWL_TRACK) / 2)
    sheet.label(MET1, "VDD", 1.5, plan.Y_VDD_MCON)
    sheet.label(MET2, "RBL", plan.X_RBL, 2.5)
    sheet.label(MET2, "WBL", plan.X_WBL, 2.5)
    sheet.label(MET2, "WBLB", plan.X_WBLB, 2.5)
    sheet.outline(0, 0, plan.WIDTH, plan.HEIGHT)
    return sheet
