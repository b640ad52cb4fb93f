"""Column of bitcells with its read foot"""

from onarow.primitives import plan, precharge, read_inverter
from onarow.layout import MET1, MET2, VIA1, VIA1_SIZE

WORDS = 16

# Supply straps on met2, clear of the bitlines and of the cross-coupling met2
X_VDD_STRAP = 1.0
X_VSS_STRAP = plan.X_VSS
STRAP_HALF = 0.15


def flat_via(sheet, x, y):
    """A via1 whose landings lie along the rail, so that a lone 0.30 um rail holds them clear of the wordlines."""
    sheet.square(VIA1, x, y, VIA1_SIZE)
    sheet.around(MET1, x, y, 0.16, 0.13)
    sheet.around(MET2, x, y, 0.16, 0.13)


def name(words=WORDS):
    return f"onarow_column8t_{words}"


def build(library, bitcell, inverter, foot, words=WORDS):
    sheet = library.cell(name(words))
    height = plan.HEIGHT
    top = words * height

    # Stack the bitcells as the core does, word 0 next to the foot
    for word in range(words):
        y, mirror_y = plan.origin(word, height)
        sheet.place(bitcell, 0, y, mirror_y=mirror_y)

    # Put the read inverter under word 0 and the precharge under it
    y_inverter = -read_inverter.HEIGHT
    y_precharge = y_inverter - precharge.HEIGHT
    sheet.place(inverter, 0, y_inverter)
    sheet.place(foot, 0, y_precharge)

    # Join every VDD rail, and the foot's, on one strap
    vdd = plan.merge(sorted({plan.row_span(word, plan.VDD_RAIL) for word in range(words)}))
    y_foot_vdd = y_inverter + read_inverter.Y_VDD_MCON
    for low, high in vdd:
        sheet.via1(X_VDD_STRAP, (low + high) / 2)
    sheet.via1(X_VDD_STRAP, y_foot_vdd)
    sheet.box(MET2, X_VDD_STRAP - STRAP_HALF, y_foot_vdd - 0.16, X_VDD_STRAP + STRAP_HALF, top)

    # Join every VSS rail on a second strap; the foot's VSS rail abuts word 0's
    vss = plan.merge(sorted({plan.row_span(word, plan.VSS_RAIL) for word in range(words)}))
    for low, high in vss:
        flat_via(sheet, X_VSS_STRAP, (low + high) / 2)
    sheet.box(MET2, X_VSS_STRAP - STRAP_HALF, 0, X_VSS_STRAP + STRAP_HALF, top)

    # Label the wordlines of each word
    for word in range(words):
        for port, track, x in (("WWL", plan.WWL_TRACK, 0.6), ("RWL", plan.RWL_TRACK, 1.5)):
            low, high = plan.row_span(word, track)
            sheet.label(MET1, f"{port}{word}", x, (low + high) / 2)

    # Label the bit ports at the foot, and the supplies on their straps
    y_pin = y_precharge + 0.2
    sheet.label(MET2, "WBL", plan.X_WBL, y_pin)
    sheet.label(MET2, "WBLB", plan.X_WBLB, y_pin)
    sheet.label(MET2, "Q", read_inverter.X_Q, y_pin)
    sheet.label(MET2, "RBL", plan.X_RBL, height / 2)
    sheet.label(MET1, "PRE_N", 1.5, y_precharge + sum(precharge.PRE_N_TRACK) / 2)
    sheet.label(MET2, "VDD", X_VDD_STRAP, height)
    sheet.label(MET2, "VSS", X_VSS_STRAP, height)

    # Draw the outline and start the cell at (0, 0)
    sheet.outline()
    sheet.move_to_origin()
    return sheet
