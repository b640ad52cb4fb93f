"""Bench measurements"""

from pathlib import Path

import numpy as np
import pytest

from onarow.measure import butterfly, retention, write_trip
from onarow.measure.wrdata import DataError, read_blocks

CASES = Path(__file__).resolve().parent / "cases"
POINTS = 401


def inverter(threshold, supply, width=1e-4, points=POINTS):
    """A steep inverter curve that switches at threshold, sampled from 0 to the supply."""
    sweep = np.linspace(0, supply, points)
    sweep = np.union1d(sweep, [threshold - width / 2, threshold + width / 2])
    output = np.clip((threshold + width / 2 - sweep) / width, 0, 1) * supply
    return sweep, output


def smooth_inverter(threshold, supply, gain, points=POINTS):
    sweep = np.linspace(0, supply, points)
    return sweep, supply / 2 * (1 - np.tanh(gain * (sweep - threshold) / supply))


def write_table(path, columns, blocks):
    lines = []
    for block in blocks:
        lines.append(" ".join(columns))
        lines += [" ".join(f"{value:.9e}" for value in row) for row in block]
    path.write_text("\n".join(lines) + "\n")


def write_butterfly(folder, first, second, supply):
    write_table(folder / "hold_s.txt", butterfly.S_COLUMNS,
                [np.column_stack([*first, np.full(first[0].size, supply)])])
    write_table(folder / "hold_sb.txt", butterfly.SB_COLUMNS,
                [np.column_stack([*second, np.full(second[0].size, supply)])])


def largest_square_by_bisection(first, second, supply, lobe):
    """A second method: grow a square from each point of one curve until it meets the other."""
    upper = lambda x: np.interp(x, *first)
    left = lambda y: np.interp(y, *second)
    best = 0.0
    for start in np.linspace(0, supply, 1201):
        if lobe == "low":
            # S low: the corner at lower left sits on the second curve, the upper right must stay under the first
            x0, y0 = left(start), start
            fits = lambda side: y0 + side <= upper(x0 + side) and x0 + side <= supply
            if y0 > upper(x0):
                continue
        else:
            # S high: the corner at lower left sits on the first curve, the upper right must stay left of the second
            x0, y0 = start, upper(start)
            fits = lambda side: x0 + side <= left(y0 + side) and y0 + side <= supply
            if x0 > left(y0):
                continue
        low, high = 0.0, supply
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (middle, high) if fits(middle) else (low, middle)
        best = max(best, low)
    return best


# Tables

def test_table_reads_blocks(tmp_path):
    print("reading a table of two blocks", flush=True)
    write_table(tmp_path / "t.txt", ("a", "b"), [[[0, 1], [1, 2]], [[0, 3], [1, 4], [2, 5]]])
    blocks = read_blocks(tmp_path / "t.txt", ("a", "b"))
    assert [block.shape for block in blocks] == [(2, 2), (3, 2)]


@pytest.mark.parametrize("text", [
    "",
    "1 2\n3 4\n",
    "a b\n0 1\n1 zz\n",
    "a b\n0 1\n1 2 3\n",
    "a b\n0 1\n1 nan\n",
    "a b\n0 1\n",
    "a c\n0 1\n1 2\n",
])
def test_table_refuses_garbled_input(tmp_path, text):
    print("reading a garbled table", repr(text[:20]), flush=True)
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(DataError):
        read_blocks(tmp_path / "t.txt", ("a", "b"))


def test_table_refuses_missing_file(tmp_path):
    with pytest.raises(DataError):
        read_blocks(tmp_path / "none.txt", ("a", "b"))


# Butterfly

@pytest.mark.parametrize("first_threshold, second_threshold, low_lobe, high_lobe", [
    (0.4, 0.5, 0.4, 0.5),
    (0.6, 0.5, 0.5, 0.4),
    (0.5, 0.3, 0.5, 0.3),
    (0.5, 0.7, 0.3, 0.5),
])
def test_lobes_of_step_curves_match_hand_calculation(first_threshold, second_threshold, low_lobe, high_lobe):
    # Step inverters switching at a and b give lobes of min(a, 1 - b) with S low and min(1 - a, b) with S high.
    print("step butterfly with thresholds", first_threshold, second_threshold, flush=True)
    low, high = butterfly.lobes(*inverter(first_threshold, 1.0), *inverter(second_threshold, 1.0))
    assert low == pytest.approx(low_lobe, abs=2e-4)
    assert high == pytest.approx(high_lobe, abs=2e-4)


@pytest.mark.parametrize("first_threshold, second_threshold", [(0.5, 0.6), (0.6, 0.5), (0.45, 0.45)])
def test_lobes_agree_with_bisection_on_smooth_curves(first_threshold, second_threshold):
    print("smooth butterfly against the bisection method", first_threshold, second_threshold, flush=True)
    first = smooth_inverter(first_threshold, 1.2, 12)
    second = smooth_inverter(second_threshold, 1.2, 12)
    low, high = butterfly.lobes(*first, *second)
    assert low != pytest.approx(high, abs=0.01) or first_threshold == second_threshold
    assert low == pytest.approx(largest_square_by_bisection(first, second, 1.2, "low"), abs=5e-4)
    assert high == pytest.approx(largest_square_by_bisection(first, second, 1.2, "high"), abs=5e-4)


def test_lobes_of_the_extracted_cell_agree_with_bisection():
    print("tt_27 butterfly of the extracted bitcell against the bisection method", flush=True)
    supply, s_sweep, sb_of_s, sb_sweep, s_of_sb = butterfly.read_butterfly(CASES / "hold_tt_27")
    low, high = butterfly.lobes(s_sweep, sb_of_s, sb_sweep, s_of_sb)
    first, second = (s_sweep, sb_of_s), (sb_sweep, s_of_sb)
    assert low == pytest.approx(largest_square_by_bisection(first, second, supply, "low"), abs=1e-4)
    assert high == pytest.approx(largest_square_by_bisection(first, second, supply, "high"), abs=1e-4)


def test_monostable_curves_have_no_lobe():
    print("butterfly of two inverters with a gain below one", flush=True)
    sweep = np.linspace(0, 0.3, 201)
    output = 0.15 - 0.5 * (sweep - 0.15)
    assert butterfly.lobes(sweep, output, sweep, output) == (0.0, 0.0)


@pytest.mark.parametrize("threshold, printed", [(0.119, "119.000"), (0.121, "121.000")])
def test_snm_just_either_side_of_the_hold_limit(tmp_path, capsys, threshold, printed):
    # The hold row asks for 120 mV, and the lobe of S low is the threshold of the first curve.
    print("butterfly with a smaller lobe of", threshold, "V", flush=True)
    write_butterfly(tmp_path, inverter(threshold, 1.2, width=1e-6), inverter(0.6, 1.2, width=1e-6), 1.2)
    assert butterfly.main([str(tmp_path)]) == 0
    assert f"snm_mv = {printed}" in capsys.readouterr().out


@pytest.mark.parametrize("first_threshold, second_threshold", [(0.45, 0.6), (0.6, 0.45)])
def test_snm_takes_the_smaller_lobe_in_both_orders(tmp_path, capsys, first_threshold, second_threshold):
    print("unequal lobes", first_threshold, second_threshold, flush=True)
    write_butterfly(tmp_path, inverter(first_threshold, 1.2, width=1e-6), inverter(second_threshold, 1.2, width=1e-6), 1.2)
    assert butterfly.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "snm_mv = 450.000" in out


@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated", "other supply"])
def test_snm_fails_on_bad_input(tmp_path, capsys, damage):
    print("butterfly input damaged:", damage, flush=True)
    write_butterfly(tmp_path, inverter(0.5, 1.2), inverter(0.5, 1.2), 1.2)
    target = tmp_path / "hold_sb.txt"
    lines = target.read_text().splitlines()
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        lines[100] = lines[100].replace("e", "x", 1)
        target.write_text("\n".join(lines))
    elif damage == "truncated":
        target.write_text("\n".join(lines[:200]))
    else:
        # the sweep of SB ran at 1.0 V while the sweep of S ran at 1.2 V
        write_butterfly(tmp_path, inverter(0.5, 1.0), inverter(0.5, 1.0), 1.0)
        write_table(tmp_path / "hold_s.txt", butterfly.S_COLUMNS,
                    [np.column_stack([*inverter(0.5, 1.2), np.full(inverter(0.5, 1.2)[0].size, 1.2)])])
    assert butterfly.main([str(tmp_path)]) == 1
    assert "snm_mv" not in capsys.readouterr().out


# Write trip

def write_run(folder, trip_level, supply=1.2, start_high=True, written=True, glitch_level=None):
    time = np.linspace(0, 1060e-9, 2121)
    wordline = np.clip((time - 10e-9) / 1000e-9, 0, 1) * supply
    stored = np.where(wordline < trip_level, supply, 0.0)
    if glitch_level is not None:
        stored = np.where(np.abs(wordline - glitch_level) < 0.005, 0.0, stored)
    if not written:
        stored = np.where(wordline > trip_level + 0.05, supply, stored)
    if not start_high:
        stored = np.zeros_like(time)
    complement = supply - stored
    write_table(folder / "write.txt", write_trip.COLUMNS,
                [np.column_stack([time, wordline, stored, complement, np.full(time.size, supply)])])


@pytest.mark.parametrize("trip_level, printed", [(1.001, "199.0"), (0.999, "201.0")])
def test_margin_just_either_side_of_the_write_limit(tmp_path, capsys, trip_level, printed):
    print("write trip at", trip_level, "V", flush=True)
    write_run(tmp_path, trip_level)
    assert write_trip.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "flipped = 1" in out
    margin = float(out.split("margin_mv = ")[1].split()[0])
    assert margin == pytest.approx(float(printed), abs=0.7)


def test_margin_ignores_a_glitch_that_recovers(tmp_path, capsys):
    print("write trip after an early glitch", flush=True)
    write_run(tmp_path, 0.95, glitch_level=0.5)
    assert write_trip.main([str(tmp_path)]) == 0
    margin = float(capsys.readouterr().out.split("margin_mv = ")[1].split()[0])
    assert margin == pytest.approx(250, abs=1)


@pytest.mark.parametrize("case", ["never", "not written"])
def test_cell_that_does_not_write_prints_no_margin(tmp_path, capsys, case):
    print("write run in which the cell", case, "flips", flush=True)
    write_run(tmp_path, 5.0 if case == "never" else 0.9, written=case != "not written")
    assert write_trip.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "flipped = 0" in out and "margin_mv" not in out


@pytest.mark.parametrize("damage", ["missing", "garbled", "state", "two blocks"])
def test_write_trip_fails_on_bad_input(tmp_path, capsys, damage):
    print("write input damaged:", damage, flush=True)
    write_run(tmp_path, 0.9, start_high=damage != "state")
    if damage == "missing":
        (tmp_path / "write.txt").unlink()
    elif damage == "garbled":
        text = (tmp_path / "write.txt").read_text().splitlines()
        (tmp_path / "write.txt").write_text("\n".join(text[:50] + ["1.0e-9 0.1"] + text[50:]))
    elif damage == "two blocks":
        text = (tmp_path / "write.txt").read_text()
        (tmp_path / "write.txt").write_text(text + text)
    assert write_trip.main([str(tmp_path)]) == 1
    assert "flipped" not in capsys.readouterr().out


# Retention

def retention_rows(closing):
    """Rows from 1.2 V down to 0.05 V whose lobes shrink by half a millivolt per millivolt below the supply."""
    rows = []
    for step in range(116):
        supply = round(1.2 - 0.01 * step, 3)
        low = max(0.0, 0.5 * (supply - closing["low"]))
        high = max(0.0, 0.5 * (supply - closing["high"]))
        rows.append((supply, low, high))
    return rows


@pytest.mark.parametrize("closing, expected", [
    ({"low": 0.2005, "high": 0.15}, 0.21),
    ({"low": 0.15, "high": 0.2005}, 0.21),
])
def test_retention_takes_the_first_lobe_to_close_in_both_orders(closing, expected):
    print("retention with lobes closing at", closing, flush=True)
    lowest, closed = retention.retention(retention_rows(closing))
    assert closed and lowest == pytest.approx(expected)


@pytest.mark.parametrize("closing, expected", [(0.1982, 0.21), (0.1978, 0.20)])
def test_retention_just_either_side_of_an_open_lobe(closing, expected):
    # At 0.2 V these lobes are 0.9 and 1.1 mV, either side of the 1 mV that counts as open.
    print("lobes closing at", closing, "V against the open threshold", flush=True)
    lowest, _ = retention.retention(retention_rows({"low": closing, "high": 0.1}))
    assert lowest == pytest.approx(expected)


@pytest.mark.parametrize("closing, expected", [(0.6905, 0.70), (0.7005, 0.71)])
def test_retention_just_either_side_of_its_limit(closing, expected):
    print("retention near the 700 mV row, lobes closing at", closing, flush=True)
    lowest, _ = retention.retention(retention_rows({"low": closing, "high": closing}))
    assert lowest == pytest.approx(expected)


def test_retention_stops_at_the_first_closed_supply():
    print("retention with a lobe that opens again below the first closure", flush=True)
    rows = retention_rows({"low": 0.3005, "high": 0.1})
    rows[100] = (rows[100][0], 0.05, 0.05)
    lowest, closed = retention.retention(rows)
    assert closed and lowest == pytest.approx(0.31)


def test_retention_without_a_closure_is_a_bound(tmp_path):
    print("retention whose lobes never close", flush=True)
    lowest, closed = retention.retention(retention_rows({"low": 0.0, "high": 0.0}))
    assert not closed and lowest == pytest.approx(0.05)


def test_retention_closed_at_the_top_fails():
    with pytest.raises(DataError):
        retention.retention([(1.2, 0.0, 0.2), (1.1, 0.1, 0.1)])


def write_retention(folder, supplies, threshold_share=0.5):
    firsts, seconds = [], []
    for supply in supplies:
        sweep, output = inverter(threshold_share * supply, supply)
        column = np.full(sweep.size, supply)
        firsts.append(np.column_stack([sweep, output, column]))
        seconds.append(np.column_stack([sweep, output, column]))
    write_table(folder / "retention_s.txt", butterfly.S_COLUMNS, firsts)
    write_table(folder / "retention_sb.txt", butterfly.SB_COLUMNS, seconds)


@pytest.mark.parametrize("damage", ["missing", "fewer sweeps", "rising supply", "garbled"])
def test_retention_fails_on_bad_input(tmp_path, capsys, damage):
    print("retention input damaged:", damage, flush=True)
    write_retention(tmp_path, [1.2, 1.1, 1.0])
    if damage == "missing":
        (tmp_path / "retention_sb.txt").unlink()
    elif damage == "fewer sweeps":
        text = (tmp_path / "retention_sb.txt").read_text().splitlines()
        (tmp_path / "retention_sb.txt").write_text("\n".join(text[:len(text) // 3]))
    elif damage == "rising supply":
        write_retention(tmp_path, [1.0, 1.1, 1.2])
    else:
        text = (tmp_path / "retention_s.txt").read_text().replace("e-01", "e-0l", 1)
        (tmp_path / "retention_s.txt").write_text(text)
    assert retention.main([str(tmp_path)]) == 1
    assert "vdr_mv" not in capsys.readouterr().out


def test_retention_prints_the_lowest_open_supply(tmp_path, capsys):
    print("retention of step inverters, open at every supply", flush=True)
    write_retention(tmp_path, [1.2, 1.1, 1.0])
    assert retention.main([str(tmp_path)]) == 0
    assert "vdr_mv = 1000.0" in capsys.readouterr().out


def test_squares_touch_both_curves():
    print("corners of the largest squares of the tt_27 butterfly", flush=True)
    supply, s_sweep, sb_of_s, sb_sweep, s_of_sb = butterfly.read_butterfly(CASES / "hold_tt_27")
    (low_side, low_left, low_bottom), (high_side, high_left, high_bottom) = butterfly.squares(
        s_sweep, sb_of_s, sb_sweep, s_of_sb)

    # S low: lower left on the second curve, upper right on the first
    assert np.interp(low_bottom, sb_sweep, s_of_sb) == pytest.approx(low_left, abs=1e-3)
    assert np.interp(low_left + low_side, s_sweep, sb_of_s) == pytest.approx(low_bottom + low_side, abs=1e-3)

    # S high: lower left on the first curve, upper right on the second
    assert np.interp(high_left, s_sweep, sb_of_s) == pytest.approx(high_bottom, abs=1e-3)
    assert np.interp(high_bottom + high_side, sb_sweep, s_of_sb) == pytest.approx(high_left + high_side, abs=1e-3)
