"""Wordline driver column"""

from onarow.layout import MET1, MET2, MET3, NSDM, VIA2, VIA2_SIZE
from onarow.primitives import kit, plan, welltap

BUFFER = "sky130_fd_sc_hd__buf_4"
BUFFER_WIDTH = 2.76

# The RWL driver, which also buffers PRE_N, because both drive a wordline's worth of gates
READ_DRIVER = kit.DRIVERS["sky130_fd_sc_hd__buf_16"]

# Row, from the right: the RWL buffer at the core side, the WWL buffer, the welltap (um). Everything left
# of the RWL buffer moves out by the RWL buffer's width beyond a buf_4.
X_RIGHT = -6.20
X_RWL = X_RIGHT - READ_DRIVER.width
X_WWL = X_RWL - BUFFER_WIDTH
X_TAP = X_WWL - welltap.WIDTH
SHIFT = round(READ_DRIVER.width - BUFFER_WIDTH, 3)
X_LEFT = -13.0 - SHIFT

# Rows abut in pairs on their shared VPWR rail and leave 0.50 um between VGND rails. Rows centred
# in the pitch would put the kit's rail mcons of two rows 0.08 um apart, under the 0.19 um spacing.
INSET = plan.HEIGHT - welltap.HEIGHT

# met3 straps, over the whole column (x from, to)
VDD_STRAP = (-12.0 - SHIFT, -11.2 - SHIFT)
VSS_STRAP = (-9.6 - SHIFT, -8.8 - SHIFT)
STRAP_REACH = 0.2

# Contact spots on the li pins A and X of buf_4, in the kit cell's frame
A_PIN = (0.28, 1.195)
X_PIN_X = 1.78

# Heights above the row's VGND edge. WWL's via sits low on X and RE's track above WE's via, so that
# RE passes over the WWL buffer without touching either.
Y_WWL_VIA = 1.0
Y_RE = 1.70

# Half widths of the met2 tracks and the via2 landing (um)
TRACK_HALF = 0.13
VIA2_LANDING = (0.185, 0.16)

# Bridges over the gap between two VGND rails, whose met1 and nsdm stand under their spacing
MET1_BRIDGE_HALF = INSET
NSDM_BRIDGE_HALF = INSET + welltap.NSDM_BAND[1]


def name(words):
    return f"onarow_wordline_drivers_{words}"


def rails(words):
    """Supply rails as (y, net): VSS at even multiples of the word pitch and VDD at odd ones."""
    return [(index * plan.HEIGHT, "VDD" if index % 2 else "VSS") for index in range(words + 1)]


def track_centre(word, track):
    low, high = plan.row_span(word, track)
    return (low + high) / 2


class Row:
    """One word's row, drawn in the kit cells' frame and moved to the word's place in the array."""

    def __init__(self, sheet, word):
        self.sheet = sheet
        self.word = word

    def y(self, local):
        return plan.row_span(self.word, (INSET + local, INSET + local))[0]

    def place(self, cell, x):
        self.sheet.place(cell, x, self.y(0), mirror_y=self.word % 2 == 1)


def tap_cell(library):
    """The library's welltap, drawn on first use, so that several columns and the tiler share it."""
    found = welltap.name()
    if library.layout.has_cell(found):
        return library.layout.cell(found)
    return welltap.build(library).cell


def via_stack(sheet, x, y):
    sheet.via1(x, y)
    sheet.square(VIA2, x, y, VIA2_SIZE)
    sheet.around(MET2, x, y, *VIA2_LANDING)


def build(library, words):
    words = plan.count(words, "the word count")
    sheet = library.cell(name(words))
    tap = tap_cell(library)
    buffer = kit.kit_cell(library, BUFFER)
    driver = kit.kit_cell(library, READ_DRIVER.name)
    height = plan.HEIGHT

    for word in range(words):
        row = Row(sheet, word)

        # Place the tap and the two buffers
        row.place(tap, X_TAP)
        row.place(buffer, X_WWL)
        row.place(driver, X_RWL)

        # Take each input from the left edge to its buffer's A
        for port, x_buffer, pin, local in (("WE", X_WWL, A_PIN, A_PIN[1]), ("RE", X_RWL, READ_DRIVER.a_pin, Y_RE)):
            x_pin = x_buffer + pin[0]
            y_pin = row.y(pin[1])
            y_track = row.y(local)
            sheet.mcon(x_pin, y_pin)
            sheet.box(MET1, x_pin - 0.13, min(y_pin, y_track) - 0.16, x_pin + 0.13, max(y_pin, y_track) + 0.16)
            sheet.via1(x_pin, y_track)
            sheet.box(MET2, X_LEFT, y_track - TRACK_HALF, x_pin, y_track + TRACK_HALF)
            sheet.label(MET2, f"{port}{word}", X_LEFT + 0.1, y_track)

        # Bring each output to the core's track at the right edge
        for port, x_pin, local, track in (("WWL", X_WWL + X_PIN_X, Y_WWL_VIA, plan.WWL_TRACK),
                                          ("RWL", X_RWL + READ_DRIVER.x_out, None, plan.RWL_TRACK)):
            y_track = track_centre(word, track)
            y_via = row.y(local) if local is not None else y_track
            sheet.mcon(x_pin, y_via)
            sheet.via1(x_pin, y_via)
            sheet.box(MET2, x_pin - TRACK_HALF, min(y_via, y_track) - TRACK_HALF,
                      x_pin + TRACK_HALF, max(y_via, y_track) + TRACK_HALF)
            sheet.box(MET2, x_pin - TRACK_HALF, y_track - TRACK_HALF, X_RIGHT, y_track + TRACK_HALF)
            sheet.label(MET2, f"{port}{word}", X_RIGHT - 0.1, y_track)

    # Bridge the gaps between VGND rails
    for index in range(2, words, 2):
        y = index * height
        sheet.box(MET1, X_TAP, y - MET1_BRIDGE_HALF, X_RIGHT, y + MET1_BRIDGE_HALF)
        sheet.box(NSDM, X_TAP, y - NSDM_BRIDGE_HALF, X_RIGHT, y + NSDM_BRIDGE_HALF)

    # Strap the rails on met3
    top = words * height
    for net, (left, right) in (("VDD", VDD_STRAP), ("VSS", VSS_STRAP)):
        x = (left + right) / 2
        sheet.box(MET3, left, -STRAP_REACH, right, top + STRAP_REACH)
        for y, rail in rails(words):
            if rail == net:
                via_stack(sheet, x, y)
        sheet.label(MET3, net, x, top / 2)
    return sheet
