"""Arrays of any size"""

import argparse
import sys
from pathlib import Path

from onarow import magic, tiler
from onarow.layout import Library
from onarow.primitives.plan import SizeError, count
from onarow.views import lef, ports, symbol, verilog


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build an Onarow array and its core.")
    parser.add_argument("words", help="word count, 8 to 16")
    parser.add_argument("bits", help="bit count, 8 to 16")
    parser.add_argument("--out", default="build/arrays", help="folder for the GDS files, apart from the cells that make merges")
    args = parser.parse_args(argv)

    try:
        words, bits = count(args.words, "the word count"), count(args.bits, "the bit count")
        library = Library(args.out)
        cores, arrays = tiler.build(library, [(words, bits)])
        for sheet in (*cores, *arrays):
            print(f"arrays: wrote {library.write(sheet)}")

        # Write the array's netlist and views beside its GDS
        cell, port_list = ports.array_ports(words, bits)
        netlist = ports.array_script().write_array(words, bits, args.out)
        print(f"arrays: wrote {netlist}")
        print(f"arrays: wrote {lef.write(cell, Path(args.out) / f'{cell}.gds', port_list, args.out)}")
        print(f"arrays: wrote {verilog.write(words, bits, args.out, netlist=netlist)}")
        print(f"arrays: wrote {symbol.write(cell, port_list, args.out)}")
    except (SizeError, magic.DeviceError, lef.LefError, ports.PortError, OSError) as error:
        print(f"arrays: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
