"""Array write trip through the write drivers"""

import sys
from pathlib import Path

import numpy as np

from onarow.measure.smoke import bit_of, listing
from onarow.measure.wrdata import DataError, header, read_block, run_folder, supply_of

WORDS = BITS = 16
WORD, BIT = 15, 15
FULL = (1 << BITS) - 1
CHECKER = sum(1 << bit for bit in range(0, BITS, 2))

# WWL15 rests at 0 until RAMP_START_S, rises to VDD over RAMP_S and stays there for SETTLE_S
RAMP_START_S = 5e-9
RAMP_S = 1e-6
SETTLE_S = 20e-9
TABLE = "wtrip.txt"

STATES = tuple(f"v(xdut.x{word}_{bit}.{node})" for node in ("s", "sb") for word in range(WORDS) for bit in range(BITS))
COLUMNS = ("time", f"v(xdut.wwl{WORD})", "v(vdd)", *STATES)
# The extracted array is flat, so signoff writes its stored nodes as xdut.x0_0_s and so on
EXTRACTED_COLUMNS = tuple(name.replace(".s)", "_s)").replace(".sb)", "_sb)") for name in COLUMNS)
FIRST_STATE = COLUMNS.index(STATES[0])

# A node within this share of the supply from its rail counts as on it
STATE_SHARE = 0.1
# The wordline must reach the supply to this share by the end of the run
TOP_SHARE = 1e-3


def stored_word(word):
    """Word 15 stores 1 in every bit, so that the ramp writes a 0 into each of its cells. The other words
    hold a checkerboard, so that every bit holds both values among the unselected cells."""
    if word == WORD:
        return FULL
    return CHECKER if word % 2 == 0 else FULL ^ CHECKER


def node_column(word, bit, node):
    return FIRST_STATE + STATES.index(f"v(xdut.x{word}_{bit}.{node})")


def read_run(folder):
    """Return (supply, time, wordline, block) of one run."""
    path = Path(folder) / TABLE
    block = read_block(path, header(path, (COLUMNS, EXTRACTED_COLUMNS)))
    supply = supply_of(block, COLUMNS.index("v(vdd)"))
    time = block[:, 0]
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{TABLE}: time does not rise")
    if time[0] > 0:
        raise DataError(f"{TABLE}: the run starts at {time[0]:g} s, not at 0")
    if time[-1] < RAMP_START_S + RAMP_S:
        raise DataError(f"{TABLE}: the run ends at {time[-1]:g} s, before the ramp ends at "
                        f"{RAMP_START_S + RAMP_S:g} s")
    return supply, time, block[:, 1], block


def check_wordline(time, wordline, supply):
    before = time < RAMP_START_S
    if not np.any(before):
        raise DataError("no sample before the wordline ramp")
    if np.max(np.abs(wordline[before])) > STATE_SHARE * supply:
        raise DataError(f"WWL{WORD} leaves 0 V before the ramp ({np.max(np.abs(wordline[before])):.4f} V)")
    if np.max(wordline) > supply * (1 + 1e-6):
        raise DataError(f"WWL{WORD} reaches {np.max(wordline):g} V, above the supply")
    if wordline[-1] < supply * (1 - TOP_SHARE):
        raise DataError(f"WWL{WORD} ends at {wordline[-1]:.4f} V, short of the supply")


def cells_off(time, block, supply):
    """Stored nodes off their rails: every cell before the ramp, and the unselected words over the whole run."""
    before = time < RAMP_START_S
    wrong = []
    for word in range(WORDS):
        for bit in range(BITS):
            for node in ("s", "sb"):
                rail = supply * (bit_of(stored_word(word), bit) ^ (node == "sb"))
                values = block[:, node_column(word, bit, node)]
                if word == WORD:
                    values = values[before]
                worst = float(values[np.argmax(np.abs(values - rail))])
                if abs(worst - rail) > STATE_SHARE * supply:
                    wrong.append(f"X{word}_{bit}.{node.upper()} at {worst:.4f} V")
    return wrong


def trip(wordline, stored, complement, supply):
    """The wordline voltage at which S falls below SB for the last time, or None where the cell does not end
    written."""
    # take the last fall, so that a glitch that recovers is not the trip
    gap = stored - complement
    falls = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    written = stored[-1] < STATE_SHARE * supply and complement[-1] > (1 - STATE_SHARE) * supply
    if falls.size == 0 or not written:
        return None
    index = falls[-1]
    share = gap[index] / (gap[index] - gap[index + 1])
    return float(wordline[index] + share * (wordline[index + 1] - wordline[index]))


def measure(folder):
    """Return (supply, {bit: trip or None}) for word 15, or raise DataError where no figure may be printed."""
    supply, time, wordline, block = read_run(folder)
    check_wordline(time, wordline, supply)
    wrong = cells_off(time, block, supply)
    if wrong:
        raise DataError(f"{len(wrong)} stored nodes leave their rail: {listing(wrong)}")
    trips = {bit: trip(wordline, block[:, node_column(WORD, bit, "s")], block[:, node_column(WORD, bit, "sb")],
                       supply) for bit in range(BITS)}
    return supply, trips


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        supply, trips = measure(run_folder(argv))
    except (DataError, ValueError) as error:
        print(f"wtrip: {error}", file=sys.stderr)
        return 1
    print(f"wtrip: supply {supply:g} V, every cell on its rail before the ramp and the other words for the whole "
          "run", file=sys.stderr)

    # the swept cell's own figures, as the bitcell's write bench prints them
    level = trips[BIT]
    print(f"flipped = {int(level is not None)}")
    if level is None:
        print(f"wtrip: X{WORD}_{BIT} did not end written with WWL{WORD} at the supply", file=sys.stderr)
    else:
        print(f"wtrip: trip of X{WORD}_{BIT} at WWL{WORD} = {level:.4f} V", file=sys.stderr)
        print(f"margin_mv = {(supply - level) * 1e3:.3f}")

    # the least margin over the word, where every cell of it was written
    unwritten = [bit for bit, found in trips.items() if found is None]
    if unwritten:
        cells = [f"X{WORD}_{bit}" for bit in unwritten]
        print(f"wtrip: no least_margin_mv, because {listing(cells)} did not end written", file=sys.stderr)
        return 0
    least = max(range(BITS), key=lambda bit: (trips[bit], -bit))
    print(f"wtrip: least margin of word {WORD} at bit {least}, trip at WWL{WORD} = {trips[least]:.4f} V",
          file=sys.stderr)
    print(f"least_margin_mv = {(supply - trips[least]) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
