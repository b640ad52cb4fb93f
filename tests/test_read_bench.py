"""Read bench and its measurement"""

import re
from pathlib import Path

import numpy as np
import pytest

from onarow.measure import read
from bench_tables import DAMAGES, assert_deck_current, assert_hold_switches, assert_no_figure, damage_file, run_post

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "xschem" / "read_bench.spice"
SUPPLY = 1.2
HALF = SUPPLY / 2
STEP_S = 25e-12
END_S = 10.5e-9
EDGE_S = 100e-12

# Edges of the synthetic run, as the deck times them at 1.2 V. RE15 crosses VDD/2 at 4.05 ns and
# 10.05 ns, PRE_N at 2.05 ns, and RWL15 rises from 4.2 ns to 4.6 ns, so it crosses 10%, 50% and 90%
# of VDD at 4.24 ns, 4.4 ns and 4.56 ns.
PRE_S = 2e-9
BUFFERED_S = 2.2e-9
RE_S, READ_S = 4e-9, 6e-9
RWL_S, RWL_EDGE_S = 4.2e-9, 0.4e-9
START_S = RE_S + EDGE_S / 2
END_WINDOW_S = RE_S + READ_S + EDGE_S / 2
RWL_HALF_S = RWL_S + RWL_EDGE_S / 2

# A read-1 RBL falls 300 mV per ns from RWL at VDD/2, so RBL15 is 150 mV down 0.5 ns later
SLOPE_V_PER_S = 0.3e9
ACCESS_S = 1e-9
SWITCH_V = 0.605
DROOP_V = 0.1
ONES = [bit for bit in range(read.BITS) if read.bit_of(read.READ_WORD, bit)]
ZEROS = [bit for bit in range(read.BITS) if not read.bit_of(read.READ_WORD, bit)]

CLEAN = {"read_ok": "1", "swing_ns": "0.5000", "access_ns": "1.0000", "read0_margin_mv": "495.00",
         "switch_mv": "605.00", "rwl_rise_ns": "0.3200", "lead_ns": "2.000", "pre_margin_ns": "1.860"}


def ramp(time, start, end, low, high):
    return low + (high - low) * np.clip((time - start) / (end - start), 0, 1)


def falling(start=RWL_HALF_S, drop=SUPPLY - 0.2):
    """RBL falling at the read slope from start and stopping after drop."""
    return lambda time: SUPPLY - ramp(time, start, start + drop / SLOPE_V_PER_S, 0, drop)


def drooping(droop=DROOP_V):
    return lambda time: SUPPLY - ramp(time, 5e-9, 6e-9, 0, droop)


def rising(access=ACCESS_S, ceiling=SUPPLY):
    """Q of a read-1 bit crossing VDD/2 access after RE does, and falling after the window."""
    def output(time):
        cross = START_S + access
        level = ramp(time, cross - EDGE_S / 2, cross + EDGE_S / 2, 0, SUPPLY)
        return np.minimum(level, ceiling) - ramp(time, 10.2e-9, 10.3e-9, 0, min(SUPPLY, ceiling))
    return output


def bump(base, when, level):
    """A waveform with a triangle to level at when, 100 ps either side."""
    def values(time):
        shape = np.clip(1 - np.abs(time - when) / 100e-12, 0, None)
        clean = base(time)
        return clean + shape * (level - clean)
    return values


def rbl(bit):
    return f"v(xdut.rbl{bit})"


def q(bit):
    return f"v(q{bit})"


def clean_signals():
    """Every waveform of read.txt by name, for a clean read of READ_WORD."""
    signals = {
        f"v(re{read.WORD})": lambda time: ramp(time, RE_S, RE_S + EDGE_S, 0, SUPPLY)
        - ramp(time, RE_S + READ_S, RE_S + READ_S + EDGE_S, 0, SUPPLY),
        "v(pre_n)": lambda time: ramp(time, PRE_S, PRE_S + EDGE_S, 0, SUPPLY),
        "v(xdut.pre_nb)": lambda time: ramp(time, BUFFERED_S, BUFFERED_S + 2 * EDGE_S, 0, SUPPLY),
        f"v(xdut.rwl{read.WORD})": lambda time: ramp(time, RWL_S, RWL_S + RWL_EDGE_S, 0, SUPPLY)
        - ramp(time, 10.1e-9, 10.3e-9, 0, SUPPLY),
        "v(vdd)": lambda time: np.full(time.size, SUPPLY),
    }
    for bit in ONES:
        signals[rbl(bit)] = falling()
        signals[q(bit)] = rising()
    for bit in ZEROS:
        signals[rbl(bit)] = drooping()
        signals[q(bit)] = lambda time: np.zeros(time.size)
    return signals


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sweep_output(vin):
    return SWITCH_V + 10 * (SWITCH_V - vin)


def write_sweep(folder, distances=None, supply=SUPPLY):
    """The fine sweep of the read inverter, or one whose output sits the given distances from its input."""
    vin = 0.576 + 0.002 * np.arange(31)
    vout = sweep_output(vin) if distances is None else vin + np.asarray(distances)
    write_table(folder / read.SWEEP_TABLE, read.SWEEP_COLUMNS, [vin, vout, np.full(vin.size, supply)])


def write_states(folder, end, changes=None, names=read.STATE_COLUMNS):
    """S and SB of every cell at five samples over the run, with changes[name] = {sample: level}."""
    time = np.linspace(0, end, 5)
    levels = {}
    for word in range(read.WORDS):
        for bit in range(read.BITS):
            high = read.bit_of(read.stored_word(word), bit)
            levels[f"v(xdut.x{word}_{bit}.s)"] = np.full(time.size, SUPPLY * high)
            levels[f"v(xdut.x{word}_{bit}.sb)"] = np.full(time.size, SUPPLY * (1 - high))
    for name, samples in (changes or {}).items():
        for sample, level in samples.items():
            levels[name][sample] = level
    write_table(folder / read.STATE_TABLE, names, [time, *(levels[name] for name in read.STATE_COLUMNS[1:])])


def write_run(folder, changes=None, end=END_S, states=None, state_names=read.STATE_COLUMNS):
    time = np.arange(int(round(end / STEP_S)) + 1) * STEP_S
    signals = {**clean_signals(), **(changes or {})}
    write_table(folder / read.TABLE, read.COLUMNS, [time, *(signals[name](time) for name in read.COLUMNS[1:])])
    write_states(folder, end, states, state_names)
    write_sweep(folder)


def figures(folder, capsys):
    return run_post(read.main, folder, capsys)


# Figures

def test_figures_of_a_clean_run(tmp_path, capsys):
    print("a clean run: swing 0.5 ns, access 1 ns, switching point 605 mV, read-0 RBLs at 1.1 V", flush=True)
    write_run(tmp_path)
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed == CLEAN


def test_extracted_node_names_are_read(tmp_path, capsys):
    print("a run with the stored nodes named as in the flat extracted array", flush=True)
    write_run(tmp_path, state_names=read.EXTRACTED_STATE_COLUMNS)
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed == CLEAN


# Read-back at VDD/2

@pytest.mark.parametrize("case, offset, read_ok", [
    ("read-1 Q tops out", -1e-3, "0"), ("read-1 Q tops out", 1e-3, "1"),
    ("read-1 Q dips after its rise", -1e-3, "0"), ("read-1 Q dips after its rise", 1e-3, "1"),
    ("read-0 Q peaks", 1e-3, "0"), ("read-0 Q peaks", -1e-3, "1"),
])
def test_read_back_either_side_of_half_the_supply(tmp_path, capsys, case, offset, read_ok):
    level = HALF + offset
    print(f"{case} at {level * 1e3:.0f} mV inside the window", flush=True)
    if case == "read-1 Q tops out":
        changes = {q(read.TIMED): rising(ceiling=level)}
    elif case == "read-1 Q dips after its rise":
        changes = {q(read.TIMED): bump(rising(), 8e-9, level)}
    else:
        changes = {q(ZEROS[0]): bump(lambda time: np.zeros(time.size), 7e-9, level)}
    write_run(tmp_path, changes=changes)
    status, printed, captured = figures(tmp_path, capsys)
    assert status == 0
    assert printed["read_ok"] == read_ok
    assert printed["swing_ns"] == CLEAN["swing_ns"] and printed["read0_margin_mv"] == CLEAN["read0_margin_mv"]
    if read_ok == "1":
        assert printed["access_ns"] == "1.0000"
    else:
        assert "access_ns" not in printed
        assert "no access_ns" in captured.err


@pytest.mark.parametrize("when, read_ok", [(3.9e-9, "1"), (10.3e-9, "1"), (4.2e-9, "0"), (9.9e-9, "0")])
def test_read_0_q_is_judged_inside_the_window_only(tmp_path, capsys, when, read_ok):
    print(f"Q{ZEROS[0]} of a read-0 bit at VDD at {when * 1e9:g} ns", flush=True)
    write_run(tmp_path, changes={q(ZEROS[0]): bump(lambda time: np.zeros(time.size), when, SUPPLY)})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed["read_ok"] == read_ok


def test_read_1_q_rising_after_the_window_fails(tmp_path, capsys):
    print(f"Q{ONES[0]} crosses VDD/2 0.1 ns after RE15 does on its way down", flush=True)
    write_run(tmp_path, changes={q(ONES[0]): rising(access=READ_S + 0.1e-9)})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed["read_ok"] == "0" and "access_ns" not in printed


@pytest.mark.parametrize("first, second", [(1.2e-9, 1.6e-9), (1.6e-9, 1.2e-9)])
def test_access_is_the_slowest_read_1_bit_in_both_orders(tmp_path, capsys, first, second):
    print(f"Q{ONES[0]} at {first * 1e9:g} ns and Q{ONES[1]} at {second * 1e9:g} ns after RE15", flush=True)
    write_run(tmp_path, changes={q(ONES[0]): rising(first), q(ONES[1]): rising(second)})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed["access_ns"] == "1.6000"


# Read-0 margin

@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_margin_is_the_least_read_0_rbl_in_both_orders(tmp_path, capsys, first, second):
    print(f"RBL{ZEROS[0]} sags {first * 1e3:.0f} mV and RBL{ZEROS[1]} {second * 1e3:.0f} mV", flush=True)
    write_run(tmp_path, changes={rbl(ZEROS[0]): drooping(first), rbl(ZEROS[1]): drooping(second)})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed["read0_margin_mv"] == "295.00"


def test_margin_ignores_a_read_0_rbl_outside_the_window(tmp_path, capsys):
    print(f"RBL{ZEROS[0]} dips to 0.3 V at 3 ns, before the window", flush=True)
    write_run(tmp_path, changes={rbl(ZEROS[0]): bump(drooping(), 3e-9, 0.3)})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed["read0_margin_mv"] == CLEAN["read0_margin_mv"]


# Swing and the wordline

@pytest.mark.parametrize("drop, swing_ns", [(0.149, None), (0.151, "0.5000")])
def test_swing_either_side_of_the_150_mv_drop(tmp_path, capsys, drop, swing_ns):
    print(f"RBL{read.TIMED} stops {drop * 1e3:.0f} mV below VDD", flush=True)
    write_run(tmp_path, changes={rbl(read.TIMED): falling(drop=drop)})
    result = figures(tmp_path, capsys)
    if swing_ns is None:
        assert_no_figure(*result)
    else:
        assert result[0] == 0 and result[1]["swing_ns"] == swing_ns


@pytest.mark.parametrize("first, second, swing_ns", [(0.2, 0.1, "0.5000"), (0.1, 0.2, "1.5000")])
def test_swing_takes_the_first_rbl_crossing_in_both_orders(tmp_path, capsys, first, second, swing_ns):
    print(f"RBL{read.TIMED} dips {first * 1e3:.0f} mV from 4.4 ns, recovers, then {second * 1e3:.0f} mV from "
          "5.4 ns", flush=True)

    def bitline(time):
        return (falling(drop=first)(time) + ramp(time, 5.1e-9, 5.2e-9, 0, first)
                - ramp(time, 5.4e-9, 5.4e-9 + second / SLOPE_V_PER_S, 0, second))
    write_run(tmp_path, changes={rbl(read.TIMED): bitline})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed["swing_ns"] == swing_ns


@pytest.mark.parametrize("height, swing_ns", [(SUPPLY, "1.3500"), (0.5, "0.5000")])
def test_swing_takes_the_first_rwl_crossing_in_both_orders(tmp_path, capsys, height, swing_ns):
    print(f"RWL{read.WORD} pulses to {height:g} V at 3.5 ns before its rise at 4.2 ns", flush=True)
    clean = clean_signals()[f"v(xdut.rwl{read.WORD})"]

    def wordline(time):
        return clean(time) + ramp(time, 3.5e-9, 3.6e-9, 0, height) - ramp(time, 3.7e-9, 3.8e-9, 0, height)
    write_run(tmp_path, changes={f"v(xdut.rwl{read.WORD})": wordline})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed["swing_ns"] == swing_ns


def test_swing_ignores_an_rbl_dip_that_recovers_before_rwl_rises(tmp_path, capsys):
    print(f"RBL{read.TIMED} dips 200 mV at 3 ns and recovers before RWL{read.WORD} rises", flush=True)
    write_run(tmp_path, changes={rbl(read.TIMED): bump(falling(), 3e-9, SUPPLY - 0.2)})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed["swing_ns"] == CLEAN["swing_ns"]


def test_rbl_already_down_when_rwl_rises_fails(tmp_path, capsys):
    print(f"RBL{read.TIMED} starts to fall 1 ns before RWL{read.WORD} crosses VDD/2", flush=True)
    write_run(tmp_path, changes={rbl(read.TIMED): falling(start=RWL_HALF_S - 1e-9)})
    assert_no_figure(*figures(tmp_path, capsys))


@pytest.mark.parametrize("offset, passes", [(-1e-3, False), (1e-3, True)])
def test_buffered_pre_n_either_side_of_ninety_percent(tmp_path, capsys, offset, passes):
    level = 0.9 * SUPPLY + offset
    print(f"the buffered PRE_N settles at {level * 1e3:.0f} mV before RWL{read.WORD} rises", flush=True)
    write_run(tmp_path, changes={"v(xdut.pre_nb)": lambda time: ramp(time, BUFFERED_S, BUFFERED_S + 0.2e-9, 0,
                                                                       level)})
    result = figures(tmp_path, capsys)
    if passes:
        # the buffered PRE_N now reaches 90% later, so only its spare time before RWL changes
        assert result[0] == 0 and float(result[1].pop("pre_margin_ns")) < float(CLEAN["pre_margin_ns"])
        assert result[1] == {name: value for name, value in CLEAN.items() if name != "pre_margin_ns"}
    else:
        assert_no_figure(*result)
        assert "buffered PRE_N" in result[2].err


def test_buffered_pre_n_rising_after_rwl_fails(tmp_path, capsys):
    print(f"the buffered PRE_N rises at 4.3 ns, after RWL{read.WORD} starts to rise", flush=True)
    write_run(tmp_path, changes={"v(xdut.pre_nb)": lambda time: ramp(time, 4.3e-9, 4.5e-9, 0, SUPPLY)})
    assert_no_figure(*figures(tmp_path, capsys))


@pytest.mark.parametrize("offset, passes", [(-1e-3, False), (1e-3, True)])
def test_buffered_pre_n_dipping_inside_the_window(tmp_path, capsys, offset, passes):
    level = 0.9 * SUPPLY + offset
    print(f"the buffered PRE_N dips to {level * 1e3:.0f} mV at 7 ns, inside the read window", flush=True)
    clean = clean_signals()["v(xdut.pre_nb)"]
    write_run(tmp_path, changes={"v(xdut.pre_nb)": bump(clean, 7e-9, level)})
    result = figures(tmp_path, capsys)
    if passes:
        assert result[0] == 0 and result[1] == CLEAN
    else:
        assert_no_figure(*result)
        assert "buffered PRE_N" in result[2].err


# Switching point

@pytest.mark.parametrize("case, distances", [
    ("never crosses", [0.1] * 31),
    ("starts below", [-0.1] * 31),
    ("down, up and down", [0.1] * 8 + [-0.1] * 8 + [0.1] * 8 + [-0.1] * 7),
])
def test_sweep_crossing_other_than_once_fails(tmp_path, capsys, case, distances):
    print(f"the read inverter's output {case} its input", flush=True)
    write_run(tmp_path)
    write_sweep(tmp_path, distances)
    assert_no_figure(*figures(tmp_path, capsys))


def test_sweep_crossing_down_and_back_up_fails(tmp_path, capsys):
    print("the read inverter's output crosses its input down, then back up", flush=True)
    write_run(tmp_path)
    write_sweep(tmp_path, [0.1] * 10 + [-0.1] * 10 + [0.1] * 11)
    assert_no_figure(*figures(tmp_path, capsys))


def test_sweep_at_another_supply_fails(tmp_path, capsys):
    print("the sweep at 1.0 V, the transient at 1.2 V", flush=True)
    write_run(tmp_path)
    write_sweep(tmp_path, supply=1.0)
    assert_no_figure(*figures(tmp_path, capsys))


# State check

@pytest.mark.parametrize("name", [f"v(xdut.x{read.WORD}_{read.TIMED}.s)", f"v(xdut.x{read.WORD}_0.sb)",
                                  "v(xdut.x0_0.sb)", "v(xdut.x0_15.s)"])
@pytest.mark.parametrize("offset, passes", [(1e-3, False), (-1e-3, True)])
def test_state_check_either_side_of_its_bound(tmp_path, capsys, name, offset, passes):
    word, bit, node = re.fullmatch(r"v\(xdut\.x(\d+)_(\d+)\.(s|sb)\)", name).groups()
    rail = SUPPLY * (read.bit_of(read.stored_word(int(word)), int(bit)) ^ (node == "sb"))
    distance = read.STATE_SHARE * SUPPLY + offset
    level = rail + distance if rail == 0 else rail - distance
    print(f"X{word}_{bit}.{node.upper()} at {level:.3f} V for one sample, rail {rail:g} V", flush=True)
    write_run(tmp_path, states={name: {2: level}})
    result = figures(tmp_path, capsys)
    if passes:
        assert result[0] == 0 and result[1] == CLEAN
    else:
        assert_no_figure(*result)
        assert f"X{word}_{bit}.{node.upper()} at" in result[2].err


@pytest.mark.parametrize("first, second", [(0.06, 0.121), (0.121, 0.06)])
def test_state_check_takes_the_worst_sample_in_both_orders(tmp_path, capsys, first, second):
    print(f"X7_1.S, which holds 0, at {first:g} V and later at {second:g} V", flush=True)
    write_run(tmp_path, states={"v(xdut.x7_1.s)": {1: first, 3: second}})
    status, printed, captured = figures(tmp_path, capsys)
    assert_no_figure(status, printed, captured)
    assert "X7_1.S at 0.1210 V" in captured.err


# Bad input



@pytest.mark.parametrize("name", [read.SWEEP_TABLE, read.TABLE, read.STATE_TABLE])
@pytest.mark.parametrize("kind", DAMAGES)
def test_bad_input_fails(tmp_path, capsys, name, kind):
    print(f"{name}: {kind}", flush=True)
    write_run(tmp_path)
    damage_file(tmp_path / name, kind)
    assert_no_figure(*figures(tmp_path, capsys))


def test_run_ending_before_re_falls_fails(tmp_path, capsys):
    print(f"the run ends at 9 ns, before RE{read.WORD} falls", flush=True)
    write_run(tmp_path, end=9e-9)
    assert_no_figure(*figures(tmp_path, capsys))


def test_state_table_ending_before_the_run_fails(tmp_path, capsys):
    print(f"{read.STATE_TABLE} ends at 9 ns, the run at 10.5 ns", flush=True)
    write_run(tmp_path)
    write_states(tmp_path, 9e-9)
    assert_no_figure(*figures(tmp_path, capsys))


# The deck

def test_committed_deck_equals_a_fresh_run(tmp_path):
    assert_deck_current(DECK, ROOT / "xschem" / "read.py", tmp_path)


def test_deck_holds_every_stored_node_once():
    print("counting the hold switches of", DECK.name, flush=True)
    assert_hold_switches(DECK.read_text(), read.stored_word)


def test_deck_shape():
    print("checking the title line and the tables of", DECK.name, flush=True)
    text = DECK.read_text()
    assert text.splitlines()[0].startswith("* ") and "onarow_array8t_16x16" in text.splitlines()[0]
    control = text[text.index(".control"):text.index(".endc")]
    assert re.search(r"^set wr_singlescale$", control, re.MULTILINE)
    assert re.search(r"^set wr_vecnames$", control, re.MULTILINE)
    written = re.findall(r"^wrdata\s+(\S+)\s+(.*)$", control, re.MULTILINE)
    assert written == [(table, " ".join(columns[1:])) for table, columns in (
        (read.SWEEP_TABLE, read.SWEEP_COLUMNS), (read.TABLE, read.COLUMNS), (read.STATE_TABLE, read.STATE_COLUMNS))]
