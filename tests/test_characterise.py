"""Characterisation study"""

import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from onarow.characterise import decks, extract, study, window
from onarow.characterise.decks import Corner, DeckError
from onarow.measure.wrdata import DataError, read_block
from onarow.primitives import plan

ROOT = Path(__file__).resolve().parent.parent
LVT = "sky130_fd_pr__nfet_01v8_lvt"
REGULAR = "sky130_fd_pr__nfet_01v8"

SHORT_CORNERS = ("tt_27", "ff_125")
SHORT_LENGTHS = (0.15, 0.5, 1.0)

VGS = np.round(np.arange(0, 1.2 + 1e-9, 0.005), 6)


def corner(name):
    for found in decks.corners():
        if found.name == name:
            return found
    pytest.fail(f"{name} is not a corner of the specification")


# synthetic curves

def bump_curve(vgs, peaks):
    """A current whose gm is a sum of Gaussian bumps (height, middle, width), zero at VGS = 0."""
    current = np.zeros_like(vgs)
    for height, middle, width in peaks:
        current += height * width * math.sqrt(math.pi) / 2 * (
            np.array([math.erf((v - middle) / width) for v in vgs]) + math.erf(middle / width))
    return current


def exponential(vgs, swing, threshold, at_threshold):
    return at_threshold * 10 ** ((vgs - threshold) / swing)


def test_linear_threshold_against_the_tangent_by_hand():
    print("max-gm threshold of a Gaussian gm bump", flush=True)
    height, middle, width, vds = 2e-4, 0.7, 0.3, 0.05
    current = bump_curve(VGS, [(height, middle, width)])
    threshold, gm = extract.linear_threshold(VGS, current, vds)
    expected = middle - width * math.sqrt(math.pi) / 2 * math.erf(middle / width) - vds / 2
    print(f"extracted {threshold:.5f} V, by hand {expected:.5f} V", flush=True)
    assert threshold == pytest.approx(expected, abs=1e-3)
    assert gm == pytest.approx(height, rel=1e-3)


@pytest.mark.parametrize("order", ["low bump first", "high bump first"])
def test_linear_threshold_takes_the_greater_gm(order):
    low, high = (1e-4, 0.4, 0.08), (3e-4, 0.8, 0.08)
    peaks = [low, high] if order == "low bump first" else [(3e-4, 0.4, 0.08), (1e-4, 0.8, 0.08)]
    current = bump_curve(VGS, peaks)
    threshold, gm = extract.linear_threshold(VGS, current, 0.05)
    assert gm == pytest.approx(3e-4, rel=0.01)
    tallest = 0.8 if order == "low bump first" else 0.4
    assert abs(threshold - tallest) < 0.2


def test_linear_threshold_refuses_a_peak_at_the_end():
    with pytest.raises(DataError, match="end of the sweep"):
        extract.linear_threshold(VGS, VGS ** 3, 0.05)


def test_swing_of_an_exponential():
    print("swing of a 80 mV per decade exponential", flush=True)
    current = exponential(VGS, 0.080, 0.5, 1e-7)
    swing, middle = extract.least_swing(VGS, current, 0.5)
    assert swing == pytest.approx(0.080, rel=1e-6)
    assert 0 < middle < 0.5


@pytest.mark.parametrize("steep_first", [True, False])
def test_swing_takes_the_steeper_part_in_either_order(steep_first):
    knee = 0.3
    first, second = (0.070, 0.095) if steep_first else (0.095, 0.070)
    current = np.where(VGS < knee, 1e-12 * 10 ** (VGS / first),
                       1e-12 * 10 ** (knee / first) * 10 ** ((VGS - knee) / second))
    swing, middle = extract.least_swing(VGS, current, 0.6)
    assert swing == pytest.approx(0.070, rel=1e-6)
    assert (middle < knee) == steep_first


def test_swing_skips_currents_below_the_floor():
    current = exponential(VGS, 0.080, 0.6, 1e-7)
    current[:20] = 0.0
    swing, _ = extract.least_swing(VGS, current, 0.6)
    assert swing == pytest.approx(0.080, rel=1e-6)


def test_swing_needs_points_below_threshold():
    with pytest.raises(DataError, match="fewer than"):
        extract.least_swing(VGS, exponential(VGS, 0.08, 0.5, 1e-7), 0.05)


def test_dibl_shift_of_two_shifted_exponentials():
    linear = exponential(VGS, 0.08, 0.55, 1e-6)
    saturation = exponential(VGS, 0.08, 0.50, 1e-6)
    assert extract.dibl_shift(VGS, linear, saturation, 1.0) == pytest.approx(0.05, abs=1e-6)


def test_eq10_of_a_pure_exponential_by_hand():
    print("eq. (10) against the current at VGS = 0 of an exponential", flush=True)
    squares, threshold, swing, unit = 2.8, 0.55, 0.09, 150e-9
    current = exponential(VGS, swing, threshold, unit * squares)
    found = extract.unit_current(VGS, current, threshold, squares)
    assert found == pytest.approx(unit, rel=1e-9)
    by_hand = unit * squares * 10 ** (-threshold / swing)
    assert extract.off_current_eq10(found, squares, threshold, swing) == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(current[0], rel=1e-9)


def test_off_current_below_the_floor_is_not_read():
    assert math.isnan(extract.off_current(np.array([0.5 * extract.FLOOR_A, 1e-9])))
    assert extract.off_current(np.array([2 * extract.FLOOR_A, 1e-9])) == 2 * extract.FLOOR_A


def test_a_backward_current_fails():
    with pytest.raises(DataError, match="backwards"):
        extract.positive(np.array([-2 * extract.FLOOR_A, 1e-9]), "transfer")


def test_on_resistance_and_eq1_by_hand():
    vds = np.linspace(0, 0.01, 21)
    assert extract.on_resistance(vds, vds / 3000.0) == pytest.approx(3000.0)
    # 1 / (200 uA/V^2 * 2.8 * 0.6 V) = 2976 Ohm
    assert extract.on_resistance_eq1(200e-6, 2.8, 0.6) == pytest.approx(2976.19, rel=1e-5)
    with pytest.raises(DataError):
        extract.on_resistance_eq1(200e-6, 2.8, -0.1)


@pytest.mark.parametrize("sweep", [
    np.array([0.0, 0.1, 0.1, 0.3, 0.4, 0.5]),
    np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.45]),
    np.array([0.05, 0.1, 0.2, 0.3, 0.4, 0.5]),
], ids=["flat", "short", "late"])
def test_a_garbled_sweep_fails(sweep):
    with pytest.raises(DataError):
        extract.check_sweep(sweep, np.ones((6, 1)), 0, 0.5, "test")


def test_a_nan_current_fails():
    currents = np.ones((6, 1))
    currents[3, 0] = np.nan
    with pytest.raises(DataError, match="finite"):
        extract.check_sweep(np.linspace(0, 0.5, 6), currents, 0, 0.5, "test")


# run folders written by hand

def write_table(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def synthetic_folder(folder, lengths=(0.15, 1.0)):
    """A run folder of made-up curves in the layout that the sweep deck writes."""
    columns = study.current_columns(lengths)
    saturation, linear = [VGS], [VGS]
    for length in lengths:
        squares = decks.WIDTH / length
        for curves, threshold, height in ((saturation, 0.45, 1e-4), (linear, 0.50, 1e-5)):
            # 80 mV per decade up to the threshold, flat above it, plus a gm bump at 0.9 V
            below = 1e-7 * squares * 10 ** ((np.minimum(VGS, threshold) - threshold) / 0.08)
            curves.append(below + bump_curve(VGS, [(height * squares, 0.9, 0.1)]))
    write_table(folder / "saturation.txt", columns, np.array(saturation).T)
    write_table(folder / "linear.txt", columns, np.array(linear).T)
    vds = np.round(np.arange(0, decks.VDS_RON_STOP + 1e-12, decks.VDS_RON_STEP), 8)
    write_table(folder / "output.txt", columns,
                np.array([vds] + [vds * decks.WIDTH / length / 1000 for length in lengths]).T)
    (folder / "op_vth.txt").write_text("".join(
        f"{decks.model(LVT, index)}[vth] = 5.0e-01\n" for index in range(len(lengths))))
    (folder / "op_gds.txt").write_text("".join(
        f"{decks.model(LVT, index)}[gds] = {decks.WIDTH / length / 1000:.6e}\n" for index, length in enumerate(lengths)))
    return lengths


def test_device_rows_from_a_folder(tmp_path):
    lengths = synthetic_folder(tmp_path)
    rows = study.device_rows(tmp_path, LVT, "tt_27", lengths)
    assert [row["length_um"] for row in rows] == list(lengths)
    for row in rows:
        assert row["ron_ohm"] == pytest.approx(1000 * row["length_um"] / decks.WIDTH, rel=1e-6)
        assert row["dibl_mv"] == pytest.approx(50, abs=0.5)
        assert row["swing_mv_dec"] == pytest.approx(80, rel=0.01)


@pytest.mark.parametrize("damage", ["missing", "truncated", "word", "op_missing", "op_garbled"])
def test_a_missing_or_garbled_sweep_fails(tmp_path, damage):
    lengths = synthetic_folder(tmp_path)
    if damage == "missing":
        (tmp_path / "linear.txt").unlink()
    elif damage == "truncated":
        lines = (tmp_path / "saturation.txt").read_text().splitlines()
        lines[40] = " ".join(lines[40].split()[:-1])
        (tmp_path / "saturation.txt").write_text("\n".join(lines) + "\n")
    elif damage == "word":
        text = (tmp_path / "output.txt").read_text().splitlines()
        text[5] = text[5].replace(text[5].split()[1], "nan(ind)")
        (tmp_path / "output.txt").write_text("\n".join(text) + "\n")
    elif damage == "op_missing":
        (tmp_path / "op_gds.txt").write_text(f"{decks.model(LVT, 0)}[gds] = 1e-4\n")
    else:
        (tmp_path / "op_vth.txt").write_text("Error: no such vector\n")
    with pytest.raises(DataError):
        study.device_rows(tmp_path, LVT, "tt_27", lengths)


def test_read_printed_in_any_case(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("@M.XM0.MSKY[VTH] = 4.5e-01\n\ni(va0) = -1.0e-12\n")
    assert study.read_printed(path, ["@m.xm0.msky[vth]", "i(va0)"]) == [0.45, -1e-12]
    with pytest.raises(DataError, match="lacks"):
        study.read_printed(path, ["i(va1)"])
    with pytest.raises(DataError, match="missing"):
        study.read_printed(tmp_path / "none.txt", ["i(va0)"])


# agreement with .op

def agreement_row(vt_mv, vt_op_mv, ron, ron_op):
    return {"device": LVT, "corner": "tt_27", "length_um": 0.15, "vt_mv": vt_mv, "vt_op_mv": vt_op_mv,
            "ron_ohm": ron, "ron_op_ohm": ron_op}


@pytest.mark.parametrize("sign", [1, -1])
def test_threshold_tolerance_edges(sign):
    inside = agreement_row(500 + sign * (study.VT_TOLERANCE_MV - 0.1), 500, 3000, 3000)
    outside = agreement_row(500 + sign * (study.VT_TOLERANCE_MV + 0.1), 500, 3000, 3000)
    assert study.disagreements([inside]) == []
    assert len(study.disagreements([outside])) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_on_resistance_tolerance_edges(sign):
    inside = agreement_row(500, 500, 3000 * (1 + sign * (study.RON_TOLERANCE - 0.001)), 3000)
    outside = agreement_row(500, 500, 3000 * (1 + sign * (study.RON_TOLERANCE + 0.001)), 3000)
    assert study.disagreements([inside]) == []
    assert len(study.disagreements([outside])) == 1


def test_a_nan_figure_disagrees():
    assert len(study.disagreements([agreement_row(math.nan, 500, 3000, 3000)])) == 1


# leakage window

def stack_row(corner_name, length, read_ua, leak_pa, vdd=1.2):
    return {"device": LVT, "corner": corner_name, "length_um": length, "vdd": vdd, "read_ua": read_ua,
            "leak_pa": leak_pa, "ratio": window.ratio(read_ua * 1e-6, leak_pa * 1e-12)}


def test_ratio_just_past_the_window():
    # 15 x 66.6 nA against 10 uA is a ratio of 10.01, 15 x 66.7 nA one of 9.995
    inside = [stack_row("tt_27", 0.15, 10.0, 66600.0), stack_row("ff_125", 0.15, 10.0, 1.0)]
    outside = [stack_row("tt_27", 0.15, 10.0, 66700.0), stack_row("ff_125", 0.15, 10.0, 1.0)]
    assert window.choose_length(inside, LVT, 1.2, ["tt_27", "ff_125"])["length_um"] == 0.15
    with pytest.raises(DataError, match="no length"):
        window.choose_length(outside, LVT, 1.2, ["tt_27", "ff_125"])


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_in_either_order(reverse):
    rows = [stack_row("tt_27", 0.15, 40.0, 1.0), stack_row("ff_125", 0.15, 50.0, 300.0)]
    if reverse:
        rows.reverse()
    (entry,) = window.worst_corners(rows, LVT, 1.2)
    assert entry["ratio"]["corner"] == "ff_125"
    assert entry["read"]["corner"] == "tt_27"


@pytest.mark.parametrize("reverse", [False, True])
def test_length_of_the_larger_worst_read_current(reverse):
    rows = [stack_row("tt_27", 0.15, 40.0, 1.0), stack_row("ff_125", 0.15, 30.0, 1.0),
            stack_row("tt_27", 0.5, 35.0, 1.0), stack_row("ff_125", 0.5, 34.0, 1.0)]
    if reverse:
        rows.reverse()
    # the worst corner of 0.5 um reads 34 uA, of 0.15 um only 30 uA
    assert window.choose_length(rows, LVT, 1.2, ["tt_27", "ff_125"])["length_um"] == 0.5


def test_a_missing_corner_fails():
    rows = [stack_row("tt_27", 0.15, 40.0, 1.0)]
    with pytest.raises(DataError, match="ff_125"):
        window.choose_length(rows, LVT, 1.2, ["tt_27", "ff_125"])


@pytest.mark.parametrize("reverse", [False, True])
def test_cross_corner_bound_in_either_order(reverse):
    rows = [stack_row("tt_27", 0.15, 40.0, 1.0), stack_row("ff_125", 0.15, 50.0, 300.0, vdd=1.0),
            stack_row("fs_27", 0.15, 20.0, math.nan)]
    if reverse:
        rows.reverse()
    weakest, strongest, bound = window.cross_corner_bound(rows, LVT, 0.15)
    assert weakest["corner"] == "fs_27" and strongest["corner"] == "ff_125"
    assert bound == pytest.approx(20e-6 / (15 * 300e-12))


def test_ratio_of_no_leak_fails():
    with pytest.raises(DataError):
        window.ratio(1e-5, 0.0)


# decks

def test_corners_of_the_specification():
    names = [found.name for found in decks.corners()]
    assert "tt_27" in names and "ff_125" in names and len(names) == 9


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = 'tt_27'\n", "[[corner\n"], ids=["none", "short", "garbled"])
def test_a_bad_limits_file_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(DeckError):
        decks.corners(path)
    with pytest.raises(DeckError, match="missing"):
        decks.corners(tmp_path / "none.toml")


def test_a_kit_that_is_not_installed_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DeckError, match="missing"):
        decks.sweep_deck(LVT, Corner("tt_27", "tt", 27))


def test_an_unknown_device_fails():
    with pytest.raises(DeckError):
        decks.sweep_deck("nokit_nfet", Corner("tt_27", "tt", 27))


def test_every_deck_sets_a_low_gmin():
    for text in (decks.sweep_deck(LVT, Corner("tt_27", "tt", 27)), decks.stack_deck(LVT, Corner("tt_27", "tt", 27)),
                 decks.discharge_deck(LVT, Corner("tt_27", "tt", 27), 0.15, 1e-12, 1e-3)):
        (line,) = [line for line in text.splitlines() if line.startswith(".option")]
        gmin = float(line.split("gmin=")[1].split()[0])
        assert gmin <= 1e-15


# simulations

@pytest.fixture(scope="module")
def short_study(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    print("short study: tt_27 and ff_125 at 0.15, 0.5 and 1 um", flush=True)
    out = tmp_path_factory.mktemp("short")
    device_rows, stack_rows = study.study(out, [corner(name) for name in SHORT_CORNERS],
                                          lengths=SHORT_LENGTHS, jobs=2)
    return out, device_rows, stack_rows


def short_cases():
    for device in decks.DEVICES:
        for name in SHORT_CORNERS:
            for length in SHORT_LENGTHS:
                key = (device, name, length)
                marks = []
                if key in study.KNOWN_MISSES:
                    marks = [pytest.mark.xfail(strict=True, reason=study.KNOWN_MISSES[key])]
                yield pytest.param(device, name, length, marks=marks, id=f"{device[14:]}-{name}-{length:g}")


@pytest.mark.parametrize("device,corner_name,length", list(short_cases()))
def test_study_agrees_with_op(short_study, device, corner_name, length):
    _, device_rows, _ = short_study
    (row,) = [row for row in device_rows
              if row["device"] == device and row["corner"] == corner_name and row["length_um"] == length]
    print(f"Vt {row['vt_mv']:.1f} mV, .op {row['vt_op_mv']:.1f} mV; "
          f"Ron {row['ron_ohm']:.0f} Ohm, .op {row['ron_op_ohm']:.0f} Ohm", flush=True)
    assert study.disagreements([row]) == []


def test_published_table_matches_the_short_study(short_study):
    _, device_rows, stack_rows = short_study
    published, published_stack = study.read_tables(ROOT / "doc")
    for rows, table, keys in ((device_rows, published, ("device", "corner", "length_um")),
                              (stack_rows, published_stack, ("device", "corner", "length_um", "vdd"))):
        for row in rows:
            (match,) = [entry for entry in table if all(entry[key] == row[key] for key in keys)]
            for key, value in row.items():
                if key in keys:
                    continue
                if isinstance(value, float) and math.isnan(value):
                    assert math.isnan(match[key]), key
                else:
                    assert match[key] == pytest.approx(value, rel=1e-4), key


def test_bitcell_read_stack_has_the_chosen_length():
    _, rows = study.read_tables(ROOT / "doc")
    names = [found.name for found in decks.corners()]
    chosen = window.choose_length(rows, LVT, decks.VDD, names)
    assert plan.READ == (LVT, decks.WIDTH, chosen["length_um"])
    print(f"read stack {chosen['length_um']:g} um, least ratio {chosen['ratio']['ratio']:.4g} "
          f"at {chosen['ratio']['corner']}", flush=True)


def test_tenfold_lower_gmin_moves_ioff_by_less_than_one_percent(tmp_path):
    print("Ioff at ss_n40 with gmin and with a tenth of it", flush=True)
    slow = corner("ss_n40")
    runs = [(device, gmin) for device in decks.DEVICES for gmin in (decks.GMIN, decks.GMIN / 10, 1e-15)]

    def sweep(run):
        device, gmin = run
        folder = study.run_deck(decks.sweep_deck(device, slow, gmin=gmin), tmp_path / f"{device}_{gmin:g}")
        return study.device_rows(folder, device, slow.name, decks.LENGTHS)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(sweep, runs))
    compared, moved = 0, 0
    for index, device in enumerate(decks.DEVICES):
        for first, second, bench in zip(*results[3 * index:3 * index + 3]):
            if math.isnan(first["ioff_pa"]):
                assert math.isnan(second["ioff_pa"])
                continue
            change = abs(second["ioff_pa"] / first["ioff_pa"] - 1)
            print(f"{device} L = {first['length_um']:g} um: {first['ioff_pa']:.4g} pA, "
                  f"{second['ioff_pa']:.4g} pA, {change * 100:.2g}%", flush=True)
            assert change < 0.01
            compared += 1

            # the benches' gmin of 1e-15 shows that the comparison can see a gmin current
            if abs(bench["ioff_pa"] / first["ioff_pa"] - 1) > 0.01:
                moved += 1
    print(f"{compared} off-currents compared, {moved} of them moved by over 1% at gmin 1e-15", flush=True)
    assert compared >= 10
    assert moved >= 1


def test_swing_against_op_gm(short_study, tmp_path):
    print("S of lvt 0.15 um at tt_27 against ln(10) ID/gm from .op", flush=True)
    out, device_rows, _ = short_study
    folder = out / "sweep" / LVT / "tt_27"
    columns = study.current_columns(SHORT_LENGTHS)
    saturation = read_block(folder / "saturation.txt", columns)
    (row,) = [row for row in device_rows if row["device"] == LVT and row["corner"] == "tt_27"
              and row["length_um"] == 0.15]
    swing, middle = extract.least_swing(saturation[:, 0], saturation[:, 1], row["vt_sat_mv"] / 1e3)
    assert swing * 1e3 == pytest.approx(row["swing_mv_dec"], rel=1e-9)

    text = decks.sweep_deck(LVT, corner("tt_27"), lengths=(0.15,))
    control = (".control\nset num_threads=1\n"
               f"alter vg dc={middle:.4f}\nop\n"
               f"print i(va0) {decks.model(LVT, 0)}[gm] > op_gm.txt\nquit 0\n.endc\n.end\n")
    text = text[:text.index(".control")] + control
    study.run_deck(text, tmp_path)
    current, gm = study.read_printed(tmp_path / "op_gm.txt", ["i(va0)", f"{decks.model(LVT, 0)}[gm]"])
    from_op = math.log(10) * current / gm
    print(f"S {swing * 1e3:.2f} mV/dec from the sweep, {from_op * 1e3:.2f} mV/dec from .op at {middle:.3f} V",
          flush=True)
    assert from_op == pytest.approx(swing, rel=0.05)


def test_off_current_against_a_discharge(short_study, tmp_path):
    print("Ioff of lvt 0.15 um at ff_125 against a capacitor discharge", flush=True)
    _, device_rows, _ = short_study
    (row,) = [row for row in device_rows if row["device"] == LVT and row["corner"] == "ff_125"
              and row["length_um"] == 0.15]
    capacitance, droop = 1e-12, 0.012
    duration = capacitance * droop / (row["ioff_pa"] * 1e-12)
    study.run_deck(decks.discharge_deck(LVT, corner("ff_125"), 0.15, capacitance, duration), tmp_path)
    end, time = study.read_printed(tmp_path / "discharge.txt", ["vend", "tend"])
    assert time == pytest.approx(duration, rel=1e-6)
    from_discharge = capacitance * (decks.VDD - end) / time
    print(f"Ioff {row['ioff_pa']:.4g} pA from the sweep, {from_discharge * 1e12:.4g} pA from the discharge",
          flush=True)
    assert from_discharge * 1e12 == pytest.approx(row["ioff_pa"], rel=0.05)


def test_no_model_below_the_shortest_length(tmp_path):
    print("read stack of nfet_01v8_lvt at L = 0.14 um, below the kit's bins", flush=True)
    with pytest.raises(study.RunError):
        study.run_deck(decks.stack_deck(LVT, corner("ff_125"), lengths=(0.14,)), tmp_path)
    assert "could not find a valid modelname" in (tmp_path / "run.log").read_text()


@pytest.mark.parametrize("damage", ["missing", "columns", "word", "short", "empty"])
def test_a_missing_or_garbled_table_fails(tmp_path, damage):
    path = tmp_path / "table.csv"
    header = ",".join(study.STACK_COLUMNS)
    good = f"{LVT},tt_27,0.15,1.2,44.7,0.54,5.5e6"
    text = {
        "missing": None,
        "columns": "device,corner\n" + good + "\n",
        "word": header + "\n" + good.replace("44.7", "fast") + "\n",
        "short": header + "\n" + good.rsplit(",", 2)[0] + "\n",
        "empty": "# written by hand for this test\n" + header + "\n",
    }[damage]
    if text is not None:
        path.write_text(text)
    with pytest.raises(DataError):
        study.read_csv(path, study.STACK_COLUMNS)
