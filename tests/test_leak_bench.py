"""Leak bench and its measurement"""

import re
from pathlib import Path

import pytest

from onarow.measure import leak
from bench_tables import DAMAGES, assert_deck_current, assert_no_figure, damage_file, run_post, stored_node_elements

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "xschem" / "leak_bench.spice"
SUPPLY = 1.2

# Currents drawn from RBL15: the leak with the selected cell at 0, and the read current that a 1 adds
LEAK_A = 2.5e-12
READ_A = 12e-6


def clean_row(selected, drawn, supply):
    """Every column of one operating point by name, with each node on the rail of its bit."""
    values = {"v-sweep": selected, "v(sel)": selected, "i(vrbl)": -drawn, "v(vdd)": supply,
              f"v(xdut.rbl{leak.BIT})": supply}
    for word in range(leak.WORDS):
        values[f"v(xdut.rwl{word})"] = supply if word == leak.WORD else 0.0
        for bit in range(leak.BITS):
            level = supply * leak.stored(word, bit, selected)
            values[f"v(xdut.x{word}_{bit}.s)"] = level
            values[f"v(xdut.x{word}_{bit}.sb)"] = supply - level
    return values


def write_tables(folder, leaks=(LEAK_A, LEAK_A), changes=None, order=(0, 1), supplies=(SUPPLY, SUPPLY),
                 names=leak.COLUMNS, drawn=None):
    """Write both tables. changes maps (table, sel) to {column: value}, and drawn overrides the currents."""
    changes = changes or {}
    for table, name in enumerate(leak.TABLES):
        currents = drawn[table] if drawn else (leaks[table], leaks[table] + READ_A)
        lines = [" ".join(names)]
        for selected in order:
            values = {**clean_row(selected, currents[selected], supplies[table]),
                      **changes.get((table, selected), {})}
            lines.append(" ".join(f"{values[column]:.10e}" for column in leak.COLUMNS))
        (folder / name).write_text("\n".join(lines) + "\n")


def figures(folder, capsys):
    return run_post(leak.main, folder, capsys)


# Figures

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_figures_of_a_clean_run(tmp_path, capsys, order):
    print(f"rows in the order sel = {order}: a leak of 2.5 pA and a read current of 12 uA", flush=True)
    write_tables(tmp_path, order=order)
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed == {"ratio": "4.8e+06", "read_ua": "12", "leak_pa": "2.5"}


def test_extracted_node_names_are_read(tmp_path, capsys):
    print("tables with the stored nodes named as in the flat extracted array", flush=True)
    write_tables(tmp_path, names=leak.EXTRACTED_COLUMNS)
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed["ratio"] == "4.8e+06"


# State check

NODES = [(f"v(xdut.x{leak.WORD}_{leak.BIT}.s)", 0), (f"v(xdut.x{leak.WORD}_{leak.BIT}.sb)", 0),
         ("v(xdut.x3_7.s)", 1), ("v(xdut.x3_7.sb)", 1), (f"v(xdut.rwl{leak.WORD})", 0), ("v(xdut.rwl0)", 1)]


@pytest.mark.parametrize("table", [0, 1])
@pytest.mark.parametrize("column, selected", NODES)
@pytest.mark.parametrize("offset, passes", [(1e-3, False), (-1e-3, True)])
def test_state_check_either_side_of_its_bound(tmp_path, capsys, table, column, selected, offset, passes):
    rail = clean_row(selected, 0.0, SUPPLY)[column]
    distance = leak.STATE_SHARE * SUPPLY + offset
    level = rail + distance if rail == 0 else rail - distance
    print(f"{leak.TABLES[table]}, sel = {selected}: {column} at {level:.3f} V, rail {rail:g} V", flush=True)
    write_tables(tmp_path, changes={(table, selected): {column: level}})
    status, printed, captured = figures(tmp_path, capsys)
    if passes:
        assert status == 0 and printed["ratio"] == "4.8e+06"
    else:
        assert_no_figure(status, printed, captured)
        node = column.removeprefix("v(xdut.").removesuffix(")").upper()
        assert f"{node} at" in captured.err


@pytest.mark.parametrize("table", [0, 1])
@pytest.mark.parametrize("offset, passes", [(1.01e-6, False), (-1.01e-6, False), (0.99e-6, True),
                                            (-0.99e-6, True)])
def test_rbl_must_be_held_at_vdd(tmp_path, capsys, table, offset, passes):
    print(f"{leak.TABLES[table]}: RBL{leak.BIT} {offset * 1e6:+.2f} uV off VDD at sel = 1", flush=True)
    write_tables(tmp_path, changes={(table, 1): {f"v(xdut.rbl{leak.BIT})": SUPPLY + offset}})
    result = figures(tmp_path, capsys)
    if passes:
        assert result[0] == 0
    else:
        assert_no_figure(*result)
        assert "not at VDD" in result[2].err


# Currents

@pytest.mark.parametrize("share, passes", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_leak_either_side_of_the_gmin_share(tmp_path, capsys, share, passes):
    print(f"the leak moves by {share:+.2%} at the lower gmin", flush=True)
    write_tables(tmp_path, leaks=(LEAK_A, LEAK_A * (1 + share)))
    status, printed, captured = figures(tmp_path, capsys)
    if passes:
        assert status == 0
        assert printed["leak_pa"] == f"{2.5 * (1 + share):.6g}"
    else:
        assert_no_figure(status, printed, captured)
        assert "not resolved" in captured.err


@pytest.mark.parametrize("drawn", [
    (-LEAK_A, READ_A), (0.0, READ_A), (LEAK_A, LEAK_A), (LEAK_A, LEAK_A / 2), (-LEAK_A, -READ_A),
])
def test_currents_must_be_drawn_from_rbl(tmp_path, capsys, drawn):
    print(f"RBL draws {drawn[0]:g} A at sel = 0 and {drawn[1]:g} A at sel = 1", flush=True)
    write_tables(tmp_path, drawn=(drawn, drawn))
    assert_no_figure(*figures(tmp_path, capsys))


def test_tables_at_different_supplies_fail(tmp_path, capsys):
    print("the first table at 1.2 V, the second at 1.0 V", flush=True)
    write_tables(tmp_path, supplies=(SUPPLY, 1.0))
    assert_no_figure(*figures(tmp_path, capsys))


# Bad input



@pytest.mark.parametrize("name", leak.TABLES)
@pytest.mark.parametrize("kind", DAMAGES)
def test_bad_input_fails(tmp_path, capsys, name, kind):
    print(f"{name}: {kind}", flush=True)
    write_tables(tmp_path)
    damage_file(tmp_path / name, kind)
    assert_no_figure(*figures(tmp_path, capsys))


@pytest.mark.parametrize("order", [(0, 0), (1, 1), (0, 1, 1)])
def test_rows_other_than_one_per_state_fail(tmp_path, capsys, order):
    print(f"both tables with rows at sel = {order}", flush=True)
    write_tables(tmp_path, order=order)
    assert_no_figure(*figures(tmp_path, capsys))


# The deck

def test_committed_deck_equals_a_fresh_run(tmp_path):
    assert_deck_current(DECK, ROOT / "xschem" / "leak.py", tmp_path)


def test_deck_sets_every_stored_node_once():
    print("counting the sources on the stored nodes of", DECK.name, flush=True)
    found = stored_node_elements(DECK.read_text())
    assert len(found) == leak.WORDS * leak.BITS
    assert all(node == "s" for _, _, node in found), "an SB node is set"

    # check each source against the bit that the measurement expects
    for (word, bit, _), tokens in found.items():
        levels = tuple(leak.stored(word, bit, selected) for selected in (0, 1))
        assert tokens[1] == f"xdut.x{word}_{bit}.s" and tokens[2] == "0"
        if levels == (1, 1):
            assert tokens[0].startswith("v") and tokens[3:] == ["{vdd}"]
        elif levels == (0, 0):
            assert tokens[0].startswith("v") and tokens[3:] == ["0"]
        else:
            assert levels == (0, 1), f"X{word}_{bit} holds the complement of sel"
            assert tokens[0].startswith("e") and tokens[3:] == ["sel", "0", "{vdd}"]

    # check that sel steps from 0 to 1 in each analysis
    text = DECK.read_text()
    assert re.search(r"^vsel\s+sel\s+0\s+0$", text, re.MULTILINE)
    assert re.findall(r"^dc\s+(.*)$", text, re.MULTILINE) == ["vsel 0 1 1"] * 2


def test_deck_shape():
    print("checking the title line, gmin and the tables of", DECK.name, flush=True)
    text = DECK.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "onarow_array8t_16x16" in lines[0]

    # gmin of both analyses, at or below 1e-15 (DR6)
    settings = [float(value) for value in re.findall(r"^\.?option\s.*\bgmin=(\S+)", text, re.MULTILINE)]
    assert settings == list(leak.GMIN)
    assert all(value <= 1e-15 for value in settings)

    control = text[text.index(".control"):text.index(".endc")]
    assert re.search(r"^set num_threads=1$", control, re.MULTILINE)
    assert re.search(r"^set wr_singlescale$", control, re.MULTILINE)
    assert re.search(r"^set wr_vecnames$", control, re.MULTILINE)
    written = re.findall(r"^wrdata\s+(\S+)\s+(.*)$", control, re.MULTILINE)
    assert written == [(name, " ".join(leak.COLUMNS[1:])) for name in leak.TABLES]
