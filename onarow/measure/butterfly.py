"""Hold butterfly and its static noise margin"""

import sys
from pathlib import Path

import numpy as np

from onarow.measure.wrdata import DataError, read_block, run_folder, supply_of

# Columns of the two sweeps written by the hold deck
S_COLUMNS = ("v-sweep", "v(xdut.sb)", "v(vdd)")
SB_COLUMNS = ("v-sweep", "v(xdut.s)", "v(vdd)")

# Differences below this many volts count as a touch of the two curves
TOUCH_V = 1e-6
DIAGONALS = 4001


def check_curve(sweep, output, supply, name):
    if sweep.size < 20:
        raise DataError(f"the {name} sweep has {sweep.size} points")
    if np.any(np.diff(sweep) <= 0):
        raise DataError(f"the {name} sweep does not rise")
    if abs(sweep[0]) > 1e-9 or abs(sweep[-1] - supply) > 1e-6 * supply:
        raise DataError(f"the {name} sweep runs from {sweep[0]:g} to {sweep[-1]:g} V, not 0 to {supply:g} V")

    # the output stays between the rails
    if np.min(output) < -0.05 * supply or np.max(output) > 1.05 * supply:
        raise DataError(f"the {name} curve leaves the rails ({np.min(output):g} to {np.max(output):g} V)")


def squares(s_sweep, sb_of_s, sb_sweep, s_of_sb):
    """The largest squares in the two lobes, as (side, left, bottom) for S low and for S high, in volts.

    The first curve is SB against S, the second S against SB. Along each line SB = S + c
    the square between the curves has the side |S on the first curve - S on the second|.
    """
    # S where the line meets the first curve; SB - S falls along it
    fall = sb_of_s - s_sweep
    # S where the line meets the second curve; SB - S rises along it
    rise = sb_sweep - s_of_sb
    if np.any(np.diff(fall) >= 0) or np.any(np.diff(rise) <= 0):
        raise DataError("a transfer curve rises somewhere, so it is no inverter curve")

    low = max(fall[-1], rise[0])
    high = min(fall[0], rise[-1])
    offsets = np.linspace(low, high, DIAGONALS)
    s_first = np.interp(offsets, fall[::-1], s_sweep[::-1])
    sb_second = np.interp(offsets, rise, sb_sweep)
    s_second = sb_second - offsets
    gap = s_first - s_second

    # split the gap into runs of one sign, leaving out touches
    runs = []
    for index, value in enumerate(gap):
        sign = 0 if abs(value) < TOUCH_V else np.sign(value)
        if sign == 0:
            continue
        if runs and runs[-1][0] == sign:
            if abs(value) > abs(gap[runs[-1][1]]):
                runs[-1][1] = index
        else:
            runs.append([sign, index])

    # a lobe of S high below the metastable point, a lobe of S low above it
    def square(index):
        left = min(s_first[index], s_second[index])
        return float(abs(gap[index])), float(left), float(left + offsets[index])

    best = ((0.0, 0.0, 0.0), (0.0, 0.0, 0.0))
    for below, above in zip(runs, runs[1:]):
        if below[0] < 0 < above[0]:
            pair = (square(above[1]), square(below[1]))
            if min(pair[0][0], pair[1][0]) > min(best[0][0], best[1][0]):
                best = pair
    return best


def lobes(s_sweep, sb_of_s, sb_sweep, s_of_sb):
    """Sides of the largest squares in the two lobes, as (S low, S high), in volts."""
    low, high = squares(s_sweep, sb_of_s, sb_sweep, s_of_sb)
    return low[0], high[0]


def read_butterfly(folder):
    folder = Path(folder)
    first = read_block(folder / "hold_s.txt", S_COLUMNS)
    second = read_block(folder / "hold_sb.txt", SB_COLUMNS)
    supply = supply_of(first, 2)
    if abs(supply_of(second, 2) - supply) > 1e-6 * supply:
        raise DataError("the two sweeps ran at different supplies")
    check_curve(first[:, 0], first[:, 1], supply, "S")
    check_curve(second[:, 0], second[:, 1], supply, "SB")
    return supply, first[:, 0], first[:, 1], second[:, 0], second[:, 1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = run_folder(argv)
    try:
        supply, s_sweep, sb_of_s, sb_sweep, s_of_sb = read_butterfly(folder)
        low, high = lobes(s_sweep, sb_of_s, sb_sweep, s_of_sb)
    except (DataError, ValueError) as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"butterfly: supply {supply:g} V, lobe of S low {low * 1e3:.2f} mV, lobe of S high {high * 1e3:.2f} mV",
          file=sys.stderr)
    print(f"snm_mv = {min(low, high) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
