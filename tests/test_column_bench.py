"""Column bench and its measurement"""

import re
from pathlib import Path

import numpy as np
import pytest

from onarow.measure import column

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "benches" / "column.spice"
SUPPLY = 1.2

# RWL15 crosses VDD/2 halfway up its 50 ps edge, and in the hold part halfway down its falling edge
RISE_S = 20.025e-9
FALL_S = 30.025e-9
KEEP_END_S = 20.4e-6
SWING_END_S = 50e-9
HOLD_END_S = 200.1e-6
WINDOW_END_S = FALL_S + 200e-6
# Q of the read of 1 falls this long after RWL15 does, unless a test says otherwise
HOLD_S = 50e-6

# Currents drawn from vforce: the leak at VDD, the same less the keeper 150 mV lower, and the read current
LEAK_A = 4e-9
KEEPER_A = 1.6e-6
READ_A = 50e-6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def ramp(time, start, end, low, high):
    return low + (high - low) * np.clip((time - start) / (end - start), 0, 1)


def grid(end):
    """25 ps steps up to 40 ns, so that every edge of the bench falls on a point, then coarse ones, with 1 ns
    steps for 20 ns either side of the end of the hold window."""
    points = np.union1d(np.arange(1601) * 25e-12, np.linspace(40e-9, end, 2001))
    points = np.union1d(points, WINDOW_END_S + np.arange(-20, 21) * 1e-9)
    return points[points <= end]


def keep_force(time, bitline, supply, leak=LEAK_A, keeper=KEEPER_A, offset=0.0):
    """RBL tied to VDD from 20.1 us and to VDD - 150 mV from 20.25 us, and the current drawn meanwhile."""
    tied = time >= 20.1e-6
    lowered = time >= 20.25e-6
    bitline = np.where(tied, supply, bitline)
    bitline = np.where(lowered, supply - column.SWING_V + offset, bitline)
    drawn = np.where(tied, leak, 0.0) - np.where(lowered, keeper, 0.0)
    return bitline, drawn


def swing_force(time, bitline, supply, read=READ_A, offset=0.0):
    """RBL tied to VDD from 35 ns, and the read current drawn meanwhile."""
    tied = time >= 35e-9
    return np.where(tied, supply + offset, bitline), np.where(tied, read, 0.0)


def hold_force(time, bitline, supply):
    """RBL left floating for the whole hold part."""
    return bitline, np.zeros(time.size)


def write_part(path, bits, end, output=None, bitline=None, wordline=None, states=None, supply=SUPPLY,
               columns=column.COLUMNS, force=None, precharge=None):
    time = grid(end)
    output = np.full(time.size, 1e-3) if output is None else output(time)
    bitline = np.full(time.size, supply) if bitline is None else bitline(time)
    if force is None:
        force = keep_force if bits == keep_bits() else swing_force
    bitline, drawn = force(time, bitline, supply)
    wordline = ramp(time, 20e-9, 20.05e-9, 0, supply) if wordline is None else wordline(time)
    precharge = ramp(time, 19e-9, 19.1e-9, 0, supply) if precharge is None else precharge(time)
    stored = [np.full(time.size, supply * bit) for bit in bits]
    for word, level in (states or {}).items():
        stored[word] = np.full(time.size, level) if np.isscalar(level) else level(time)
    rows = np.column_stack([time, output, bitline, wordline, precharge, *stored, np.full(time.size, supply), -drawn])
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def keep_bits():
    return [1] * 15 + [0]


def swing_bits():
    return [0] * 15 + [1]


def peaks(points):
    """Q low, with one sample at each (time, level) of points."""
    def output(time):
        values = np.full(time.size, 1e-3)
        for when, level in points:
            values[np.argmin(np.abs(time - when))] = level
        return values
    return output


def falling(drop=0.3, start=RISE_S):
    """RBL falls 150 mV per ns from start and stops after drop."""
    return lambda time: SUPPLY - ramp(time, start, start + drop / 0.15 * 1e-9, 0, drop)


def rising_output(time):
    return ramp(time, RISE_S + 0.5e-9, RISE_S + 2.5e-9, 0, SUPPLY)


def hold_wordline(time):
    return ramp(time, 20e-9, 20.05e-9, 0, SUPPLY) - ramp(time, 30e-9, 30.05e-9, 0, SUPPLY)


def hold_output(fall=HOLD_S, length=1e-6):
    """Q rises in the read and falls through VDD/2 at fall after RWL15 does, over length."""
    middle = FALL_S + fall
    return lambda time: rising_output(time) - ramp(time, middle - length / 2, middle + length / 2, 0, SUPPLY)


def write_run(folder, keep=None, swing=None, hold=None):
    write_part(folder / "column_keep.txt", keep_bits(), KEEP_END_S, **(keep or {}))
    options = {"bitline": falling(), "output": rising_output, **(swing or {})}
    write_part(folder / "column_swing.txt", swing_bits(), SWING_END_S, **options)
    options = {"bitline": falling(SUPPLY), "output": hold_output(), "wordline": hold_wordline, "force": hold_force,
               **(hold or {})}
    write_part(folder / "column_hold.txt", swing_bits(), HOLD_END_S, **options)


def figures(folder, capsys):
    status = column.main([str(folder)])
    captured = capsys.readouterr()
    printed = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.MULTILINE))
    return status, printed, captured.err


def assert_no_figure(status, printed, error):
    assert status == 1
    assert printed == {}
    assert error.strip()


# Figures

def test_figures_of_a_clean_run(tmp_path, capsys):
    print("a clean run: swing 1 ns, access 1.5 ns, keeper 400 times the leak and 3.2% of the read, hold 50 us",
          flush=True)
    write_run(tmp_path)
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed == {"keep_ok": "1", "swing_ns": "1.000", "access_ns": "1.500",
                       "keeper_share": "0.032", "keeper_ratio": "400", "hold1_us": "50"}


def test_extracted_column_names_are_read(tmp_path, capsys):
    print("a run with the inner nets named as in the flat extracted column", flush=True)
    write_part(tmp_path / "column_keep.txt", keep_bits(), KEEP_END_S, columns=column.EXTRACTED_COLUMNS)
    write_part(tmp_path / "column_swing.txt", swing_bits(), SWING_END_S, bitline=falling(), output=rising_output,
               columns=column.EXTRACTED_COLUMNS)
    write_part(tmp_path / "column_hold.txt", swing_bits(), HOLD_END_S, bitline=falling(SUPPLY),
               output=hold_output(), wordline=hold_wordline, force=hold_force, columns=column.EXTRACTED_COLUMNS)
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed["swing_ns"] == "1.000"
    assert printed["hold1_us"] == "50"


# Keeper hold

@pytest.mark.parametrize("offset, keep_ok", [(1e-3, "0"), (-1e-3, "1")])
def test_keep_either_side_of_half_the_supply(tmp_path, capsys, offset, keep_ok):
    print(f"Q reaches VDD/2 {offset * 1e3:+.0f} mV once, 10 us into the window", flush=True)
    write_run(tmp_path, keep={"output": peaks([(RISE_S + 10e-6, SUPPLY / 2 + offset)])})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed["keep_ok"] == keep_ok


@pytest.mark.parametrize("when", [RISE_S + 0.2e-9, RISE_S + 19.99e-6])
def test_keep_sees_both_ends_of_the_window(tmp_path, capsys, when):
    print(f"Q at VDD/2 + 1 mV at {when * 1e6:.5f} us", flush=True)
    write_run(tmp_path, keep={"output": peaks([(when, SUPPLY / 2 + 1e-3)])})
    assert figures(tmp_path, capsys)[1]["keep_ok"] == "0"


@pytest.mark.parametrize("when", [15e-9, RISE_S + 20.1e-6])
def test_keep_ignores_q_outside_the_window(tmp_path, capsys, when):
    print(f"Q high at {when * 1e6:.5f} us, outside the window", flush=True)
    write_run(tmp_path, keep={"output": peaks([(when, SUPPLY)])})
    assert figures(tmp_path, capsys)[1]["keep_ok"] == "1"


@pytest.mark.parametrize("first, second", [(0.601, 0.3), (0.3, 0.601)])
def test_keep_takes_the_highest_q_in_both_orders(tmp_path, capsys, first, second):
    print("two peaks of Q in the window:", first, second, flush=True)
    write_run(tmp_path, keep={"output": peaks([(RISE_S + 5e-6, first), (RISE_S + 15e-6, second)])})
    assert figures(tmp_path, capsys)[1]["keep_ok"] == "0"


def test_keep_fails_when_the_run_ends_inside_the_window(tmp_path, capsys):
    print("keep part ending 1 ns before the window does", flush=True)
    write_run(tmp_path)
    write_part(tmp_path / "column_keep.txt", keep_bits(), RISE_S + 20e-6 - 1e-9)
    assert_no_figure(*figures(tmp_path, capsys))


def test_keep_fails_when_rwl_falls_inside_the_window(tmp_path, capsys):
    print("RWL15 falls 10 us into the window", flush=True)
    wordline = lambda time: ramp(time, 20e-9, 20.05e-9, 0, SUPPLY) - ramp(time, 10e-6, 10.05e-6, 0, SUPPLY)
    write_run(tmp_path, keep={"wordline": wordline})
    assert_no_figure(*figures(tmp_path, capsys))


# Keeper and leak, with RBL held by vforce

@pytest.mark.parametrize("leak, printed_ratio", [(9e-12, None), (11e-12, "1.455e+05")])
def test_keeper_ratio_either_side_of_the_leak_floor(tmp_path, capsys, leak, printed_ratio):
    print(f"a leak of {leak * 1e12:g} pA against the floor of 10 pA", flush=True)
    force = lambda time, bitline, supply: keep_force(time, bitline, supply, leak=leak)
    write_run(tmp_path, keep={"force": force})
    status, printed, error = figures(tmp_path, capsys)
    assert status == 0
    assert printed.get("keeper_ratio") == printed_ratio
    assert printed["keep_ok"] == "1" and "keeper_share" in printed
    if printed_ratio is None:
        assert "no keeper_ratio" in error


@pytest.mark.parametrize("keeper, ratio", [(40e-9, "10"), (36e-9, "9")])
def test_keeper_ratio_is_the_keeper_over_the_leak(tmp_path, capsys, keeper, ratio):
    print(f"a keeper of {keeper * 1e9:g} nA against a leak of 4 nA", flush=True)
    force = lambda time, bitline, supply: keep_force(time, bitline, supply, keeper=keeper)
    write_run(tmp_path, keep={"force": force})
    assert figures(tmp_path, capsys)[1]["keeper_ratio"] == ratio


@pytest.mark.parametrize("read, share", [(8e-6, "0.2"), (16e-6, "0.1")])
def test_keeper_share_is_the_keeper_over_the_read(tmp_path, capsys, read, share):
    print(f"a keeper of 1.6 uA against a read of {read * 1e6:g} uA", flush=True)
    force = lambda time, bitline, supply: swing_force(time, bitline, supply, read=read)
    write_run(tmp_path, swing={"force": force})
    assert figures(tmp_path, capsys)[1]["keeper_share"] == share


@pytest.mark.parametrize("part, offset, passes", [
    ("keep", 2.1e-3, False), ("keep", -2.1e-3, False), ("keep", 1.9e-3, True),
    ("swing", -2.1e-3, False), ("swing", 1.9e-3, True),
])
def test_rbl_must_sit_at_the_forced_level(tmp_path, capsys, part, offset, passes):
    print(f"{part} part: RBL {offset * 1e3:+.1f} mV off the level that vforce holds", flush=True)
    if part == "keep":
        force = lambda time, bitline, supply: keep_force(time, bitline, supply, offset=offset)
    else:
        force = lambda time, bitline, supply: swing_force(time, bitline, supply, offset=offset)
    write_run(tmp_path, **{part: {"force": force}})
    result = figures(tmp_path, capsys)
    if passes:
        assert result[0] == 0
    else:
        assert_no_figure(*result)
        assert "where vforce holds" in result[2]


@pytest.mark.parametrize("keeper", [0.0, -1e-9])
def test_no_keeper_current_fails(tmp_path, capsys, keeper):
    print(f"the column draws {keeper * 1e9:g} nA less with RBL 150 mV lower", flush=True)
    force = lambda time, bitline, supply: keep_force(time, bitline, supply, keeper=keeper)
    write_run(tmp_path, keep={"force": force})
    assert_no_figure(*figures(tmp_path, capsys))


@pytest.mark.parametrize("read", [0.0, -1e-6])
def test_no_read_current_fails(tmp_path, capsys, read):
    print(f"a read current of {read * 1e6:g} uA", flush=True)
    force = lambda time, bitline, supply: swing_force(time, bitline, supply, read=read)
    write_run(tmp_path, swing={"force": force})
    assert_no_figure(*figures(tmp_path, capsys))


def test_keeper_fails_when_the_run_ends_before_rbl_is_lowered(tmp_path, capsys):
    print("keep part ending at 20.3 us, before the keeper's sample", flush=True)
    write_run(tmp_path)
    write_part(tmp_path / "column_keep.txt", keep_bits(), 20.3e-6)
    assert_no_figure(*figures(tmp_path, capsys))


# Read swing

@pytest.mark.parametrize("drop, swing_ns", [(0.149, None), (0.151, "1.000")])
def test_swing_either_side_of_the_150_mv_drop(tmp_path, capsys, drop, swing_ns):
    print(f"RBL stops {drop * 1e3:.0f} mV down", flush=True)
    write_run(tmp_path, swing={"bitline": falling(drop)})
    result = figures(tmp_path, capsys)
    if swing_ns is None:
        assert_no_figure(*result)
    else:
        assert result[1]["swing_ns"] == swing_ns


@pytest.mark.parametrize("first, second, swing_ns", [(0.2, 0.1, "1.000"), (0.1, 0.2, "3.000")])
def test_swing_takes_the_first_crossing_in_both_orders(tmp_path, capsys, first, second, swing_ns):
    # RBL dips by first from RISE_S, recovers, then dips by second from RISE_S + 2 ns, each at 150 mV per ns
    print("two dips of RBL:", first, second, flush=True)
    def bitline(time):
        dips = [ramp(time, RISE_S, RISE_S + 1e-9 * first / 0.15, 0, first),
                -ramp(time, RISE_S + 1.5e-9, RISE_S + 1.6e-9, 0, first),
                ramp(time, RISE_S + 2e-9, RISE_S + 2e-9 + 1e-9 * second / 0.15, 0, second)]
        return SUPPLY - sum(dips)
    write_run(tmp_path, swing={"bitline": bitline})
    assert figures(tmp_path, capsys)[1]["swing_ns"] == swing_ns


def test_access_fails_when_q_never_rises(tmp_path, capsys):
    print("Q stays at 0 in the swing part", flush=True)
    write_run(tmp_path, swing={"output": lambda time: np.zeros(time.size)})
    assert_no_figure(*figures(tmp_path, capsys))


def test_swing_fails_when_rbl_is_down_before_rwl_rises(tmp_path, capsys):
    print("RBL already falling 1 ns before RWL15 rises", flush=True)
    write_run(tmp_path, swing={"bitline": falling(start=RISE_S - 1e-9)})
    assert_no_figure(*figures(tmp_path, capsys))


# Hold of a read of 1

def test_hold_runs_from_the_falling_edge_of_rwl15(tmp_path, capsys):
    print("Q falls 1 us after RWL15 falls and 1.01 us after it rises", flush=True)
    write_run(tmp_path, hold={"output": hold_output(1e-6)})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed["hold1_us"] == "1"


@pytest.mark.parametrize("offset, held", [(-1e-9, True), (1e-9, False)])
def test_hold_either_side_of_the_window_end(tmp_path, capsys, offset, held):
    print(f"Q falls through VDD/2 {offset * 1e9:+.0f} ns from the end of the 200 us window", flush=True)
    write_run(tmp_path, hold={"output": hold_output(column.HOLD_WINDOW_S + offset, length=2e-9)})
    status, printed, error = figures(tmp_path, capsys)
    assert status == 0
    if held:
        assert printed["hold1_us"] == "200" and "hold1_floor_us" not in printed
    else:
        assert printed["hold1_floor_us"] == "200" and "hold1_us" not in printed
        assert "no hold1_us is printed" in error


def test_hold_through_the_window_prints_only_the_floor(tmp_path, capsys):
    print("Q stays high through the hold part", flush=True)
    write_run(tmp_path, hold={"output": rising_output})
    status, printed, error = figures(tmp_path, capsys)
    assert status == 0
    assert printed["hold1_floor_us"] == "200" and "hold1_us" not in printed
    assert "through the 200 us window" in error


@pytest.mark.parametrize("first, second, hold1_us", [
    (SUPPLY / 2 - 1e-3, SUPPLY / 2 + 1e-3, "50"), (SUPPLY / 2 + 1e-3, SUPPLY / 2 - 1e-3, "100"),
])
def test_hold_takes_the_first_fall_in_both_orders(tmp_path, capsys, first, second, hold1_us):
    # Q dips to first at 50 us and to second at 100 us after RWL15 falls, each for one sample, and recovers
    print("two dips of Q:", first, second, flush=True)
    def output(time):
        values = rising_output(time)
        for when, level in ((FALL_S + 50e-6, first), (FALL_S + 100e-6, second)):
            values[np.argmin(np.abs(time - when))] = level
        return values
    write_run(tmp_path, hold={"output": output})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert float(printed["hold1_us"]) == pytest.approx(float(hold1_us), abs=0.1)


@pytest.mark.parametrize("bitline_left, output_left, passes", [
    (0.1 * SUPPLY + 1e-3, SUPPLY, False), (0.1 * SUPPLY - 1e-3, SUPPLY, True),
    (0.0, 0.9 * SUPPLY - 1e-3, False), (0.0, 0.9 * SUPPLY + 1e-3, True),
])
def test_hold_starts_from_a_read_of_1(tmp_path, capsys, bitline_left, output_left, passes):
    print(f"RBL at {bitline_left:.4f} V and Q at {output_left:.4f} V as RWL15 falls", flush=True)
    output = lambda time: hold_output()(time) * output_left / SUPPLY
    write_run(tmp_path, hold={"bitline": falling(SUPPLY - bitline_left), "output": output})
    result = figures(tmp_path, capsys)
    if passes:
        assert result[0] == 0 and "hold1_us" in result[1]
    else:
        assert_no_figure(*result)
        assert "not the end of a read of 1" in result[2]


@pytest.mark.parametrize("level, passes", [(0.9 * SUPPLY - 1e-3, False), (0.9 * SUPPLY + 1e-3, True)])
def test_hold_needs_pre_n_high(tmp_path, capsys, level, passes):
    print(f"PRE_N at {level:.4f} V for one sample 100 us into the window", flush=True)
    def precharge(time):
        values = ramp(time, 19e-9, 19.1e-9, 0, SUPPLY)
        values[np.argmin(np.abs(time - FALL_S - 100e-6))] = level
        return values
    write_run(tmp_path, hold={"precharge": precharge})
    result = figures(tmp_path, capsys)
    if passes:
        assert result[0] == 0 and "hold1_us" in result[1]
    else:
        assert_no_figure(*result)


@pytest.mark.parametrize("level, passes", [(SUPPLY / 2 + 1e-3, False), (SUPPLY / 2 - 1e-3, True)])
def test_hold_needs_rwl15_low(tmp_path, capsys, level, passes):
    print(f"RWL15 at {level:.4f} V for one sample 100 us into the window", flush=True)
    def wordline(time):
        values = hold_wordline(time)
        values[np.argmin(np.abs(time - FALL_S - 100e-6))] = level
        return values
    write_run(tmp_path, hold={"wordline": wordline})
    result = figures(tmp_path, capsys)
    if passes:
        assert result[0] == 0 and "hold1_us" in result[1]
    else:
        assert_no_figure(*result)


def test_hold_fails_when_rwl15_never_falls(tmp_path, capsys):
    print("RWL15 stays high through the hold part", flush=True)
    write_run(tmp_path, hold={"wordline": lambda time: ramp(time, 20e-9, 20.05e-9, 0, SUPPLY)})
    status, printed, error = figures(tmp_path, capsys)
    assert_no_figure(status, printed, error)
    assert "never falls" in error


@pytest.mark.parametrize("offset, passes", [(-1e-9, False), (1e-9, True)])
def test_hold_needs_the_whole_window(tmp_path, capsys, offset, passes):
    print(f"hold part ending {offset * 1e9:+.0f} ns from the end of the window, Q high throughout", flush=True)
    write_run(tmp_path)
    write_part(tmp_path / "column_hold.txt", swing_bits(), WINDOW_END_S + offset, bitline=falling(SUPPLY),
               output=rising_output, wordline=hold_wordline, force=hold_force)
    result = figures(tmp_path, capsys)
    if passes:
        assert result[0] == 0 and result[1]["hold1_floor_us"] == "200"
    else:
        assert_no_figure(*result)


@pytest.mark.parametrize("word, level, passes", [
    (15, 0.9 * SUPPLY - 1e-3, False), (15, 0.9 * SUPPLY + 1e-3, True),
    (0, 0.1 * SUPPLY + 1e-3, False), (0, 0.1 * SUPPLY - 1e-3, True),
])
def test_hold_checks_the_cells_at_the_end(tmp_path, capsys, word, level, passes):
    print(f"word {word} drifts to {level:.4f} V over the hold window", flush=True)
    start = SUPPLY * (word == column.SELECTED)
    drift = lambda time: ramp(time, 100e-6, 150e-6, start, level)
    write_run(tmp_path, hold={"states": {word: drift}})
    result = figures(tmp_path, capsys)
    if passes:
        assert result[0] == 0 and "hold1_us" in result[1]
    else:
        assert_no_figure(*result)
        assert f"word {word} holds" in result[2]


# State check

@pytest.mark.parametrize("part", ["keep", "swing", "hold"])
@pytest.mark.parametrize("bit, offset, passes", [
    (1, -1e-3, False), (1, 1e-3, True), (0, 1e-3, False), (0, -1e-3, True),
])
def test_state_check_either_side_of_its_bound(tmp_path, capsys, part, bit, offset, passes):
    bits = keep_bits() if part == "keep" else swing_bits()
    word = bits.index(bit)
    bound = (1 - column.STATE_SHARE) * SUPPLY if bit else column.STATE_SHARE * SUPPLY
    print(f"{part} part: word {word} holds {bit} at {offset * 1e3:+.0f} mV from the check's bound", flush=True)
    write_run(tmp_path, **{part: {"states": {word: bound + offset}}})
    result = figures(tmp_path, capsys)
    if passes:
        assert result[0] == 0 and "keep_ok" in result[1]
    else:
        assert_no_figure(*result)
        assert f"word {word} holds" in result[2]


@pytest.mark.parametrize("states", [{0: 0.9, 15: 1.0}, {0: 1.0, 15: 0.9}])
def test_state_check_names_every_wrong_word_in_both_orders(tmp_path, capsys, states):
    print("swing part with words 0 and 15 at", states, flush=True)
    write_run(tmp_path, swing={"states": states})
    status, printed, error = figures(tmp_path, capsys)
    assert_no_figure(status, printed, error)
    assert "word 0 holds" in error and "word 15 holds" in error


def test_state_check_fails_when_rwl_rises_before_it(tmp_path, capsys):
    print("RWL15 rising at 10 ns, before the state check", flush=True)
    write_run(tmp_path, swing={"wordline": lambda time: ramp(time, 10e-9, 10.05e-9, 0, SUPPLY)})
    assert_no_figure(*figures(tmp_path, capsys))


# Bad input

@pytest.mark.parametrize("name", ["column_keep.txt", "column_swing.txt", "column_hold.txt"])
@pytest.mark.parametrize("damage", ["missing", "garbled", "short row", "other header"])
def test_bad_input_fails(tmp_path, capsys, name, damage):
    print(f"{name} {damage}", flush=True)
    write_run(tmp_path)
    target = tmp_path / name
    lines = target.read_text().splitlines()
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        lines[500] = lines[500].replace("e", "x", 1)
        target.write_text("\n".join(lines))
    elif damage == "short row":
        lines[500] = lines[500].rsplit(" ", 1)[0]
        target.write_text("\n".join(lines))
    else:
        lines[0] = lines[0].replace("v(rbl)", "v(wbl)")
        target.write_text("\n".join(lines))
    assert_no_figure(*figures(tmp_path, capsys))


def test_parts_at_different_supplies_fail(tmp_path, capsys):
    print("keep part at 1.2 V, swing part at 1.0 V", flush=True)
    write_run(tmp_path)
    write_part(tmp_path / "column_swing.txt", swing_bits(), SWING_END_S, supply=1.0,
               bitline=lambda time: 1.0 - ramp(time, RISE_S, RISE_S + 2e-9, 0, 0.3), output=rising_output)
    assert_no_figure(*figures(tmp_path, capsys))


def test_hold_part_at_another_supply_fails(tmp_path, capsys):
    print("keep and swing parts at 1.2 V, hold part at 1.0 V", flush=True)
    write_run(tmp_path)
    write_part(tmp_path / "column_hold.txt", swing_bits(), HOLD_END_S, supply=1.0,
               bitline=lambda time: 1.0 - ramp(time, RISE_S, RISE_S + 8e-9, 0, 1.0),
               output=lambda time: hold_output()(time) / SUPPLY, wordline=lambda time: hold_wordline(time) / SUPPLY,
               force=hold_force)
    status, printed, error = figures(tmp_path, capsys)
    assert_no_figure(status, printed, error)
    assert "the parts ran at" in error


# The deck

def seconds(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    assert match, f"not a time: {text}"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def pwl(text, name):
    """The (time, value) corners of a source's PWL, with {vdd} standing for the supply."""
    match = re.search(rf"^{name}\s+\S+\s+0\s+pwl\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"the deck has no PWL source {name}"
    tokens = match.group(1).split()
    return [(seconds(when), level) for when, level in zip(tokens[::2], tokens[1::2])]


def risen_at(corners):
    """The time at which a source that starts at 0 first reaches its top."""
    assert corners[0][1] == "0"
    return next(when for when, level in corners if level == "{vdd}")


def test_deck_shape():
    print("reading", DECK, flush=True)
    if not DECK.is_file():
        pytest.fail(f"{DECK} is missing; run make netlists first")
    text = DECK.read_text()
    lines = text.splitlines()

    print("checking the title line, the supply, gmin and the thread count", flush=True)
    assert lines[0].startswith("*") and len(lines[0]) > 2
    assert re.search(r"^\.param\s+vdd\s*=\s*1\.2\s*$", text, re.MULTILINE)
    assert re.search(r"^\.option\s+gmin\s*=\s*1e-15\s*$", text, re.MULTILINE)
    assert re.search(r"^set\s+num_threads\s*=\s*1\s*$", text, re.MULTILINE)
    assert re.search(r"^vvdd\s+vdd\s+0\s+\{vdd\}\s*$", text, re.MULTILINE)

    print("checking the three transients and the alterparams between them", flush=True)
    control = text[text.index(".control"):text.index(".endc")]
    runs = re.findall(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", control, re.MULTILINE)
    assert len(runs) == 3, "the deck must hold exactly a keep, a swing and a hold transient"
    (keep_step, keep_stop, _, keep_max), (swing_step, swing_stop, _, swing_max), (hold_step, hold_stop, _,
                                                                                    hold_max) = runs
    assert seconds(keep_max) == pytest.approx(5e-9)
    assert seconds(swing_max) == pytest.approx(25e-12)
    assert seconds(hold_max) == pytest.approx(20e-9)
    assert re.search(r"^\.param\s+hold\s*=\s*0\s*$", text, re.MULTILINE)
    assert re.search(r"alterparam\s+keep\s*=\s*0\s*\n\s*reset\s*\n\s*tran\s+" + re.escape(swing_step), control)
    assert re.search(r"alterparam\s+hold\s*=\s*1\s*\n\s*reset\s*\n\s*tran\s+" + re.escape(hold_step), control)

    print("checking the window against the sources' edges", flush=True)
    read = risen_at(pwl(text, "vrwl15"))
    precharged = risen_at(pwl(text, "vpre"))
    written = max(when for source in ("vwwl", "vwwl15") for when, _ in pwl(text, source))
    assert written < column.CHECK_S < precharged < read
    assert seconds(keep_stop) - read >= column.KEEP_WINDOW_S
    assert seconds(swing_stop) - read >= 10e-9

    print("checking that RWL15 falls only in the hold part, after the read and before the tie", flush=True)
    wordline = pwl(text, "vrwl15")
    assert [level for _, level in wordline] == ["0", "0", "{vdd}", "{vdd}", "{vdd*(1-hold)}"]
    fallen = wordline[-1][0]
    assert read + 5e-9 <= fallen < 35e-9
    assert seconds(hold_stop) - fallen >= column.HOLD_WINDOW_S

    print("checking that each part writes the columns that the measurement reads", flush=True)
    names = " ".join(column.COLUMNS[1:])
    for table in ("column_keep.txt", "column_swing.txt", "column_hold.txt"):
        assert re.search(rf"^wrdata\s+{table}\s+{re.escape(names)}\s*$", control, re.MULTILINE)
    assert re.search(rf"^save\s+{re.escape(names)}\s*$", control, re.MULTILINE)


def evaluate(expression, keep):
    """A PWL time of the deck such as {keep*20.1u+(1-keep)*35n}, for one value of keep."""
    text = expression.strip("{}").replace("keep", str(keep))
    text = re.sub(r"(\d)([un])\b", lambda match: match.group(1) + {"u": "e-6", "n": "e-9"}[match.group(2)], text)
    assert re.fullmatch(r"[-+*/().0-9e ]+", text), f"not a plain time expression: {expression}"
    return eval(text)


def test_deck_ties_rbl_between_the_samples():
    print("reading the force sources of", DECK, flush=True)
    if not DECK.is_file():
        pytest.fail(f"{DECK} is missing; run make netlists first")
    text = DECK.read_text()
    control = re.search(r"^vctl\s+ctl\s+0\s+pwl\s+0\s+0\s+(\S+)\s+0\s+(\S+)\s+\{1-hold\}\s*$", text, re.MULTILINE)
    force = re.search(r"^vforce\s+frc\s+0\s+pwl\s+0\s+\{vdd\}\s+(\S+)\s+\{vdd\}\s+(\S+)\s+\{vdd-0\.15\}\s*$", text,
                      re.MULTILINE)
    assert control and force, "the deck must tie RBL through vctl and vforce"
    assert re.search(r"^Bforce\s+rbl\s+frc\s+I\s*=\s*'v\(ctl\)\*\(v\(rbl\)-v\(frc\)\)'", text, re.MULTILINE)
    runs = re.findall(r"^tran\s+\S+\s+(\S+)", text, re.MULTILINE)
    keep_stop, swing_stop, _ = (seconds(stop) for stop in runs)

    print("checking the keep part's samples", flush=True)
    tied, fully = (evaluate(control.group(index), 1) for index in (1, 2))
    lowered, low = (evaluate(force.group(index), 1) for index in (1, 2))
    assert column.KEEP_WINDOW_S + RISE_S < tied < fully < column.LEAK_S < lowered < low < column.KEEPER_S < keep_stop

    print("checking the swing part's sample", flush=True)
    tied, fully = (evaluate(control.group(index), 0) for index in (1, 2))
    assert RISE_S + 10e-9 <= tied < fully < column.READ_S < swing_stop < evaluate(force.group(1), 0)


def test_deck_defines_no_column():
    print("looking for a column subcircuit in", DECK, flush=True)
    if not DECK.is_file():
        pytest.fail(f"{DECK} is missing; run make netlists first")
    text = re.sub(r"\n\+", " ", DECK.read_text())
    assert re.search(r"^xdut\s.*\sonarow_column8t_16\s*$", text, re.MULTILINE)
    assert not re.search(r"^\.subckt\s+onarow_column8t_16\b", text, re.MULTILINE | re.IGNORECASE)
