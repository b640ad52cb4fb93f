"""Array write-and-read pattern"""

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from onarow import timing
from onarow.measure.column import crossing
from onarow.measure.smoke import bit_of, listing
from onarow.measure.wrdata import DataError, header, read_block, supply_of

ROOT = Path(__file__).resolve().parent.parent.parent
DATA = ROOT / "xschem" / "pattern_data.txt"
DECK_SCRIPT = ROOT / "xschem" / "pattern.py"

WORDS = BITS = 16
FIRST, LAST = 0, WORDS - 1
CORNER_WORDS = (FIRST, LAST)
FULL = (1 << BITS) - 1
CYCLES = 26
UNCOUNTED = 2
COUNTED = CYCLES - UNCOUNTED

# The uncounted cycles write a checkerboard into the first word and its complement into the last
SETUP = {1: (FIRST, 0xAAAA), 2: (LAST, 0x5555)}
CHECKER = 0x5555

DATA_HEADER = ("cycle", "counted", "written", "data", "read")
DECK = "pattern.spice"
LOG = "pattern.log"
DATA_COPY = "pattern_data.txt"
TABLE = "pattern.txt"
STATE_TABLE = "pattern_state.txt"

ENABLES = ("v(we0)", "v(we15)", "v(re0)", "v(re15)")
COLUMNS = ("time", *ENABLES, "v(pre_n)", "v(xdut.pre_nb)", "v(xdut.wwl0)", "v(xdut.wwl15)",
           *(f"v(d{bit})" for bit in range(BITS)), *(f"v(q{bit})" for bit in range(BITS)), "v(vdd)")
STATE_NODES = tuple((word, bit, node) for node in ("s", "sb") for word in range(WORDS) for bit in range(BITS))
STATE_COLUMNS = ("time", *(f"v(xdut.x{word}_{bit}.{node})" for word, bit, node in STATE_NODES))
# The extracted array is flat, so its stored nodes are xdut.x0_0_s and so on
EXTRACTED_STATE_COLUMNS = tuple(name.replace(".s)", "_s)").replace(".sb)", "_sb)") for name in STATE_COLUMNS)
SUPPLY_COLUMN = COLUMNS.index("v(vdd)")
PRE_COLUMN = COLUMNS.index("v(pre_n)")
FIRST_D = COLUMNS.index("v(d0)")
FIRST_Q = COLUMNS.index("v(q0)")

# A stored node within this share of the supply from its rail counts as on it
STATE_SHARE = 0.1


@dataclass(frozen=True)
class Cycle:
    number: int
    counted: bool
    written: int
    data: int
    read: int | None


def other_word(word):
    return LAST if word == FIRST else FIRST


def initial_word(word):
    """The word that the hold switches set before the run.

    The corner words start at the complement of their first write, so that it flips every cell. The other
    words alternate between 0x5555 and 0xAAAA, so that the unselected cells of every column hold both values."""
    if word in CORNER_WORDS:
        return FULL ^ next(data for written, data in SETUP.values() if written == word)
    return CHECKER if word % 2 else FULL ^ CHECKER


# Data file

def check_rules(cycles):
    """Raise DataError unless the cycles follow the bench's sequence and draw new data every counted cycle."""
    if len(cycles) != CYCLES:
        raise DataError(f"{len(cycles)} cycles where {CYCLES} are expected")
    for number, cycle in enumerate(cycles, start=1):
        counted = number > UNCOUNTED
        written = FIRST if number % 2 else LAST
        if cycle.number != number:
            raise DataError(f"cycle {cycle.number} stands where cycle {number} is due")
        if cycle.counted != counted:
            raise DataError(f"cycle {number} is {'not ' if counted else ''}counted")
        if cycle.written != written:
            raise DataError(f"cycle {number} writes word {cycle.written} where word {written} is due")
        if cycle.read != (other_word(written) if counted else None):
            raise DataError(f"cycle {number} reads word {cycle.read}")
        if not 0 <= cycle.data <= FULL:
            raise DataError(f"cycle {number} writes {cycle.data:#x}, which is not a {BITS}-bit word")
        if number in SETUP and (cycle.written, cycle.data) != SETUP[number]:
            raise DataError(f"cycle {number} writes {cycle.data:#06x} where {SETUP[number][1]:#06x} is due")

    # check that every counted write is new against both words
    held = {}
    for cycle in cycles:
        if cycle.counted:
            if cycle.data == held[cycle.written]:
                raise DataError(f"cycle {cycle.number} writes {cycle.data:#06x}, which word {cycle.written} "
                                "already holds")
            if cycle.data == held[other_word(cycle.written)]:
                raise DataError(f"cycle {cycle.number} writes {cycle.data:#06x}, which word "
                                f"{other_word(cycle.written)} holds")
        held[cycle.written] = cycle.data

    # check that the counted writes take every bit of both words to 1 and to 0
    for word in CORNER_WORDS:
        written = [cycle.data for cycle in cycles if cycle.counted and cycle.written == word]
        for bit in range(BITS):
            values = {bit_of(data, bit) for data in written}
            if values != {0, 1}:
                missing = ({0, 1} - values).pop()
                raise DataError(f"no counted cycle writes {missing} into bit {bit} of word {word}")
    return cycles


def read_data(path):
    """The cycles of a data file, checked against the rules."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    cycles, seen_header = [], False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens or line.startswith("#"):
            continue
        if not seen_header:
            if tuple(tokens) != DATA_HEADER:
                raise DataError(f"{path}:{number}: the header is not {' '.join(DATA_HEADER)}")
            seen_header = True
            continue
        if len(tokens) != len(DATA_HEADER):
            raise DataError(f"{path}:{number}: {len(tokens)} fields where {len(DATA_HEADER)} are expected")
        cycle, counted, written, data, read = tokens
        if counted not in ("yes", "no") or not re.fullmatch(r"[0-9a-f]{4}", data) \
                or not cycle.isdigit() or not written.isdigit() or not (read == "none" or read.isdigit()):
            raise DataError(f"{path}:{number}: cannot read {line.strip()!r}")
        cycles.append(Cycle(int(cycle), counted == "yes", int(written), int(data, 16),
                            None if read == "none" else int(read)))
    if not seen_header:
        raise DataError(f"{path} holds no header {' '.join(DATA_HEADER)}")
    try:
        return check_rules(cycles)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def expected_reads(cycles):
    """{cycle number: the data last written to the word that the cycle reads}."""
    held, expected = {}, {}
    for cycle in cycles:
        if cycle.read is not None:
            expected[cycle.number] = held[cycle.read]
        held[cycle.written] = cycle.data
    return expected


# Waveforms

def read_table(path, choices):
    block = read_block(path, header(path, choices))
    if np.any(np.diff(block[:, 0]) <= 0):
        raise DataError(f"{path}: time does not rise")
    if block[0, 0] > 0:
        raise DataError(f"{path}: the run starts at {block[0, 0]:g} s, not at 0")
    return block


def pulses(time, values, half, name):
    """Every (rise, fall) of an enable through VDD/2."""
    if values[0] >= half:
        raise DataError(f"{name} is high at the start of the run")
    found, after = [], time[0]
    while (rise := crossing(time, values, half, after, rising=True)) is not None:
        fall = crossing(time, values, half, rise, rising=False)
        if fall is None:
            raise DataError(f"{name} rises at {rise * 1e9:.3f} ns and never falls (the run ends early)")
        found.append((rise, fall))
        after = fall
    return found


def row_at(time, values, moment):
    """Every column of values interpolated at one moment inside the run."""
    index = int(np.clip(np.searchsorted(time, moment), 1, time.size - 1))
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + np.clip(share, 0, 1) * (values[index] - values[index - 1])


def rows_between(time, values, start, end):
    """The samples strictly inside (start, end) and the rows interpolated at both ends."""
    inside = (time > start) & (time < end)
    return (np.concatenate([[start], time[inside], [end]]),
            np.vstack([row_at(time, values, start), values[inside], row_at(time, values, end)]))


def state_rails(supply, words):
    """Column indexes of S and SB of the given words in the state table, and the rail of each."""
    indexes, rails, names = [], [], []
    for index, (word, bit, node) in enumerate(STATE_NODES):
        if word in words:
            indexes.append(index)
            rails.append(supply * (bit_of(initial_word(word), bit) ^ (node == "sb")))
            names.append(f"X{word}_{bit}.{node.upper()}")
    return np.array(indexes), np.array(rails), names


def cells_off(time, stored, rails, names, supply, start, end):
    """Stored nodes that leave their rail by more than the state share of VDD between start and end."""
    times, levels = rows_between(time, stored, start, end)
    distance = np.abs(levels - rails)
    worst = np.argmax(distance, axis=0)
    wrong = []
    for column in np.nonzero(distance[worst, np.arange(len(names))] > STATE_SHARE * supply)[0]:
        row = worst[column]
        wrong.append(f"{names[column]} at {levels[row, column]:.4f} V at {times[row] * 1e9:.3f} ns")
    return wrong


def judge_read(time, outputs, half, start, end, limit, expected, enable):
    """What went wrong in one read window, with the latest rise of a 1 and the highest 0 in it.

    A 1 must rise through VDD/2 inside the window and stay up until RE falls, a 0 must stay below VDD/2 for
    the whole window."""
    faults, latest, highest = [], None, None
    times, levels = rows_between(time, outputs, start, end)
    for bit in range(BITS):
        level = levels[:, bit]
        if not bit_of(expected, bit):
            peak = int(np.argmax(level))
            highest = max(highest, float(level[peak])) if highest is not None else float(level[peak])
            if level[peak] >= half:
                faults.append(f"Q{bit} glitched to {level[peak]:.4f} V at {times[peak] * 1e9:.3f} ns "
                              "where 0 was written")
            continue
        if level[0] >= half:
            faults.append(f"Q{bit} was already high as {enable} rose")
            continue
        risen = crossing(time, outputs[:, bit], half, start, rising=True)
        if risen is None or risen > limit:
            faults.append(f"Q{bit} never rose where 1 was written")
        elif risen > end:
            faults.append(f"Q{bit} came late, {(risen - end) * 1e9:.3f} ns after {enable} fell")
        else:
            later = times > risen
            low = int(np.argmin(np.where(later, level, np.inf)))
            if later.any() and level[low] < half:
                faults.append(f"Q{bit} rose at {risen * 1e9:.3f} ns and fell back to {level[low]:.4f} V at "
                              f"{times[low] * 1e9:.3f} ns, before {enable} fell")
            latest = max(latest, risen) if latest is not None else risen
    return faults, latest, highest


def span(time, start, end):
    """The slice of samples that covers start to end, with one sample either side."""
    low = max(int(np.searchsorted(time, start)) - 1, 0)
    return slice(low, int(np.searchsorted(time, end)) + 1)


def evaluate(cycles, block, states):
    """Return the figures of one run, or raise DataError where none may be printed."""
    supply = supply_of(block, SUPPLY_COLUMN)
    half = supply / 2
    time = block[:, 0]
    state_time, stored = states[:, 0], states[:, 1:]
    if state_time[0] > 0 or state_time[-1] < time[-1] - 1e-12:
        raise DataError(f"{STATE_TABLE} does not span the run")
    enable = {name: block[:, COLUMNS.index(f"v({name.lower()})")] for name in ("WE0", "WE15", "RE0", "RE15")}
    data_in, outputs = block[:, FIRST_D:FIRST_D + BITS], block[:, FIRST_Q:FIRST_Q + BITS]

    # find the writes, one per cycle in the data file's order
    writes = sorted((rise, fall, word) for word in CORNER_WORDS
                    for rise, fall in pulses(time, enable[f"WE{word}"], half, f"WE{word}"))
    if len(writes) != len(cycles):
        raise DataError(f"the run holds {len(writes)} WE pulses where the data file writes {len(cycles)} cycles")
    for (rise, fall, word), cycle in zip(writes, cycles):
        if word != cycle.written:
            raise DataError(f"the WE pulse at {rise * 1e9:.3f} ns writes word {word}, where cycle {cycle.number} "
                            f"writes word {cycle.written}")
        for moment in (rise, (rise + fall) / 2):
            levels = row_at(time, data_in, moment)
            driven = sum(1 << bit for bit in range(BITS) if levels[bit] >= half)
            if driven != cycle.data:
                raise DataError(f"D holds {driven:#06x} at {moment * 1e9:.3f} ns, inside the write of cycle "
                                f"{cycle.number}, which writes {cycle.data:#06x}")
    starts = np.array([rise for rise, _, _ in writes])
    limits = np.append(starts[1:], time[-1])

    # place every read window in its cycle
    windows = {}
    for word in CORNER_WORDS:
        for rise, fall in pulses(time, enable[f"RE{word}"], half, f"RE{word}"):
            index = int(np.searchsorted(starts, rise, side="right")) - 1
            cycle = cycles[index] if index >= 0 else None
            if cycle is None or cycle.read != word or cycle.number in windows:
                raise DataError(f"RE{word} is high from {rise * 1e9:.3f} ns, where the data file reads no word "
                                f"{word}")
            if fall > limits[index]:
                raise DataError(f"RE{word} of cycle {cycle.number} stays high into the next cycle")
            windows[cycle.number] = (rise, fall)
    missing = [cycle.number for cycle in cycles if cycle.counted and cycle.number not in windows]
    if missing:
        raise DataError(f"no read window in cycle {', '.join(map(str, missing))}")

    # check that PRE_N is high at the pin for the whole of every read window
    for number, (rise, fall) in windows.items():
        _, levels = rows_between(time, block[:, PRE_COLUMN:PRE_COLUMN + 1], rise, fall)
        if levels.min() < half:
            raise DataError(f"PRE_N is below VDD/2 while RE{cycles[number - 1].read} is high in cycle {number}")

    # check every stored node against its rail before the first write
    level = STATE_SHARE * supply
    if any(enable[f"WE{word}"][0] >= level for word in CORNER_WORDS):
        raise DataError(f"a WE pin starts above {level:.4f} V")
    check = min(crossing(time, enable[f"WE{word}"], level, time[0], rising=True) for word in CORNER_WORDS)
    indexes, rails, names = state_rails(supply, set(range(WORDS)))
    wrong = cells_off(state_time, stored[:, indexes], rails, names, supply, state_time[0], check)
    if wrong:
        raise DataError(f"state check up to {check * 1e9:.3f} ns: {len(wrong)} stored nodes off their rail: "
                        + listing(wrong))

    # judge every counted cycle. The first one watches the other words from the state check on, so that
    # the uncounted writes are covered too.
    indexes, rails, names = state_rails(supply, set(range(WORDS)) - set(CORNER_WORDS))
    expected = expected_reads(cycles)
    faults, accesses, highs = {}, [], []
    for index, cycle in enumerate(cycles):
        if not cycle.counted:
            continue
        start, end = windows[cycle.number]
        samples = span(time, start, limits[index])
        reads, latest, highest = judge_read(time[samples], outputs[samples], half, start, end, limits[index],
                                            expected[cycle.number], f"RE{cycle.read}")
        since = check if index == UNCOUNTED else starts[index]
        samples = span(state_time, since, limits[index])
        moved = cells_off(state_time[samples], stored[samples][:, indexes], rails, names, supply, since,
                          limits[index])
        if moved:
            reads.append(f"{len(moved)} cells of the other words left their rail: {listing(moved)}")
        faults[cycle.number] = reads
        if not reads:
            accesses += [latest - start] if latest is not None else []
            highs += [highest] if highest is not None else []
    return {
        "supply": supply, "check": check, "faults": faults, "expected": expected,
        "cycle": (starts[-1] - starts[0]) / (len(starts) - 1), "windows": windows, "starts": starts,
        "access": max(accesses) if accesses else None, "read0_high": max(highs) if highs else None,
    }


def measure(folder):
    folder = Path(folder)
    cycles = read_data(folder / DATA_COPY)
    block = read_table(folder / TABLE, (COLUMNS,))
    states = read_table(folder / STATE_TABLE, (STATE_COLUMNS, EXTRACTED_STATE_COLUMNS))
    return cycles, evaluate(cycles, block, states)


def report(folder):
    """Print the figures of a run folder, or say on stderr why there are none."""
    try:
        cycles, figures = measure(folder)
    except (DataError, ValueError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1

    print(f"pattern: supply {figures['supply']:g} V, every stored node on its rail up to "
          f"{figures['check'] * 1e9:.3f} ns", file=sys.stderr)
    for cycle in cycles:
        found = figures["faults"].get(cycle.number)
        if found:
            print(f"pattern: cycle {cycle.number} (reads word {cycle.read}, expects "
                  f"{figures['expected'][cycle.number]:#06x}): " + "; ".join(found), file=sys.stderr)
    good = sum(not found for found in figures["faults"].values())
    print(f"good_cycles = {good}")
    print(f"cycle_ns = {figures['cycle'] * 1e9:.3f}")

    # the slowest read of a 1 and the highest Q of a read 0 over the good cycles, for the record
    if figures["access"] is not None:
        print(f"access_ns = {figures['access'] * 1e9:.4f}")
    if figures["read0_high"] is not None:
        print(f"read0_high_mv = {figures['read0_high'] * 1e3:.2f}")
    return 0


# Signoff's command

def netlist_is_flat(path):
    """True for the extracted array, False for the hierarchical schematic, from the names that it holds."""
    text = Path(path).read_text(errors="replace").lower()
    if re.search(r"\bx0_0_s\b", text):
        return True
    if re.search(r"^\.subckt\s+onarow_bitcell8t\b", text, re.MULTILINE):
        return False
    raise DataError(f"{path} holds neither the bitcell subcircuit nor the flat stored node x0_0_s")


def deck_script():
    spec = importlib.util.spec_from_file_location("pattern_deck", DECK_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DataError(f"{', '.join(missing)} not set; give a run folder to measure one")
    return {name: os.environ[name] for name in names}


def simulate(table):
    """Type out the deck for signoff's corner and supply, run it, and measure it."""
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        netlist = Path(settings["SIGNOFF_NETLIST"])
        script = deck_script()
        corner, vdd = settings["SIGNOFF_CORNER"], float(settings["SIGNOFF_VDD"])
        text = script.deck_text(corner, vdd, settings["SIGNOFF_HEADER"], str(netlist), netlist_is_flat(netlist),
                                table=table, data=DATA)
        plan = script.cycle_timing(corner, vdd, table)
    except (DataError, timing.TableError, ValueError, OSError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1

    # remove the tables of an earlier run, so that none of them is measured by mistake
    for name in (TABLE, STATE_TABLE, LOG):
        (folder / name).unlink(missing_ok=True)
    shutil.copyfile(DATA, folder / DATA_COPY)
    script.write_deck(text, folder / DECK)
    print(f"pattern: running ngspice on {folder / DECK}", file=sys.stderr, flush=True)
    with (folder / LOG).open("w") as log:
        status = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        print(f"pattern: ngspice exited with {status}, see {folder / LOG}", file=sys.stderr)
        return 1
    for name in (TABLE, STATE_TABLE):
        if not (folder / name).is_file():
            print(f"pattern: ngspice wrote no {name}, see {folder / LOG}", file=sys.stderr)
            return 1

    # check the end of the run, because a transient that gave up early still writes what it reached
    reached = last_time(folder / TABLE)
    if reached is None or reached < (plan.stop_ns - plan.step_ns) * 1e-9:
        print(f"pattern: {TABLE} ends at {reached} s, before the transient's stop at {plan.stop_ns:g} ns, "
              f"see {folder / LOG}", file=sys.stderr)
        return 1
    return report(folder)


def last_time(path):
    """The first value of the last line of a table, or None."""
    with Path(path).open("rb") as table:
        table.seek(0, os.SEEK_END)
        table.seek(max(table.tell() - 65536, 0))
        lines = table.read().decode(errors="replace").split("\n")
    tokens = next((line.split() for line in reversed(lines) if line.strip()), [])
    try:
        return float(tokens[0])
    except (IndexError, ValueError):
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onarow.measure.pattern",
                                     description="Run the pattern bench for signoff, or measure a run folder.")
    parser.add_argument("folder", nargs="?", help="a run folder to measure, in place of a run")
    parser.add_argument("--table", type=Path, default=timing.TABLE, help="the write timing table")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if options.folder is not None:
        return report(options.folder)
    return simulate(options.table.resolve())


if __name__ == "__main__":
    sys.exit(main())
