"""RBL precharge and keeper"""

from onarow.primitives import plan, read_inverter
from onarow.layout import LI, LICON, LICON_SIZE, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP

NAME = "onarow_precharge"
PORTS = ("PRE_N", "Q", "RBL", "VDD")

PRECHARGE = ("sky130_fd_pr__pfet_01v8", 0.84, 0.15)
KEEPER = ("sky130_fd_pr__pfet_01v8", 0.42, 1.0)

# Outline: VDD rail at the top, where the read inverter's VDD rail meets it
HEIGHT = 2.20
VDD_RAIL = (1.90, 2.20)
Y_VDD_MCON = 2.05
PRE_N_TRACK = (0.10, 0.33)

# Gate contacts, 0.235 um below the p diffusion (licon.9 with psdm.5a)
Y_GATE = 0.635

# One row of devices: VDD, precharge, RBL | RBL, keeper, VDD, then the n-tap
Y_ROW = 1.38
X_PRECHARGE = 0.60
X_KEEPER = 2.025
X_NTAP = 3.30


def contacts(device, x):
    """Left and right contact centres of a device whose gate is at x."""
    offset = device[2] / 2 + 0.145
    return x - offset, x + offset


def build(library):
    sheet = library.cell(NAME)
    width = plan.WIDTH
    x_vdd_pre, x_rbl_pre = contacts(PRECHARGE, X_PRECHARGE)
    x_rbl_keep, x_vdd_keep = contacts(KEEPER, X_KEEPER)
    y_gate = Y_GATE
    x_q = read_inverter.X_Q

    # Place the devices in one n-well
    sheet.place(library.device(*PRECHARGE), X_PRECHARGE, Y_ROW)
    sheet.place(library.device(*KEEPER), X_KEEPER, Y_ROW)
    sheet.box(NWELL, 0, 0, width, HEIGHT)
    keeper_right = X_KEEPER + KEEPER[2] / 2 + 0.29 + 0.125
    sheet.box(PSDM, 0, Y_ROW - PRECHARGE[1] / 2 - 0.125, keeper_right, Y_ROW + PRECHARGE[1] / 2 + 0.125)

    # Tap the n-well beside the keeper
    sheet.around(TAP, X_NTAP, Y_ROW, 0.205, 0.145)
    sheet.square(LICON, X_NTAP, Y_ROW, LICON_SIZE)
    sheet.box(NSDM, keeper_right + 0.03, Y_ROW - 0.27, width, Y_ROW + 0.27)

    # Run the sources and the tap to the VDD rail
    sheet.box(MET1, 0, VDD_RAIL[0], width, VDD_RAIL[1])
    for x in (x_vdd_pre, x_vdd_keep, X_NTAP):
        sheet.box(LI, x - 0.085, Y_ROW - 0.165, x + 0.085, HEIGHT)
        sheet.mcon(x, Y_VDD_MCON)

    # Join the two drains and bring RBL down to them
    sheet.box(LI, x_rbl_pre, Y_ROW - 0.085, x_rbl_keep, Y_ROW + 0.085)
    x_join = (x_rbl_pre + x_rbl_keep) / 2
    sheet.mcon(x_join, Y_ROW)
    sheet.via1(plan.X_RBL, Y_ROW)
    sheet.box(MET1, plan.X_RBL - 0.13, Y_ROW - 0.16, x_join + 0.145, Y_ROW + 0.16)
    sheet.box(MET2, plan.X_RBL - 0.13, Y_ROW - 0.16, plan.X_RBL + 0.13, HEIGHT)

    # Contact both gates below the row
    for x, device in ((X_PRECHARGE, PRECHARGE), (X_KEEPER, KEEPER)):
        sheet.poly_contact(x, y_gate)
        sheet.box(POLY, x - 0.075, y_gate, x + 0.075, Y_ROW - device[1] / 2)
        sheet.around(NPC, x, y_gate, 0.185, 0.185)

    # Drive the precharge gate from the PRE_N track
    sheet.box(MET1, 0, PRE_N_TRACK[0], width, PRE_N_TRACK[1])
    y_track = sum(PRE_N_TRACK) / 2
    sheet.box(LI, X_PRECHARGE - 0.085, y_track - 0.085, X_PRECHARGE + 0.085, y_gate)
    sheet.mcon(X_PRECHARGE, y_track)

    # Drive the keeper gate from Q, which passes on met2
    sheet.box(LI, X_KEEPER, y_gate - 0.085, x_q + 0.085, y_gate + 0.085)
    sheet.mcon(x_q, y_gate)
    sheet.via1(x_q, y_gate)
    sheet.box(MET2, x_q - 0.13, 0, x_q + 0.13, HEIGHT)

    # Run the write bitlines through
    for x in (plan.X_WBL, plan.X_WBLB):
        sheet.box(MET2, x - 0.13, 0, x + 0.13, HEIGHT)

    # Label the ports
    sheet.label(MET1, "PRE_N", 1.5, y_track)
    sheet.label(MET2, "Q", x_q, 0.2)
    sheet.label(MET2, "RBL", plan.X_RBL, 1.9)
    sheet.label(MET1, "VDD", 1.5, Y_VDD_MCON)
    sheet.outline(0, 0, plan.WIDTH, HEIGHT)
    return sheet
