"""Mirrored tiles of the bitcell"""

from onarow.primitives import plan
from onarow.layout import MET1, MET2

# Word and bit counts of the tiles that are signed off
SIZES = ((2, 2), (3, 3))


def name(words, bits):
    return f"onarow_tile8t_{words}x{bits}"


def build(library, bitcell, words=2, bits=2):
    sheet = library.cell(name(words, bits))
    width, height = plan.WIDTH, plan.HEIGHT

    # Place word r, bit c; odd words and bits are mirrored
    for word in range(words):
        for bit in range(bits):
            sheet.place(bitcell, (bit + bit % 2) * width, (word + word % 2) * height,
                        mirror_x=bool(bit % 2), mirror_y=bool(word % 2))

    # Label the wordlines and every rail piece of each word
    for word in range(words):
        base = (word + word % 2) * height
        sign = -1 if word % 2 else 1
        sheet.label(MET1, f"WWL{word}", 0.6, base + sign * sum(plan.WWL_TRACK) / 2)
        sheet.label(MET1, f"RWL{word}", 1.5, base + sign * sum(plan.RWL_TRACK) / 2)
        sheet.label(MET1, "VSS", 0.6, base + sign * sum(plan.VSS_RAIL) / 2)
        sheet.label(MET1, "VDD", 1.5, base + sign * sum(plan.VDD_RAIL) / 2)

    # Label the bitlines of each bit
    for bit in range(bits):
        for port, x in (("RBL", plan.X_RBL), ("WBL", plan.X_WBL), ("WBLB", plan.X_WBLB)):
            x_bit = (bit + 1) * width - x if bit % 2 else bit * width + x
            sheet.label(MET2, f"{port}{bit}", x_bit, 0.5)
    sheet.outline(0, 0, bits * width, words * plan.HEIGHT)
    return sheet
