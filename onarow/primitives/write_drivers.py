"""Write drivers and PRE_N buffer"""

from onarow.layout import LI, MCON_SIZE, MET1, MET2, NSDM, NWELL, PSDM, VIA1, VIA1_SIZE
from onarow.primitives import plan, read_inverter, welltap, wordline
from onarow.primitives.kit import kit_cell

BUFFER = "sky130_fd_sc_hd__buf_4"
INVERTER = "sky130_fd_sc_hd__inv_4"
BUFFER_WIDTH = 2.76
INVERTER_WIDTH = 2.30

# Rows in array coordinates (um): row A upright under the foot, row B mirrored under it
TOP = -9.53
Y_VPWR_A = -9.85
Y_VGND = -12.57
Y_VPWR_B = -15.29
BOTTOM = -15.90
LEFT = wordline.X_LEFT
RIGHT_MARGIN = 2.0

# PRE_N track of the precharge cells, which starts at x = 0
Y_PRE_N = -9.315
PRE_N_TRACK = (-9.43, -9.20)

# Pins of the kit cells in their own frame: A of both, X of buf_4, Y of inv_4
X_A = 0.28
X_BUFFER_OUT = 1.78
X_INVERTER_OUT = 2.035
Y_PIN = 1.19

# Drivers in the bit's own frame. Mirrored neighbours then leave gaps of 1.0 um in row A and of
# 1.0 and 1.92 um in row B, each filled with a welltap. Both rows keep one offset, so that D lands on
# both inputs at one x and the two rows' mcons coincide on the VGND rail that they share.
X_BUFFER = 0.5
X_INVERTER = X_BUFFER
X_D = X_BUFFER + X_A

# PRE_N buffer, the RWL driver's cell ending where a mirrored bit -1's buffer would, and its input and
# output columns
PRE_N_DRIVER = wordline.READ_DRIVER
X_PRE_N_BUFFER = -X_BUFFER - PRE_N_DRIVER.width
X_PRE_N_IN = X_PRE_N_BUFFER + PRE_N_DRIVER.a_pin[0]
X_PRE_N_OUT = X_PRE_N_BUFFER + PRE_N_DRIVER.x_out

# Wiring
PIN_HALF = 0.13
MCON_MET1_ENCLOSURE = 0.03
LABEL_INSET = 0.1

# hd row layers in the row's own frame (um)
NWELL_BOTTOM = welltap.NWELL_BOTTOM
NWELL_TOP = welltap.HEIGHT + welltap.NWELL_REACH


def name(bits):
    return f"onarow_write_drivers_{bits}"


def right(bits):
    """Right end of the rows' strips, past the core's right straps."""
    return (bits + 1) * plan.WIDTH + RIGHT_MARGIN


def _welltap(library, width):
    cell = welltap.name(width)
    if library.layout.has_cell(cell):
        return library.layout.cell(cell)
    return welltap.build(library, width).cell


def _stack(sheet, x, y):
    """mcon and via1 on a kit cell's li pin."""
    sheet.mcon(x, y)
    sheet.via1(x, y)


def _jog(sheet, x_pin, x_column, y):
    """mcon on a kit cell's li pin, joined on met1 to a via1 under a met2 column."""
    sheet.mcon(x_pin, y)
    sheet.via1(x_column, y)
    reach = MCON_SIZE / 2 + MCON_MET1_ENCLOSURE
    sheet.box(MET1, min(x_pin - reach, x_column - PIN_HALF), y - 0.16, max(x_pin + reach, x_column + PIN_HALF), y + 0.16)


def _column(sheet, x, bottom, top):
    sheet.box(MET2, x - PIN_HALF, bottom, x + PIN_HALF, top)


def _fill_gaps(sheet, library, spans, y, mirror_y):
    """Place a welltap in every gap between neighbouring drivers of a row."""
    spans = sorted(spans)
    for (_, left_end), (right_start, _) in zip(spans, spans[1:]):
        gap = round(right_start - left_end, 3)
        if gap > 0:
            sheet.place(_welltap(library, gap), left_end, y, mirror_y=mirror_y)


def _strips(sheet, left, right_end):
    """Rails, n-wells and implant bands of both rows, continuous across the array."""
    for y in (Y_VPWR_A, Y_VGND, Y_VPWR_B):
        sheet.box(MET1, left, y - welltap.RAIL_HALF, right_end, y + welltap.RAIL_HALF)
        sheet.box(LI, left, y - welltap.LI_RAIL_HALF, right_end, y + welltap.LI_RAIL_HALF)

    # Row A's n-well reaches up to the precharge cells' n-well
    sheet.box(NWELL, left, Y_VGND + NWELL_BOTTOM, right_end, TOP)
    sheet.box(NWELL, left, Y_VGND - NWELL_TOP, right_end, Y_VGND - NWELL_BOTTOM)

    # Continue the implant bands at the cell edges
    sheet.box(NSDM, left, Y_VGND + welltap.NSDM_BAND[0], right_end, Y_VGND + welltap.NSDM_BAND[1])
    sheet.box(PSDM, left, Y_VGND + welltap.PSDM_BAND[0], right_end, Y_VGND + welltap.PSDM_BAND[1])
    sheet.box(PSDM, left, Y_VGND - welltap.PSDM_BAND[1], right_end, Y_VGND - welltap.PSDM_BAND[0])


def build(library, bits):
    bits = plan.count(bits, "the bit count")
    sheet = library.cell(name(bits))
    kit = {cell: kit_cell(library, cell) for cell in (BUFFER, INVERTER, PRE_N_DRIVER.name)}
    y_row_a = Y_VGND + Y_PIN
    y_row_b = Y_VGND - Y_PIN
    row_a, row_b = [], []

    # Buffer PRE_N left of bit 0
    sheet.place(kit[PRE_N_DRIVER.name], X_PRE_N_BUFFER, Y_VGND)
    row_a.append((X_PRE_N_BUFFER, X_PRE_N_BUFFER + PRE_N_DRIVER.width))
    y_pre_n = Y_VGND + PRE_N_DRIVER.a_pin[1]
    _stack(sheet, X_PRE_N_IN, y_pre_n)
    _column(sheet, X_PRE_N_IN, BOTTOM, y_pre_n + 0.16)
    sheet.label(MET2, "PRE_N", X_PRE_N_IN, BOTTOM + LABEL_INSET)

    # Lift the buffered PRE_N over row A's VPWR rail and run it to the precharge track. The via's met1
    # is turned across the track, because an upright landing would come within 0.14 um of the rail.
    _stack(sheet, X_PRE_N_OUT, y_row_a)
    _column(sheet, X_PRE_N_OUT, y_row_a - 0.16, Y_PRE_N + 0.16)
    sheet.square(VIA1, X_PRE_N_OUT, Y_PRE_N, VIA1_SIZE)
    sheet.around(MET2, X_PRE_N_OUT, Y_PRE_N, 0.13, 0.16)
    sheet.around(MET1, X_PRE_N_OUT, Y_PRE_N, 0.16, 0.13)
    sheet.box(MET1, X_PRE_N_OUT, PRE_N_TRACK[0], 0, PRE_N_TRACK[1])

    for bit in range(bits):
        _, mirrored = plan.origin(bit, plan.WIDTH)

        def at(x):
            return plan.bit_x(bit, x)

        def span(x, cell_width):
            return tuple(sorted((at(x), at(x + cell_width))))

        # Place the buffer on WBL and the inverter on WBLB
        sheet.place(kit[BUFFER], at(X_BUFFER), Y_VGND, mirror_x=mirrored)
        sheet.place(kit[INVERTER], at(X_INVERTER), Y_VGND, mirror_x=mirrored, mirror_y=True)
        row_a.append(span(X_BUFFER, BUFFER_WIDTH))
        row_b.append(span(X_INVERTER, INVERTER_WIDTH))

        # Bring D up to both inputs
        x_d = at(X_D)
        _stack(sheet, x_d, y_row_a)
        _stack(sheet, x_d, y_row_b)
        _column(sheet, x_d, BOTTOM, y_row_a + 0.16)

        # Raise the outputs to the foot's bitlines
        x_wbl, x_wblb = at(plan.X_WBL), at(plan.X_WBLB)
        _jog(sheet, at(X_BUFFER + X_BUFFER_OUT), x_wbl, y_row_a)
        _jog(sheet, at(X_INVERTER + X_INVERTER_OUT), x_wblb, y_row_b)
        _column(sheet, x_wbl, y_row_a - 0.16, TOP)
        _column(sheet, x_wblb, y_row_b - 0.16, TOP)

        # Pass Q down to the bottom edge
        x_q = at(read_inverter.X_Q)
        _column(sheet, x_q, BOTTOM, TOP)

        # Label the bit's pins
        sheet.label(MET2, f"D{bit}", x_d, BOTTOM + LABEL_INSET)
        sheet.label(MET2, f"Q{bit}", x_q, BOTTOM + LABEL_INSET)

    # Fill the rows between the drivers
    _fill_gaps(sheet, library, row_a, Y_VGND, False)
    _fill_gaps(sheet, library, row_b, Y_VGND, True)
    _strips(sheet, LEFT, right(bits))

    # Label the supplies at the left end, clear of the straps
    x_label = LEFT + 0.5
    sheet.label(MET1, "VDD", x_label, Y_VPWR_A)
    sheet.label(MET1, "VDD", x_label, Y_VPWR_B)
    sheet.label(MET1, "VSS", x_label, Y_VGND)
    return sheet
