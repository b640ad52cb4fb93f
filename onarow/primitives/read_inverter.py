"""Column read inverter"""

from onarow.primitives import plan
from onarow.layout import LI, LICON, LICON_SIZE, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP

NAME = "onarow_read_inverter"
PORTS = ("RBL", "Q", "VDD", "VSS")

# Skewed towards a high trip point
PFET = ("sky130_fd_pr__pfet_01v8", 1.26, 0.15)
NFET = ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)

# Outline: VDD rail at the bottom, VSS rail at the top, where the bitcell's VSS rail meets it
HEIGHT = 2.90
VDD_RAIL = (0.0, 0.30)
VSS_RAIL = (2.55, 2.90)
Y_VDD_MCON = 0.15
Y_VSS_MCON = 2.75

# Gate column, with the supply contacts left and Q right
X_GATE = 2.38
X_SUPPLY = X_GATE - plan.PITCH / 2
X_Q = X_GATE + plan.PITCH / 2
Y_NFET = 2.39
Y_PFET = 0.89

# Input contact between the two diffusions, left of the Q wire
X_INPUT = X_GATE - 0.25
Y_INPUT = 1.85

# Taps: substrate under the VSS rail, n-well above the VDD rail
X_PTAP, Y_PTAP = 0.75, 2.50
X_NTAP, Y_NTAP = 1.30, 0.70

# n-well top, 0.35 um from the n diffusion
NWELL_TOP = 1.83


def via_stack(sheet, x, y):
    sheet.mcon(x, y)
    sheet.via1(x, y)


def build(library):
    sheet = library.cell(NAME)
    width = plan.WIDTH

    # Place the two devices on one gate column
    sheet.place(library.device(*PFET), X_GATE, Y_PFET)
    sheet.place(library.device(*NFET), X_GATE, Y_NFET)
    sheet.box(POLY, X_GATE - 0.075, Y_PFET, X_GATE + 0.075, Y_NFET)

    # Contact the input on a pad beside the gate
    sheet.poly_contact(X_INPUT, Y_INPUT)
    sheet.box(POLY, X_INPUT, Y_INPUT - 0.165, X_GATE, Y_INPUT + 0.165)
    sheet.around(NPC, X_INPUT, Y_INPUT, 0.185, 0.185)

    # Join the drains into Q and run the sources to their rails
    sheet.box(LI, X_Q - 0.085, Y_PFET, X_Q + 0.085, Y_NFET)
    sheet.box(LI, X_SUPPLY - 0.085, 0, X_SUPPLY + 0.085, Y_PFET)
    sheet.box(LI, X_SUPPLY - 0.085, Y_NFET, X_SUPPLY + 0.085, HEIGHT)
    sheet.mcon(X_SUPPLY, Y_VDD_MCON)
    sheet.mcon(X_SUPPLY, Y_VSS_MCON)

    # Tap the substrate and the n-well
    sheet.around(TAP, X_PTAP, Y_PTAP, 0.205, 0.145)
    sheet.square(LICON, X_PTAP, Y_PTAP, LICON_SIZE)
    sheet.box(PSDM, X_PTAP - 0.33, Y_PTAP - 0.27, X_PTAP + 0.33, HEIGHT)
    sheet.box(LI, X_PTAP - 0.085, Y_PTAP - 0.165, X_PTAP + 0.085, HEIGHT)
    sheet.mcon(X_PTAP, Y_VSS_MCON)
    sheet.around(TAP, X_NTAP, Y_NTAP, 0.205, 0.145)
    sheet.square(LICON, X_NTAP, Y_NTAP, LICON_SIZE)
    sheet.box(NSDM, X_NTAP - 0.33, Y_NTAP - 0.27, X_NTAP + 0.33, Y_NTAP + 0.27)
    sheet.box(LI, X_NTAP - 0.085, 0, X_NTAP + 0.085, Y_NTAP + 0.165)
    sheet.mcon(X_NTAP, Y_VDD_MCON)
    sheet.box(NWELL, 0, 0, width, NWELL_TOP)

    # Draw the rails
    for bottom, top in (VDD_RAIL, VSS_RAIL):
        sheet.box(MET1, 0, bottom, width, top)

    # Bring RBL down to the input on met1
    sheet.via1(plan.X_RBL, Y_INPUT)
    sheet.box(MET1, plan.X_RBL - 0.13, Y_INPUT - 0.16, X_INPUT + 0.145, Y_INPUT + 0.16)
    sheet.mcon(X_INPUT, Y_INPUT)

    # Take Q down on met2 from the p drain
    via_stack(sheet, X_Q, Y_PFET)
    sheet.box(MET2, X_Q - 0.13, 0, X_Q + 0.13, Y_PFET + 0.16)

    # Run the bitlines through
    for x in (plan.X_RBL, plan.X_WBL, plan.X_WBLB):
        sheet.box(MET2, x - 0.13, 0, x + 0.13, HEIGHT)

    # Label the ports
    sheet.label(MET2, "RBL", plan.X_RBL, 2.5)
    sheet.label(MET2, "Q", X_Q, 0.4)
    sheet.label(MET1, "VDD", 3.0, Y_VDD_MCON)
    sheet.label(MET1, "VSS", 3.0, Y_VSS_MCON)
    sheet.outline(0, 0, plan.WIDTH, HEIGHT)
    return sheet
