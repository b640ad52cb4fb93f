"""Core tiler"""

import argparse
import sys

from onarow import magic
from onarow.layout import MET1, MET2, Library
from onarow.primitives import access, bitcell8t, cross_pair, dummy_edge, guard_ring, plan, read_stack

COUNTS = range(8, 17)

# Word and bit counts of the cores that are built and signed off
CORES = ((9, 15),)

# Clearance from the dummy ring's outline to the guard ring's box (um)
CLEARANCE = 0.5

# Feedthrough via of the wordlines, left of the dummy column, clear of the rail ends
VIA_OFFSET = 0.28

# Pins stand this far outside the guard ring's implant (um)
PIN_REACH = 0.3
PIN_HALF = 0.13


class SizeError(ValueError):
    pass


def count(value, what):
    """Return a word or bit count as an int, or stop with the allowed range."""
    allowed = f"{what} must be an integer from {COUNTS.start} to {COUNTS.stop - 1}"
    if isinstance(value, bool):
        raise SizeError(f"{allowed}, not {value!r}")
    if isinstance(value, str):
        text = value.strip()
        if not (text.isascii() and text.isdigit()):
            raise SizeError(f"{allowed}, not {value!r}")
        value = int(text)
    if not isinstance(value, int):
        raise SizeError(f"{allowed}, not {value!r}")
    if value not in COUNTS:
        raise SizeError(f"{allowed}, not {value}")
    return value


def core_name(words, bits):
    return f"onarow_core8t_{words}x{bits}"


def origin(index, pitch):
    """Offset and mirroring of row or column index; odd ones are mirrored about their far edge."""
    return (index + index % 2) * pitch, bool(index % 2)


def row_span(word, span):
    """A (bottom, top) span of the bitcell, moved to word's row."""
    base, mirrored = origin(word, plan.HEIGHT)
    if mirrored:
        return base - span[1], base - span[0]
    return base + span[0], base + span[1]


def bit_x(bit, x):
    base, mirrored = origin(bit, plan.WIDTH)
    return base - x if mirrored else base + x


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
    return sheet


def merge(spans):
    """Join spans that touch, such as the rails of two mirrored rows."""
    joined = []
    for low, high in spans:
        if joined and low <= joined[-1][1] + 1e-9:
            joined[-1] = (joined[-1][0], max(joined[-1][1], high))
        else:
            joined.append((low, high))
    return joined


def build(library, sizes=CORES):
    pair = cross_pair.build(library)
    gate = access.build(library)
    stack = read_stack.build(library)
    bitcell = bitcell8t.build(library, pair, gate, stack)
    dummy = dummy_edge.build(library, gate, stack)
    return [build_core(library, words, bits, bitcell, dummy) for words, bits in sizes]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build an Onarow core of bitcells, dummies and guard ring.")
    parser.add_argument("words", help="word count, 8 to 16")
    parser.add_argument("bits", help="bit count, 8 to 16")
    parser.add_argument("--out", default="build/cores", help="folder for the GDS file, apart from the cells that make merges")
    args = parser.parse_args(argv)
    try:
        words, bits = count(args.words, "the word count"), count(args.bits, "the bit count")
        library = Library(args.out)
        for core in build(library, [(words, bits)]):
            print(f"tiler: wrote {library.write(core)}")
    except (SizeError, magic.DeviceError) as error:
        print(f"tiler: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
