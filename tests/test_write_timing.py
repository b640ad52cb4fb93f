"""Write timing search and its table"""

import re

import numpy as np
import pytest

from onarow import timing
from onarow.characterise import timing_check, write_timing as search_module
from onarow.characterise.write_timing import SearchError, search
from onarow.measure.wrdata import DataError

SUPPLY = 1.2


def threshold_trial(threshold, tried):
    def trial(value):
        tried.append(value)
        return value >= threshold
    return trial


# Bisection

@pytest.mark.parametrize("threshold", [0.0371, 0.337, 0.399])
def test_search_closes_on_the_threshold(threshold):
    tried = []
    figure, (low, high), history = search(threshold_trial(threshold, tried), 0.0, 0.4, 0.025, 0.02)
    print(f"threshold {threshold} ns: figure {figure:.4f} ns after {len(tried)} trials")
    assert low < threshold <= high == figure
    assert high - low <= 0.025
    assert len(tried) <= 2 + 5


def test_search_doubles_the_upper_end_until_it_passes():
    tried = []
    figure, (low, high), _ = search(threshold_trial(1.3, tried), 0.0, 0.4, 0.025, 0.02)
    assert tried[:4] == [0.0, 0.4, 0.8, 1.6]
    assert low < 1.3 <= figure
    assert figure - low <= max(0.025, 0.02 * figure)


def test_search_takes_the_wider_of_the_two_resolutions():
    tried = []
    figure, (low, high), _ = search(threshold_trial(45.0, tried), 0.0, 4.0, 0.1, 0.02)
    assert high - low <= 0.02 * high and high - low > 0.1
    assert low < 45.0 <= figure


def test_search_gives_up_past_the_last_doubling():
    with pytest.raises(SearchError, match="no passing value"):
        search(threshold_trial(1e6, []), 0.0, 0.4, 0.025, 0.02)


def test_search_without_growth_needs_a_passing_upper_end():
    with pytest.raises(SearchError, match="no passing value"):
        search(threshold_trial(2.5, []), -2.0, 2.0, 0.025, 0.02, grow=False)


def test_search_returns_a_lower_end_that_passes():
    tried = []
    figure, bracket, history = search(threshold_trial(-1.0, tried), 0.0, 0.4, 0.025, 0.02)
    assert figure == 0.0 and bracket == (0.0, 0.0) and tried == [0.0]


def test_search_crosses_zero_for_a_negative_threshold():
    figure, (low, high), _ = search(threshold_trial(-0.31, []), -2.0, 2.0, 0.025, 0.02, grow=False)
    assert low < -0.31 <= high and high - low <= 0.025


def test_search_skips_values_under_the_floor():
    tried = []
    figure, _, history = search(threshold_trial(0.3, tried), 0.0, 0.4, 0.025, 0.02, floor=0.1)
    assert all(value >= 0.1 for value in tried)
    assert (0.0, False) in history
    assert 0.3 <= figure <= 0.325


def test_search_refuses_a_figure_at_the_floor():
    with pytest.raises(SearchError, match="shortest pulse"):
        search(threshold_trial(0.05, []), 0.0, 0.4, 0.025, 0.02, floor=0.1)


def test_search_stops_after_its_step_limit():
    with pytest.raises(SearchError, match="did not close"):
        search(threshold_trial(0.3, []), 0.0, 0.4, 1e-9, 0.0)


# Stimulus

def crossings(stimulus, pin):
    first, events = stimulus[0][pin]
    return first, events


@pytest.mark.parametrize("vdd", [1.2, 1.0])
def test_pulse_trial_sets_d_up_by_the_lead_and_times_the_pulse(vdd):
    pins, checks, stop = search_module.stimulus("pulse", 0.7, vdd)
    lead = timing.d_lead_ns(vdd)
    _, data = pins["D0"]
    _, enable = pins[f"WE{search_module.WORD}"]
    assert len(enable) == 4 and len(data) == 2
    assert enable[0] - data[0] == pytest.approx(lead) and enable[2] - data[1] == pytest.approx(lead)
    assert enable[1] - enable[0] == pytest.approx(0.7) and enable[3] - enable[2] == pytest.approx(0.7)
    assert [kind for kind, *_ in checks] == ["written", "written"]
    assert checks[0][1] < data[1] + 1e-9 and checks[1][1] < stop
    assert checks[0][2] == search_module.WRITTEN ^ 0xFFFF and checks[1][2] == search_module.WRITTEN


@pytest.mark.parametrize("vdd", [1.2, 1.0])
def test_hold_trial_changes_d_after_we_falls(vdd):
    pins, checks, stop = search_module.stimulus("hold", 0.3, vdd)
    _, data = pins["D15"]
    _, enable = pins[f"WE{search_module.WORD}"]
    assert data[1] - enable[1] == pytest.approx(0.3) and data[2] - enable[3] == pytest.approx(0.3)
    assert enable[2] - data[1] >= timing.d_lead_ns(vdd) - 1e-9
    assert checks[0][1] == pytest.approx(enable[1]) and checks[0][2] > data[1]
    assert checks[1][2] < stop


@pytest.mark.parametrize("value", [0.4, -0.4])
def test_setup_trial_leads_re_by_the_value(value):
    pins, checks, _ = search_module.stimulus("setup", value, 1.2)
    _, precharge = pins["PRE_N"]
    _, enable = pins[f"RE{search_module.WORD}"]
    assert enable[0] - precharge[0] == pytest.approx(value)
    assert min(enable[0], precharge[0]) == pytest.approx(search_module.FIRST_NS)


def test_deck_edges_cross_at_the_event_times():
    text, _ = search_module.deck_text("pulse", 0.7, 1.2, "header.spice", "cells.spice", True)
    element = re.search(r"^vwe15 .*?(?=\n[^+])", text, re.MULTILINE | re.DOTALL).group(0)
    corners = [0.0, *(float(value) for value in re.findall(r"([\d.]+)n", element))]
    _, enable = search_module.stimulus("pulse", 0.7, 1.2)[0]["WE15"]
    middles = [(corners[index] + corners[index + 1]) / 2 for index in range(1, len(corners), 2)]
    assert middles == pytest.approx(enable)
    assert "xdut.x15_15_s " in text and ".include cells.spice" in text
    hierarchical, _ = search_module.deck_text("pulse", 0.7, 1.2, "h", "n", False)
    assert "xdut.x15_15.s " in hierarchical


def test_deck_refuses_an_unknown_search():
    with pytest.raises(SearchError):
        search_module.stimulus("nokit", 1.0, 1.2)


def test_netlist_kind_is_read_from_the_netlist(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt onarow_array8t_16x16 WE0\nm1 x0_0_s x0_0_sb VSS VSS nfet\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt onarow_bitcell8t S SB\n.ends\n.subckt onarow_array8t_16x16 WE0\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt something\n.ends\n")
    assert search_module.netlist_is_flat(flat) and not search_module.netlist_is_flat(nested)
    with pytest.raises(DataError):
        search_module.netlist_is_flat(other)


# Judging one trial

def trial_block(checks_of, stop_ns, word_values=None, moved=None, buffered_at=None, wordline_at=None):
    """A synthetic table: every cell on its rails, with the searched word holding word_values(time)."""
    names = search_module.columns(True)
    time = np.arange(0.0, stop_ns + 1e-9, 0.025)
    block = np.zeros((time.size, len(names)))
    block[:, 0] = time * 1e-9
    block[:, names.index("v(vdd)")] = SUPPLY
    first = names.index("v(xdut.x0_0_s)")
    for word in range(16):
        for bit in range(16):
            for offset, complement in ((0, False), (256, True)):
                data = search_module.stored_word(word)
                level = SUPPLY * (search_module.bit_of(data, bit) ^ complement)
                column = np.full(time.size, level)
                if word == search_module.WORD and word_values is not None:
                    column = np.array([SUPPLY * (search_module.bit_of(word_values(when), bit) ^ complement)
                                       for when in time])
                block[:, first + offset + word * 16 + bit] = column
    if moved is not None:
        word, bit, volts = moved
        block[time > 1.0, first + word * 16 + bit] += volts
    if buffered_at is not None:
        block[:, names.index("v(xdut.pre_nb)")] = np.clip((time - buffered_at) / 0.2 + 0.9, 0, 1) * SUPPLY
        block[:, names.index("v(xdut.rwl15)")] = np.clip((time - wordline_at) / 0.4 + 0.5, 0, 1) * SUPPLY
    return block, names


def test_a_clean_write_passes_and_a_missed_one_fails():
    pins, checks, stop = search_module.stimulus("pulse", 0.7, SUPPLY)
    first, second = checks[0][1], checks[1][1]
    written = lambda when: (search_module.WRITTEN ^ 0xFFFF) if first - 1 < when < second - 1 else search_module.WRITTEN
    block, names = trial_block(checks, stop, written)
    assert search_module.judge(block, checks, names, True)[0]
    unwritten = lambda when: search_module.WRITTEN
    block, names = trial_block(checks, stop, unwritten)
    assert not search_module.judge(block, checks, names, True)[0]


@pytest.mark.parametrize("share, passed", [(0.099, True), (0.101, False)])
def test_a_cell_off_its_new_rail_by_ten_percent(share, passed):
    pins, checks, stop = search_module.stimulus("pulse", 0.7, SUPPLY)
    first, second = checks[0][1], checks[1][1]
    written = lambda when: (search_module.WRITTEN ^ 0xFFFF) if first - 1 < when < second - 1 else search_module.WRITTEN
    block, names = trial_block(checks, stop, written)
    column = names.index("v(xdut.x15_3_s)")
    block[:, column] += np.where(np.abs(block[:, 0] * 1e9 - first) < 0.5, -share * SUPPLY
                                 if block[0, column] > 0 else share * SUPPLY, 0)
    assert search_module.judge(block, checks, names, True)[0] is passed


@pytest.mark.parametrize("share, passed", [(0.099, True), (0.101, False)])
def test_a_held_word_that_moves(share, passed):
    pins, checks, stop = search_module.stimulus("hold", 0.3, SUPPLY)
    begin = checks[0][1]
    written = lambda when: (search_module.WRITTEN ^ 0xFFFF) if begin - 2 < when < checks[1][1] - 2 else search_module.WRITTEN
    block, names = trial_block(checks, stop, written)
    column = names.index("v(xdut.x15_0_sb)")
    glitch = np.abs(block[:, 0] * 1e9 - (begin + 0.5)) < 0.05
    block[glitch, column] += share * SUPPLY * (1 if block[0, column] < SUPPLY / 2 else -1)
    assert search_module.judge(block, checks, names, True)[0] is passed


@pytest.mark.parametrize("word", [0, 14])
def test_another_word_that_moves_stops_the_search(word):
    pins, checks, stop = search_module.stimulus("setup", 0.4, SUPPLY)
    block, names = trial_block(checks, stop, moved=(word, 2, 0.2 if search_module.bit_of(
        search_module.stored_word(word), 2) == 0 else -0.2), buffered_at=1.3, wordline_at=1.9)
    with pytest.raises(DataError, match=f"word {word} moves"):
        search_module.judge(block, checks, names, True)


@pytest.mark.parametrize("buffered_at, wordline_at, passed", [(1.3, 1.9, True), (1.9, 1.3, False)])
def test_setup_needs_the_buffered_pre_n_high_before_rwl(buffered_at, wordline_at, passed):
    pins, checks, stop = search_module.stimulus("setup", 0.4, SUPPLY)
    block, names = trial_block(checks, stop, buffered_at=buffered_at, wordline_at=wordline_at)
    result, _, direct = search_module.judge(block, checks, names, True)
    precharge, enable = checks[0][1], checks[0][2]
    assert result is passed
    assert direct == pytest.approx((buffered_at - precharge) - (wordline_at - enable), abs=0.01)


def test_a_trial_that_ends_before_its_check_fails():
    pins, checks, stop = search_module.stimulus("pulse", 0.7, SUPPLY)
    block, names = trial_block(checks, checks[1][1] - 1)
    with pytest.raises(DataError, match="before the check"):
        search_module.judge(block, checks, names, True)


# The table

def command_log(folder, figures):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("progress\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def make_outs(tmp_path, pulse_ns=0.81, hold_low_ns=7.75):
    high, low = tmp_path / "1v2", tmp_path / "1v0"
    for corner in ("tt_27", "ss_n40"):
        command_log(high / "spec" / "timing_pulse" / corner, {"t_pulse_ns": pulse_ns, "pulse_low_ns": pulse_ns - 0.02})
        command_log(high / "spec" / "timing_hold" / corner, {"t_hold_ns": 0.42, "hold_low_ns": 0.4})
        command_log(high / "spec" / "timing_setup" / corner, {"t_setup_ns": 0.31, "setup_low_ns": 0.29,
                                                              "t_setup_direct_ns": 0.30})
        command_log(low / "spec" / "timing_pulse" / f"{corner}_vdd_1.0", {"t_pulse_ns": 12.5, "pulse_low_ns": 12.4})
        command_log(low / "spec" / "timing_hold" / f"{corner}_vdd_1.0", {"t_hold_ns": 8.0, "hold_low_ns": hold_low_ns})
        command_log(low / "spec" / "timing_setup" / f"{corner}_vdd_1.0", {"t_setup_ns": -0.2, "setup_low_ns": -0.25})
    return high, low


def test_table_round_trip(tmp_path):
    high, low = make_outs(tmp_path)
    path = tmp_path / "write_timing.csv"
    search_module.write_table(search_module.collect([high, low]), path, "make timing test")
    assert path.read_text().startswith("# Generated by `make timing`")
    entries = timing.load(path)
    assert entries[("ss_n40", 1.2)].t_pulse_ns == pytest.approx(0.81)
    assert entries[("tt_27", 1.0)].t_setup_ns == pytest.approx(-0.2)
    assert timing.entry("tt_27", "1.0", path).t_hold_ns == pytest.approx(8.0)
    assert entries[("tt_27", 1.2)].run == "make timing test"
    assert entries[("tt_27", 1.2)].resolution_ns == pytest.approx(0.025)
    assert entries[("tt_27", 1.0)].resolution_ns == pytest.approx(0.25)


@pytest.mark.parametrize("hold_low_ns, resolution_ns", [(7.75, 0.25), (7.95, 0.1)])
def test_table_takes_the_widest_bracket_of_a_row(tmp_path, hold_low_ns, resolution_ns):
    high, low = make_outs(tmp_path, hold_low_ns=hold_low_ns)
    rows = {(corner, vdd): resolution for corner, vdd, _, resolution in search_module.collect([high, low])}
    assert rows[("ss_n40", 1.0)] == pytest.approx(resolution_ns)


def test_table_refuses_a_lower_end_above_the_figure(tmp_path):
    high, low = make_outs(tmp_path, hold_low_ns=8.5)
    with pytest.raises(SearchError, match="lower end above"):
        search_module.collect([high, low])


def test_table_refuses_a_log_without_the_lower_end(tmp_path):
    high, low = make_outs(tmp_path)
    (high / "spec" / "timing_pulse" / "tt_27" / "command.log").write_text("t_pulse_ns = 0.81\n")
    with pytest.raises(SearchError, match="prints no pulse_low_ns"):
        search_module.collect([high, low])


def test_table_refuses_a_missing_figure(tmp_path):
    high, low = make_outs(tmp_path)
    (high / "spec" / "timing_hold" / "tt_27" / "command.log").write_text("write_timing: no passing value\n")
    with pytest.raises(SearchError, match="prints no t_hold_ns"):
        search_module.collect([high, low])


def test_table_refuses_a_missing_log(tmp_path):
    high, low = make_outs(tmp_path)
    (low / "spec" / "timing_setup" / "ss_n40_vdd_1.0" / "command.log").unlink()
    with pytest.raises(SearchError, match="no command.log"):
        search_module.collect([high, low])


def test_table_refuses_a_pulse_as_long_as_the_hold_search_pulse(tmp_path):
    high, low = make_outs(tmp_path, pulse_ns=search_module.SUPPLIES[1.2].long_pulse_ns)
    with pytest.raises(SearchError, match="hold search"):
        search_module.collect([high, low])


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("corner,vdd\n", "header"),
    ("corner,vdd,t_pulse_ns,t_hold_ns,t_setup_ns,resolution_ns,run\ntt_27,1.2,0.8,0.4,0.3,0.025\n", "fields"),
    ("corner,vdd,t_pulse_ns,t_hold_ns,t_setup_ns,resolution_ns,run\ntt_27,1.2,0.8x,0.4,0.3,0.025,r\n", "not a number"),
    ("corner,vdd,t_pulse_ns,t_hold_ns,t_setup_ns,resolution_ns,run\ntt_27,1.2,nan,0.4,0.3,0.025,r\n", "not finite"),
    ("corner,vdd,t_pulse_ns,t_hold_ns,t_setup_ns,resolution_ns,run\ntt_27,1.2,0,0.4,0.3,0.025,r\n", "out of range"),
    ("corner,vdd,t_pulse_ns,t_hold_ns,t_setup_ns,resolution_ns,run\ntt_27,1.2,0.8,0.4,0.3,0.025,r\n"
     "tt_27,1.20,0.8,0.4,0.3,0.025,r\n", "repeats"),
    ("corner,vdd,t_pulse_ns,t_hold_ns,t_setup_ns,resolution_ns,run\n", "no row"),
])
def test_timing_table_refuses_damage(tmp_path, text, message):
    path = tmp_path / "write_timing.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(timing.TableError, match=message):
        timing.load(path)


def test_timing_table_has_no_row_for_another_corner(tmp_path):
    high, low = make_outs(tmp_path)
    path = tmp_path / "write_timing.csv"
    search_module.write_table(search_module.collect([high, low]), path, "r")
    with pytest.raises(timing.TableError, match="no row for nokit"):
        timing.entry("nokit", 1.2, path)


# Second runs

def test_second_runs_bracket_every_figure():
    entry = timing.Entry(t_pulse_ns=1.65, t_hold_ns=1.3, t_setup_ns=0.6, resolution_ns=0.025, run="r")
    planned = {name: (search, value, expected) for name, search, value, expected in timing_check.trials(entry)}
    assert planned["pulse_above"] == ("pulse", pytest.approx(1.98), True)
    assert planned["pulse_below"] == ("pulse", pytest.approx(0.825), False)
    assert planned["hold_above"][1] > entry.t_hold_ns and planned["hold_below"][1] < entry.t_hold_ns / 1.9
    assert planned["setup_at"] == ("setup", 0.6, True)


@pytest.mark.parametrize("pulse, hold", [(0.05, 1.3), (1.65, 0.05)])
def test_second_runs_refuse_a_figure_near_zero(pulse, hold):
    entry = timing.Entry(t_pulse_ns=pulse, t_hold_ns=hold, t_setup_ns=0.6, resolution_ns=0.025, run="r")
    with pytest.raises(SearchError, match="within two steps of 0"):
        timing_check.trials(entry)
