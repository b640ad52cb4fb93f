"""Write trip bench of the array and its measurement"""

import re
from pathlib import Path

import numpy as np
import pytest

from onarow.measure import wtrip
from onarow.measure.smoke import bit_of
from bench_tables import DAMAGES, assert_deck_current, assert_hold_switches, assert_no_figure, damage_file, run_post

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "xschem" / "wtrip_bench.spice"
SUPPLY = 1.2
WORD, BIT = wtrip.WORD, wtrip.BIT

# Samples: every ns before the ramp, every 10 ns along it, and two in the settling time after it
RAMP_END_S = wtrip.RAMP_START_S + wtrip.RAMP_S
TIME = np.concatenate([np.arange(5) * 1e-9, wtrip.RAMP_START_S + np.arange(101) * 10e-9,
                       RAMP_END_S + np.array([10e-9, wtrip.SETTLE_S])])
BEFORE = 2
DURING = 60

# S and SB of a written cell cross linearly over this much of the wordline either side of the trip, so that
# the interpolated trip is exact
SPREAD_V = 0.05
TRIP_V = 0.95
OTHER_TRIP_V = 0.9
CLEAN = {"flipped": "1", "margin_mv": "250.000", "least_margin_mv": "250.000"}


def node(word, bit, kind):
    return f"v(xdut.x{word}_{bit}.{kind})"


def wordline_of(time, supply=SUPPLY):
    return supply * np.clip((time - wtrip.RAMP_START_S) / wtrip.RAMP_S, 0, 1)


def flipping(level, supply=SUPPLY):
    """S of a cell storing 1 that the wordline writes at level, as a function of the wordline."""
    return lambda wordline: supply * (1 - np.clip((wordline - level + SPREAD_V) / (2 * SPREAD_V), 0, 1))


def write_run(folder, trips=None, changes=None, names=wtrip.COLUMNS, time=TIME, wordline=None, supply=SUPPLY,
              flips=()):
    """Write wtrip.txt for a clean run. trips maps a bit of word 15 to the level that writes it or to a
    function of the wordline giving its S, flips names cells of other words that flip at TRIP_V, and changes
    maps a column to {sample: level}."""
    wordline = wordline_of(time, supply) if wordline is None else wordline
    levels = {f"v(xdut.wwl{WORD})": wordline, "v(vdd)": np.full(time.size, supply)}
    for word in range(wtrip.WORDS):
        for bit in range(wtrip.BITS):
            if word == WORD:
                trip = (trips or {}).get(bit, TRIP_V if bit == BIT else OTHER_TRIP_V)
                stored = (trip if callable(trip) else flipping(trip, supply))(wordline)
            elif (word, bit) in flips:
                flip = flipping(TRIP_V, supply)(wordline)
                stored = flip if bit_of(wtrip.stored_word(word), bit) else supply - flip
            else:
                stored = np.full(time.size, supply * bit_of(wtrip.stored_word(word), bit))
            levels[node(word, bit, "s")] = stored
            levels[node(word, bit, "sb")] = supply - stored
    for name, samples in (changes or {}).items():
        for sample, level in samples.items():
            levels[name][sample] = level

    rows = np.column_stack([time, *(levels[name] for name in wtrip.COLUMNS[1:])])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / wtrip.TABLE).write_text("\n".join(lines) + "\n")


def figures(folder, capsys):
    return run_post(wtrip.main, folder, capsys)


# Figures

def test_figures_of_a_clean_flip(tmp_path, capsys):
    print(f"X{WORD}_{BIT} flips at WWL = {TRIP_V} V, the rest of word {WORD} at {OTHER_TRIP_V} V", flush=True)
    write_run(tmp_path)
    status, printed, captured = figures(tmp_path, capsys)
    assert status == 0
    assert printed == CLEAN
    assert f"at bit {BIT}," in captured.err


def test_extracted_node_names_are_read(tmp_path, capsys):
    print("a run with the stored nodes named as in the flat extracted array", flush=True)
    write_run(tmp_path, names=wtrip.EXTRACTED_COLUMNS)
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed == CLEAN


def test_figures_at_one_volt(tmp_path, capsys):
    print("a clean flip at 1.0 V with the trip at 0.86 V", flush=True)
    write_run(tmp_path, trips={bit: 0.86 if bit == BIT else 0.8 for bit in range(wtrip.BITS)}, supply=1.0)
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed == {"flipped": "1", "margin_mv": "140.000", "least_margin_mv": "140.000"}


def test_trip_between_two_samples_is_interpolated(tmp_path, capsys):
    level = 0.9531
    print(f"X{WORD}_{BIT} crosses at WWL = {level} V, between two samples 12 mV apart", flush=True)
    write_run(tmp_path, trips={BIT: level})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed["margin_mv"] == printed["least_margin_mv"] == "246.900"


# Least margin over word 15

@pytest.mark.parametrize("first, second", [(0.96, 0.97), (0.97, 0.96)])
def test_least_margin_in_both_orders_of_bits(tmp_path, capsys, first, second):
    print(f"X{WORD}_3 flips at {first} V and X{WORD}_9 at {second} V", flush=True)
    write_run(tmp_path, trips={3: first, 9: second})
    status, printed, captured = figures(tmp_path, capsys)
    assert status == 0
    assert printed == {"flipped": "1", "margin_mv": "250.000", "least_margin_mv": "230.000"}
    assert f"at bit {3 if first > second else 9}," in captured.err


def test_unwritten_cell_of_the_word_leaves_no_least_margin(tmp_path, capsys):
    print(f"X{WORD}_4 never flips, X{WORD}_{BIT} flips at {TRIP_V} V", flush=True)
    write_run(tmp_path, trips={4: lambda wordline: np.full(wordline.size, SUPPLY)})
    status, printed, captured = figures(tmp_path, capsys)
    assert status == 0
    assert printed == {"flipped": "1", "margin_mv": "250.000"}
    assert f"X{WORD}_4 did not end written" in captured.err


# Flip of X15_15

def test_no_flip_by_the_end_of_the_ramp(tmp_path, capsys):
    print(f"X{WORD}_{BIT} holds its 1 with WWL{WORD} at the supply", flush=True)
    write_run(tmp_path, trips={BIT: lambda wordline: np.full(wordline.size, SUPPLY)})
    status, printed, captured = figures(tmp_path, capsys)
    assert status == 0
    assert printed == {"flipped": "0"}
    assert "did not end written" in captured.err


def test_crossing_without_reaching_the_rails_is_no_flip(tmp_path, capsys):
    print(f"X{WORD}_{BIT}'s S falls past SB to 0.4 V and stays there", flush=True)
    write_run(tmp_path, trips={BIT: lambda wordline: np.maximum(flipping(TRIP_V)(wordline), 0.4)})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed == {"flipped": "0"}


@pytest.mark.parametrize("offset, flipped", [(-1e-3, "1"), (1e-3, "0")])
def test_end_state_either_side_of_its_bound(tmp_path, capsys, offset, flipped):
    level = wtrip.STATE_SHARE * SUPPLY + offset
    print(f"X{WORD}_{BIT}'s S ends at {level * 1e3:.0f} mV after its flip", flush=True)
    write_run(tmp_path, trips={BIT: lambda wordline: np.maximum(flipping(TRIP_V)(wordline), level)})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed["flipped"] == flipped
    assert ("margin_mv" in printed) == (flipped == "1")


def test_a_crossing_that_recovers_is_not_the_trip(tmp_path, capsys):
    print(f"X{WORD}_{BIT}'s S dips below SB at 0.7 V and recovers before its flip at {TRIP_V} V", flush=True)

    def stored(wordline):
        dip = np.clip(1 - np.abs(wordline - 0.7) / 0.05, 0, None)
        return flipping(TRIP_V)(wordline) - dip * 0.9 * SUPPLY
    write_run(tmp_path, trips={BIT: stored})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed == CLEAN


def test_the_last_crossing_is_the_trip(tmp_path, capsys):
    print(f"X{WORD}_{BIT} flips at 0.8 V, swings back at 0.88 V and flips for good at {TRIP_V} V", flush=True)

    def stored(wordline):
        return np.maximum(flipping(0.8)(wordline), flipping(TRIP_V)(wordline) * (wordline > 0.88))
    write_run(tmp_path, trips={BIT: stored})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed == CLEAN


# State check

NODES_BEFORE = [node(WORD, BIT, "s"), node(WORD, 0, "sb"), node(0, 0, "s"), node(7, 4, "sb")]
NODES_DURING = [node(WORD - 1, BIT, "s"), node(0, 3, "sb"), node(8, 0, "s"), node(3, 12, "sb")]


def rail_of(name, supply=SUPPLY):
    word, bit, kind = re.fullmatch(r"v\(xdut\.x(\d+)_(\d+)\.(s|sb)\)", name).groups()
    return supply * (bit_of(wtrip.stored_word(int(word)), int(bit)) ^ (kind == "sb"))


def off_rail(name, offset):
    rail = rail_of(name)
    distance = wtrip.STATE_SHARE * SUPPLY + offset
    return rail + distance if rail == 0 else rail - distance


@pytest.mark.parametrize("sample, name", [(BEFORE, name) for name in NODES_BEFORE]
                         + [(DURING, name) for name in NODES_DURING] + [(len(TIME) - 1, NODES_DURING[0])])
@pytest.mark.parametrize("offset, passes", [(1e-3, False), (-1e-3, True)])
def test_state_check_either_side_of_its_bound(tmp_path, capsys, sample, name, offset, passes):
    level = off_rail(name, offset)
    print(f"{name} at {level:.4f} V at {TIME[sample] * 1e9:g} ns, rail {rail_of(name):g} V", flush=True)
    write_run(tmp_path, changes={name: {sample: level}})
    result = figures(tmp_path, capsys)
    if passes:
        assert result[0] == 0 and result[1] == CLEAN
    else:
        assert_no_figure(*result)
        word, bit, kind = re.fullmatch(r"v\(xdut\.x(\d+)_(\d+)\.(s|sb)\)", name).groups()
        assert f"X{word}_{bit}.{kind.upper()} at" in result[2].err


@pytest.mark.parametrize("first, second", [(0.06, 0.121), (0.121, 0.06)])
def test_state_check_takes_the_worst_sample_in_both_orders(tmp_path, capsys, first, second):
    name = node(0, 1, "s")
    print(f"X0_1.S, which holds 0, at {first:g} V and later at {second:g} V", flush=True)
    write_run(tmp_path, changes={name: {BEFORE: first, DURING: second}})
    status, printed, captured = figures(tmp_path, capsys)
    assert_no_figure(status, printed, captured)
    assert "X0_1.S at 0.1210 V" in captured.err


def test_written_word_is_free_during_the_ramp(tmp_path, capsys):
    print(f"X{WORD}_0.SB at 0.6 V during the ramp, before its own flip", flush=True)
    write_run(tmp_path, changes={node(WORD, 0, "sb"): {DURING - 30: 0.6}})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed == CLEAN


@pytest.mark.parametrize("word, bit", [(WORD - 1, BIT), (0, 0), (6, 3)])
def test_a_cell_of_another_word_that_flips_fails(tmp_path, capsys, word, bit):
    print(f"X{word}_{bit}, which holds {bit_of(wtrip.stored_word(word), bit)}, flips at {TRIP_V} V", flush=True)
    write_run(tmp_path, flips={(word, bit)})
    status, printed, captured = figures(tmp_path, capsys)
    assert_no_figure(status, printed, captured)
    assert f"X{word}_{bit}.S at" in captured.err and f"X{word}_{bit}.SB at" in captured.err


# Wordline and time

def test_wordline_short_of_the_supply_fails(tmp_path, capsys):
    print(f"WWL{WORD} stops at 1.1 V", flush=True)
    write_run(tmp_path, wordline=np.minimum(wordline_of(TIME), 1.1))
    assert_no_figure(*figures(tmp_path, capsys))


def test_wordline_above_the_supply_fails(tmp_path, capsys):
    print(f"WWL{WORD} overshoots to 1.3 V", flush=True)
    wordline = wordline_of(TIME)
    wordline[-2] = 1.3
    write_run(tmp_path, wordline=wordline)
    assert_no_figure(*figures(tmp_path, capsys))


def test_wordline_up_before_the_ramp_fails(tmp_path, capsys):
    print(f"WWL{WORD} at 0.2 V at 2 ns, before the ramp", flush=True)
    wordline = wordline_of(TIME)
    wordline[BEFORE] = 0.2
    write_run(tmp_path, wordline=wordline)
    assert_no_figure(*figures(tmp_path, capsys))


def test_run_ending_before_the_ramp_ends_fails(tmp_path, capsys):
    print("the run ends 10 ns before the ramp does", flush=True)
    time = TIME[TIME <= RAMP_END_S - 10e-9]
    write_run(tmp_path, time=time, wordline=SUPPLY * np.clip((time - wtrip.RAMP_START_S) / (wtrip.RAMP_S - 10e-9),
                                                             0, 1))
    assert_no_figure(*figures(tmp_path, capsys))


def test_run_starting_late_fails(tmp_path, capsys):
    print("the run starts at 1 ns", flush=True)
    write_run(tmp_path, time=TIME + 1e-9)
    assert_no_figure(*figures(tmp_path, capsys))


def test_time_that_does_not_rise_fails(tmp_path, capsys):
    print("two samples at the same time", flush=True)
    time = TIME.copy()
    time[DURING] = time[DURING - 1]
    write_run(tmp_path, time=time)
    assert_no_figure(*figures(tmp_path, capsys))


def test_supply_that_moves_fails(tmp_path, capsys):
    print("v(vdd) at 1.1 V for one sample", flush=True)
    write_run(tmp_path, changes={"v(vdd)": {DURING: 1.1}})
    assert_no_figure(*figures(tmp_path, capsys))


# Bad input

@pytest.mark.parametrize("kind", DAMAGES)
def test_bad_input_fails(tmp_path, capsys, kind):
    print(f"{wtrip.TABLE}: {kind}", flush=True)
    write_run(tmp_path)
    damage_file(tmp_path / wtrip.TABLE, kind)
    assert_no_figure(*figures(tmp_path, capsys))


def test_two_blocks_fail(tmp_path, capsys):
    print(f"{wtrip.TABLE} holding the run twice", flush=True)
    write_run(tmp_path)
    path = tmp_path / wtrip.TABLE
    path.write_text(path.read_text() * 2)
    assert_no_figure(*figures(tmp_path, capsys))


# The deck

def test_committed_deck_equals_a_fresh_run(tmp_path):
    assert_deck_current(DECK, ROOT / "xschem" / "wtrip.py", tmp_path)


def test_deck_holds_every_stored_node_once():
    print("counting the hold switches of", DECK.name, flush=True)
    assert_hold_switches(DECK.read_text(), wtrip.stored_word)


def test_every_bit_of_the_other_words_holds_both_values():
    print(f"checking the stored words against word {WORD}", flush=True)
    assert wtrip.stored_word(WORD) == (1 << wtrip.BITS) - 1
    for bit in range(wtrip.BITS):
        values = {bit_of(wtrip.stored_word(word), bit) for word in range(wtrip.WORDS) if word != WORD}
        assert values == {0, 1}, f"bit {bit} holds only {values}"


def test_deck_shape():
    print("checking the title line, the drive, the sweep and the table of", DECK.name, flush=True)
    text = DECK.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "onarow_array8t_16x16" in lines[0]
    assert lines[1] == "* Generated by xschem/wtrip.py; edit the script, not this deck."
    assert ".param vdd=1.2" in lines and ".option gmin=1e-15" in lines

    # every enable and data pin tied low, PRE_N held low
    instance = next(line.split() for line in lines if line.startswith("xdut "))
    assert instance[1:1 + 48] == ["0"] * 48, "a WE, RE or D pin is not tied low"
    assert "vpre pre_n 0 0" in lines

    # the sweep starts after the switches open and covers the ramp that the measurement expects
    sweep = [line for line in lines if line.startswith("vwwl ")]
    assert sweep == [f"vwwl xdut.wwl{WORD} 0 pwl 0 0 {{tramp}} 0 {{tramp+tsweep}} {{vdd}} {{tstop}} {{vdd}}"]
    params = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.MULTILINE))
    assert params["tramp"] == "5n" and params["tsweep"] == "1u" and params["tsettle"] == "20n"
    assert float(params["trelease"].rstrip("n")) + 0.1 < wtrip.RAMP_START_S * 1e9
    assert re.search(r"^\.tran 1n \{tstop\} 0 1n$", text, re.MULTILINE)

    control = text[text.index(".control"):text.index(".endc")]
    assert re.search(r"^set num_threads=1$", control, re.MULTILINE)
    assert re.search(r"^set wr_singlescale$", control, re.MULTILINE)
    assert re.search(r"^set wr_vecnames$", control, re.MULTILINE)
    saved = re.findall(r"^save\s+(.*)$", control, re.MULTILINE)
    written = re.findall(r"^wrdata\s+(\S+)\s+(.*)$", control, re.MULTILINE)
    assert saved == [" ".join(wtrip.COLUMNS[1:])]
    assert written == [(wtrip.TABLE, " ".join(wtrip.COLUMNS[1:]))]
