"""Build every cell"""

import argparse
import sys

from onarow import magic, tiler
from onarow.layout import Library
from onarow.primitives import (access, bitcell8t, column8t, cross_pair, dummy_edge, precharge, read_inverter, read_stack,
                               tile8t, welltap)
from onarow.primitives.plan import ARRAYS, CORES


def build_all(out_dir):
    library = Library(out_dir)
    pair = cross_pair.build(library)
    gate = access.build(library)
    stack = read_stack.build(library)
    bitcell = bitcell8t.build(library, pair, gate, stack)
    tiles = [tile8t.build(library, bitcell, words, bits) for words, bits in tile8t.SIZES]
    dummy = dummy_edge.build(library, gate, stack)
    cores = {size: tiler.build_core(library, *size, bitcell, dummy) for size in dict.fromkeys((*CORES, *ARRAYS))}
    tap = welltap.build(library)
    inverter = read_inverter.build(library)
    foot = precharge.build(library)
    column = column8t.build(library, bitcell, inverter, foot)
    arrays = tiler.build_arrays(library, ARRAYS, bitcell, dummy, inverter, foot, cores)
    signed = [cores[size] for size in CORES]
    cells = (pair, gate, stack, bitcell, *tiles, dummy, *signed, tap, inverter, foot, column, *arrays)
    written = [library.write(sheet) for sheet in cells]
    for path in written:
        print(f"build: wrote {path}")
    for path in library.drop_stale_devices():
        print(f"build: removed {path}, which no cell uses now")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the Onarow cells into GDS files.")
    parser.add_argument("--out", default="build/gds", help="folder for the cell GDS files")
    args = parser.parse_args(argv)
    try:
        build_all(args.out)
    except magic.DeviceError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
