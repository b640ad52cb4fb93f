# Review runner parsing tests

import importlib.util
import sys
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "benches" / "review" / "run.py"
spec = importlib.util.spec_from_file_location("review_run", RUNNER)
review_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(review_run)

NAMES = ["t_half_us", "v_rbl_15u6"]

GOOD = """\
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
ta_half             =  4.689546e-06
state_ok = 1
t_half_us = 4.67955
v_rbl_15u6 = 2.09262E-04
Note: Simulation executed from .control section
"""


def test_good_output_gives_figures():
    figures = review_run.parse_figures(GOOD, NAMES)
    assert figures == {"t_half_us": 4.67955, "v_rbl_15u6": 2.09262e-04}


def test_missing_figure_fails():
    text = GOOD.replace("v_rbl_15u6 = 2.09262E-04\n", "")
    with pytest.raises(review_run.ReviewError, match="missing figures: v_rbl_15u6"):
        review_run.parse_figures(text, NAMES)


@pytest.mark.parametrize("value", ["", "4.6.7", "abc", "nan", "inf"])
def test_garbled_figure_fails(value):
    text = GOOD.replace("t_half_us = 4.67955", f"t_half_us = {value}")
    with pytest.raises(review_run.ReviewError, match="t_half_us is not"):
        review_run.parse_figures(text, NAMES)


@pytest.mark.parametrize("line", ["state_ok = 0", "state_ok = 2", ""])
def test_failed_or_missing_state_check_fails(line):
    text = GOOD.replace("state_ok = 1", line)
    with pytest.raises(review_run.ReviewError, match="state check"):
        review_run.parse_figures(text, NAMES)


def test_figure_printed_twice_fails():
    text = GOOD + "t_half_us = 5.0\n"
    with pytest.raises(review_run.ReviewError, match="twice"):
        review_run.parse_figures(text, NAMES)


def test_ngspice_error_line_fails():
    text = GOOD + "Error: measure  t_rwl  when(WHEN) : no such vector as 'v(rwl)'\n"
    with pytest.raises(review_run.ReviewError, match="no such vector"):
        review_run.parse_figures(text, NAMES)


def test_empty_output_fails():
    with pytest.raises(review_run.ReviewError):
        review_run.parse_figures("", NAMES)


def test_simulator_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(review_run, "RUNS", tmp_path)
    command = (sys.executable, "-c", f"print({GOOD!r}); raise SystemExit(1)")
    with pytest.raises(review_run.ReviewError, match="exit 1"):
        review_run.run_deck("rbl_droop", NAMES, command=command)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(review_run, "RUNS", tmp_path)
    with pytest.raises(review_run.ReviewError, match="not found"):
        review_run.run_deck("rbl_droop", NAMES, command=("nokit-ngspice", "-b"))


def test_canned_run_gives_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(review_run, "RUNS", tmp_path)
    command = (sys.executable, "-c", f"print({GOOD!r})")
    figures, _ = review_run.run_deck("rbl_droop", NAMES, command=command)
    assert figures["t_half_us"] == 4.67955
    assert (tmp_path / "rbl_droop" / "ngspice.log").is_file()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(review_run.ReviewError, match="missing kit file"):
        review_run.kit_files()


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(review_run.ReviewError, match="PDK_ROOT"):
        review_run.kit_files()


def test_timeout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(review_run, "RUNS", tmp_path)
    monkeypatch.setattr(review_run, "TIMEOUT_S", 1)
    command = (sys.executable, "-c", "import time; time.sleep(5)")
    with pytest.raises(review_run.ReviewError, match="no result after 1 s"):
        review_run.run_deck("rbl_droop", NAMES, command=command)
