"""Mirrored 2x2 tile of the bitcell"""

from onarow.primitives import plan
from onarow.layout import MET1, MET2

NAME = "onarow_tile8t_2x2"


def build(library, bitcell):
    sheet = library.cell(NAME)
    width, height = plan.WIDTH, plan.HEIGHT

    # Place word r, bit c; odd words and bits are mirrored
    for word in (0, 1):
        for bit in (0, 1):
            sheet.place(bitcell, (bit + (bit % 2)) * width, (word + (word % 2)) * height,
                        mirror_x=bool(bit % 2), mirror_y=bool(word % 2))

    # Label the ports of each word and bit
    for word, y_vss in ((0, 0.115), (1, 2 * height - 0.115)):
        sign = 1 if word == 0 else -1
        y_base = 0 if word == 0 else 2 * height
        sheet.label(MET1, f"WWL{word}", 0.6, y_base + sign * sum(plan.WWL_TRACK) / 2)
        sheet.label(MET1, f"RWL{word}", 1.5, y_base + sign * sum(plan.RWL_TRACK) / 2)
        sheet.label(MET1, "VSS", 0.6, y_vss)
    sheet.label(MET1, "VDD", 1.5, height)
    for bit in (0, 1):
        mirror = bit % 2
        for name, x in (("RBL", plan.X_RBL), ("WBL", plan.X_WBL), ("WBLB", plan.X_WBLB)):
            x_bit = 2 * width - x if mirror else x
            sheet.label(MET2, f"{name}{bit}", x_bit, 0.5)
    return sheet
