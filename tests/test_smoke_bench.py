"""Array smoke bench and its measurement"""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from onarow.measure import smoke

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "xschem" / "smoke_bench.spice"
SUPPLY = 1.2
EDGE_S = 100e-12

# Enable pulses of the synthetic run (rise start, width), as the deck times them at 1.2 V
PULSES = {"WE0": (2e-9, 4e-9), "WE15": (9e-9, 4e-9), "RE0": (15e-9, 6e-9), "RE15": (25e-9, 6e-9)}
END_S = 33e-9
ACCESS_S = 0.5e-9
# The written cells flip this long after their WE rises
FLIP_S = 1e-9

READ_VALUE = {0: 0x5555, 15: 0xAAAA}


def ramp(time, start, end, low, high):
    return low + (high - low) * np.clip((time - start) / (end - start), 0, 1)


def pulse(time, start, width, supply=SUPPLY):
    return ramp(time, start, start + EDGE_S, 0, supply) - ramp(time, start + width, start + width + EDGE_S, 0, supply)


def half_way(name):
    """The time at which an enable's rising edge crosses VDD/2."""
    return PULSES[name][0] + EDGE_S / 2


def outputs(time, supply=SUPPLY, values=None, access=None):
    """Q of every bit: each bit that reads 1 rises through VDD/2 its access time after RE, then falls in the
    precharge after the window."""
    values = {**READ_VALUE, **(values or {})}
    access = access or {}
    columns = []
    for bit in range(smoke.BITS):
        level = np.zeros(time.size)
        for word, name in ((0, "RE0"), (15, "RE15")):
            if not (values[word] >> bit) & 1:
                continue
            cross = half_way(name) + access.get((word, bit), ACCESS_S)
            start, width = PULSES[name]
            level += ramp(time, cross - EDGE_S / 2, cross + EDGE_S / 2, 0, supply)
            level -= ramp(time, start + width + 0.5e-9, start + width + 0.6e-9, 0, supply)
        columns.append(level)
    return columns


def stored(time, supply=SUPPLY, states=None, written=True):
    """S of every cell: the .ic pattern, with words 0 and 15 flipping to their written data after their WE rises."""
    columns = []
    for word in range(smoke.WORDS):
        for bit in range(smoke.BITS):
            start = supply * smoke.bit_of(smoke.initial_word(word), bit)
            level = np.full(time.size, start)
            if written and word in smoke.WRITTEN:
                end = supply * smoke.bit_of(smoke.WRITTEN[word], bit)
                flip = PULSES[f"WE{word}"][0] + FLIP_S
                level = ramp(time, flip, flip + EDGE_S, start, end)
            if states and (word, bit) in states:
                level = np.full(time.size, states[(word, bit)])
            columns.append(level)
    return columns


def write_table(path, columns, names):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, supply=SUPPLY, values=None, access=None, states=None, written=True, end=END_S,
              state_names=smoke.STATE_COLUMNS):
    time = np.arange(int(round(end / 25e-12)) + 1) * 25e-12
    enables = [pulse(time, *PULSES[name], supply) for name in ("WE0", "WE15", "RE0", "RE15")]
    write_table(folder / smoke.READ_TABLE,
                [time, *enables, *outputs(time, supply, values, access), np.full(time.size, supply)],
                smoke.READ_COLUMNS)
    write_table(folder / smoke.STATE_TABLE, [time, *stored(time, supply, states, written)], state_names)


def figures(folder, capsys):
    status = smoke.main([str(folder)])
    captured = capsys.readouterr()
    printed = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.MULTILINE))
    return status, printed, captured.err


def assert_no_figure(status, printed, error):
    assert status == 1
    assert printed == {}
    assert error.strip()


# Read-back

def test_checkerboard_values():
    print("checking the written words and the .ic pattern", flush=True)
    assert smoke.WRITTEN == {0: 0x5555, 15: 0xAAAA}
    assert smoke.initial_word(0) == 0xAAAA and smoke.initial_word(15) == 0x5555
    assert all(smoke.initial_word(word) == 0xFFFF for word in range(1, 15))


def test_a_correct_read_back(tmp_path, capsys):
    print("a clean run: both words read back, 0.5 ns access", flush=True)
    write_run(tmp_path)
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed == {"smoke_ok": "1", "word0_q": "21845", "word15_q": "43690", "write_ok": "1", "kept_ok": "1",
                       "access0_ns": "0.500", "access15_ns": "0.500"}


@pytest.mark.parametrize("word, bit", [(0, 0), (0, 1), (15, 15), (15, 14)])
def test_one_wrong_bit_fails(tmp_path, capsys, word, bit):
    value = READ_VALUE[word] ^ (1 << bit)
    print(f"word {word} reads {value:#06x}, bit {bit} flipped", flush=True)
    write_run(tmp_path, values={word: value})
    status, printed, error = figures(tmp_path, capsys)
    assert status == 0
    assert printed["smoke_ok"] == "0"
    assert printed[f"word{word}_q"] == str(value)
    assert f"access{word}_ns" not in printed
    other = 15 - word
    assert printed[f"word{other}_q"] == str(READ_VALUE[other]) and f"access{other}_ns" in printed
    assert f"word {word} reads" in error


def test_q_high_before_the_read_fails(tmp_path, capsys):
    print("Q2 stays high from the read of word 0 into the read of word 15", flush=True)
    write_run(tmp_path)
    table = tmp_path / smoke.READ_TABLE
    lines = table.read_text().splitlines()
    column = smoke.READ_COLUMNS.index("v(q2)")
    for index, line in enumerate(lines[1:], start=1):
        values = line.split()
        if 21e-9 < float(values[0]) < 26e-9:
            values[column] = f"{SUPPLY:.10e}"
            lines[index] = " ".join(values)
    table.write_text("\n".join(lines) + "\n")
    status, printed, error = figures(tmp_path, capsys)
    assert status == 0
    assert printed["smoke_ok"] == "0"
    assert "Q2 already high" in error


def test_unwritten_words_give_write_ok_0(tmp_path, capsys):
    print("words 0 and 15 keep their .ic data through the writes", flush=True)
    write_run(tmp_path, written=False)
    status, printed, error = figures(tmp_path, capsys)
    assert status == 0
    assert printed["write_ok"] == "0"
    assert "written cells off their rail" in error


# Access time

@pytest.mark.parametrize("word", [0, 15])
@pytest.mark.parametrize("first, second", [(0.4e-9, 0.9e-9), (0.9e-9, 0.4e-9)])
def test_worst_access_is_the_later_bit_in_both_orders(tmp_path, capsys, word, first, second):
    bits = [bit for bit in range(smoke.BITS) if (READ_VALUE[word] >> bit) & 1][:2]
    print(f"word {word}: Q{bits[0]} at {first * 1e9:g} ns and Q{bits[1]} at {second * 1e9:g} ns, "
          "the other bits at 0.5 ns", flush=True)
    write_run(tmp_path, access={(word, bits[0]): first, (word, bits[1]): second})
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed[f"access{word}_ns"] == "0.900"
    assert printed[f"access{15 - word}_ns"] == "0.500"


def test_access_takes_the_last_rise_of_a_glitching_q(tmp_path, capsys):
    print("Q0 of word 0 rises at 0.3 ns, falls back, and rises for good at 1.2 ns", flush=True)
    write_run(tmp_path)
    table = tmp_path / smoke.READ_TABLE
    lines = table.read_text().splitlines()
    column = smoke.READ_COLUMNS.index("v(q0)")
    start = half_way("RE0")
    for index, line in enumerate(lines[1:], start=1):
        values = line.split()
        time = float(values[0])
        if start < time < start + 6e-9:
            if start + 0.3e-9 <= time < start + 0.8e-9 or time >= start + 1.2e-9:
                level = SUPPLY
            else:
                level = 0.0
            values[column] = f"{level:.10e}"
            lines[index] = " ".join(values)
    table.write_text("\n".join(lines) + "\n")
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0
    assert printed["smoke_ok"] == "1"
    assert 1.175 <= float(printed["access0_ns"]) <= 1.2


# State check

@pytest.mark.parametrize("word, bit", [(0, 1), (0, 0), (7, 3), (15, 0), (15, 15)])
@pytest.mark.parametrize("share, passes", [(0.11, False), (0.09, True)])
def test_state_check_either_side_of_ten_percent(tmp_path, capsys, word, bit, share, passes):
    data = smoke.initial_word(word)
    level = SUPPLY * (1 - share) if smoke.bit_of(data, bit) else SUPPLY * share
    print(f"X{word}_{bit} holds {smoke.bit_of(data, bit)} at {level:.3f} V, {share:.0%} off its rail", flush=True)
    write_run(tmp_path, states={(word, bit): level})
    status, printed, error = figures(tmp_path, capsys)
    if passes:
        assert status == 0 and printed["smoke_ok"] == "1"
    else:
        assert_no_figure(status, printed, error)
        assert f"X{word}_{bit} at S" in error


def test_state_check_sees_a_node_that_moves_before_the_write(tmp_path, capsys):
    print("X7_3 falls to 0.5 V between 0.5 ns and 1 ns and recovers before WE0 rises", flush=True)
    write_run(tmp_path)
    table = tmp_path / smoke.STATE_TABLE
    lines = table.read_text().splitlines()
    column = smoke.STATE_COLUMNS.index("v(xdut.x7_3.s)")
    for index, line in enumerate(lines[1:], start=1):
        values = line.split()
        if 0.5e-9 <= float(values[0]) <= 1e-9:
            values[column] = f"{0.5:.10e}"
            lines[index] = " ".join(values)
    table.write_text("\n".join(lines) + "\n")
    assert_no_figure(*figures(tmp_path, capsys))


@pytest.mark.parametrize("word, bit", [(1, 0), (14, 15)])
@pytest.mark.parametrize("share, kept", [(0.11, False), (0.09, True)])
def test_unselected_words_are_kept_through_the_run(tmp_path, capsys, word, bit, share, kept):
    data = smoke.initial_word(word)
    level = SUPPLY * (1 - share) if smoke.bit_of(data, bit) else SUPPLY * share
    print(f"X{word}_{bit} moves {share:.0%} off its rail after the writes", flush=True)
    write_run(tmp_path)
    table = tmp_path / smoke.STATE_TABLE
    lines = table.read_text().splitlines()
    column = smoke.STATE_COLUMNS.index(f"v(xdut.x{word}_{bit}.s)")
    for index, line in enumerate(lines[1:], start=1):
        values = line.split()
        if float(values[0]) >= 20e-9:
            values[column] = f"{level:.10e}"
            lines[index] = " ".join(values)
    table.write_text("\n".join(lines) + "\n")
    status, printed, error = figures(tmp_path, capsys)
    assert status == 0
    assert printed["kept_ok"] == str(int(kept))
    assert printed["smoke_ok"] == str(int(kept))
    if not kept:
        assert f"X{word}_{bit} at S" in error


def test_extracted_node_names_are_read(tmp_path, capsys):
    print("a run with the stored nodes named as in the flat extracted array", flush=True)
    write_run(tmp_path, state_names=smoke.EXTRACTED_STATE_COLUMNS)
    status, printed, _ = figures(tmp_path, capsys)
    assert status == 0 and printed["smoke_ok"] == "1"


# Bad input

@pytest.mark.parametrize("name", [smoke.READ_TABLE, smoke.STATE_TABLE])
@pytest.mark.parametrize("damage", ["missing", "empty", "short", "short row", "garbled", "other header"])
def test_bad_input_fails(tmp_path, capsys, name, damage):
    print(f"{name} {damage}", flush=True)
    write_run(tmp_path)
    target = tmp_path / name
    lines = target.read_text().splitlines()
    if damage == "missing":
        target.unlink()
    elif damage == "empty":
        target.write_text("")
    elif damage == "short":
        target.write_text("\n".join(lines[:len(lines) // 3]) + "\n")
    elif damage == "short row":
        lines[500] = lines[500].rsplit(" ", 1)[0]
        target.write_text("\n".join(lines) + "\n")
    elif damage == "garbled":
        lines[500] = lines[500].replace("e", "x", 1)
        target.write_text("\n".join(lines) + "\n")
    else:
        lines[0] = lines[0].replace("v(q0)", "v(q00)").replace("x0_0.s", "x0_00.s")
        target.write_text("\n".join(lines) + "\n")
    assert_no_figure(*figures(tmp_path, capsys))


def test_run_ending_inside_the_last_read_fails(tmp_path, capsys):
    print("the run ends 1 ns before RE15 falls", flush=True)
    write_run(tmp_path, end=30e-9)
    assert_no_figure(*figures(tmp_path, capsys))


def test_reads_out_of_order_fail(tmp_path, capsys):
    print("RE15 pulses before RE0", flush=True)
    write_run(tmp_path)
    table = tmp_path / smoke.READ_TABLE
    lines = table.read_text().splitlines()
    header = lines[0].split()
    first, last = header.index("v(re0)"), header.index("v(re15)")
    for index, line in enumerate(lines[1:], start=1):
        values = line.split()
        values[first], values[last] = values[last], values[first]
        lines[index] = " ".join(values)
    table.write_text("\n".join(lines) + "\n")
    assert_no_figure(*figures(tmp_path, capsys))


# The deck

def load_deck_script():
    spec = importlib.util.spec_from_file_location("smoke_deck", ROOT / "xschem" / "smoke.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def test_committed_deck_equals_a_fresh_run(tmp_path):
    print("comparing", DECK.name, "with a fresh run of xschem/smoke.py", flush=True)
    assert DECK.is_file(), f"{DECK} is missing"
    fresh = load_deck_script().write_deck(tmp_path / DECK.name)
    assert fresh.read_text() == DECK.read_text()


def test_deck_sets_every_stored_node_once():
    print("counting the .ic lines of", DECK.name, flush=True)
    text = DECK.read_text()
    found = re.findall(r"^\.ic\s+v\(xdut\.x(\d+)_(\d+)\.(s|sb)\)\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    assert len(found) == len(re.findall(r"^\.ic\b", text, re.MULTILINE)), "an .ic line of another form"
    assert len(found) == 2 * smoke.WORDS * smoke.BITS
    levels = {(int(word), int(bit), node): level for word, bit, node, level in found}
    assert len(levels) == len(found), "a node is set twice"
    for word in range(smoke.WORDS):
        for bit in range(smoke.BITS):
            high = smoke.bit_of(smoke.initial_word(word), bit)
            assert levels[(word, bit, "s")] == ("{vdd}" if high else "0")
            assert levels[(word, bit, "sb")] == ("0" if high else "{vdd}")
    assert not re.search(r"\buic\b", text, re.IGNORECASE)


def test_deck_shape():
    print("checking the title line, the cell, gmin, the thread count and the tables", flush=True)
    text = DECK.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "onarow_array8t_16x16" in lines[0]
    assert re.search(r"^xdut\s.*\sonarow_array8t_16x16$", text, re.MULTILINE)
    assert not re.search(r"^\.subckt", text, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^vvdd\s+vdd\s+0\s+\{vdd\}$", text, re.MULTILINE)
    assert re.search(r"^\.option\s+gmin=1e-15$", text, re.MULTILINE)
    assert re.search(r"^\.param\s+slow\s*=\s*\{vdd < 1\.1 \? 1 : 0\}$", text, re.MULTILINE)
    assert text.count("?") == 1, "the timing must follow the supply through one ternary"
    assert re.search(r"^\.tran\s+\{tmax\}\s+\{tstop\}\s+0\s+\{tmax\}$", text, re.MULTILINE)

    control = text[text.index(".control"):text.index(".endc")]
    assert re.search(r"^set num_threads=1$", control, re.MULTILINE)
    assert control.rstrip().splitlines()[-1] == "quit 0"
    saves = " ".join(re.findall(r"^save\s+(.*)$", control, re.MULTILINE)).split()
    assert saves == list(smoke.READ_COLUMNS[1:]) + list(smoke.STATE_COLUMNS[1:])
    for table, columns in ((smoke.READ_TABLE, smoke.READ_COLUMNS), (smoke.STATE_TABLE, smoke.STATE_COLUMNS)):
        assert re.search(rf"^wrdata\s+{re.escape(table)}\s+{re.escape(' '.join(columns[1:]))}$", control,
                         re.MULTILINE)


def parameters(text, vdd):
    """Every .param of the deck evaluated at one supply, in seconds."""
    values = {"vdd": vdd}
    for name, expression in re.findall(r"^\.param\s+(\w+)\s*=\s*(.+)$", text, re.MULTILINE):
        if name == "vdd":
            continue
        expression = expression.strip().strip("{}")
        expression = re.sub(r"(\d)([pn])\b", lambda match: match.group(1) + {"p": "e-12", "n": "e-9"}[match.group(2)],
                            expression)
        ternary = re.fullmatch(r"(\w+) < ([\d.]+) \? (\d) : (\d)", expression)
        if ternary:
            values[name] = float(ternary.group(3) if values[ternary.group(1)] < float(ternary.group(2))
                                 else ternary.group(4))
            continue
        assert re.fullmatch(r"[\w+\-*/(). ]+", expression), f"not a plain expression: {expression}"
        values[name] = eval(expression, {}, dict(values))
    return values


@pytest.mark.parametrize("vdd, pulse_s, hold_s, read_s, step_s", [
    (1.2, 4e-9, 2e-9, 6e-9, 25e-12), (1.0, 60e-9, 50e-9, 60e-9, 100e-12),
])
def test_timing_follows_the_supply(vdd, pulse_s, hold_s, read_s, step_s):
    print(f"evaluating the deck's timing at {vdd} V", flush=True)
    values = parameters(DECK.read_text(), vdd)
    assert values["tpulse"] == pytest.approx(pulse_s)
    assert values["thold"] == pytest.approx(hold_s)
    assert values["tread"] == pytest.approx(read_s)
    assert values["tmax"] == pytest.approx(step_s)
    assert values["tedge"] == pytest.approx(100e-12)

    # the writes and reads follow one another with room between them
    assert values["twe0"] + values["tpulse"] + values["thold"] <= values["tdata"] < values["twe15"]
    assert values["twe15"] + values["tpulse"] + values["thold"] <= values["tread0"]
    assert values["tread0"] + values["tread"] + values["tedge"] < values["tread15"]
    assert values["tread15"] + values["tread"] + values["tedge"] < values["tstop"]
