"""Write trip of a bitcell on a slow wordline ramp"""

import sys
from pathlib import Path

import numpy as np

from onarow.measure.wrdata import DataError, read_block, run_folder, supply_of

COLUMNS = ("time", "v(wwl)", "v(xdut.s)", "v(xdut.sb)", "v(vdd)")

# The wordline rises from this time on
RAMP_START_S = 10e-9
# Stored nodes within this share of the supply count as a clean 1 or 0
STATE_SHARE = 0.1


def trip(time, wordline, stored, complement, supply):
    """Return (flipped, wordline voltage at the trip or None)."""
    if np.any(np.diff(time) <= 0):
        raise DataError("time does not rise")
    if time[0] > 0 or time[-1] <= RAMP_START_S:
        raise DataError(f"the run covers {time[0]:g} to {time[-1]:g} s, not the ramp")
    if np.max(wordline) > supply * (1 + 1e-6):
        raise DataError(f"the wordline reaches {np.max(wordline):g} V, above the supply")

    # check the stored 1 before the wordline rises
    before = time < RAMP_START_S
    if not np.any(before):
        raise DataError("no point before the wordline ramp")
    if np.min(stored[before]) < (1 - STATE_SHARE) * supply or np.max(complement[before]) > STATE_SHARE * supply:
        raise DataError("the cell does not hold S = 1 before the wordline rises")

    # take the last fall of S below SB, so that a glitch that recovers is not the trip
    gap = stored - complement
    falls = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if falls.size == 0:
        return False, None
    index = falls[-1]
    share = gap[index] / (gap[index] - gap[index + 1])
    level = wordline[index] + share * (wordline[index + 1] - wordline[index])

    # the cell must end written, not just crossed
    written = stored[-1] < STATE_SHARE * supply and complement[-1] > (1 - STATE_SHARE) * supply
    return written, float(level) if written else None


def read_write(folder):
    block = read_block(Path(folder) / "write.txt", COLUMNS)
    supply = supply_of(block, 4)
    return supply, block[:, 0], block[:, 1], block[:, 2], block[:, 3]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = run_folder(argv)
    try:
        supply, time, wordline, stored, complement = read_write(folder)
        flipped, level = trip(time, wordline, stored, complement, supply)
    except (DataError, ValueError) as error:
        print(f"write_trip: {error}", file=sys.stderr)
        return 1

    # a cell that never flips has no margin to print
    print(f"flipped = {int(flipped)}")
    if flipped:
        print(f"write_trip: supply {supply:g} V, trip at WWL = {level:.4f} V", file=sys.stderr)
        print(f"margin_mv = {(supply - level) * 1e3:.3f}")
    else:
        print(f"write_trip: supply {supply:g} V, the cell did not flip with WWL at the supply", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
