"""The committed write timing tried again on the extracted array"""

import re
import subprocess

import pytest

from onarow import timing

CORNER = "ss_n40"


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    out = tmp_path_factory.mktemp("timing_check")
    print(f"running the timing check at {CORNER} and 1.2 V")
    done = subprocess.run(["signoff", "sim", "signoff/timing.toml", "timing_check", "--corner", CORNER,
                           "--out", str(out), "-j", "1"], capture_output=True, text=True, timeout=1800)
    print(done.stdout[-2000:], done.stderr[-2000:])
    log = out / "spec" / "timing_check" / CORNER / "command.log"
    assert log.is_file(), "signoff sim left no command.log"
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE):
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("name", ["pulse_above", "pulse_below", "hold_above", "hold_below", "setup_at"])
def test_table_figure_holds_in_a_second_run(checked, name):
    assert checked.get(f"{name}_ok") == 1


def test_setup_matches_the_delays_of_its_two_buffers(checked):
    entry = timing.entry(CORNER, 1.2)
    print(f"t_setup {entry.t_setup_ns:.4f} ns, from the two delays {checked['setup_direct_ns']:.4f} ns")
    assert checked["table_setup_ns"] == pytest.approx(entry.t_setup_ns)
    assert abs(checked["setup_direct_ns"] - entry.t_setup_ns) <= 2 * entry.resolution_ns
