"""Pattern bench, its data and its measurement"""

import functools
import importlib.util
import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from onarow import timing
from onarow.measure import pattern
from onarow.measure.wrdata import DataError
from bench_tables import DAMAGES, assert_no_figure, damage_file, run_post

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_script", ROOT / "xschem" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


deck = load("pattern")
generator = load("pattern_data")

SUPPLY = 1.2
HALF = SUPPLY / 2
STEP_S = 50e-12
EDGE_S = 100e-12

# Synthetic timing, shorter than the deck's so that the tables stay small. Every corner of every
# waveform lies on the 50 ps grid, so each crossing of VDD/2 falls on a sample.
START_S = 2e-9
CYCLE_S = 6e-9
PULSE_S = 1.2e-9
HOLD_S = 1.1e-9
LEAD_S = 0.4e-9
WINDOW_S = 3e-9
ACCESS_S = 1e-9
# Q of a read 1 falls this long after RE, in the precharge
RELEASE_S = 0.3e-9
END_S = START_S + pattern.CYCLES * CYCLE_S + EDGE_S

CYCLES = pattern.read_data(pattern.DATA)
EXPECTED = pattern.expected_reads(CYCLES)
COUNTED = [cycle.number for cycle in CYCLES if cycle.counted]


def start_of(number):
    return START_S + (number - 1) * CYCLE_S


def window_of(number):
    """RE's crossings of VDD/2 in a counted cycle."""
    rise = start_of(number) + LEAD_S
    return rise, rise + WINDOW_S


def ramp(time, start, end, low, high):
    return low + (high - low) * np.clip((time - start) / (end - start), 0, 1)


def step(time, moment, low, high):
    """low to high, crossing halfway at moment over one edge."""
    return ramp(time, moment - EDGE_S / 2, moment + EDGE_S / 2, low, high)


def pulse(time, rise, fall):
    return step(time, rise, 0, SUPPLY) - step(time, fall, 0, SUPPLY)


def bump(time, when, level, base=0.0, width=100e-12):
    """A triangle from base to level at when."""
    shape = np.clip(1 - np.abs(time - when) / width, 0, None)
    return shape * (level - base)


def ones(data):
    return [bit for bit in range(pattern.BITS) if pattern.bit_of(data, bit)]


def zeros(data):
    return [bit for bit in range(pattern.BITS) if not pattern.bit_of(data, bit)]


def pins(reads=None, access=None, extra=None, end=END_S):
    """The pin table of a run, with reads[cycle] = the word that Q returns, access[(cycle, bit)] = the time
    from RE at VDD/2 to Q at VDD/2 (None for a Q that never rises) and extra[name] = a function of time
    that is added to a column."""
    block = clean_pins(tuple(sorted((reads or {}).items())), tuple(sorted((access or {}).items())), end).copy()
    for name, function in (extra or {}).items():
        block[:, pattern.COLUMNS.index(name)] += function(block[:, 0])
    return block


@functools.lru_cache(maxsize=8)
def clean_pins(reads, access, end):
    time = np.arange(int(round(end / STEP_S)) + 1) * STEP_S
    columns = {name: np.zeros(time.size) for name in pattern.COLUMNS[1:]}
    columns["v(vdd)"][:] = SUPPLY
    reads, access = dict(reads), dict(access)
    cycles = CYCLES
    for index, cycle in enumerate(cycles):
        start = start_of(cycle.number)
        columns[f"v(we{cycle.written})"] += pulse(time, start, start + PULSE_S)
        columns[f"v(xdut.wwl{cycle.written})"] += pulse(time, start + 0.2e-9, start + PULSE_S + 0.3e-9)

        # D holds the cycle's data until the hold after its WE falls
        since = 0.0 if index == 0 else start_of(cycle.number - 1) + PULSE_S + HOLD_S
        until = end + CYCLE_S if index == len(cycles) - 1 else start + PULSE_S + HOLD_S
        for bit in ones(cycle.data):
            columns[f"v(d{bit})"] += (step(time, since, 0, SUPPLY) if index else SUPPLY) - step(time, until, 0, SUPPLY)
        if cycle.read is None:
            continue

        # read the word through RE inside PRE_N
        rise, fall = window_of(cycle.number)
        columns[f"v(re{cycle.read})"] += pulse(time, rise, fall)
        columns["v(pre_n)"] += pulse(time, start, fall + EDGE_S)
        columns["v(xdut.pre_nb)"] += pulse(time, start + 0.2e-9, fall + EDGE_S + 0.2e-9)
        for bit in ones(reads.get(cycle.number, EXPECTED[cycle.number])):
            delay = access.get((cycle.number, bit), ACCESS_S)
            if delay is None:
                continue
            columns[f"v(q{bit})"] += pulse(time, rise + delay, max(fall, rise + delay) + RELEASE_S)
    return np.column_stack([time, *(columns[name] for name in pattern.COLUMNS[1:])])


def state_times(end=END_S):
    """Samples of the state table: the start, each cycle's start, its write done and its read, and the end."""
    moments = [0.0, 1e-9]
    for number in range(1, pattern.CYCLES + 1):
        start = start_of(number)
        moments += [start, start + 1.5e-9, start + 3e-9]
    return np.array(sorted({moment for moment in moments if moment < end} | {end}))


def states(changes=None, end=END_S):
    """S and SB of every cell, with the corner words taking each write as its WE falls and changes[(name,
    time)] = level."""
    time = state_times(end)
    held = {word: np.full(time.size, pattern.initial_word(word)) for word in range(pattern.WORDS)}
    for cycle in CYCLES:
        held[cycle.written][time >= start_of(cycle.number) + 1.5e-9] = cycle.data
    columns = {}
    for word in range(pattern.WORDS):
        for bit in range(pattern.BITS):
            high = (held[word] >> bit) & 1
            columns[f"v(xdut.x{word}_{bit}.s)"] = SUPPLY * high
            columns[f"v(xdut.x{word}_{bit}.sb)"] = SUPPLY * (1 - high)
    for (name, moment), level in (changes or {}).items():
        row = int(np.argmin(np.abs(time - moment)))
        assert abs(time[row] - moment) < 1e-15, f"no state sample at {moment}"
        columns[name] = columns[name].astype(float)
        columns[name][row] = level
    return np.column_stack([time, *(columns[name] for name in pattern.STATE_COLUMNS[1:])])


def judge(**options):
    """The faults of every counted cycle of a synthetic run, read straight from arrays."""
    changes = options.pop("states", None)
    return pattern.evaluate(CYCLES, pins(**options), states(changes))


def bad_cycles(result):
    return {number: found for number, found in result["faults"].items() if found}


def write_table(path, names, block):
    with path.open("w") as table:
        table.write(" ".join(names) + "\n")
        np.savetxt(table, block, fmt="%.9e")


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    write_table(folder / pattern.TABLE, pattern.COLUMNS, pins())
    write_table(folder / pattern.STATE_TABLE, pattern.STATE_COLUMNS, states())
    shutil.copyfile(pattern.DATA, folder / pattern.DATA_COPY)
    return folder


@pytest.fixture
def run(clean_run, tmp_path):
    for name in (pattern.TABLE, pattern.STATE_TABLE, pattern.DATA_COPY):
        shutil.copyfile(clean_run / name, tmp_path / name)
    return tmp_path


def figures(folder, capsys):
    return run_post(pattern.main, folder, capsys)


# A clean run

def test_clean_run_counts_every_cycle(run, capsys):
    print("a clean synthetic run of 26 cycles of 6 ns", flush=True)
    status, printed, captured = figures(run, capsys)
    assert status == 0
    assert printed == {"good_cycles": "24", "cycle_ns": "6.000", "access_ns": f"{ACCESS_S * 1e9:.4f}",
                       "read0_high_mv": "0.00"}
    assert "cycle " not in captured.err


def test_extracted_node_names_are_read(run, capsys):
    print("the state table with the flat names of the extracted array", flush=True)
    write_table(run / pattern.STATE_TABLE, pattern.EXTRACTED_STATE_COLUMNS, states())
    status, printed, _ = figures(run, capsys)
    assert status == 0 and printed["good_cycles"] == "24"


def test_expected_words_follow_the_last_write():
    print("bookkeeping of the committed data file", flush=True)
    assert EXPECTED[3] == 0x5555 and EXPECTED[4] == CYCLES[2].data
    for number in COUNTED[1:]:
        assert EXPECTED[number] == CYCLES[number - 2].data


# Read-back

ORDERS = [3, 4, 25, 26]


def previous_data(number):
    """The data that the word read in a cycle held before its last write."""
    word = CYCLES[number - 1].read
    writes = [cycle.data for cycle in CYCLES[:number - 1] if cycle.written == word]
    return writes[-2] if len(writes) > 1 else pattern.initial_word(word)


@pytest.mark.parametrize("number", ORDERS)
def test_read_returning_the_previous_data_fails_its_cycle(number):
    previous = previous_data(number)
    assert previous != EXPECTED[number]
    print(f"cycle {number} reads {previous:#06x}, the data before the last write of word "
          f"{CYCLES[number - 1].read}", flush=True)
    result = judge(reads={number: previous})
    assert set(bad_cycles(result)) == {number}
    assert all("glitched" in fault or "never rose" in fault for fault in result["faults"][number])


@pytest.mark.parametrize("number", ORDERS)
@pytest.mark.parametrize("delay, fault", [(WINDOW_S - 0.1e-9, None), (WINDOW_S + 0.1e-9, "came late"),
                                          (None, "never rose")])
def test_read_1_late_or_never(number, delay, fault):
    bit = ones(EXPECTED[number])[0]
    print(f"cycle {number}: Q{bit} rises {delay} s after RE", flush=True)
    result = judge(access={(number, bit): delay})
    if fault is None:
        assert bad_cycles(result) == {}
    else:
        assert set(bad_cycles(result)) == {number}
        assert len(result["faults"][number]) == 1
        assert result["faults"][number][0].startswith(f"Q{bit} {fault}")


@pytest.mark.parametrize("number", ORDERS)
@pytest.mark.parametrize("when, level, width, good", [
    (1.5e-9, HALF + 1e-3, 100e-12, False), (1.5e-9, HALF - 1e-3, 100e-12, True),
    (-0.15e-9, SUPPLY, 100e-12, True), (WINDOW_S + 0.15e-9, SUPPLY, 100e-12, True),
    (-0.05e-9, SUPPLY, 200e-12, False), (WINDOW_S + 0.05e-9, SUPPLY, 200e-12, False),
])
def test_read_0_glitch_inside_and_outside_the_window(number, when, level, width, good):
    bit = zeros(EXPECTED[number])[0]
    rise, _ = window_of(number)
    print(f"cycle {number}: Q{bit}, which reads 0, peaks at {level:.3f} V {when * 1e9:g} ns after RE, "
          f"{width * 1e12:g} ps either side", flush=True)
    result = judge(extra={f"v(q{bit})": lambda time: bump(time, rise + when, level, width=width)})
    if good:
        assert bad_cycles(result) == {}
    else:
        assert set(bad_cycles(result)) == {number}
        assert result["faults"][number][0].startswith(f"Q{bit} glitched")


@pytest.mark.parametrize("first, second", [(0.9, 0.7), (0.7, 0.9)])
def test_read_0_glitch_names_the_highest_peak_in_both_orders(first, second):
    number = 9
    bit = zeros(EXPECTED[number])[0]
    rise, _ = window_of(number)
    print(f"cycle {number}: Q{bit} peaks at {first} V and then at {second} V inside the window", flush=True)
    result = judge(extra={f"v(q{bit})": lambda time: bump(time, rise + 1e-9, first) + bump(time, rise + 2e-9, second)})
    assert set(bad_cycles(result)) == {number}
    assert result["faults"][number] == [f"Q{bit} glitched to 0.9000 V at "
                                        f"{(rise + (1e-9 if first > second else 2e-9)) * 1e9:.3f} ns "
                                        "where 0 was written"]


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_read_1_falling_back_names_the_lowest_level_in_both_orders(first, second):
    number = 10
    bit = ones(EXPECTED[number])[0]
    rise, _ = window_of(number)
    print(f"cycle {number}: Q{bit} dips to {first} V and then to {second} V after its rise", flush=True)
    result = judge(extra={f"v(q{bit})": lambda time: bump(time, rise + 1.5e-9, first, SUPPLY)
                          + bump(time, rise + 2.5e-9, second, SUPPLY)})
    assert set(bad_cycles(result)) == {number}
    assert "fell back to 0.3000 V" in result["faults"][number][0]


@pytest.mark.parametrize("number", ORDERS)
@pytest.mark.parametrize("offset, good", [(-1e-3, False), (1e-3, True)])
def test_read_1_falling_back_before_re_falls(number, offset, good):
    bit = ones(EXPECTED[number])[-1]
    rise, _ = window_of(number)
    level = HALF + offset
    print(f"cycle {number}: Q{bit} rises, then dips to {level:.3f} V before RE falls", flush=True)
    result = judge(extra={f"v(q{bit})": lambda time: bump(time, rise + 2.5e-9, level, SUPPLY)})
    if good:
        assert bad_cycles(result) == {}
    else:
        assert set(bad_cycles(result)) == {number}
        assert "fell back" in result["faults"][number][0]


@pytest.mark.parametrize("number", ORDERS)
def test_read_1_falling_for_good_before_re_falls(number):
    bit = ones(EXPECTED[number])[0]
    rise, fall = window_of(number)
    print(f"cycle {number}: Q{bit} rises and is back at 0 V 0.5 ns before RE falls", flush=True)
    result = judge(extra={f"v(q{bit})": lambda time: -step(time, fall - 0.5e-9, 0, SUPPLY)
                          + step(time, fall + RELEASE_S, 0, SUPPLY)})
    assert set(bad_cycles(result)) == {number}
    assert "fell back" in result["faults"][number][0]


def test_q_already_high_as_the_window_opens_fails():
    number = 5
    bit = ones(EXPECTED[number])[0]
    rise, _ = window_of(number)
    print(f"cycle {number}: Q{bit} is high from 1 ns before RE rises", flush=True)
    result = judge(extra={f"v(q{bit})": lambda time: pulse(time, rise - 1e-9, rise + ACCESS_S)})
    assert set(bad_cycles(result)) == {number}
    assert "already high" in result["faults"][number][0]


@pytest.mark.parametrize("first, second", [(3, 26), (26, 3)])
def test_every_bad_cycle_is_counted_in_both_orders(first, second, capsys):
    print(f"bad reads in cycles {first} and {second}", flush=True)
    for number in (first, second):
        assert number in EXPECTED
    bits = {number: ones(EXPECTED[number])[0] for number in (first, second)}
    result = judge(access={(number, bit): None for number, bit in bits.items()})
    assert set(bad_cycles(result)) == {first, second}
    assert sum(not found for found in result["faults"].values()) == 22


# Other words and the state check

CELLS = ["v(xdut.x1_0.s)", "v(xdut.x1_0.sb)", "v(xdut.x14_15.s)", "v(xdut.x7_8.sb)"]


def rail_of(name):
    word, bit, node = re.fullmatch(r"v\(xdut\.x(\d+)_(\d+)\.(s|sb)\)", name).groups()
    return SUPPLY * (pattern.bit_of(pattern.initial_word(int(word)), int(bit)) ^ (node == "sb"))


def off_rail(name, offset):
    rail = rail_of(name)
    distance = pattern.STATE_SHARE * SUPPLY + offset
    return rail + distance if rail == 0 else rail - distance


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("number", [3, 4, 26])
@pytest.mark.parametrize("offset, good", [(-1e-3, True), (1e-3, False)])
def test_other_word_leaving_its_rail(name, number, offset, good):
    level = off_rail(name, offset)
    moment = start_of(number) + 3e-9
    print(f"{name} at {level:.4f} V at {moment * 1e9:g} ns, in cycle {number}", flush=True)
    result = judge(states={(name, moment): level})
    if good:
        assert bad_cycles(result) == {}
    else:
        assert set(bad_cycles(result)) == {number}
        assert "left their rail" in result["faults"][number][-1]


@pytest.mark.parametrize("first, second", [(0.1, 0.13), (0.13, 0.1)])
def test_other_word_names_its_worst_sample_in_both_orders(first, second):
    name = "v(xdut.x2_0.s)"
    assert rail_of(name) == 0
    moments = (start_of(10) + 1.5e-9, start_of(10) + 3e-9)
    print(f"{name} at {first} V and then {second} V in cycle 10", flush=True)
    result = judge(states={(name, moments[0]): first, (name, moments[1]): second})
    assert set(bad_cycles(result)) == {10}
    assert "X2_0.S at 0.1300 V" in result["faults"][10][-1]


def test_other_word_moving_in_an_uncounted_cycle_fails_the_first_counted():
    name = "v(xdut.x5_5.sb)"
    moment = start_of(1) + 3e-9
    print(f"{name} leaves its rail at {moment * 1e9:g} ns, in the first uncounted write", flush=True)
    result = judge(states={(name, moment): off_rail(name, 1e-3)})
    assert set(bad_cycles(result)) == {3}


@pytest.mark.parametrize("name", ["v(xdut.x0_3.s)", "v(xdut.x15_3.sb)", "v(xdut.x9_12.s)"])
@pytest.mark.parametrize("offset, good", [(-1e-3, True), (1e-3, False)])
def test_state_check_either_side_of_its_bound(name, offset, good):
    level = off_rail(name, offset)
    print(f"{name} at {level:.4f} V at 1 ns, before the first write", flush=True)
    if good:
        assert bad_cycles(judge(states={(name, 1e-9): level})) == {}
    else:
        with pytest.raises(DataError, match="state check"):
            judge(states={(name, 1e-9): level})


def test_failed_state_check_prints_no_figure(run, capsys):
    name = "v(xdut.x15_0.s)"
    print(f"{name} off its rail before the first write", flush=True)
    write_table(run / pattern.STATE_TABLE, pattern.STATE_COLUMNS, states({(name, 1e-9): off_rail(name, 1e-3)}))
    result = figures(run, capsys)
    assert_no_figure(*result)
    assert "X15_0.S at" in result[2].err


# The run's shape

def test_pre_n_low_inside_a_read_window_fails():
    rise, _ = window_of(7)
    print("PRE_N dips to 0 V inside the read of cycle 7", flush=True)
    with pytest.raises(DataError, match="PRE_N"):
        judge(extra={"v(pre_n)": lambda time: -bump(time, rise + 1e-9, SUPPLY, 0)})


def test_missing_read_window_fails():
    print("RE of cycle 12 never rises", flush=True)
    rise, fall = window_of(12)
    with pytest.raises(DataError, match="no read window in cycle 12"):
        judge(extra={f"v(re{CYCLES[11].read})": lambda time: -pulse(time, rise, fall)})


def test_read_of_the_wrong_word_fails():
    rise, fall = window_of(12)
    wrong = CYCLES[11].written
    print(f"cycle 12 raises RE{wrong} as well", flush=True)
    with pytest.raises(DataError, match=f"RE{wrong}"):
        judge(extra={f"v(re{wrong})": lambda time: pulse(time, rise, fall)})


def test_d_changing_inside_a_write_fails():
    start = start_of(8)
    bit = 0
    print(f"D{bit} flips inside the WE pulse of cycle 8", flush=True)
    high = pattern.bit_of(CYCLES[7].data, bit)
    sign = -1 if high else 1
    with pytest.raises(DataError, match="D holds"):
        judge(extra={f"v(d{bit})": lambda time: sign * step(time, start + 0.5e-9, 0, SUPPLY)})


def test_missing_write_fails():
    start = start_of(9)
    print("WE of cycle 9 never rises", flush=True)
    with pytest.raises(DataError, match="WE pulses"):
        judge(extra={f"v(we{CYCLES[8].written})": lambda time: -pulse(time, start, start + PULSE_S)})


def test_run_ending_inside_the_last_read_fails():
    rise, _ = window_of(26)
    print("the run ends 1 ns into the last read window", flush=True)
    with pytest.raises(DataError):
        pattern.evaluate(CYCLES, pins(end=rise + 1e-9), states(end=rise + 1e-9))


def test_state_table_ending_early_fails():
    print("the state table ends 10 ns before the pin table", flush=True)
    with pytest.raises(DataError, match="span"):
        pattern.evaluate(CYCLES, pins(), states(end=END_S - 10e-9))


# Bad input

@pytest.mark.parametrize("name", [pattern.TABLE, pattern.STATE_TABLE])
@pytest.mark.parametrize("kind", DAMAGES)
def test_bad_table_fails(run, capsys, name, kind):
    print(f"{name}: {kind}", flush=True)
    damage_file(run / name, kind)
    assert_no_figure(*figures(run, capsys))


# The data file's first lines are comments, so "wrong header" of the shared list only edits a comment
@pytest.mark.parametrize("kind", [kind for kind in DAMAGES if kind != "wrong header"] + ["garbled header"])
def test_bad_data_file_fails(run, capsys, kind):
    print(f"{pattern.DATA_COPY}: {kind}", flush=True)
    path = run / pattern.DATA_COPY
    if kind == "garbled header":
        path.write_text(path.read_text().replace("written data", "written word"))
    else:
        damage_file(path, kind)
    assert_no_figure(*figures(run, capsys))


def broken(change):
    cycles = list(CYCLES)
    change(cycles)
    return cycles


RULE_BREAKS = {
    "repeats its own word": lambda cycles: cycles.__setitem__(4, replace(cycles[4], data=cycles[2].data)),
    "repeats the other word": lambda cycles: cycles.__setitem__(4, replace(cycles[4], data=cycles[3].data)),
    "a setup write changed": lambda cycles: cycles.__setitem__(0, replace(cycles[0], data=0x5555)),
    "two writes to one word": lambda cycles: cycles.__setitem__(5, replace(cycles[5], written=0, read=15)),
    "a counted cycle without a read": lambda cycles: cycles.__setitem__(9, replace(cycles[9], read=None)),
    "an uncounted cycle counted": lambda cycles: cycles.__setitem__(1, replace(cycles[1], counted=True, read=0)),
    "a cycle missing": lambda cycles: cycles.pop(),
    "cycles out of order": lambda cycles: cycles.__setitem__(7, replace(cycles[7], number=9)),
    "bit 3 of word 0 never written 0": lambda cycles: [
        cycles.__setitem__(index, replace(cycle, data=cycle.data | 8))
        for index, cycle in enumerate(cycles) if cycle.counted and cycle.written == 0],
    "bit 15 of word 15 never written 1": lambda cycles: [
        cycles.__setitem__(index, replace(cycle, data=cycle.data & 0x7FFF))
        for index, cycle in enumerate(cycles) if cycle.counted and cycle.written == 15],
}


@pytest.mark.parametrize("case", RULE_BREAKS)
def test_data_breaking_a_rule_fails(case):
    print(f"a data file in which {case}", flush=True)
    cycles = broken(RULE_BREAKS[case])
    with pytest.raises(DataError):
        pattern.check_rules(cycles)


def test_data_file_breaking_a_rule_prints_no_figure(run, capsys):
    print("a data file whose cycle 5 writes the data that word 0 already holds", flush=True)
    cycles = broken(RULE_BREAKS["repeats its own word"])
    lines = generator.data_text(CYCLES).splitlines()
    lines = [line.replace(f" {CYCLES[4].data:04x} ", f" {cycles[4].data:04x} ") if line.startswith("5 ") else line
             for line in lines]
    (run / pattern.DATA_COPY).write_text("\n".join(lines) + "\n")
    result = figures(run, capsys)
    assert_no_figure(*result)
    assert "already holds" in result[2].err


def test_committed_data_equals_a_fresh_draw():
    print("comparing", pattern.DATA.name, "with a fresh draw of xschem/pattern_data.py", flush=True)
    assert pattern.DATA.read_text() == generator.data_text(generator.draw())
    assert pattern.DATA.read_text().splitlines()[0].endswith(f"random.Random({generator.SEED})")
    assert "xschem/pattern_data.py" in pattern.DATA.read_text().splitlines()[1]


def test_committed_data_meets_its_rules():
    print("checking the rules of", pattern.DATA.name, flush=True)
    assert len(CYCLES) == 26 and len(COUNTED) == 24
    assert [(cycle.written, cycle.data) for cycle in CYCLES[:2]] == [(0, 0xAAAA), (15, 0x5555)]
    held = {}
    for cycle in CYCLES:
        if cycle.counted:
            assert cycle.read == 15 - cycle.written
            assert cycle.data not in (held[0], held[15])
        held[cycle.written] = cycle.data
    for word in (0, 15):
        written = [cycle.data for cycle in CYCLES if cycle.counted and cycle.written == word]
        assert all(0 < sum((data >> bit) & 1 for data in written) < len(written) for bit in range(16))


# The deck

ROWS_12 = {"tt_27": (1.0, 0.9, 0.3), "fs_27": (1.0, 0.9, 0.3), "ss_n40": (1.0, 0.9, 0.3), "ff_125": (1.0, 0.9, 0.3)}
ROWS_10 = {"tt_27": (50, 40, 5), "ss_n40": (50, 40, 5)}


def write_timing(path, rows_12=ROWS_12, rows_10=ROWS_10):
    lines = ["# test table", ",".join(timing.COLUMNS)]
    for vdd, rows in ((1.2, rows_12), (1.0, rows_10)):
        for corner, (pulse_ns, hold_ns, setup_ns) in rows.items():
            lines.append(f"{corner},{vdd},{pulse_ns},{hold_ns},{setup_ns},0.025,test")
    path.write_text("\n".join(lines) + "\n")
    return path


def sources(text):
    """{source: [(time in ns, high)]} of every PWL source of a deck, with continuation lines joined."""
    joined = re.sub(r"\n\+ ", " ", text)
    found = {}
    for line in joined.splitlines():
        match = re.fullmatch(r"v(\w+) (\w+) 0 pwl (.*)", line)
        if not match or match.group(2) == "hold":
            continue
        tokens = match.group(3).split()
        corners = []
        for moment, level in zip(tokens[::2], tokens[1::2]):
            assert level in ("0", "{vdd}"), line
            corners.append((0.0 if moment == "0" else float(moment.removesuffix("n")), level == "{vdd}"))
        found[match.group(2)] = corners
    return found


def crossings(corners):
    """(time, rising) of every edge, where each edge is a pair of corners one edge apart."""
    edges = []
    for (before, low), (after, high) in zip(corners, corners[1:]):
        if low != high:
            assert after - before == pytest.approx(0.1), "an edge that is not 100 ps"
            edges.append(((before + after) / 2, high))
    return edges


def deck_for(tmp_path, corner="tt_27", vdd=1.2, flat=True, **rows):
    table = write_timing(tmp_path / "write_timing.csv", **rows)
    return deck.deck_text(corner, vdd, "/runs/header.spice", "/runs/cells.spice", flat, table=table)


@pytest.mark.parametrize("corner, vdd, rows_12, rows_10, cycle_ns", [
    ("tt_27", 1.2, ROWS_12, ROWS_10, 9),
    ("ss_n40", 1.0, ROWS_12, ROWS_10, 140),
    ("fs_27", 1.2, {"tt_27": (1.0, 0.9, 0.3), "fs_27": (1.3, 1.1, 0.6)}, ROWS_10, 9),
    ("tt_27", 1.2, {"tt_27": (1.0, 0.9, 0.3), "ss_n40": (4.0, 4.0, 0.4)}, ROWS_10, 12),
    ("ss_n40", 1.2, {"ss_n40": (4.0, 4.0, 0.4), "tt_27": (1.0, 0.9, 0.3)}, ROWS_10, 12),
    ("tt_27", 1.2, {"tt_27": (1.0, 0.9, 0.3), "ff_125": (0.5, 0.5, 2.1)}, ROWS_10, 11),
    ("tt_27", 1.0, ROWS_12, {"tt_27": (20, 15, 5), "ss_n40": (60, 45, 12)}, 160),
    ("ss_n40", 1.0, ROWS_12, {"ss_n40": (60, 45, 12), "tt_27": (20, 15, 5)}, 160),
    ("tt_27", 1.2, {"tt_27": (1.0, 0.9, -0.5)}, ROWS_10, 9),
])
def test_deck_edges_follow_the_table(tmp_path, corner, vdd, rows_12, rows_10, cycle_ns):
    rows = rows_12 if vdd > 1.1 else rows_10
    pulse_ns, hold_ns, setup_ns = rows[corner]
    print(f"{corner} at {vdd} V: t_pulse {pulse_ns}, t_hold {hold_ns}, t_setup {setup_ns} ns, cycle {cycle_ns} ns",
          flush=True)
    text = deck_for(tmp_path, corner, vdd, rows_12=rows_12, rows_10=rows_10)
    edges = {name: crossings(corners) for name, corners in sources(text).items()}
    lead = max(1.2 * setup_ns, 0.8 * setup_ns, 0)
    window, precharge, step_ns = (4, 4, 0.1) if vdd > 1.1 else (50, 60, 0.5)

    # one WE pulse per cycle, 1.2 t_pulse between its crossings, the first at 2 ns
    starts = [2 + (number - 1) * cycle_ns for number in range(1, 27)]
    writes = sorted((time, word) for word in (0, 15) for time, rising in edges[f"we{word}"] if rising)
    assert [time for time, _ in writes] == pytest.approx(starts)
    assert [word for _, word in writes] == [cycle.written for cycle in CYCLES]
    falls = sorted(time for word in (0, 15) for time, rising in edges[f"we{word}"] if not rising)
    assert [fall - rise for (rise, _), fall in zip(writes, falls)] == pytest.approx([1.2 * pulse_ns] * 26)

    # D changes 1.2 t_hold after WE falls, to the next cycle's data, and is stable d_lead before every WE
    for bit in range(16):
        changes = [time for time, _ in edges[f"d{bit}"]]
        expected = [fall + 1.2 * hold_ns for index, fall in enumerate(falls[:-1])
                    if pattern.bit_of(CYCLES[index].data ^ CYCLES[index + 1].data, bit)]
        assert changes == pytest.approx(expected)
        for rise, _ in writes:
            before = [time for time in changes if time < rise]
            assert not before or rise - max(before) >= timing.d_lead_ns(vdd) - 1e-9
        assert sources(text)[f"d{bit}"][0][1] == bool(pattern.bit_of(CYCLES[0].data, bit))

    # PRE_N rises with the cycle, RE a lead later, RE stays up for the window, PRE_N falls an edge after RE
    reads = sorted((time, word) for word in (0, 15) for time, rising in edges[f"re{word}"] if rising)
    read_falls = sorted(time for word in (0, 15) for time, rising in edges[f"re{word}"] if not rising)
    pre_rises = [time for time, rising in edges["pre_n"] if rising]
    pre_falls = [time for time, rising in edges["pre_n"] if not rising]
    assert [word for _, word in reads] == [cycle.read for cycle in CYCLES if cycle.counted]
    assert pre_rises == pytest.approx(starts[2:])
    assert [time - pre for (time, _), pre in zip(reads, pre_rises)] == pytest.approx([lead] * 24)
    assert all(time >= pre - 1e-9 for (time, _), pre in zip(reads, pre_rises))
    assert [fall - rise for (rise, _), fall in zip(reads, read_falls)] == pytest.approx([window] * 24)
    assert [pre - fall for pre, fall in zip(pre_falls, read_falls)] == pytest.approx([0.1] * 24)
    assert all(rise - fall >= precharge - 1e-9 for fall, rise in zip(pre_falls, pre_rises[1:]))
    assert sources(text)["pre_n"][0] == (0.0, False) and pre_rises[0] > 2 + cycle_ns

    # the transient ends an edge after cycle 26
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.MULTILINE).groups()
    assert [float(value.removesuffix("n")) for value in tran] == pytest.approx(
        [step_ns, 2 + 26 * cycle_ns + 0.1, step_ns])


def test_cycle_covers_every_corner_of_the_supply(tmp_path):
    print("the cycle at 1.2 V follows the slowest corner of the table, whichever row it is in", flush=True)
    table = write_timing(tmp_path / "t.csv", rows_12={"tt_27": (1.0, 0.9, 0.3), "ss_n40": (4.0, 4.0, 0.4)})
    assert deck.cycle_timing("tt_27", 1.2, table).cycle_ns == 12
    assert deck.cycle_timing("ss_n40", 1.2, table).cycle_ns == 12
    assert deck.cycle_timing("tt_27", 1.0, table).cycle_ns == 140


def test_deck_shape(tmp_path):
    print("checking the includes, options, switches and tables of a flat deck", flush=True)
    text = deck_for(tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "onarow_array8t_16x16" in lines[0] and "tt_27" in lines[0]
    assert ".include /runs/header.spice" in lines and ".include /runs/cells.spice" in lines
    assert ".option gmin=1e-15" in lines
    assert not re.search(r"^\.param\s+vdd", text, re.MULTILINE | re.IGNORECASE)
    assert not re.search(r"^\.lib", text, re.MULTILINE)
    switches = [line.split() for line in lines if re.match(r"s\d+_\d+ ", line)]
    assert len(switches) == 256
    for name, node, rail, *rest in switches:
        word, bit = map(int, name[1:].split("_"))
        assert node == f"xdut.x{word}_{bit}_s"
        assert rail == ("vdd" if pattern.bit_of(pattern.initial_word(word), bit) else "0")
        assert rest == ["hold", "0", "hold"]
    control = text[text.index(".control"):text.index(".endc")].splitlines()
    assert control[1:4] == ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    assert control[-1] == "quit 0"
    written = [line.split(maxsplit=2)[1:] for line in control if line.startswith("wrdata")]
    assert written == [[pattern.TABLE, " ".join(pattern.COLUMNS[1:])],
                       [pattern.STATE_TABLE, " ".join(pattern.EXTRACTED_STATE_COLUMNS[1:])]]
    saved = next(line for line in control if line.startswith("save ")).split()[1:]
    assert saved == [*pattern.COLUMNS[1:], *pattern.EXTRACTED_STATE_COLUMNS[1:]]


def test_schematic_deck_uses_hierarchical_names(tmp_path):
    print("a deck for the hierarchical schematic netlist", flush=True)
    text = deck_for(tmp_path, flat=False)
    assert "s3_4 xdut.x3_4.s " in text and "_s " not in text.split(".control")[0]
    assert f"wrdata {pattern.STATE_TABLE} {' '.join(pattern.STATE_COLUMNS[1:])}" in text


def test_corner_initial_words_are_the_complement_of_their_first_write():
    print("the hold pattern of the corner words and of the other 14", flush=True)
    assert pattern.initial_word(0) == 0x5555 and pattern.initial_word(15) == 0xAAAA
    others = [pattern.initial_word(word) for word in range(1, 15)]
    for bit in range(16):
        assert {pattern.bit_of(data, bit) for data in others} == {0, 1}


# The command

@pytest.fixture
def command(tmp_path, monkeypatch):
    """signoff's environment for one run in a scratch folder, with ngspice never started."""
    folder = tmp_path / "run"
    folder.mkdir()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt onarow_array8t_16x16 a\nX0 x0_0_s x0_0_sb VDD VDD p\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_CORNER", "ss_n40"), ("SIGNOFF_VDD", "1.0"),
                        ("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", netlist)):
        monkeypatch.setenv(name, str(value))

    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(pattern.subprocess, "run", refuse)
    return folder


@pytest.mark.parametrize("case", ["no row for the corner", "no table"])
def test_command_without_timing_fails(tmp_path, capsys, command, case):
    print(f"the command with {case}", flush=True)
    table = tmp_path / "write_timing.csv"
    if case == "no row for the corner":
        write_timing(table, rows_10={"tt_27": (50, 40, 5)})
    capsys.readouterr()
    status = pattern.main(["--table", str(table)])
    captured = capsys.readouterr()
    assert status == 1 and captured.out == ""
    assert "ss_n40" in captured.err or "missing" in captured.err
    assert not (command / pattern.DECK).exists()


def test_command_without_signoff_environment_fails(tmp_path, capsys, command, monkeypatch):
    print("the command outside signoff", flush=True)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    capsys.readouterr()
    status = pattern.main(["--table", str(write_timing(tmp_path / "t.csv"))])
    captured = capsys.readouterr()
    assert status == 1 and captured.out == "" and "SIGNOFF_NETLIST" in captured.err


def fake_ngspice(folder, status=0, tables=(pattern.TABLE, pattern.STATE_TABLE), end_ns=236.1):
    """A stand-in for ngspice that writes the synthetic tables, ending at end_ns, into the run folder."""
    calls = []

    def run(arguments, cwd, stdout, stderr):
        calls.append((arguments, Path(cwd)))
        end = end_ns * 1e-9
        if pattern.TABLE in tables:
            write_table(folder / pattern.TABLE, pattern.COLUMNS, pins(end=end))
        if pattern.STATE_TABLE in tables:
            write_table(folder / pattern.STATE_TABLE, pattern.EXTRACTED_STATE_COLUMNS, states(end=end))
        stdout.write("ngspice stand-in\n")
        return pattern.subprocess.CompletedProcess(arguments, status)
    return run, calls


@pytest.mark.parametrize("case", ["clean", "ngspice fails", "no state table", "ends early"])
def test_command_runs_and_measures(tmp_path, capsys, command, monkeypatch, case):
    print(f"the command at tt_27 and 1.2 V with a stand-in for ngspice: {case}", flush=True)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    options = {"ngspice fails": {"status": 1}, "no state table": {"tables": (pattern.TABLE,)},
               "ends early": {"end_ns": 230.0}}.get(case, {})
    stand_in, calls = fake_ngspice(command, **options)
    monkeypatch.setattr(pattern.subprocess, "run", stand_in)
    result = run_post(lambda argv: pattern.main(["--table", str(write_timing(tmp_path / "t.csv"))]), command,
                      capsys)
    assert calls == [(["ngspice", "-b", pattern.DECK], command)]
    assert (command / pattern.DECK).read_text().startswith("* Pattern bench of onarow_array8t_16x16 at tt_27")
    assert (command / pattern.DATA_COPY).read_text() == pattern.DATA.read_text()
    if case == "clean":
        assert result[0] == 0 and result[1] == {"good_cycles": "24", "cycle_ns": "6.000",
                                                "access_ns": f"{ACCESS_S * 1e9:.4f}", "read0_high_mv": "0.00"}
    else:
        assert_no_figure(*result)


def test_netlist_kind_is_read_from_its_names(tmp_path):
    print("telling the flat extracted netlist from the hierarchical schematic", flush=True)
    flat, schematic, other = (tmp_path / name for name in ("flat.spice", "schematic.spice", "other.spice"))
    flat.write_text("X7 x0_0_s x0_0_sb VDD VDD p\n")
    schematic.write_text(".SUBCKT onarow_bitcell8t WWL RWL WBL WBLB RBL VDD VSS\n.ends\n")
    other.write_text("* nothing\n")
    assert pattern.netlist_is_flat(flat) and not pattern.netlist_is_flat(schematic)
    with pytest.raises(DataError):
        pattern.netlist_is_flat(other)


# The record figures of the good cycles

@pytest.mark.parametrize("late, early", [(3, 4), (4, 3)])
def test_access_is_the_slowest_one_of_the_good_cycles(late, early):
    bit_late, bit_early = ones(EXPECTED[late])[0], ones(EXPECTED[early])[-1]
    result = judge(access={(late, bit_late): ACCESS_S + 0.3e-9, (early, bit_early): ACCESS_S + 0.1e-9})
    assert bad_cycles(result) == {}
    assert result["access"] == pytest.approx(ACCESS_S + 0.3e-9, abs=STEP_S)


def test_access_leaves_out_a_bad_cycle():
    number = 5
    bit = ones(EXPECTED[number])[0]
    result = judge(access={(number, bit): WINDOW_S + 0.5e-9, (6, ones(EXPECTED[6])[0]): ACCESS_S + 0.2e-9})
    assert set(bad_cycles(result)) == {number}
    assert result["access"] == pytest.approx(ACCESS_S + 0.2e-9, abs=STEP_S)


@pytest.mark.parametrize("high, low", [(7, 8), (8, 7)])
def test_read0_high_is_the_highest_zero_of_the_good_cycles(high, low):
    extra = {}
    for number, level in ((high, 0.3), (low, 0.1)):
        bit = zeros(EXPECTED[number])[0]
        rise, _ = window_of(number)
        extra.setdefault(f"v(q{bit})", []).append((rise + 1e-9, level))
    functions = {name: (lambda bumps: lambda time: sum(bump(time, when, level) for when, level in bumps))(bumps)
                 for name, bumps in extra.items()}
    result = judge(extra=functions)
    assert bad_cycles(result) == {}
    assert result["read0_high"] == pytest.approx(0.3, abs=1e-3)
