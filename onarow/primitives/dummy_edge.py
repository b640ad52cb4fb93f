"""Dummy edge cell"""

from onarow.primitives import access, bitcell8t, cross_pair, plan, read_stack
from onarow.layout import LI, MET1

NAME = "onarow_dummy_edge"
PAIR = "onarow_dummy_pair"
PORTS = ("VDD", "VSS")

# Every device of the cell, with its model, W, L and the rail on its drain, gate, source and body
DEVICES = (
    ("PU0", plan.PU, ("VDD", "VSS", "VDD", "VDD")),
    ("PU1", plan.PU, ("VDD", "VSS", "VDD", "VDD")),
    ("PD0", plan.PD, ("VSS", "VSS", "VSS", "VSS")),
    ("PD1", plan.PD, ("VSS", "VSS", "VSS", "VSS")),
    ("PG0", plan.PG, ("VSS", "VSS", "VSS", "VSS")),
    ("PG1", plan.PG, ("VSS", "VSS", "VSS", "VSS")),
    ("RD", plan.READ, ("VSS", "VSS", "VSS", "VSS")),
    ("RA", plan.READ, ("VSS", "VSS", "VSS", "VSS")),
)

# Half heights of the li on the n row's contacts and of the gate pads' li
CONTACT_LI = 0.295
PAD_LI = 0.085


def build_pair(library):
    sheet = library.cell(PAIR)
    cross_pair.draw_gates(sheet)
    return sheet


def build(library, gate=None, stack=None):
    gate = gate or library.layout.cell(access.NAME) or access.build(library)
    stack = stack or library.layout.cell(read_stack.NAME) or read_stack.build(library)
    pair = build_pair(library)
    sheet = library.cell(NAME)

    # Place the bitcell's devices where the bitcell has them
    sheet.place(stack, plan.X_X, plan.Y_NROW)
    sheet.place(gate, plan.X_PG0, plan.Y_NROW)
    sheet.place(pair, plan.X_VSS, plan.Y_NROW)
    sheet.place(gate, plan.X_PG1, plan.Y_NROW)
    bitcell8t.draw_frame(sheet)

    # Tie the read stack's contacts and both gates to VSS with one li plate
    top = plan.Y_CROSS_S + PAD_LI
    sheet.box(LI, plan.X_RBL - 0.085, plan.Y_NROW - CONTACT_LI, plan.X_RVSS + 0.085, top)

    # Tie the write half's n contacts, the PG pads and the shared gates to VSS
    sheet.box(LI, plan.X_WBL - 0.085, plan.Y_WWL - PAD_LI, plan.X_WBLB + 0.085, top)

    # Tie the p row's contacts to VDD; its gates sit on VSS through the shared poly
    reach = plan.PU[2] / 2 + 0.23
    half = plan.PU[1] / 2 + 0.02
    sheet.box(LI, plan.X_PU0 - reach, plan.Y_PROW - half, plan.X_PU1 + reach, plan.Y_PROW + half)

    # Label the rails where the bitcell labels its own
    sheet.label(MET1, "VSS", 0.6, plan.Y_VSS_MCON)
    sheet.label(MET1, "VDD", 1.5, plan.Y_VDD_MCON)
    sheet.outline(0, 0, plan.WIDTH, plan.HEIGHT)
    return sheet
