"""Behavioural Verilog of the arrays"""

import dataclasses
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from onarow.measure import pattern
from onarow.primitives import plan
from onarow.primitives.plan import COUNTS, SizeError
from onarow.views import ports, verilog
from onarow.views.ports import PortError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REPLAY_BENCH = CASES / "verilog_pattern_replay.v"
RULES_BENCH = CASES / "verilog_rules.v"
PATCH = ROOT / "tests" / "faults" / "verilog_read_during_write.patch"
COMMITTED = ROOT / "xschem" / "onarow_array8t_16x16.spice"
SIZES = [(words, bits) for words in COUNTS for bits in COUNTS]
TIMEOUT = 60

X_CASES = ["read_during_write", "early_re", "early_re_in_precharge", "never_written", "we_x", "we_z", "re_x", "re_z",
           "pre_n_x", "pre_n_z", "pre_n_x_after_read", "d_x", "d_z"]
OR_CASES = ["or_high_first", "or_low_first", "or_unknown_high", "or_unknown_low"]
HOLD_CASES = ["hold_ones", "hold_zeros", "hold_word", "hold_unknown"]
TURN_CASES = ["turns_high_first", "turns_low_first", "turns_unknown"]
EDGE_CASES = ["re_before_pre_n", "re_after_pre_n", "we_earlier_in_phase", "we_previous_phase", "we_in_precharge",
              "we_other_word", "we_after_read", "pre_n_x_in_phase"]
CHECK = re.compile(r"check (.+) (pass|FAIL) q ([0-9a-fxzXZ]{4})(?: want ([0-9a-fxzXZ]{4}))?")
CYCLE = re.compile(r"cycle (\d+) wrote (\d+) ([0-9a-fxzXZ]{4}) read (?:none|(\d+) q ([0-9a-fxzXZ]{4}))")
PORT = re.compile(r"\s*wire (?:width (\d+) )?(input|output|inout) (\d+) \\(\S+)")


class BenchError(AssertionError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, **options):
    return subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=TIMEOUT,
                          stdin=subprocess.DEVNULL, **options)


def compile_bench(module, bench, image, power=False):
    defines = ["-DUSE_POWER_PINS"] if power else []
    print("compiling", bench.name, "with", Path(module).name, flush=True)
    result = run([tool("iverilog"), "-g2005", *defines, "-I", CASES, "-o", image, module, bench])
    if result.returncode != 0:
        raise BenchError(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")
    return image


def run_case(image, name):
    """The checks of one case of the rules bench, as (label, passed, q) tuples."""
    result = run([tool("vvp"), "-n", image, f"+case={name}"])
    lines = result.stdout.splitlines()
    if result.returncode != 0 or any(line.startswith("error") for line in lines):
        raise BenchError(f"case {name}: {result.stdout.strip()} {result.stderr.strip()}")
    checks = [CHECK.fullmatch(line) for line in lines if line.startswith("check ")]
    if None in checks:
        raise BenchError(f"case {name}: cannot read {lines}")
    done = [line for line in lines if line.startswith(f"done {name} ")]
    if len(done) != 1 or not checks:
        raise BenchError(f"case {name} did not finish: {result.stdout.strip()}")
    return [(match[1], match[2] == "pass", match[3].lower()) for match in checks], lines


def failed(lines):
    return "; ".join(line for line in lines if " FAIL " in line)


def write_vectors(path, cycles):
    lines = [f"{len(cycles):x}"]
    lines += [f"{int(cycle.counted)} {cycle.written:x} {cycle.data:04x} {cycle.read or 0:x}" for cycle in cycles]
    path.write_text("\n".join(lines) + "\n")
    return path


def replay(image, vectors, cycles):
    """{cycle number: Q read as hex text or None}, after checking each line against its cycle."""
    result = run([tool("vvp"), "-n", image, f"+vectors={vectors}"])
    lines = [CYCLE.fullmatch(line) for line in result.stdout.splitlines() if line.startswith("cycle ")]
    if result.returncode != 0 or None in lines or len(lines) < len(cycles):
        raise BenchError(f"the replay printed {len(lines)} cycle lines for {len(cycles)} cycles: "
                         f"{result.stdout.strip()} {result.stderr.strip()}")
    read = {}
    for cycle, line in zip(cycles, lines):
        seen = (int(line[1]), int(line[2]), line[3])
        if seen != (cycle.number, cycle.written, f"{cycle.data:04x}"):
            raise BenchError(f"the replay printed {line[0]!r} for cycle {cycle}")
        read[cycle.number] = line[5].lower() if line[5] else None
    return read


@pytest.fixture(scope="module")
def array16(tmp_path_factory):
    return verilog.write(16, 16, tmp_path_factory.mktemp("array16"))


@pytest.fixture(scope="module")
def rules(array16):
    return compile_bench(array16, RULES_BENCH, array16.parent / "rules.vvp")


@pytest.fixture(scope="module")
def replay_image(array16):
    return compile_bench(array16, REPLAY_BENCH, array16.parent / "replay.vvp", power=True)


@pytest.fixture(scope="module")
def every_size(tmp_path_factory):
    folder = tmp_path_factory.mktemp("every_size")
    print("writing every size", flush=True)
    assert verilog.main(["--out", str(folder)]) == 0
    return folder


# Pattern replay

def wrong_reads(read, expected):
    """{cycle number: (Q read, word expected)} of every counted cycle that read the wrong word."""
    return {number: (read.get(number), f"{word:04x}") for number, word in expected.items()
            if read.get(number) != f"{word:04x}"}


def test_pattern_replay(tmp_path, replay_image):
    cycles = pattern.read_data(pattern.DATA)
    expected = pattern.expected_reads(cycles)
    vectors = write_vectors(tmp_path / "vectors.hex", cycles)
    print("replaying", len(cycles), "cycles", flush=True)
    read = replay(replay_image, vectors, cycles)
    wrong = wrong_reads(read, expected)
    good = len(expected) - len(wrong)
    print(f"{good} of {len(expected)} counted cycles returned their word", flush=True)
    assert not wrong, f"cycles that read the wrong word (read, expected): {wrong}"
    assert good == pattern.COUNTED == 24
    assert all(read[cycle.number] is None for cycle in cycles if not cycle.counted)


def test_replay_of_a_short_list_fails(tmp_path, replay_image):
    cycles = pattern.read_data(pattern.DATA)
    vectors = write_vectors(tmp_path / "vectors.hex", cycles)
    lines = vectors.read_text().splitlines()
    vectors.write_text("\n".join(lines[:10]) + "\n")
    print("replaying a list cut after 9 cycles", flush=True)
    with pytest.raises(BenchError, match="0 cycle lines for 26 cycles"):
        replay(replay_image, vectors, cycles)


def test_replay_sees_a_wrong_word(tmp_path, replay_image):
    cycles = pattern.read_data(pattern.DATA)
    expected = pattern.expected_reads(cycles)

    # write other data in cycle 4, which cycle 5 reads back
    changed = [dataclasses.replace(cycle, data=cycle.data ^ 0x0100) if cycle.number == 4 else cycle
               for cycle in cycles]
    vectors = write_vectors(tmp_path / "vectors.hex", changed)
    print("replaying with cycle 4 changed", flush=True)
    read = replay(replay_image, vectors, changed)
    assert wrong_reads(read, expected) == {5: (f"{cycles[3].data ^ 0x0100:04x}", f"{cycles[3].data:04x}")}


def test_replay_line_of_another_cycle_fails(tmp_path, replay_image):
    cycles = pattern.read_data(pattern.DATA)
    vectors = write_vectors(tmp_path / "vectors.hex", cycles)
    changed = [dataclasses.replace(cycle, data=cycle.data ^ 1) if cycle.number == 4 else cycle for cycle in cycles]
    with pytest.raises(BenchError, match="for cycle"):
        replay(replay_image, vectors, changed)


# X cases, the wired OR and the edges of the read phase

@pytest.mark.parametrize("name", X_CASES)
def test_x_case(rules, name):
    print("running case", name, flush=True)
    checks, lines = run_case(rules, name)
    assert all(passed for _, passed, _ in checks), f"{name}: {failed(lines)}"
    assert any(q == "xxxx" for _, _, q in checks), f"{name}: Q never went X on all 16 bits"
    assert [label for label, _, _ in checks[-2:]] == ["next read phase", "next read phase held"]


@pytest.mark.parametrize("name", OR_CASES)
def test_two_words_read_the_or(rules, name):
    print("running case", name, flush=True)
    checks, lines = run_case(rules, name)
    assert all(passed for _, passed, _ in checks), f"{name}: {failed(lines)}"


@pytest.mark.parametrize("name", HOLD_CASES)
def test_q_holds_until_pre_n_falls(rules, name):
    print("running case", name, flush=True)
    checks, lines = run_case(rules, name)
    assert all(passed for _, passed, _ in checks), f"{name}: {failed(lines)}"
    assert [label for label, _, _ in checks] == ["RE high", "RE fell", "20 ns after RE fell", "PRE_N fell",
                                                 "next read phase without RE"]


@pytest.mark.parametrize("name", TURN_CASES)
def test_second_re_ors_its_word_in(rules, name):
    print("running case", name, flush=True)
    checks, lines = run_case(rules, name)
    assert all(passed for _, passed, _ in checks), f"{name}: {failed(lines)}"
    assert len(checks) == 12


@pytest.mark.parametrize("name", EDGE_CASES)
def test_read_phase_edges(rules, name):
    print("running case", name, flush=True)
    checks, lines = run_case(rules, name)
    assert all(passed for _, passed, _ in checks), f"{name}: {failed(lines)}"


@pytest.mark.parametrize("name", ["idle", "d_partial"])
def test_idle_and_partly_unknown_data(rules, name):
    print("running case", name, flush=True)
    checks, lines = run_case(rules, name)
    assert all(passed for _, passed, _ in checks), f"{name}: {failed(lines)}"


def test_unknown_case_is_refused(rules):
    with pytest.raises(BenchError, match="no case"):
        run_case(rules, "nokit")


# Yosys on every size

def yosys_ports(path):
    """(name, direction, width) of each port of an RTLIL file, in port order."""
    found = []
    for line in path.read_text().splitlines():
        match = PORT.fullmatch(line)
        if match:
            found.append((int(match[3]), match[4], match[2].upper(), int(match[1] or 1)))
    return [(name, direction, width) for _, name, direction, width in sorted(found)]


def test_yosys_reads_every_size(tmp_path, every_size):
    files = sorted(every_size.glob("*.v"))
    assert sorted(path.stem for path in files) == sorted(plan.array_name(*size) for size in SIZES)
    assert not [path for path in every_size.iterdir() if path.suffix != ".v"]

    # read every file with and without the supply pins in one yosys run
    script, outputs = [], {}
    for path in files:
        for power in (True, False):
            output = tmp_path / f"{path.stem}_{'power' if power else 'plain'}.il"
            outputs[path.stem, power] = output
            define = "-DUSE_POWER_PINS " if power else ""
            script.append(f"read_verilog {define}{path}; hierarchy -top {path.stem}; write_rtlil {output}; "
                          "design -reset")
    (tmp_path / "read.ys").write_text("\n".join(script) + "\n")
    print("reading", len(script), "modules in yosys", flush=True)
    result = run([tool("yosys"), "-q", "-s", tmp_path / "read.ys"], env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # compare the ports with the .subckt line of every size
    print("comparing the ports of", len(SIZES), "sizes", flush=True)
    for words, bits in SIZES:
        cell, expected = ports.array_ports(words, bits)
        for power in (True, False):
            output = outputs[cell, power]
            assert output.is_file(), f"yosys wrote no {output.name}"
            names = expected if power else [port for port in expected if port not in ("VDD", "VSS")]
            assert yosys_ports(output) == [(port, ports.kind(cell, port)[0], 1) for port in names], output.name


def test_port_reader_sees_buses(tmp_path):
    text = "module m;\n  wire width 16 input 1 \\WE\n  wire output 2 \\Q0\n"
    (tmp_path / "m.il").write_text(text)
    assert yosys_ports(tmp_path / "m.il") == [("WE", "INPUT", 16), ("Q0", "OUTPUT", 1)]


# The file itself

def test_header_and_same_bytes_every_run(tmp_path):
    first = verilog.write(9, 15, tmp_path / "first")
    second = verilog.write(9, 15, tmp_path / "second")
    assert first.name == "onarow_array8t_9x15.v"
    assert first.read_bytes() == second.read_bytes()
    lines = first.read_text().splitlines()
    assert lines[0].startswith("// onarow_array8t_9x15")
    assert "onarow/views/verilog.py" in lines[1] and "Edit the generator, not this file" in lines[1]
    assert "`timescale 1ns/1ps" in lines[:5]
    assert "`ifdef USE_POWER_PINS" in lines


@pytest.mark.parametrize("netlist", sorted((ROOT / "xschem").glob("onarow_array8t_*x*.spice")), ids=lambda path: path.stem)
def test_committed_netlist_gives_the_same_module(tmp_path, netlist):
    words, bits = map(int, re.fullmatch(r"onarow_array8t_(\d+)x(\d+)", netlist.stem).groups())
    print("writing", netlist.stem, "from", netlist.name, flush=True)
    assert verilog.main(["--out", str(tmp_path / "read"), "--netlist", str(netlist), str(words), str(bits)]) == 0
    typed = verilog.write(words, bits, tmp_path / "typed")
    assert (tmp_path / "read" / typed.name).read_bytes() == typed.read_bytes()


def test_command_line_writes_one_size(tmp_path):
    print("running python3 -m onarow.views.verilog", flush=True)
    result = run([sys.executable, "-m", "onarow.views.verilog", "--out", tmp_path, "8", "16"], cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["onarow_array8t_8x16.v"]


# Generator errors

def netlist_with(tmp_path, name, cell, names):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* test netlist\n.subckt {cell} {' '.join(names)}\n.ends\n")
    return path


def bad_netlists(tmp_path):
    cell, good = ports.array_ports(16, 16)
    swapped = [*good]
    swapped[0], swapped[16] = swapped[16], swapped[0]
    repeated = tmp_path / "twice.spice"
    repeated.write_text(COMMITTED.read_text() + f".subckt {cell} {' '.join(good)}\n.ends\n")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00.subckt\x80\n")
    return {
        "order": (netlist_with(tmp_path, "order", cell, swapped), ["16", "16"], "port 1 of onarow_array8t_16x16 is RE0"),
        "missing": (netlist_with(tmp_path, "missing", cell, [port for port in good if port != "Q3"]), ["16", "16"],
                    "lacks the port Q3"),
        "extra": (netlist_with(tmp_path, "extra", cell, [*good, "VPB"]), ["16", "16"], "has the port VPB"),
        "bus": (netlist_with(tmp_path, "bus", cell, [re.sub(r"(\d+)$", r"[\1]", port) for port in good]), ["16", "16"],
                "lacks the ports WE0"),
        "size": (netlist_with(tmp_path, "size", "onarow_array8t_8x8", good), ["8", "8"], "has the ports WE8"),
        "other_size": (COMMITTED, ["8", "8"], "no .subckt onarow_array8t_8x8"),
        "no_array": (ROOT / "xschem" / "onarow_column8t_16.spice", ["16", "16"], "no .subckt onarow_array8t_16x16"),
        "absent": (tmp_path / "absent.spice", ["16", "16"], "is missing"),
        "twice": (repeated, ["16", "16"], "2 .subckt lines"),
        "binary": (binary, ["16", "16"], "not a text netlist"),
    }


def assert_refused(capsys, argv, folder, message):
    print("refusing", argv, flush=True)
    assert verilog.main(argv) == 1
    captured = capsys.readouterr()
    error = captured.err.strip()
    assert error.startswith("verilog: ") and "\n" not in error, captured.err
    assert message in error
    assert not folder.exists() or not list(folder.iterdir())


@pytest.mark.parametrize("sizes, message", [
    (["17", "9"], "from 8 to 16, not 17"),
    (["9", "7"], "from 8 to 16, not 7"),
    (["9.5", "9"], "not '9.5'"),
    (["8", "eight"], "not 'eight'"),
    (["16"], "together"),
    (["16", "16", "3"], "unrecognized arguments"),
])
def test_bad_size_stops(tmp_path, capsys, sizes, message):
    out = tmp_path / "out"
    assert_refused(capsys, ["--out", str(out), *sizes], out, message)


@pytest.mark.parametrize("case", ["order", "missing", "extra", "bus", "size", "other_size", "no_array", "absent",
                                  "twice", "binary"])
def test_bad_netlist_stops(tmp_path, capsys, case):
    netlist, sizes, message = bad_netlists(tmp_path)[case]
    out = tmp_path / "out"
    assert_refused(capsys, ["--out", str(out), "--netlist", str(netlist), *sizes], out, message)


def test_netlist_needs_a_size(tmp_path, capsys):
    out = tmp_path / "out"
    assert_refused(capsys, ["--out", str(out), "--netlist", str(COMMITTED)], out, "needs WORDS and BITS")


def test_out_is_required(tmp_path, capsys):
    assert_refused(capsys, ["16", "16"], tmp_path / "out", "--out")


def test_out_that_is_a_file_stops(tmp_path, capsys):
    out = tmp_path / "out"
    out.write_text("")
    assert verilog.main(["--out", str(out), "16", "16"]) == 1
    assert capsys.readouterr().err.startswith("verilog: ")
    assert [path.name for path in tmp_path.iterdir()] == ["out"]


def test_failed_rename_leaves_no_file(tmp_path, capsys, monkeypatch):
    def refuse(source, target):
        raise OSError("rename refused")

    monkeypatch.setattr(os, "replace", refuse)
    out = tmp_path / "out"
    assert_refused(capsys, ["--out", str(out), "16", "16"], out, "rename refused")


def test_command_line_error_exits_1(tmp_path):
    result = run([sys.executable, "-m", "onarow.views.verilog", "--out", tmp_path / "out", "16", "17"], cwd=ROOT)
    assert result.returncode == 1
    assert result.stderr.startswith("verilog: ") and result.stderr.count("\n") == 1
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("cell", ["nokit_array8t_16x16", "onarow_array8t_16x16x", "onarow_array8t_08x16"])
def test_module_refuses_a_garbled_name(cell):
    with pytest.raises(PortError, match="onarow_array8t"):
        verilog.module_text(cell, ports.array_ports(16, 16)[1])


@pytest.mark.parametrize("cell", ["onarow_array8t_17x16", "onarow_array8t_16x7"])
def test_module_refuses_a_size_out_of_range(cell):
    with pytest.raises(SizeError, match="from 8 to 16"):
        verilog.module_text(cell, ports.array_ports(16, 16)[1])


def test_module_refuses_a_repeated_port():
    cell, good = ports.array_ports(8, 8)
    with pytest.raises(PortError, match="ports where"):
        verilog.module_text(cell, [*good, "VSS"])


# The planted bug

def test_fault_patch_applies():
    tool("patch")
    assert PATCH.read_text().startswith("Deliberate test bug")
    result = run(["patch", "-p1", "--dry-run", "--forward", "-i", PATCH], cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr


def test_fault_patch_is_caught(tmp_path):
    copy = tmp_path / "onarow" / "views" / "verilog.py"
    copy.parent.mkdir(parents=True)
    shutil.copyfile(ROOT / "onarow" / "views" / "verilog.py", copy)
    result = run([tool("patch"), "-p1", "--forward", "-i", PATCH], cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr

    # import the patched generator under its own name and write the 16x16 module with it
    spec = importlib.util.spec_from_file_location("patched_verilog", copy)
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    module = patched.write(16, 16, tmp_path / "out")
    image = compile_bench(module, RULES_BENCH, tmp_path / "rules.vvp")
    checks, lines = run_case(image, "read_during_write")
    print(failed(lines), flush=True)
    assert not all(passed for _, passed, _ in checks)
    assert "check WE and RE high FAIL" in failed(lines)
