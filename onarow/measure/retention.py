"""Data retention voltage from hold butterflies at falling supplies"""

import sys
from pathlib import Path

from onarow.measure.butterfly import SB_COLUMNS, S_COLUMNS, check_curve, lobes
from onarow.measure.wrdata import DataError, read_blocks, run_folder, supply_of

# A lobe whose largest square is smaller than this is taken as closed
OPEN_MV = 1.0


def butterflies(folder):
    """Return (supply, lobe of S low, lobe of S high) for every swept supply, highest supply first."""
    folder = Path(folder)
    firsts = read_blocks(folder / "retention_s.txt", S_COLUMNS)
    seconds = read_blocks(folder / "retention_sb.txt", SB_COLUMNS)
    if len(firsts) != len(seconds):
        raise DataError(f"{len(firsts)} sweeps of S against {len(seconds)} sweeps of SB")

    rows = []
    for first, second in zip(firsts, seconds):
        supply = supply_of(first, 2)
        if abs(supply_of(second, 2) - supply) > 1e-6 * supply:
            raise DataError(f"the sweeps at {supply:g} V ran at different supplies")
        check_curve(first[:, 0], first[:, 1], supply, f"S at {supply:g} V")
        check_curve(second[:, 0], second[:, 1], supply, f"SB at {supply:g} V")
        rows.append((supply, *lobes(first[:, 0], first[:, 1], second[:, 0], second[:, 1])))

    supplies = [row[0] for row in rows]
    if any(lower >= higher for higher, lower in zip(supplies, supplies[1:])):
        raise DataError("the supplies do not fall from sweep to sweep")
    return rows


def retention(rows, open_mv=OPEN_MV):
    """The lowest supply down to which both lobes stay open at every swept supply, and whether a lower one closed."""
    if not rows:
        raise DataError("no butterfly to judge")
    lowest, closed = None, False
    for supply, low, high in rows:
        if min(low, high) * 1e3 < open_mv:
            closed = True
            break
        lowest = supply
    if lowest is None:
        raise DataError(f"a lobe is already closed at {rows[0][0]:g} V, the highest supply swept")
    return lowest, closed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = run_folder(argv)
    try:
        rows = butterflies(folder)
        lowest, closed = retention(rows)
    except (DataError, ValueError) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1

    # a sweep that never closed a lobe gives only a bound
    if not closed:
        print(f"retention: both lobes are open down to {lowest:g} V, the lowest supply swept", file=sys.stderr)
    for supply, low, high in rows:
        print(f"retention: {supply:.3f} V, lobes {low * 1e3:.2f} and {high * 1e3:.2f} mV", file=sys.stderr)
    print(f"vdr_mv = {lowest * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
