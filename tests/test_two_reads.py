"""Two words read at once"""

import re
import shutil
import subprocess
from time import monotonic, time as wall_clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from onarow.characterise import decks, study
from onarow.measure.column import crossing
from onarow.measure.wrdata import DataError, read_block, supply_of

ROOT = Path(__file__).resolve().parent.parent
CELL = "onarow_column8t_16"
SCHEMATIC = ROOT / "xschem" / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
EXTRACT_TIMEOUT_S = 120
SPICE_TIMEOUT_S = 120

CORNER = "tt"
TEMPERATURE = 27
SUPPLY = 1.2
WORDS = 16
FIRST, SECOND = 3, 12
CASES = ((0, 0), (0, 1), (1, 0), (1, 1))

# PRE_N rises at 1 ns, the stored nodes are checked at 1.5 ns, both RWLs rise at 2 ns on a 50 ps edge
PRECHARGE_S = 1e-9
CHECK_S = 1.5e-9
RISE_S = 2e-9
EDGE_S = 50e-12
# Q is sampled this long after the RWLs cross VDD/2. One stack alone brought Q through VDD/2 in 0.55 ns at tt_27.
WINDOW_S = 3e-9
END_S = RISE_S + EDGE_S + WINDOW_S + 0.2e-9
STEP_S = 2e-12

STATE_SHARE = 0.1
SWING_V = 0.15

# Two stacks in parallel carry twice the current into the same RBL, so the fall time (a fixed delay d from the
# half-risen RWL edge plus a discharge T) gives a ratio of (d + T/2) / (d + T), which lies between 0.5 and 1 and
# reaches 0.75 only when d equals T (at tt_27 d was about 16 ps and T 75 ps). The keeper, on while Q is low, takes
# the same current k from both and pulls the ratio below 0.5, to 0.45 at k = 0.18 I_read, just under the fifth of
# the read current that the keeper may carry. A second stack that does not conduct gives about 1, and a stack
# counted twice gives about 0.25.
RATIO_WINDOW = (0.45, 0.75)


def columns(case):
    """The columns of one case's table."""
    name = "".join(map(str, case))
    stored = []
    for word in range(WORDS):
        stored += [f"v(xc{name}.x{word}_s)", f"v(xc{name}.x{word}_sb)"]
    return ("time", f"v(q_{name})", f"v(rbl_{name})", f"v(rwl{FIRST})", f"v(rwl{SECOND})", "v(pre_n)",
            *stored, "v(vdd)")


def stored_bits(case, others):
    bits = [others] * WORDS
    bits[FIRST], bits[SECOND] = case
    return bits


def check_states(time, block, supply, bits, when):
    """Raise unless every S sits near the rail of its bit and every SB near the other rail."""
    wrong = []
    for word, bit in enumerate(bits):
        for offset, level_bit in ((6, bit), (7, 1 - bit)):
            level = float(np.interp(when, time, block[:, offset + 2 * word]))
            if (level_bit and level < (1 - STATE_SHARE) * supply) or (not level_bit and level > STATE_SHARE * supply):
                node = "S" if offset == 6 else "SB"
                wrong.append(f"word {word} has {node} = {level:.4f} V where it should hold {level_bit}")
    if wrong:
        raise DataError(f"at {when * 1e9:g} ns: " + ", ".join(wrong))


def judge(path, case, others):
    """Check one case's run against the wired OR of the two words read, and return its figures.

    Raises DataError for a missing or garbled table, a failed state check, a bench that does not read as
    intended, and a Q on the wrong side of VDD/2."""
    block = read_block(path, columns(case))
    supply = supply_of(block, block.shape[1] - 1)
    time = block[:, 0]
    output, bitline, first, second, precharge = (block[:, index] for index in range(1, 6))
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time does not rise")

    # check the sources
    start = crossing(time, first, supply / 2, CHECK_S, rising=True)
    other = crossing(time, second, supply / 2, CHECK_S, rising=True)
    if start is None or other is None or abs(start - other) > 1e-12:
        raise DataError(f"{path}: RWL{FIRST} and RWL{SECOND} do not rise together")
    sample = start + WINDOW_S
    if time[-1] < sample:
        raise DataError(f"{path}: the run ends {(sample - time[-1]) * 1e9:.3f} ns before Q is sampled")
    if max(np.interp(CHECK_S, time, first), np.interp(CHECK_S, time, second)) > STATE_SHARE * supply:
        raise DataError(f"{path}: an RWL is up at the state check")
    if np.min(precharge[time >= CHECK_S]) < (1 - STATE_SHARE) * supply:
        raise DataError(f"{path}: PRE_N is not high from the state check on")

    # check the stored nodes before and after the read
    bits = stored_bits(case, others)
    check_states(time, block, supply, bits, CHECK_S)
    check_states(time, block, supply, bits, sample)

    if np.interp(start, time, bitline) <= supply - SWING_V:
        raise DataError(f"{path}: RBL is already {SWING_V * 1e3:g} mV down when the RWLs rise")
    if np.interp(start, time, output) >= supply / 2:
        raise DataError(f"{path}: Q is already above VDD/2 when the RWLs rise")

    # judge Q against the OR of the two words
    inside = (time > start) & (time < sample)
    level = float(np.interp(sample, time, output))
    peak = float(np.max(np.concatenate([[level], output[inside]])))
    lowest = float(np.min(np.concatenate([[np.interp(sample, time, bitline)], bitline[inside]])))
    access = crossing(time, output, supply / 2, start, rising=True)
    fall = crossing(time, bitline, supply - SWING_V, start, rising=False)
    if case[0] | case[1]:
        if access is None or access > sample:
            raise DataError(f"{path}: Q never crosses VDD/2 in the window although a cell read holds 1")
        if level < supply / 2:
            raise DataError(f"{path}: Q is {level:.4f} V at the sample although a cell read holds 1")
        if fall is None:
            raise DataError(f"{path}: RBL never falls {SWING_V * 1e3:g} mV")
    elif peak >= supply / 2:
        raise DataError(f"{path}: Q reaches {peak:.4f} V in the window although both cells read hold 0")
    return {"q": level, "peak": peak, "rbl_low": lowest, "access": None if access is None else access - start,
            "fall": None if fall is None else fall - start}


def fall_ratios(both, singles):
    """The fall time with both stacks over each fall time with one, all inside RATIO_WINDOW."""
    if both is None or both <= 0 or any(single is None or single <= 0 for single in singles):
        raise DataError(f"no fall time to compare: {both} against {singles}")
    ratios = [both / single for single in singles]
    outside = [ratio for ratio in ratios if not RATIO_WINDOW[0] <= ratio <= RATIO_WINDOW[1]]
    if outside:
        raise DataError(f"fall time ratios {', '.join(f'{ratio:.3f}' for ratio in outside)} lie outside "
                        f"{RATIO_WINDOW}")
    return ratios


# Decks

def ports(line):
    tokens = line.split()
    return [token.upper() for token in tokens[2:]]


def subcircuit_line(text, path):
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {CELL}"):
            return line
    pytest.fail(f"{path} holds no .subckt {CELL}")


def extract(folder):
    """Extract the column, check its ports against the schematic and copy it into folder."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "extract", "signoff/onarow.toml", CELL]
    print("running", " ".join(command), flush=True)
    begun = wall_clock()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT_S)
    print(result.stdout.strip(), flush=True)
    if result.returncode != 0:
        pytest.fail(f"signoff extract failed with exit {result.returncode}:\n{result.stderr}")
    if not EXTRACTED.is_file() or EXTRACTED.stat().st_mtime < begun - 1:
        pytest.fail(f"signoff extract wrote no new {EXTRACTED}")

    # copy it at once, because another run of signoff can rewrite it
    text = EXTRACTED.read_text()
    extracted = ports(subcircuit_line(text, EXTRACTED))
    schematic = ports(subcircuit_line(SCHEMATIC.read_text(), SCHEMATIC))
    assert extracted == schematic, "the extracted column's ports differ from the schematic's"
    for word in range(WORDS):
        for node in (f"x{word}_s", f"x{word}_sb"):
            assert re.search(rf"\s{node}\s", text), f"the extracted column has no stored node {node}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(text)
    return folder / "cells.spice"


def instance(case):
    """One column reading words FIRST and SECOND, with its own RBL and Q and every WWL low."""
    name = "".join(map(str, case))
    pins = []
    for word in range(WORDS):
        pins += ["0", f"rwl{word}" if word in (FIRST, SECOND) else "0"]
    return f"xc{name} {' '.join(pins)} wbl wblb rbl_{name} pre_n q_{name} vdd 0 {CELL}"


def deck(cells, others):
    """Four columns in one transient, one for each case, with every other cell holding others."""
    lines = [f"* two reads, other cells at {others}",
             f".lib {decks.library()} {CORNER}",
             f".temp {TEMPERATURE}",
             ".option gmin=1e-15 klu",
             f".include {cells}",
             f"vvdd vdd 0 {SUPPLY}",
             f"vpre pre_n 0 pwl 0 0 {PRECHARGE_S:g} 0 {PRECHARGE_S + EDGE_S:g} {SUPPLY}",
             f"vrwl{FIRST} rwl{FIRST} 0 pwl 0 0 {RISE_S:g} 0 {RISE_S + EDGE_S:g} {SUPPLY}",
             f"vrwl{SECOND} rwl{SECOND} 0 pwl 0 0 {RISE_S:g} 0 {RISE_S + EDGE_S:g} {SUPPLY}",
             "vwbl wbl 0 0",
             f"vwblb wblb 0 {SUPPLY}"]
    settings = []
    for case in CASES:
        lines.append(instance(case))
        name = "".join(map(str, case))
        for word, bit in enumerate(stored_bits(case, others)):
            settings.append(f"v(xc{name}.x{word}_s)={SUPPLY * bit:g} v(xc{name}.x{word}_sb)={SUPPLY * (1 - bit):g}")
    lines += [f".ic {setting}" for setting in settings]

    # write one table per case
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(sorted({name for case in CASES for name in columns(case)[1:]})),
              f"tran {STEP_S:g} {END_S:g} 0 {STEP_S:g}"]
    for case in CASES:
        lines.append(f"wrdata case_{''.join(map(str, case))}.txt " + " ".join(columns(case)[1:]))
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, cells, others):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    print(f"ngspice: words {FIRST} and {SECOND} read together, other cells at {others}", flush=True)
    begun = monotonic()
    study.run_deck(deck(cells, others), folder, timeout=SPICE_TIMEOUT_S)
    print(f"ngspice with other cells at {others} took {monotonic() - begun:.1f} s", flush=True)
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The run folder for other cells at 0 and at 1, two ngspice runs at once."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    work = tmp_path_factory.mktemp("two_reads")
    cells = extract(work / "cells")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {others: pool.submit(simulate, work / f"others_{others}", cells, others) for others in (0, 1)}
        return {others: future.result() for others, future in futures.items()}


# Judging, on synthetic tables

START_S = RISE_S + EDGE_S / 2
SAMPLE_S = START_S + WINDOW_S


def ramp(time, start, end, low, high):
    return low + (high - low) * np.clip((time - start) / (end - start), 0, 1)


def rising_output(time):
    """Q crosses VDD/2 0.75 ns after the RWLs do."""
    return ramp(time, START_S + 0.5e-9, START_S + 1e-9, 0, SUPPLY)


def falling_bitline(time):
    """RBL is 150 mV down 0.5 ns after the RWLs cross VDD/2."""
    return SUPPLY - ramp(time, START_S, START_S + 1e-9, 0, 2 * SWING_V)


def peaks(points, floor=1e-3):
    """Q low, with a triangle of 20 ps at each (time, level) of points."""
    def output(time):
        values = np.full(time.size, floor)
        for when, level in points:
            values = np.maximum(values, level - (level - floor) * np.abs(time - when) / 10e-12)
        return values
    return output


def write_table(path, case, others, output=None, bitline=None, states=None, end=END_S, delay=0.0, table=None):
    """A table as ngspice writes it for one case, clean unless a waveform or a stored node is given."""
    time = np.linspace(0, end, int(round(end / 5e-12)) + 1)
    read_one = case[0] | case[1]
    if output is None:
        output = rising_output if read_one else (lambda time: np.full(time.size, 1e-3))
    if bitline is None:
        bitline = falling_bitline if read_one else (lambda time: np.full(time.size, SUPPLY))
    first = ramp(time, RISE_S, RISE_S + EDGE_S, 0, SUPPLY)
    second = ramp(time, RISE_S + delay, RISE_S + EDGE_S + delay, 0, SUPPLY)
    precharge = ramp(time, PRECHARGE_S, PRECHARGE_S + EDGE_S, 0, SUPPLY)
    stored = []
    for word, bit in enumerate(stored_bits(case, others)):
        for node, level in (("s", bit), ("sb", 1 - bit)):
            given = (states or {}).get((word, node), SUPPLY * level)
            stored.append(given(time) if callable(given) else np.full(time.size, given))
    rows = np.column_stack([time, output(time), bitline(time), first, second, precharge, *stored,
                            np.full(time.size, SUPPLY)])
    lines = [" ".join(columns(table or case))] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_judge_reads_a_clean_one(tmp_path):
    print("a clean read of word 3 = 1, word 12 = 0", flush=True)
    figures = judge(write_table(tmp_path / "t.txt", (1, 0), 0), (1, 0), 0)
    assert figures["q"] == pytest.approx(SUPPLY)
    assert figures["access"] == pytest.approx(0.75e-9, abs=1e-13)
    assert figures["fall"] == pytest.approx(0.5e-9, abs=1e-13)


def test_judge_reads_a_clean_zero(tmp_path):
    print("a clean read of two 0s among 1s", flush=True)
    figures = judge(write_table(tmp_path / "t.txt", (0, 0), 1), (0, 0), 1)
    assert figures["peak"] == pytest.approx(1e-3)
    assert figures["access"] is None and figures["fall"] is None


@pytest.mark.parametrize("case", [(1, 0), (0, 1)])
@pytest.mark.parametrize("offset, fails", [(-1e-3, True), (1e-3, False)])
def test_judge_needs_q_through_half_the_supply_for_a_one(tmp_path, case, offset, fails):
    print(f"case {case}: Q rises to VDD/2 {offset * 1e3:+.0f} mV and stays", flush=True)
    output = lambda time: ramp(time, START_S + 0.5e-9, START_S + 1e-9, 0, SUPPLY / 2 + offset)
    path = write_table(tmp_path / "t.txt", case, 0, output=output)
    if fails:
        with pytest.raises(DataError, match="never crosses VDD/2"):
            judge(path, case, 0)
    else:
        assert judge(path, case, 0)["q"] == pytest.approx(SUPPLY / 2 + offset)


@pytest.mark.parametrize("offset, fails", [(1e-12, True), (-1e-12, False)])
def test_judge_samples_q_at_the_end_of_the_window(tmp_path, offset, fails):
    print(f"Q crosses VDD/2 {offset * 1e12:+.0f} ps from the sample", flush=True)
    when = SAMPLE_S + offset
    output = lambda time: ramp(time, when - 10e-12, when + 10e-12, 0, SUPPLY)
    path = write_table(tmp_path / "t.txt", (0, 1), 1, output=output)
    if fails:
        with pytest.raises(DataError, match="never crosses VDD/2"):
            judge(path, (0, 1), 1)
    else:
        assert judge(path, (0, 1), 1)["access"] == pytest.approx(WINDOW_S + offset, abs=1e-13)


def test_judge_refuses_a_one_that_falls_back(tmp_path):
    print("Q crosses VDD/2 and is back at 0 at the sample", flush=True)
    output = lambda time: rising_output(time) - ramp(time, START_S + 2e-9, START_S + 2.5e-9, 0, SUPPLY)
    with pytest.raises(DataError, match="at the sample"):
        judge(write_table(tmp_path / "t.txt", (1, 1), 0, output=output), (1, 1), 0)


@pytest.mark.parametrize("first, second, fails", [(SUPPLY / 2 + 1e-3, 0.3, True), (0.3, SUPPLY / 2 + 1e-3, True),
                                                  (SUPPLY / 2 - 1e-3, 0.3, False)])
def test_judge_takes_the_highest_q_for_a_zero(tmp_path, first, second, fails):
    print(f"two peaks of Q in a read of two 0s: {first:.3f} V then {second:.3f} V", flush=True)
    output = peaks([(START_S + 1e-9, first), (START_S + 2e-9, second)])
    path = write_table(tmp_path / "t.txt", (0, 0), 1, output=output)
    if fails:
        with pytest.raises(DataError, match="both cells read hold 0"):
            judge(path, (0, 0), 1)
    else:
        assert judge(path, (0, 0), 1)["peak"] == pytest.approx(first, abs=1e-4)


@pytest.mark.parametrize("case, word, node", [((1, 0), FIRST, "s"), ((0, 1), SECOND, "s"),
                                              ((1, 0), SECOND, "sb"), ((0, 1), FIRST, "sb")])
@pytest.mark.parametrize("offset, fails", [(-1e-3, True), (1e-3, False)])
def test_state_check_of_the_words_read(tmp_path, case, word, node, offset, fails):
    print(f"case {case}: word {word} {node.upper()} at 90% of VDD {offset * 1e3:+.0f} mV where 1 is held",
          flush=True)
    level = (1 - STATE_SHARE) * SUPPLY + offset
    path = write_table(tmp_path / "t.txt", case, 0, states={(word, node): level})
    if fails:
        with pytest.raises(DataError, match=f"word {word} has {node.upper()} "):
            judge(path, case, 0)
    else:
        judge(path, case, 0)


@pytest.mark.parametrize("offset, fails", [(1e-3, True), (-1e-3, False)])
def test_state_check_of_a_cell_not_read(tmp_path, offset, fails):
    print(f"word 7 S at 10% of VDD {offset * 1e3:+.0f} mV where 0 is held", flush=True)
    path = write_table(tmp_path / "t.txt", (1, 1), 0, states={(7, "s"): STATE_SHARE * SUPPLY + offset})
    if fails:
        with pytest.raises(DataError, match="word 7 has S "):
            judge(path, (1, 1), 0)
    else:
        judge(path, (1, 1), 0)


def test_state_check_after_the_read(tmp_path):
    print("word 3 flips from 1 to 0 during the read", flush=True)
    flipped = {(FIRST, "s"): lambda time: SUPPLY - ramp(time, START_S + 1e-9, START_S + 1.1e-9, 0, SUPPLY)}
    with pytest.raises(DataError, match=f"word {FIRST} has S "):
        judge(write_table(tmp_path / "t.txt", (1, 0), 0, states=flipped), (1, 0), 0)


def test_state_check_before_the_read(tmp_path):
    print("word 12 sits at VDD/2 until the read and reaches 1 during it", flush=True)
    settled = {(SECOND, "s"): lambda time: ramp(time, START_S, START_S + 0.1e-9, SUPPLY / 2, SUPPLY)}
    with pytest.raises(DataError, match=f"word {SECOND} has S "):
        judge(write_table(tmp_path / "t.txt", (0, 1), 0, states=settled), (0, 1), 0)


def test_judge_refuses_a_missing_table(tmp_path):
    print("no table", flush=True)
    with pytest.raises(DataError, match="missing"):
        judge(tmp_path / "t.txt", (1, 0), 0)


@pytest.mark.parametrize("garble", ["word", "nan", "cut"])
def test_judge_refuses_a_garbled_table(tmp_path, garble):
    print(f"a table with one garbled line: {garble}", flush=True)
    path = write_table(tmp_path / "t.txt", (1, 0), 0)
    lines = path.read_text().splitlines()
    values = lines[500].split()
    if garble == "word":
        values[1] = "Q"
    elif garble == "nan":
        values[1] = "nan"
    else:
        values = values[:-1]
    lines[500] = " ".join(values)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        judge(path, (1, 0), 0)


def test_judge_refuses_another_cases_table(tmp_path):
    print("the table of case (0, 1) judged as case (1, 0)", flush=True)
    with pytest.raises(DataError, match="header"):
        judge(write_table(tmp_path / "t.txt", (1, 0), 0, table=(0, 1)), (1, 0), 0)


def test_judge_refuses_a_short_run(tmp_path):
    print("a run that ends 1 ps before the sample", flush=True)
    with pytest.raises(DataError, match="before Q is sampled"):
        judge(write_table(tmp_path / "t.txt", (1, 0), 0, end=SAMPLE_S - 1e-12), (1, 0), 0)


def test_judge_refuses_wordlines_apart(tmp_path):
    print(f"RWL{SECOND} rises 10 ps after RWL{FIRST}", flush=True)
    with pytest.raises(DataError, match="do not rise together"):
        judge(write_table(tmp_path / "t.txt", (1, 1), 0, delay=10e-12), (1, 1), 0)


@pytest.mark.parametrize("ratio, fails", [(RATIO_WINDOW[0] - 1e-3, True), (RATIO_WINDOW[0] + 1e-3, False),
                                          (RATIO_WINDOW[1] - 1e-3, False), (RATIO_WINDOW[1] + 1e-3, True)])
def test_fall_ratio_either_side_of_the_window(ratio, fails):
    print(f"a fall time ratio of {ratio:.3f}", flush=True)
    if fails:
        with pytest.raises(DataError, match="outside"):
            fall_ratios(ratio * 100e-12, [100e-12])
    else:
        assert fall_ratios(ratio * 100e-12, [100e-12]) == [pytest.approx(ratio)]


@pytest.mark.parametrize("singles", [[90e-12, 60e-12], [60e-12, 90e-12], [90e-12, None], [None, 90e-12]])
def test_fall_ratio_checks_both_single_reads(singles):
    print(f"both stacks 50 ps against single stacks {singles}", flush=True)
    with pytest.raises(DataError):
        fall_ratios(50e-12, singles)


# Transistor runs

@pytest.mark.parametrize("others", [0, 1])
def test_two_reads_return_the_or(runs, others):
    for case in CASES:
        figures = judge(runs[others] / f"case_{''.join(map(str, case))}.txt", case, others)
        access = "none" if figures["access"] is None else f"{figures['access'] * 1e12:.1f} ps"
        fall = "none" if figures["fall"] is None else f"{figures['fall'] * 1e12:.1f} ps"
        print(f"others {others}, word {FIRST} = {case[0]}, word {SECOND} = {case[1]}: Q = {figures['q']:.4f} V "
              f"(peak {figures['peak']:.4f} V), Q access {access}, RBL fall {fall}, "
              f"RBL lowest {figures['rbl_low']:.4f} V", flush=True)
        if case[0] | case[1]:
            assert figures["q"] > (1 - STATE_SHARE) * SUPPLY
        else:
            assert figures["peak"] < STATE_SHARE * SUPPLY
            assert figures["rbl_low"] > SUPPLY - SWING_V


def test_two_stacks_discharge_rbl_about_twice_as_fast(runs):
    falls = {case: judge(runs[0] / f"case_{''.join(map(str, case))}.txt", case, 0)["fall"] for case in CASES[1:]}
    ratios = fall_ratios(falls[(1, 1)], [falls[(1, 0)], falls[(0, 1)]])
    print(f"RBL fall with both stacks {falls[(1, 1)] * 1e12:.1f} ps, with word {FIRST} alone "
          f"{falls[(1, 0)] * 1e12:.1f} ps, with word {SECOND} alone {falls[(0, 1)] * 1e12:.1f} ps, "
          f"ratios {ratios[0]:.3f} and {ratios[1]:.3f}, window {RATIO_WINDOW}", flush=True)
