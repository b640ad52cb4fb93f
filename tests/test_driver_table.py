"""Read wordline driver attempt table"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from onarow.measure import read
from onarow.measure.wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent


def load_table():
    spec = importlib.util.spec_from_file_location("driver_table", ROOT / "benches" / "drivers" / "table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


table = load_table()


def write_values(folder, rows):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,layout" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def every_corner(row, value, supply=1.2):
    return [(row, f"{corner} vdd={supply:.1f}", value) for corner in table.CORNERS]


def write_read_table(folder, supply, edges):
    """A read.txt whose RE15, PRE_N, buffered PRE_N and RWL15 ramp through their levels at the given times."""
    time = np.linspace(0, 20e-9, 2001)
    columns = {name: np.zeros_like(time) for name in read.COLUMNS[1:]}
    for name, start in edges.items():
        columns[name] = np.clip((time - start) / 1e-9, 0, 1) * supply
    columns["v(vdd)"] = np.full_like(time, supply)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(read.COLUMNS)]
    for index in range(time.size):
        lines.append(" ".join(f"{value:.6e}" for value in [time[index]] + [columns[name][index]
                                                                           for name in read.COLUMNS[1:]]))
    (folder / read.TABLE).write_text("\n".join(lines) + "\n")


def test_worst_takes_the_greatest_or_the_least_in_either_order(tmp_path):
    print("picking the worst of unequal figures in both orders", flush=True)
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        rows = every_corner("rbl_swing", 0.5)
        rows[0] = ("rbl_swing", "tt_27 vdd=1.2", first)
        rows[-1] = ("rbl_swing", "ff_125 vdd=1.2", second)
        found = table.values(write_values(tmp_path / f"{first}", rows).parent.parent)
        assert table.worst(found, "rbl_swing", "max", 1.2) == (2.0, "tt_27" if first == 2.0 else "ff_125")
        assert table.worst(found, "rbl_swing", "min", 1.2) == (0.5, "ff_27")


@pytest.mark.parametrize("row, value, missed", [
    ("rbl_swing", 3.0, False), ("rbl_swing", 3.001, True),
    ("rbl_ratio", 10.0, False), ("rbl_ratio", 9.99, True),
    ("read0_margin", 100.0, False), ("read0_margin", 99.9, True),
    ("read_back", 0.0, True),
])
def test_binding_rows_just_inside_and_just_past(tmp_path, row, value, missed):
    print(f"judging {row} at {value}", flush=True)
    rows = (every_corner("rbl_swing", 1.0) + every_corner("rbl_ratio", 1e4) + every_corner("read0_margin", 200)
            + every_corner("read_back", 1))
    rows = [(name, where, value if name == row and where == "ss_n40 vdd=1.2" else old) for name, where, old in rows]
    found = table.values(write_values(tmp_path, rows).parent.parent)
    result = table.binding_held(found)
    assert bool(result) == missed, result


def test_missing_and_garbled_values_fail(tmp_path):
    print("reading a missing, a garbled and a short values table", flush=True)
    with pytest.raises(DataError, match="missing"):
        table.values(tmp_path / "none")
    path = write_values(tmp_path / "garbled", every_corner("rbl_swing", 1.0))
    path.write_text(path.read_text().replace("1.0,,layout", "fast,,layout", 1))
    with pytest.raises(DataError, match="can't be read"):
        table.values(path.parent.parent)
    found = table.values(write_values(tmp_path / "short", every_corner("rbl_swing", 1.0)[:-1]).parent.parent)
    with pytest.raises(DataError, match="no rbl_swing at ff_125"):
        table.worst(found, "rbl_swing", "max", 1.2)


def test_setup_lead_is_the_difference_of_the_two_delays(tmp_path):
    print("timing the two buffers of a made-up read run", flush=True)
    # PRE_N at 2 ns, its buffer reaches 90% at 3.4 + 0.9 = 4.3 ns; RE at 5 ns, RWL at VDD/2 at 6.5 + 0.5 = 7 ns
    edges = {"v(pre_n)": 1.5e-9, "v(xdut.pre_nb)": 3.4e-9, "v(re15)": 4.5e-9, "v(xdut.rwl15)": 6.5e-9}
    write_read_table(tmp_path, 1.2, edges)
    lead = table.setup_lead(tmp_path)
    assert lead == pytest.approx((4.3 - 2.0) - (7.0 - 5.0), abs=1e-3)

    # a PRE_N buffer that is slower than the RWL buffer needs the larger lead, not the smaller
    edges["v(xdut.pre_nb)"] = 5.4e-9
    write_read_table(tmp_path, 1.2, edges)
    assert table.setup_lead(tmp_path) == pytest.approx(2.3, abs=1e-3)


def test_setup_lead_fails_without_an_edge(tmp_path):
    print("timing a run whose RWL never rises", flush=True)
    write_read_table(tmp_path, 1.2, {"v(pre_n)": 1.5e-9, "v(xdut.pre_nb)": 3.4e-9, "v(re15)": 4.5e-9})
    with pytest.raises(DataError, match="RWL15 never rises"):
        table.setup_lead(tmp_path)
    with pytest.raises(DataError, match="missing"):
        table.setup_lead(tmp_path / "none")


def test_bounds_come_from_the_specification():
    print("reading the binding rows' bounds", flush=True)
    found = table.bounds()
    assert found == {"rbl_swing": (3.0, "max"), "rbl_ratio": (10.0, "min"), "read0_margin": (100.0, "min"),
                     "read_back": (1.0, "min")}


def test_missing_or_garbled_configuration_fails(tmp_path):
    print("reading a missing, a garbled and a rowless configuration", flush=True)
    with pytest.raises(DataError, match="can't be read"):
        table.bounds((tmp_path / "none.toml",))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \"rbl_swing\"\n")
    with pytest.raises(DataError, match="can't be read"):
        table.bounds((garbled,))
    stretch = tmp_path / "stretch.toml"
    stretch.write_text("[[spec]]\nname = \"rbl_swing\"\nmax = 3\nstretch = true\n")
    with pytest.raises(DataError, match="no bound for rbl_swing"):
        table.bounds((stretch,))
