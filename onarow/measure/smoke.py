"""Array smoke read-back"""

import sys
from pathlib import Path

import numpy as np

from onarow.measure.column import crossing
from onarow.measure.wrdata import DataError, header, read_block, run_folder, supply_of

WORDS = 16
BITS = 16
FIRST, LAST = 0, WORDS - 1
FULL = (1 << BITS) - 1

# Checkerboard with bit b = 1 for even b into the first word, its complement into the last
CHECKER = sum(1 << bit for bit in range(0, BITS, 2))
WRITTEN = {FIRST: CHECKER, LAST: FULL ^ CHECKER}

READ_TABLE = "smoke_read.txt"
STATE_TABLE = "smoke_state.txt"
ENABLES = ("v(we0)", "v(we15)", "v(re0)", "v(re15)")
READ_COLUMNS = ("time", *ENABLES, *(f"v(q{bit})" for bit in range(BITS)), "v(vdd)")
SUPPLY_COLUMN = READ_COLUMNS.index("v(vdd)")
FIRST_Q = READ_COLUMNS.index("v(q0)")
STATE_COLUMNS = ("time", *(f"v(xdut.x{word}_{bit}.s)" for word in range(WORDS) for bit in range(BITS)))
# The extracted array is flat, so signoff writes its stored nodes as xdut.x0_0_s and so on
EXTRACTED_STATE_COLUMNS = tuple(name.replace(".s)", "_s)") for name in STATE_COLUMNS)

# A stored node within this share of the supply from its rail counts as a clean 1 or 0
STATE_SHARE = 0.1
# Name at most this many wrong cells in a message
LISTED = 8


def initial_word(word):
    """The word that the deck's .ic sets before the writes.

    The two written words start at the complement of their data, so that each write has to flip every
    cell. Every other word holds 1 in every bit, because an unselected cell storing 1 leaks most from RBL,
    so each bit that reads 0 carries the worst leak of the column."""
    return FULL ^ WRITTEN[word] if word in WRITTEN else FULL


def bit_of(word, bit):
    return (word >> bit) & 1


def read_table(path, choices):
    block = read_block(path, header(path, choices))
    time = block[:, 0]
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time does not rise")
    if time[0] > 0:
        raise DataError(f"{path}: the run starts at {time[0]:g} s, not at 0")
    return block


def window(time, enable, supply, after, name):
    """The times at which an enable rises and then falls through VDD/2, after `after`."""
    rise = crossing(time, enable, supply / 2, after, rising=True)
    if rise is None:
        raise DataError(f"{name} never rises through VDD/2 after {after * 1e9:g} ns")
    fall = crossing(time, enable, supply / 2, rise, rising=False)
    if fall is None:
        raise DataError(f"{name} rises at {rise * 1e9:g} ns and never falls through VDD/2 (the run ends early)")
    return rise, fall


def write_start(time, enables, supply):
    """The first time at which either WE reaches the state check's share of the supply."""
    level = STATE_SHARE * supply
    starts = []
    for name, values in zip(("WE0", "WE15"), enables):
        if values[0] >= level:
            raise DataError(f"{name} is already high at the start of the run")
        start = crossing(time, values, level, time[0], rising=True)
        if start is None:
            raise DataError(f"{name} never rises")
        starts.append(start)
    return min(starts)


def cells_off(time, stored, supply, words, until, strict):
    """The cells of the given words whose stored node leaves the rail of its bit.

    words maps a word to the data that it must hold. With strict, every sample up to `until` is checked,
    else only the level at `until`."""
    wrong = []
    for word, data in words.items():
        for bit in range(BITS):
            values = stored[:, word * BITS + bit]
            levels = np.append(values[time < until] if strict else [], np.interp(until, time, values))
            rail = supply * bit_of(data, bit)
            worst = float(levels[np.argmax(np.abs(levels - rail))])
            if abs(worst - rail) > STATE_SHARE * supply:
                wrong.append(f"X{word}_{bit} at S = {worst:.4f} V where it holds {bit_of(data, bit)}")
    return wrong


def listing(wrong):
    shown = ", ".join(wrong[:LISTED])
    return shown + (f" and {len(wrong) - LISTED} more" if len(wrong) > LISTED else "")


def last_rise(time, values, level, start, end):
    """The last time in (start, end] at which values rise through level, or None."""
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    distance = np.concatenate([[np.interp(start, time, values)], values[inside],
                               [np.interp(end, time, values)]]) - level
    found = np.nonzero((distance[:-1] < 0) & (distance[1:] >= 0))[0]
    if found.size == 0:
        return None
    index = found[-1]
    share = distance[index] / (distance[index] - distance[index + 1])
    return float(times[index] + share * (times[index + 1] - times[index]))


def read_word(time, outputs, supply, start, end):
    """Return (word read at the end of the window, bits not precharged low at its start, access_ns).

    access_ns runs from the read enable at VDD/2 to the last bit whose Q rises through VDD/2, or is None
    when a bit that reads 1 never rose inside the window."""
    half = supply / 2
    value, unprecharged, rises = 0, [], []
    for bit in range(BITS):
        if np.interp(start, time, outputs[:, bit]) >= half:
            unprecharged.append(bit)
        if np.interp(end, time, outputs[:, bit]) > half:
            value |= 1 << bit
            rises.append(last_rise(time, outputs[:, bit], half, start, end))
    if None in rises:
        return value, unprecharged, None
    return value, unprecharged, (max(rises) - start) * 1e9 if rises else None


def measure(folder):
    """Return the figures of one run, or raise DataError where none may be printed."""
    folder = Path(folder)
    block = read_table(folder / READ_TABLE, (READ_COLUMNS,))
    supply = supply_of(block, SUPPLY_COLUMN)
    time = block[:, 0]
    outputs = block[:, FIRST_Q:FIRST_Q + BITS]
    states = read_table(folder / STATE_TABLE, (STATE_COLUMNS, EXTRACTED_STATE_COLUMNS))
    state_time, stored = states[:, 0], states[:, 1:]

    # find the two writes and the two reads, in the bench's order
    enables = {name: block[:, 1 + index] for index, name in enumerate(("WE0", "WE15", "RE0", "RE15"))}
    windows, after = {}, 0.0
    for name, values in enables.items():
        windows[name] = window(time, values, supply, after, name)
        after = windows[name][1]

    # check every stored node against its rail before the first write
    check = write_start(time, (enables["WE0"], enables["WE15"]), supply)
    if state_time[-1] < windows["RE0"][0]:
        raise DataError(f"{STATE_TABLE} ends at {state_time[-1] * 1e9:g} ns, before the read of word {FIRST}")
    wrong = cells_off(state_time, stored, supply, {word: initial_word(word) for word in range(WORDS)}, check,
                      strict=True)
    if wrong:
        raise DataError(f"state check before {check * 1e9:.3f} ns: {len(wrong)} cells off their rail: "
                        + listing(wrong))

    # check the written words as the first read starts
    written = cells_off(state_time, stored, supply, WRITTEN, windows["RE0"][0], strict=False)

    # check that the writes and reads left every other word as it was, over the whole run
    others = {word: initial_word(word) for word in range(WORDS) if word not in WRITTEN}
    disturbed = cells_off(state_time, stored, supply, others, state_time[-1], strict=True)

    # read both words back
    figures = {"supply": supply, "check_ns": check * 1e9, "written": written, "disturbed": disturbed, "reads": {}}
    for word, name in ((FIRST, "RE0"), (LAST, "RE15")):
        start, end = windows[name]
        figures["reads"][word] = read_word(time, outputs, supply, start, end)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        figures = measure(run_folder(argv))
    except (DataError, ValueError) as error:
        print(f"smoke: {error}", file=sys.stderr)
        return 1

    # judge the read-back
    print(f"smoke: supply {figures['supply']:g} V, every stored node on its rail up to "
          f"{figures['check_ns']:.3f} ns", file=sys.stderr)
    good = True
    for word, (value, unprecharged, _) in figures["reads"].items():
        if value != WRITTEN[word]:
            good = False
            print(f"smoke: word {word} reads {value:#06x} where {WRITTEN[word]:#06x} was written", file=sys.stderr)
        if unprecharged:
            good = False
            print(f"smoke: word {word}: Q{', Q'.join(map(str, unprecharged))} already high as the read starts",
                  file=sys.stderr)
    if figures["disturbed"]:
        good = False
        print(f"smoke: {len(figures['disturbed'])} cells of unselected words left their rail: "
              + listing(figures["disturbed"]), file=sys.stderr)
    if figures["written"]:
        print(f"smoke: {len(figures['written'])} written cells off their rail as word {FIRST} is read: "
              + listing(figures["written"]), file=sys.stderr)

    print(f"smoke_ok = {int(good)}")
    for word, (value, _, _) in figures["reads"].items():
        print(f"word{word}_q = {value}")
    print(f"write_ok = {int(not figures['written'])}")
    print(f"kept_ok = {int(not figures['disturbed'])}")
    for word, (value, _, access) in figures["reads"].items():
        if value == WRITTEN[word] and access is not None:
            print(f"access{word}_ns = {access:.3f}")
        else:
            print(f"smoke: no access{word}_ns, because word {word} did not read back", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
