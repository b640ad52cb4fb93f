"""Command line of the picture scripts"""

import sys

from onarow.measure.wrdata import DataError


def run(name, usage, plot, argv=None, hint=""):
    """Call plot(source, png) with the two arguments of the command line, and report the result."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: python3 doc/{name}.py {usage}", file=sys.stderr)
        return 2
    source, png = argv
    try:
        plot(source, png)
    except DataError as error:
        print(f"{name}: {error}{hint}", file=sys.stderr)
        return 1
    print(f"{name}: wrote {png}")
    return 0
