"""Write access device"""

from onarow.primitives import plan
from onarow.layout import NPC

NAME = "onarow_access"

# Write wordline contact below the device
Y_WWL = plan.Y_WWL - plan.Y_NROW


def build(library):
    sheet = library.cell(NAME)
    sheet.place(library.device(*plan.PG), 0, 0)
    sheet.poly_contact(0, Y_WWL)
    sheet.around(NPC, 0, Y_WWL, 0.185, 0.185)
    return sheet
