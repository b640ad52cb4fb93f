# Bitcell sizing study tests

import csv
import importlib.util
import math
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "sizing" / "sizing.py"
spec = importlib.util.spec_from_file_location("sizing", RUNNER)
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

from onarow.characterise import decks  # noqa: E402
from onarow.characterise.study import RunError  # noqa: E402
from onarow.measure.wrdata import DataError  # noqa: E402

SizingError = sizing.SizingError
Candidate = sizing.Candidate

SHORT = (Candidate(0.15, 0.55, 0.55), Candidate(0.20, 0.55, 0.55))
EARLIER_AGREEMENT_MV = 5.0
PUBLISHED_AGREEMENT_MV = 1.0


def corner(name):
    for found in decks.corners():
        if found.name == name:
            return found
    pytest.fail(f"{name} is not a corner of the specification")


# Netlist rewrite

SUBCKT = """\
** sch_path: onarow_bitcell8t.sch
.subckt onarow_bitcell8t WWL RWL WBL WBLB RBL VDD VSS
*.PININFO WWL:I RWL:I WBL:B WBLB:B RBL:O VDD:B VSS:B
XPU0 S SB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='W * 0.29'
+ nrd='0.29 / W' nrs='0.29 / W' m=1
XPD0 S SB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 nrd='0.29 / W'
XPU1 SB S VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 nrd='0.29 / W'
XPD1 SB S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 nrd='0.29 / W'
XPG0 WBL WWL S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1
+ nrd='0.29 / W'
XPG1 WBLB WWL SB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 nf=1 nrd='0.29 / W'
XRD X S VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 nrd='0.29 / W'
XRA RBL RWL X VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
+ nrd='0.29 / W'
.ends
"""


def netlist(tmp_path, text=SUBCKT):
    path = tmp_path / "onarow_bitcell8t.spice"
    path.write_text(text)
    return path


def sizes_in(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("X"):
            values = dict(token.split("=", 1) for token in tokens if token[:2].upper() in ("W=", "L="))
            found[tokens[0].upper()] = (float(values["W"]), float(values["L"]))
    return found


@pytest.mark.parametrize("source", ["inline copy", "schematic netlist"])
def test_resize_changes_exactly_the_six_devices(tmp_path, source):
    print(f"resizing the {source}", flush=True)
    path = netlist(tmp_path) if source == "inline copy" else sizing.NETLIST
    ports, block = sizing.read_cell(path)
    assert tuple(port.upper() for port in ports) == sizing.PORTS
    before = sizes_in("\n".join(block))

    candidate = Candidate(0.22, 0.75, 0.60)
    text = sizing.resize(block, "cell_test", sizing.sizes_of(candidate, 1.68))
    after = sizes_in(text)
    print(f"sizes after: {after}", flush=True)
    assert text.splitlines()[0].split()[:2] == [".subckt", "cell_test"]
    assert after["XPU0"] == after["XPU1"] == (1.68, 0.22)
    assert after["XPD0"] == after["XPD1"] == (0.60, 0.15)
    assert after["XPG0"] == after["XPG1"] == (0.75, 0.15)
    assert after["XRD"] == before["XRD"] and after["XRA"] == before["XRA"]
    assert set(after) == set(before)

    # the expressions that use W stay as they are
    assert text.count("0.29 / W") == "\n".join(block).count("0.29 / W")


@pytest.mark.parametrize("device", sizing.SIZED)
def test_missing_device_fails(tmp_path, device):
    lines = [line for line in sizing.logical_lines(SUBCKT) if not line.startswith(device + " ")]
    path = netlist(tmp_path, "\n".join(lines) + "\n")
    _, block = sizing.read_cell(path)
    with pytest.raises(SizingError, match=f"lacks {device}"):
        sizing.resize(block, "cell_test", sizing.sizes_of(SHORT[0]))


@pytest.mark.parametrize("key, token", [("W", "W=0.55"), ("L", "L=0.15")])
def test_device_line_without_a_size_fails(tmp_path, key, token):
    line = "XPG1 WBLB WWL SB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55"
    text = SUBCKT.replace(line, line.replace(token, ""))
    assert text != SUBCKT
    _, block = sizing.read_cell(netlist(tmp_path, text))
    with pytest.raises(SizingError, match=f"XPG1 carries 0 {key}="):
        sizing.resize(block, "cell_test", sizing.sizes_of(SHORT[0]))


def test_device_line_with_two_widths_fails(tmp_path):
    text = SUBCKT.replace("XPD1 SB S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55",
                          "XPD1 SB S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.55 W=0.42")
    _, block = sizing.read_cell(netlist(tmp_path, text))
    with pytest.raises(SizingError, match="XPD1 carries 2 W="):
        sizing.resize(block, "cell_test", sizing.sizes_of(SHORT[0]))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizing.read_cell(tmp_path / "nokit" / "onarow_bitcell8t.spice")


def test_netlist_without_the_cell_or_its_end_fails(tmp_path):
    with pytest.raises(SizingError, match="no subcircuit"):
        sizing.read_cell(netlist(tmp_path, SUBCKT.replace("onarow_bitcell8t WWL", "other WWL")))
    with pytest.raises(SizingError, match="no .ends"):
        sizing.read_cell(netlist(tmp_path, SUBCKT.replace(".ends", "")))
    with pytest.raises(SizingError, match="ports"):
        sizing.read_cell(netlist(tmp_path, SUBCKT.replace(" RBL VDD VSS", " VDD VSS")))


def test_missing_netlist_stops_the_study(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizing.study([corner("fs_27")], SHORT, tmp_path, netlist=tmp_path / "absent.spice", log=print)


# Decks

def test_one_deck_holds_every_candidate(tmp_path):
    print("writing the fs_27 deck of the short form", flush=True)
    cell = sizing.read_cell(netlist(tmp_path))
    text = sizing.corner_deck(corner("fs_27"), SHORT, cell, "/nokit/sky130.lib.spice")
    lines = text.splitlines()
    assert lines[1] == ".lib /nokit/sky130.lib.spice fs"
    assert ".temp 27" in lines
    assert ".option gmin=1e-15 klu" in lines
    assert "set num_threads=1" in lines
    assert "tran 1n 1060n 0 0.1n" in lines
    assert "dc vsweep 0 1 0.0025" in lines
    assert "vwwl10 wwl10 0 pwl 0 0 10n 0 1010n 1 1060n 1" in lines
    assert "esweep12 sweep12 0 sweep 0 1.2" in lines
    for candidate in SHORT:
        tag = candidate.tag
        assert f"xw12_{tag} wwl12 0 0 vdd12 vdd12 vdd12 0 cell_{tag}" in lines
        assert f"xwf_{tag} wwl12 0 0 vdd12 vdd12 vdd12 0 cell_{tag}_fault" in lines
        assert f"xh10_{tag} 0 0 vdd10 vdd10 vdd10 vdd10 0 cell_{tag}" in lines
        assert f".ic v(xw10_{tag}.s)=1 v(xw10_{tag}.sb)=0" in lines
        assert f"alter rs12_{tag} r=1e15" in lines and f"alter rsb12_{tag} r=1m" in lines
    assert text.count(".subckt") == 2 * len(SHORT)


# Worst corners

@pytest.mark.parametrize("values", [{"fs_27": 229.4, "tt_27": 348.0}, {"tt_27": 348.0, "fs_27": 229.4}])
def test_least_takes_the_least_margin(values):
    print(f"least of {values}", flush=True)
    assert sizing.least(values) == ("fs_27", 229.4)


@pytest.mark.parametrize("values", [{"sf_27": 447.7, "tt_27": 525.0}, {"tt_27": 525.0, "sf_27": 447.7}])
def test_least_takes_the_least_hold(values):
    assert sizing.least(values) == ("sf_27", 447.7)


@pytest.mark.parametrize("values", [{"fs_27": None, "tt_27": 0.0}, {"tt_27": 0.0, "fs_27": None},
                                    {"tt_27": 900.0, "fs_27": None}, {"fs_27": None, "tt_27": -5.0}])
def test_a_cell_that_did_not_flip_is_the_worst(values):
    print(f"least of {values}", flush=True)
    assert sizing.least(values) == ("fs_27", None)


@pytest.mark.parametrize("values", [{}, {"tt_27": math.nan}, {"tt_27": 300.0, "fs_27": math.inf}])
def test_least_refuses_empty_or_garbled_figures(values):
    with pytest.raises(SizingError):
        sizing.least(values)


# Choice

def row(**changes):
    base = {"write_1v2_mv": 270.0, "write_1v0_mv": 145.0, "fault_1v2_mv": 170.0,
            "hold_1v2_mv": 428.0, "hold_1v0_mv": 357.0, "area_um2": 11.449}
    base.update(changes)
    return base


LIMITS = [
    ("write_1v2_mv", 250.0, True), ("write_1v2_mv", 249.99, False),
    ("fault_1v2_mv", 180.0, True), ("fault_1v2_mv", 180.01, False),
    ("hold_1v2_mv", 120.0, True), ("hold_1v2_mv", 119.99, False),
    ("hold_1v0_mv", 120.0, True), ("hold_1v0_mv", 119.99, False),
    ("area_um2", 12.0, True), ("area_um2", 12.01, False),
]


@pytest.mark.parametrize("key, value, passes", LIMITS)
def test_limits_of_the_choice(key, value, passes):
    print(f"{key} = {value}, {'qualifies' if passes else 'fails'}", flush=True)
    candidate = row(**{key: value})
    assert all(sizing.meets(candidate).values()) is passes
    if passes:
        assert sizing.choose([candidate]) is candidate
    else:
        with pytest.raises(SizingError, match="none of 1 candidates"):
            sizing.choose([candidate])


def test_a_nominal_cell_that_did_not_flip_fails():
    verdict = sizing.meets(row(write_1v2_mv=None))
    assert verdict["margin"] is False
    with pytest.raises(SizingError, match="below 250 mV"):
        sizing.choose([row(write_1v2_mv=None)])


def test_a_fourfold_pull_up_that_did_not_flip_is_caught():
    assert sizing.meets(row(fault_1v2_mv=None))["fault"] is True


@pytest.mark.parametrize("order", ["smaller first", "smaller last"])
def test_choice_takes_the_smaller_area(order):
    smaller = row(write_1v0_mv=145.9, area_um2=11.449)
    larger = row(write_1v0_mv=146.0, area_um2=11.637)
    rows = [smaller, larger] if order == "smaller first" else [larger, smaller]
    assert sizing.choose(rows) is smaller


@pytest.mark.parametrize("order", ["better first", "better last"])
def test_equal_areas_go_to_the_larger_margin_at_1v0(order):
    better = row(write_1v0_mv=146.0, area_um2=11.449)
    worse = row(write_1v0_mv=145.9, area_um2=11.449)
    rows = [better, worse] if order == "better first" else [worse, better]
    assert sizing.choose(rows) is better


@pytest.mark.parametrize("order", ["flipped first", "flipped last"])
def test_a_cell_that_did_not_flip_at_1v0_ranks_last(order):
    flipped = row(write_1v0_mv=10.0, area_um2=11.449)
    stuck = row(write_1v0_mv=None, area_um2=11.449)
    rows = [flipped, stuck] if order == "flipped first" else [stuck, flipped]
    assert sizing.choose(rows) is flipped


def test_choice_skips_failing_rows():
    failing = row(write_1v0_mv=200.0, fault_1v2_mv=190.0)
    passing = row(write_1v0_mv=140.0)
    assert sizing.choose([failing, passing]) is passing


def test_no_qualifying_candidate_raises_with_the_reasons():
    rows = [row(write_1v2_mv=240.0), row(fault_1v2_mv=200.0), row(hold_1v0_mv=100.0), row(area_um2=12.3)]
    with pytest.raises(SizingError) as error:
        sizing.choose(rows)
    print(error.value, flush=True)
    for words in ("none of 4", "below 250 mV", "not below 180 mV", "hold SNM below 120 mV", "area above 12 um2"):
        assert words in str(error.value)
    with pytest.raises(SizingError, match="no candidate"):
        sizing.choose([])


@pytest.mark.parametrize("changes", [{"hold_1v2_mv": math.nan}, {"area_um2": None}, {"write_1v2_mv": "270"},
                                     {"write_1v0_mv": math.nan}])
def test_garbled_rows_fail(changes):
    with pytest.raises(SizingError):
        sizing.choose([row(**changes)])


def test_a_row_without_a_figure_fails():
    candidate = row()
    del candidate["fault_1v2_mv"]
    with pytest.raises(SizingError, match="lacks"):
        sizing.choose([candidate])


# Area

@pytest.mark.parametrize("length", [0.15, 0.20])
def test_area_of_the_drawn_cell(length):
    footprint, basis = sizing.area(Candidate(length, 0.55, 0.55))
    print(f"L = {length}: {footprint:.4f} um2, {basis}", flush=True)
    assert footprint == pytest.approx(3.76 * 3.045)
    assert footprint == pytest.approx(11.449, abs=5e-4)
    assert basis == "floor plan, drawn"


def test_area_of_wider_devices():
    footprint, basis = sizing.area(Candidate(0.20, 0.65, 0.65))
    assert footprint == pytest.approx(3.76 * 3.145)
    assert footprint == pytest.approx(11.83, abs=5e-3)
    assert basis == "floor plan, drawn"


def test_area_of_an_undrawn_length():
    footprint, basis = sizing.area(Candidate(0.25, 0.55, 0.55))
    assert footprint == pytest.approx(3.76 * 3.045)
    assert basis == "floor plan, not drawn"


def test_area_rule_against_the_built_bitcell():
    import klayout.db as db
    from onarow.primitives import plan

    gds = ROOT / "build" / "gds" / "onarow_bitcell8t.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make first")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell("onarow_bitcell8t").dbbox()
    built = box.width() * box.height()
    footprint, basis = sizing.area(Candidate(plan.PU[2], plan.PG[1], plan.PD[1]))
    print(f"built {box.width():.3f} x {box.height():.3f} = {built:.4f} um2, rule {footprint:.4f} um2 ({basis})",
          flush=True)
    assert footprint == pytest.approx(built, abs=1e-6)
    assert basis == "floor plan, drawn"


def test_area_of_a_wider_access_device_is_an_estimate():
    footprint, basis = sizing.area(Candidate(0.20, 0.65, 0.55))
    assert footprint == pytest.approx((3.76 + 0.15) * 3.145)
    assert basis == "estimate, not drawn"


@pytest.mark.parametrize("candidate, passes", [
    (Candidate(0.45, 0.55, 0.55), True), (Candidate(0.4501, 0.55, 0.55), False),
    (Candidate(0.15, 0.55, 0.55), True), (Candidate(0.1499, 0.55, 0.55), False),
    (Candidate(0.20, 0.55, 0.549), False), (Candidate(0.20, 0.55, 0.60), False),
])
def test_area_rule_refuses_sizes_outside_the_floor_plan(candidate, passes):
    if passes:
        sizing.area(candidate)
    else:
        with pytest.raises(SizingError):
            sizing.area(candidate)


# Tables

def synthetic_write(folder, candidate, levels):
    """A write table whose three cells switch cleanly at the given WWL levels, or never for None."""
    time_s = np.arange(0, 1061) * 1e-9
    columns = []
    for supply, level in zip((1.2, 1.0, 1.2), levels):
        wordline = np.interp(time_s, [0, 10e-9, 1010e-9, 1060e-9], [0, 0, supply, supply])
        flipped = np.zeros_like(time_s, dtype=bool) if level is None else wordline >= level
        columns.append((wordline, np.where(flipped, 0.0, supply), np.where(flipped, supply, 0.0),
                        np.full_like(time_s, supply)))
    table = np.column_stack([time_s, *columns[0], *columns[1], columns[2][1], columns[2][2]])
    lines = [" ".join(sizing.write_columns(candidate))]
    lines += [" ".join(f"{value:.8e}" for value in values) for values in table]
    path = Path(folder) / f"write_{candidate.tag}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_synthetic_write_table_gives_margins_and_no_flip(tmp_path):
    candidate = SHORT[0]
    synthetic_write(tmp_path, candidate, (0.95, None, 1.05))
    figures = sizing.read_write(tmp_path, candidate)
    print(figures, flush=True)
    assert figures["write_1v2"] == pytest.approx(250.0, abs=2.0)
    assert figures["write_1v0"] is None
    assert figures["fault_1v2"] == pytest.approx(150.0, abs=2.0)


def test_a_cell_that_did_not_flip_fails_its_row_through_the_summary(tmp_path):
    candidate = SHORT[1]
    results = {
        (candidate, "tt_27"): {"write_1v2": 348.0, "write_1v0": 228.0, "fault_1v2": 230.0,
                               "hold_1v2": 500.0, "hold_1v0": 400.0},
        (candidate, "fs_27"): {"write_1v2": None, "write_1v0": 140.0, "fault_1v2": 170.0,
                               "hold_1v2": 460.0, "hold_1v0": 350.0},
    }
    summary = sizing.summarise(results, [candidate], ["tt_27", "fs_27"])[0]
    print({key: summary[key] for key in ("write_1v2_mv", "write_1v2_corner", "fault_1v2_mv")}, flush=True)
    assert summary["write_1v2_mv"] is None and summary["write_1v2_corner"] == "fs_27"
    assert sizing.meets(summary)["margin"] is False
    with pytest.raises(SizingError, match="no figures at ss_27"):
        sizing.summarise(results, [candidate], ["tt_27", "fs_27", "ss_27"])


def test_missing_tables_fail(tmp_path):
    with pytest.raises(DataError, match="missing"):
        sizing.read_write(tmp_path, SHORT[0])
    with pytest.raises(DataError, match="missing"):
        sizing.read_hold(tmp_path, SHORT[0])
    with pytest.raises(DataError, match="missing"):
        sizing.read_corner(tmp_path, SHORT)


@pytest.mark.parametrize("damage", ["garbled value", "short line", "other header", "one row", "wrong supply"])
def test_garbled_write_table_fails(tmp_path, damage):
    candidate = SHORT[0]
    path = synthetic_write(tmp_path, candidate, (0.95, 0.85, 1.05))
    lines = path.read_text().splitlines()
    if damage == "garbled value":
        lines[500] = lines[500].replace("e-", "x-", 1)
    elif damage == "short line":
        lines[500] = " ".join(lines[500].split()[:-1])
    elif damage == "other header":
        lines[0] = lines[0].replace("v(vdd10)", "v(vdd)")
    elif damage == "one row":
        lines = lines[:2]
    else:
        lines[1:] = [line.replace("1.00000000e+00", "1.10000000e+00") for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    print(f"{damage}: expecting a failure", flush=True)
    with pytest.raises(DataError):
        sizing.read_write(tmp_path, candidate)


def synthetic_hold(folder, candidate, supplies=(1.2, 1.0)):
    sweep = np.linspace(0, 1, 401)
    for name, recorded in (("hold_s", "sb"), ("hold_sb", "s")):
        curves = [np.where(sweep * supply < supply / 2, supply, 0.0) for supply in supplies]
        lines = [" ".join(sizing.hold_columns(candidate, recorded))]
        lines += [" ".join(f"{value:.8e}" for value in values) for values in np.column_stack([sweep, *curves])]
        (Path(folder) / f"{name}_{candidate.tag}.txt").write_text("\n".join(lines) + "\n")


def test_synthetic_hold_gives_the_step_snm(tmp_path):
    candidate = SHORT[0]
    synthetic_hold(tmp_path, candidate)
    figures = sizing.read_hold(tmp_path, candidate)
    print(figures, flush=True)
    assert figures["hold_1v2"] == pytest.approx(600.0, abs=5.0)
    assert figures["hold_1v0"] == pytest.approx(500.0, abs=5.0)


@pytest.mark.parametrize("damage", ["garbled value", "missing second sweep", "curve off the rails"])
def test_garbled_hold_table_fails(tmp_path, damage):
    candidate = SHORT[0]
    synthetic_hold(tmp_path, candidate)
    path = tmp_path / f"hold_sb_{candidate.tag}.txt"
    if damage == "garbled value":
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e+00", "e+0q", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "missing second sweep":
        path.unlink()
    else:
        synthetic_hold(tmp_path, candidate, supplies=(1.2, 1.3))
    with pytest.raises(DataError):
        sizing.read_hold(tmp_path, candidate)


def test_garbled_corner_table_fails(tmp_path):
    path = tmp_path / "sizing_corners.csv"
    with pytest.raises(DataError, match="missing"):
        sizing.read_corner_table(path)
    good = [f"# generated by {sizing.GENERATOR}, test", ",".join(sizing.CORNER_COLUMNS),
            "0.150,0.550,0.550,fs_27,233.42,109.90,110.72,460.95,346.48"]
    path.write_text("\n".join(good) + "\n")
    assert sizing.read_corner_table(path)[(SHORT[0], "fs_27")]["write_1v2"] == 233.42
    for damaged in (good[1:], [good[0], good[1], good[2].replace("233.42", "2x3")],
                    [good[0], good[1], good[2].rsplit(",", 1)[0]], good[:2]):
        path.write_text("\n".join(damaged) + "\n")
        with pytest.raises(DataError):
            sizing.read_corner_table(path)


@pytest.mark.parametrize("offset, agrees", [(5.0, True), (-5.0, True), (5.01, False), (-5.01, False)])
def test_agreement_with_the_earlier_table(offset, agrees):
    rows = [{"pu_l_um": 0.15, "pg_w_um": 0.55, "pd_w_um": 0.55, "write_1v2_mv": 231.0 + offset,
             "write_1v0_fs_27_mv": 110.0, "fault_1v2_mv": 111.0}]
    print(f"worst at 1.2 V {231.0 + offset} mV against 231 mV", flush=True)
    assert sizing.agreement(rows) == (2 + agrees, 3)
    rows[0]["write_1v0_fs_27_mv"] = "not run"
    assert sizing.agreement(rows) == (1 + agrees, 2)


# Command line

def test_unknown_corner_and_candidate_fail():
    with pytest.raises(SizingError, match="unknown corner nokit_27"):
        sizing.pick_corners("fs_27,nokit_27")
    with pytest.raises(SizingError, match="not one of the study's candidates"):
        sizing.pick_candidates("0.15:0.50")
    with pytest.raises(SizingError, match="L:PG"):
        sizing.pick_candidates("0.15")
    assert sizing.pick_candidates("0.20:0.65:0.55") == [Candidate(0.20, 0.65, 0.55)]
    assert len(sizing.pick_candidates(None)) == 24


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(SizingError, match="missing"):
        sizing.kit_init()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SizingError, match="PDK_ROOT"):
        sizing.kit_init()


def test_short_form_is_not_published(tmp_path, capsys):
    status = sizing.main(["--corners", "fs_27", "--out", str(tmp_path / "runs"), "--publish", str(tmp_path)])
    assert status == 1
    assert "needs every corner" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_a_failed_run_fails_the_study(tmp_path, monkeypatch):
    def broken(text, folder, timeout):
        raise RunError(f"{folder}: ngspice ran longer than {timeout} s")

    monkeypatch.setattr(sizing, "run_deck", broken)
    with pytest.raises(SizingError, match="fs_27: .*ran longer"):
        sizing.study([corner("fs_27")], SHORT, tmp_path, log=print)


# Published tables

def test_published_tables_name_their_generator():
    for name in (sizing.SUMMARY_TABLE, sizing.CORNER_TABLE):
        first = (ROOT / "doc" / name).read_text().splitlines()[0]
        print(first, flush=True)
        assert first.startswith(f"# generated by {sizing.GENERATOR}, ")
    lines = (ROOT / "doc" / sizing.SUMMARY_TABLE).read_text().splitlines()[1:]
    rows = list(csv.DictReader(lines))
    assert len(rows) == len(sizing.candidates())
    assert [row["chosen"] for row in rows].count("yes") == 1
    assert (ROOT / "doc" / sizing.PICTURE).is_file()


# Short simulation

@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("sizing")
    print(f"running {len(SHORT)} candidates at fs_27 under {out}", flush=True)
    started = time.monotonic()
    results = sizing.study([corner("fs_27")], SHORT, out, jobs=2, log=print)
    print(f"short run took {time.monotonic() - started:.1f} s", flush=True)
    return {candidate: results[(candidate, "fs_27")] for candidate in SHORT}


def test_short_run_against_the_earlier_table(short_run):
    nominal = short_run[SHORT[0]]["write_1v2"]
    fault = short_run[SHORT[1]]["fault_1v2"]
    print(f"PU 0.42/0.15 at 1.2 V: {nominal:.1f} mV against 231 mV", flush=True)
    print(f"fourfold PU 0.42/0.20 at 1.2 V: {fault:.1f} mV against 172 mV", flush=True)
    assert abs(nominal - 231.0) <= EARLIER_AGREEMENT_MV
    assert abs(fault - 172.0) <= EARLIER_AGREEMENT_MV


def test_short_run_against_the_published_table(short_run):
    published = sizing.read_corner_table(ROOT / "doc" / sizing.CORNER_TABLE)
    for candidate in SHORT:
        for figure in sizing.FIGURES:
            found = short_run[candidate][figure]
            expected = published[(candidate, "fs_27")][figure]
            print(f"{candidate.label} {figure}: {found:.2f} mV, published {expected:.2f} mV", flush=True)
            assert abs(found - expected) <= PUBLISHED_AGREEMENT_MV


def test_short_run_makes_sense(short_run):
    short, long = short_run[SHORT[0]], short_run[SHORT[1]]
    for figures in (short, long):
        assert figures["fault_1v2"] < figures["write_1v2"]
        assert figures["write_1v0"] < figures["write_1v2"]
    assert long["write_1v2"] > short["write_1v2"]
    assert long["write_1v0"] > short["write_1v0"]
    assert long["fault_1v2"] > short["fault_1v2"]
