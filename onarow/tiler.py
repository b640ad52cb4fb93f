"""Core tiler"""

import sys

from onarow.layout import MET1, MET2, MET3, PSDM, VIA1, VIA1_SIZE, VIA2, VIA2_SIZE, Library
from onarow.primitives import (access, bitcell8t, cross_pair, dummy_edge, guard_ring, plan, precharge, read_inverter,
                               read_stack, wordline, write_drivers)
from onarow.primitives.plan import CORES, array_name, bit_x, core_name, count, merge, origin, row_span

# Clearance from the dummy ring's outline to the guard ring's box (um)
CLEARANCE = 0.5

# Feedthrough via of the wordlines, left of the dummy column, clear of the rail ends
VIA_OFFSET = 0.28

# Pins stand this far outside the guard ring's implant (um)
PIN_REACH = 0.3
PIN_HALF = 0.13


def build_core(library, words, bits, bitcell, dummy):
    words, bits = count(words, "the word count"), count(bits, "the bit count")
    sheet = library.cell(core_name(words, bits))
    width, height = plan.WIDTH, plan.HEIGHT

    # Place the bitcells, and a ring of dummies one word and one bit outside them
    for word in range(-1, words + 1):
        y, mirror_y = origin(word, height)
        for bit in range(-1, bits + 1):
            x, mirror_x = origin(bit, width)
            edge = word in (-1, words) or bit in (-1, bits)
            sheet.place(dummy if edge else bitcell, x, y, mirror_x=mirror_x, mirror_y=mirror_y)

    # Enclose the dummies in the guard ring
    left, bottom = -width - CLEARANCE, -height - CLEARANCE
    right, top = (bits + 1) * width + CLEARANCE, (words + 1) * height + CLEARANCE
    ring = guard_ring.build(library, right - left, top - bottom)
    sheet.place(ring, left, bottom)

    # Carry the wordlines over the left dummies and up to met2 across the ring
    x_via = -width - VIA_OFFSET
    x_pin = left - guard_ring.IMPLANT - PIN_REACH
    for word in range(words):
        for port, track in (("WWL", plan.WWL_TRACK), ("RWL", plan.RWL_TRACK)):
            low, high = row_span(word, track)
            middle = (low + high) / 2
            sheet.box(MET1, x_via, low, 0, high)
            sheet.via1(x_via, middle)
            sheet.box(MET2, x_pin, middle - PIN_HALF, x_via, middle + PIN_HALF)
            sheet.label(MET2, f"{port}{word}", x_pin + 0.1, middle)

    # Carry the bitlines over the bottom dummies and across the ring
    y_pin = bottom - guard_ring.IMPLANT - PIN_REACH
    for bit in range(bits):
        for port, x in (("RBL", plan.X_RBL), ("WBL", plan.X_WBL), ("WBLB", plan.X_WBLB)):
            x = bit_x(bit, x)
            sheet.box(MET2, x - PIN_HALF, y_pin, x + PIN_HALF, 0)
            sheet.label(MET2, f"{port}{bit}", x, y_pin + 0.1)

    # Join every VDD rail on a met2 spine over the right dummies
    x_spine = bits * width + width / 2
    vdd = sorted({row_span(word, plan.VDD_RAIL) for word in range(-1, words + 1)})
    for low, high in merge(vdd):
        sheet.via1(x_spine, (low + high) / 2)
    sheet.box(MET2, x_spine - PIN_HALF, -height, x_spine + PIN_HALF, (words + 1) * height)
    sheet.label(MET2, "VDD", x_spine, height)

    # Run every VSS rail right into the ring's met1
    vss = sorted({row_span(word, plan.VSS_RAIL) for word in range(-1, words + 1)})
    for low, high in merge(vss):
        sheet.box(MET1, (bits + 1) * width, low, right + guard_ring.CENTRE, high)
    sheet.label(MET1, "VSS", right + guard_ring.CENTRE, (words + 1) * height / 2)

    # Draw the outline and start the cell at (0, 0)
    sheet.outline()
    sheet.placed_at = sheet.move_to_origin()
    return sheet


# The foot hangs under the core's bit pins, the precharge under the read inverter
FOOT_TOP = -plan.HEIGHT - CLEARANCE - guard_ring.IMPLANT - PIN_REACH
INVERTER_Y = FOOT_TOP - read_inverter.HEIGHT
PRECHARGE_Y = INVERTER_Y - precharge.HEIGHT
FOOT_VDD = (INVERTER_Y + read_inverter.VDD_RAIL[0] - (precharge.HEIGHT - precharge.VDD_RAIL[0]),
            INVERTER_Y + read_inverter.VDD_RAIL[1])

# met3 straps of the supplies, each this far either side of its centre
STRAP_HALF = 0.4


def power_via(sheet, x, y):
    """A via1 on a met1 rail and a via2 beside it on one met2 pad, under a met3 strap."""
    sheet.square(VIA1, x, y, VIA1_SIZE)
    sheet.around(MET1, x, y, 0.13, 0.16)
    x2 = x + 0.40
    sheet.square(VIA2, x2, y, VIA2_SIZE)
    sheet.box(MET2, x - 0.13, y - 0.16, x2 + 0.185, y + 0.16)
    sheet.around(MET3, x2, y, 0.165, 0.165)


def spine_via(sheet, x, y):
    """A via2 on a met2 spine, with a landing wide enough for its enclosure."""
    sheet.square(VIA2, x, y, VIA2_SIZE)
    sheet.around(MET2, x, y, 0.185, 0.14)
    sheet.around(MET3, x, y, 0.165, 0.165)


def build_array(library, words, bits, core, inverter, foot, drivers, writers):
    words, bits = count(words, "the word count"), count(bits, "the bit count")
    left_vdd, left_vss = wordline.VDD_STRAP, wordline.VSS_STRAP
    write_rails = (("VDD", write_drivers.Y_VPWR_A), ("VSS", write_drivers.Y_VGND), ("VDD", write_drivers.Y_VPWR_B))
    sheet = library.cell(array_name(words, bits))
    width, height = plan.WIDTH, plan.HEIGHT
    sheet.place(core, -core.placed_at[0], -core.placed_at[1])
    sheet.place(drivers, 0, 0)
    sheet.place(writers, 0, 0)

    # Hang the foot of every bit under the core's bit pins
    for bit in range(bits):
        x, mirror_x = origin(bit, width)
        sheet.place(inverter, x, INVERTER_Y, mirror_x=mirror_x)
        sheet.place(foot, x, PRECHARGE_Y, mirror_x=mirror_x)

    # Join the foot's VSS rail to the ring, implant and metal, across the gap under the ring
    ring_bottom = -height - CLEARANCE
    sheet.box(MET1, 0, FOOT_TOP - 0.30, bits * width, ring_bottom - guard_ring.CENTRE)
    sheet.box(PSDM, 0, FOOT_TOP - 0.30, bits * width, ring_bottom - guard_ring.IMPLANT + 0.01)

    # Carry each wordline from its driver to the core's pin
    x_pin = -width - CLEARANCE - guard_ring.IMPLANT - PIN_REACH
    for word in range(words):
        for track in (plan.WWL_TRACK, plan.RWL_TRACK):
            low, high = row_span(word, track)
            middle = (low + high) / 2
            sheet.box(MET2, wordline.X_RIGHT, middle - PIN_HALF, x_pin + 0.26, middle + PIN_HALF)

    # Run the straps from the write drivers' bottom rail to the top of the ring
    bottom = write_rails[-1][1] - 0.30
    top = (words + 1) * height + CLEARANCE + guard_ring.IMPLANT
    x_spine = bits * width + width / 2
    x_ring = (bits + 1) * width + CLEARANCE + guard_ring.CENTRE
    right_vdd = (x_spine - STRAP_HALF, x_spine + STRAP_HALF)
    right_vss = (x_ring - STRAP_HALF, x_ring + STRAP_HALF)
    for left, right in (left_vdd, left_vss, right_vdd, right_vss):
        sheet.box(MET3, left, bottom, right, top)

    # Feed the core's VDD spine and the ring from the right straps
    vdd_rails = merge(sorted({row_span(word, plan.VDD_RAIL) for word in range(-1, words + 1)}))
    for low, high in vdd_rails:
        spine_via(sheet, x_spine, (low + high) / 2)
    for y in [ring_bottom - guard_ring.CENTRE] + [(low + high) / 2 for low, high in vdd_rails]:
        power_via(sheet, x_ring - 0.2, y)

    # Feed the foot's VDD rail from both VDD straps
    y_foot = sum(FOOT_VDD) / 2
    sheet.box(MET1, left_vdd[0], FOOT_VDD[0], right_vdd[1], FOOT_VDD[1])
    power_via(sheet, left_vdd[0] + 0.2, y_foot)
    power_via(sheet, right_vdd[0] + 0.2, y_foot)

    # Feed the write drivers' rails from both pairs of straps
    for net, y in write_rails:
        strips = (left_vdd, right_vdd) if net == "VDD" else (left_vss, right_vss)
        for left, _ in strips:
            power_via(sheet, left + 0.2, y)

    # Label the word pins on the left edge
    for word in range(words):
        row = wordline.Row(sheet, word)
        for port, local in (("WE", wordline.A_PIN[1]), ("RE", wordline.Y_RE)):
            sheet.label(MET2, f"{port}{word}", wordline.X_LEFT + 0.1, row.y(local))

    # Label the bit pins and PRE_N on the bottom edge
    y_pin = write_drivers.BOTTOM + write_drivers.LABEL_INSET
    for bit in range(bits):
        sheet.label(MET2, f"D{bit}", bit_x(bit, write_drivers.X_D), y_pin)
        sheet.label(MET2, f"Q{bit}", bit_x(bit, read_inverter.X_Q), y_pin)
    sheet.label(MET2, "PRE_N", write_drivers.X_PRE_N_IN, y_pin)

    # Label the supplies on every strap, so that each strap is a pin for the chip's grid
    for net, strips in (("VDD", (left_vdd, right_vdd)), ("VSS", (left_vss, right_vss))):
        for strip in strips:
            sheet.label(MET3, net, sum(strip) / 2, bottom + 1.0, half=0.2)

    # Draw the outline and start the cell at (0, 0)
    sheet.outline()
    sheet.move_to_origin()
    return sheet


def build_arrays(library, sizes, bitcell, dummy, inverter, foot, cores=None):
    """Arrays of the given sizes, with their cores, drivers and write drivers made on first use."""
    cores = {} if cores is None else cores
    arrays = []
    for words, bits in sizes:
        words, bits = count(words, "the word count"), count(bits, "the bit count")
        if (words, bits) not in cores:
            cores[words, bits] = build_core(library, words, bits, bitcell, dummy)
        drivers = library.layout.cell(wordline.name(words)) or wordline.build(library, words)
        writers = library.layout.cell(write_drivers.name(bits)) or write_drivers.build(library, bits)
        arrays.append(build_array(library, words, bits, cores[words, bits], inverter, foot, drivers, writers))
    return arrays


def build(library, sizes=CORES):
    """Cores and arrays of the given sizes, with every cell that they hold."""
    pair = cross_pair.build(library)
    gate = access.build(library)
    stack = read_stack.build(library)
    bitcell = bitcell8t.build(library, pair, gate, stack)
    dummy = dummy_edge.build(library, gate, stack)
    cores = {size: build_core(library, *size, bitcell, dummy) for size in sizes}
    arrays = build_arrays(library, sizes, bitcell, dummy, read_inverter.build(library), precharge.build(library), cores)
    return list(cores.values()), arrays


# Point the old command at the one that writes the views, because this module must not load them
if __name__ == "__main__":
    sys.exit("tiler: build an array with python3 -m onarow.arrays WORDS BITS")
