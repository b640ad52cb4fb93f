# xschem symbols and the views bench

import hashlib
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from onarow.primitives.plan import COUNTS
from onarow.views import ports as cell_ports
from onarow.views import symbol

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
ARRAY = "onarow_array8t_16x16"
VIEWS_DECK = ROOT / "build" / "benches" / "views.spice"
TIMEOUT_S = 60

LISTED = list(cell_ports.listed_cells())
SIZES = [(words, bits) for words in COUNTS for bits in COUNTS]
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$", re.MULTILINE)
NOTE = re.compile(r"\A(v \{[^\n]*)\n\* written by onarow/views/symbol\.py [^\n]*\n\}")

# sha256 of xschem/onarow_bitcell8t.sym as drawn by hand, unchanged from commit 8ae0d37 to ce7fc43
HAND_DRAWN_SHA256 = "4160b51c8e5d609ec0bf6b6e41552738e48577d2ec31e1348192107314b52f84"

def load_views_bench():
    spec = importlib.util.spec_from_file_location("views_bench", XSCHEM / "views_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def listed_ports(cell):
    path = cell_ports.listed_cells()[cell]["schematic"]
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make netlists first")
    return cell_ports.read_ports(path, cell)


def case_ports(case):
    if isinstance(case, str):
        return case, listed_ports(case)
    return cell_ports.array_ports(*case)


def symbol_pins(text):
    """(name, dir, x, y) of each pin's centre, in the file's order."""
    return [(match[5], match[6], (float(match[1]) + float(match[3])) / 2, (float(match[2]) + float(match[4])) / 2)
            for match in PIN.finditer(text)]


def case_id(case):
    return case if isinstance(case, str) else f"{case[0]}x{case[1]}"


CASES = LISTED + SIZES


# pins against the .subckt line

@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_pins_follow_the_subckt(case):
    cell, ports = case_ports(case)
    print("laying out", cell, flush=True)
    pins = symbol_pins(symbol.symbol_text(cell, ports))
    assert [name for name, *_ in pins] == ports

    # check each pin's side and direction
    signals = [y for name, _, _, y in pins if cell_ports.kind(cell, name)[1] == "SIGNAL"]
    for name, direction, x, y in pins:
        due, use = cell_ports.kind(cell, name)
        assert direction == {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}[due], name
        if use == "POWER":
            assert x == 0 and y < min(signals, default=0), name
        elif use == "GROUND":
            assert x == 0 and y > max(signals, default=0), name
        elif due == "INPUT":
            assert x < 0, name
        else:
            assert x > 0, name


@pytest.mark.parametrize("ports, half", [
    (["WWL0", "WWL1", "WWL2", "WWL3", "RBL0", "VDD", "VSS"], 80),
    (["WWL0", "RBL0", "RBL1", "RBL2", "RBL3", "VDD", "VSS"], 80),
    (["WWL0", "WWL1", "WWL2", "RBL0", "RBL1", "VDD", "VSS"], 60),
    (["WWL0", "WWL1", "RBL0", "RBL1", "RBL2", "VDD", "VSS"], 60),
    (["WWL0", "WWL1", "RBL0"], 40),
    (["WWL0", "RBL0"], 40),
    (["VDD", "VSS"], 40),
], ids=["left-longer", "right-longer", "left-3", "right-3", "two-places", "one-place", "supplies-only"])
def test_body_follows_the_longer_side(ports, half):
    print("sizing a body for", " ".join(ports), flush=True)
    found, pins = symbol.layout("demo", ports)
    assert found == half
    for side in ("left", "right"):
        heights = [y for _, _, placed, _, y in pins if placed == side]
        assert all(abs(y) + 20 <= half for y in heights), side
        assert sum(heights) == 0 and all(low + 40 == high for low, high in zip(heights, heights[1:])), side
    for name, _, side, x, y in pins:
        if side == "top":
            assert (x, y) == (0, -half - 20), name
        elif side == "bottom":
            assert (x, y) == (0, half + 20), name


def test_unknown_port_stops_the_layout():
    print("laying out a cell with a port of no known direction", flush=True)
    with pytest.raises(cell_ports.PortError, match="no known direction"):
        symbol.symbol_text("demo", ["WWL", "SUB", "VDD"])


@pytest.mark.parametrize("cell, kind", [
    ("onarow_bitcell8t", "subcircuit"), ("onarow_precharge", "subcircuit"), ("onarow_read_inverter", "subcircuit"),
    ("onarow_column8t_16", "primitive"), ("onarow_welltap", "primitive"), (ARRAY, "primitive"),
])
def test_type_follows_the_schematic(cell, kind):
    print("reading the symbol type of", cell, flush=True)
    assert f"K {{type={kind}\n" in symbol.symbol_text(cell, listed_ports(cell))


# the committed symbols

@pytest.mark.parametrize("cell", LISTED)
def test_committed_symbol_is_fresh(cell):
    committed = XSCHEM / f"{cell}.sym"
    print("comparing", committed.name, "with the writer's output", flush=True)
    assert committed.is_file(), f"{committed.name} is not committed"
    assert committed.read_bytes() == symbol.symbol_text(cell, listed_ports(cell)).encode()


def test_every_file_names_its_writer():
    print("reading the first lines of every committed symbol", flush=True)
    for cell in LISTED:
        path = XSCHEM / f"{cell}.sym"
        assert NOTE.match(path.read_text()), path.name
    assert (XSCHEM / "views_bench.sch").read_text().splitlines()[1].startswith("* written by xschem/views_bench.py")


def hand_drawn(text):
    """The written bitcell symbol without the writer's note."""
    stripped, count = NOTE.subn(r"\1}", text)
    assert count == 1, "the symbol carries no writer's note"
    return stripped


def test_bitcell_symbol_is_the_hand_drawn_one():
    print("hashing the written bitcell symbol without its note", flush=True)
    text = symbol.symbol_text("onarow_bitcell8t", listed_ports("onarow_bitcell8t"))
    assert hashlib.sha256(hand_drawn(text).encode()).hexdigest() == HAND_DRAWN_SHA256
    assert len(text.splitlines()) == len(hand_drawn(text).splitlines()) + 2


def test_hand_drawn_hash_catches_a_moved_pin():
    print("hashing a bitcell symbol with RWL moved by one grid step", flush=True)
    text = hand_drawn(symbol.symbol_text("onarow_bitcell8t", listed_ports("onarow_bitcell8t")))
    moved = text.replace("B 5 -152.5 17.5 -147.5 22.5 {name=RWL", "B 5 -152.5 57.5 -147.5 62.5 {name=RWL")
    assert moved != text
    assert hashlib.sha256(moved.encode()).hexdigest() != HAND_DRAWN_SHA256


# the command line

def run_writer(out, config=None):
    command = [sys.executable, "-m", "onarow.views.symbol", "--out", str(out)]
    if config:
        command += ["--config", str(config)]
    print("running", " ".join(command[1:]), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)


def test_writer_writes_every_cell_and_size(tmp_path):
    first = run_writer(tmp_path / "first")
    assert first.returncode == 0, first.stderr
    names = sorted(path.name for path in (tmp_path / "first").iterdir())
    expected = set(LISTED) | {cell_ports.array_ports(*size)[0] for size in SIZES}
    assert names == sorted(f"{cell}.sym" for cell in expected)
    assert len(names) == 90

    # write again and compare byte for byte
    second = run_writer(tmp_path / "second")
    assert second.returncode == 0, second.stderr
    for name in names:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name
    for cell in ("onarow_bitcell8t", "onarow_array8t_13x9"):
        ports = listed_ports(cell) if cell in LISTED else cell_ports.array_ports(13, 9)[1]
        assert (tmp_path / "first" / f"{cell}.sym").read_text() == symbol.symbol_text(cell, ports)


BITCELL_PORTS = "WWL RWL WBL WBLB RBL VDD VSS"


@pytest.mark.parametrize("cell, netlist, says", [
    ("onarow_bitcell8t", None, "is missing"),
    ("onarow_bitcell8t", "* no subcircuit here\n.end\n", "has no .subckt onarow_bitcell8t"),
    ("onarow_bitcell8t", ".subckt onarow_bitcell8t\n.ends\n", "has no ports"),
    ("onarow_bitcell8t", ".subckt onarow_bitcell8t WWL RWL WBL WBL RBL VDD VSS\n.ends\n", "more than once"),
    ("onarow_bitcell8t", f".subckt onarow_bitcell8t {BITCELL_PORTS}\n.ends\n.subckt onarow_bitcell8t {BITCELL_PORTS}\n",
     "2 .subckt lines"),
    ("onarow_bitcell8t", ".subckt onarow_bitcell8t WWL RWL WBL WBLB RB\n+ L VDD VSS\n.ends\n", "no known direction"),
    ("onarow_bitcell8t", f".subckt onarow_bitcell8t {BITCELL_PORTS} SUB\n.ends\n", "no known direction"),
    ("onarow_array8t_8x8", ".subckt onarow_array8t_8x8 " + " ".join(
        [f"WE{word}" for word in range(8)] + [f"RE{word}" for word in range(8)] + [f"Q{bit}" for bit in range(8)]
        + [f"D{bit}" for bit in range(8)] + ["PRE_N", "VDD", "VSS"]) + "\n.ends\n", "two port lists"),
], ids=["missing", "no-subckt", "no-ports", "repeated-port", "two-subckt", "split-port", "unknown-port",
        "array-order"])
def test_bad_input_writes_nothing(tmp_path, cell, netlist, says):
    spice = tmp_path / "spice"
    spice.mkdir()
    if netlist is not None:
        (spice / f"{cell}.spice").write_text(netlist)
    config = tmp_path / "onarow.toml"
    config.write_text(f'[library]\ncells = ["{cell}"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
                      f'schematic = "{spice}/{{cell}}.spice"\n')
    out = tmp_path / "out"

    result = run_writer(out, config)
    assert result.returncode == 1
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("symbol: "), result.stderr
    assert says in message[0]
    assert not out.exists() or not any(out.iterdir())


def test_usage_error_is_one_line():
    print("running the writer without --out", flush=True)
    result = subprocess.run([sys.executable, "-m", "onarow.views.symbol"], cwd=ROOT, capture_output=True,
                            text=True, timeout=TIMEOUT_S)
    assert result.returncode == 1
    assert result.stderr.startswith("symbol: ") and len(result.stderr.strip().splitlines()) == 1


def test_failed_rename_leaves_no_file(tmp_path, monkeypatch):
    def refuse(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", refuse)
    print("writing a symbol whose rename fails", flush=True)
    with pytest.raises(OSError):
        symbol.write("onarow_welltap", ["VDD", "VSS"], tmp_path)
    assert list(tmp_path.iterdir()) == []


# netlisting with xschem

def xschem_netlist(schematic, out_dir, library=None):
    """Netlist schematic as the Makefile does, with library ahead of every other symbol folder."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rcfile = XSCHEM / "xschemrc"
    if library is not None:
        rcfile = out_dir / "xschemrc"
        rcfile.write_text(f"source {{{XSCHEM / 'xschemrc'}}}\n"
                          f"set XSCHEM_LIBRARY_PATH \"{library}:$XSCHEM_LIBRARY_PATH\"\n"
                          f"set record [open {{{out_dir / 'path.txt'}}} w]\n"
                          "puts $record $XSCHEM_LIBRARY_PATH\nclose $record\n")

    # name the schematic by its full path, because xschem looks a bare name up on the library path
    name = Path(schematic).stem + ".spice"
    log = out_dir / (Path(schematic).stem + ".log")
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(out_dir), "-N", name,
               "--tcl", "set undo_type memory", "-l", str(log), str(Path(schematic).resolve())]
    print("netlisting", Path(schematic).name, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)

    # a Tcl error in the rc file leaves the library off the path without stopping xschem
    if library is not None:
        record = out_dir / "path.txt"
        if not record.is_file() or not record.read_text().startswith(f"{library}:"):
            pytest.fail(f"xschem did not put {library} first on its symbol path: {result.stderr.strip()}")
    deck = out_dir / name
    return result.returncode, deck.read_text() if deck.is_file() else "", log.read_text() if log.is_file() else ""


def symbol_library(folder, cell, text):
    """A folder with one symbol and, for a subcircuit, a copy of its schematic."""
    folder.mkdir(parents=True)
    (folder / f"{cell}.sym").write_text(text)
    if (XSCHEM / f"{cell}.sch").is_file():
        shutil.copy(XSCHEM / f"{cell}.sch", folder)
    return folder


@pytest.mark.parametrize("bench", ["hold", "write", "retention"])
def test_bitcell_benches_are_unchanged(tmp_path, bench):
    written = (XSCHEM / "onarow_bitcell8t.sym").read_text()
    decks = []
    for label, text in (("hand", hand_drawn(written)), ("written", written)):
        library = symbol_library(tmp_path / label / "lib", "onarow_bitcell8t", text)
        code, deck, log = xschem_netlist(XSCHEM / f"{bench}_bench.sch", tmp_path / label / "out", library)
        assert code == 0 and deck, log
        decks.append(deck.replace(str(library), "LIBRARY"))
    assert "** sym_path: LIBRARY/onarow_bitcell8t.sym" in decks[0]
    assert decks[0] == decks[1]


def test_column_bench_places_the_column_by_its_ports():
    deck = ROOT / "build" / "benches" / "column.spice"
    print("reading the column's instance line in", deck, flush=True)
    assert deck.is_file(), "make has not netlisted the column bench"
    lines = [line.split() for line in cell_ports.joined_lines(deck.read_text())
             if line[:1].lower() == "x" and line.split()[-1] == "onarow_column8t_16"]
    assert len(lines) == 1
    assert len(lines[0][1:-1]) == len(listed_ports("onarow_column8t_16"))


def instance_problem(deck, cell, ports):
    """Why the deck's instance line of cell does not list exactly ports, or None."""
    lines = [line.split() for line in cell_ports.joined_lines(deck)
             if line[:1].lower() == "x" and line.split()[-1] == cell]
    if len(lines) != 1:
        return f"{len(lines)} instance lines of {cell}"
    nodes = lines[0][1:-1]
    if nodes == ports:
        return None
    missing = [port for port in ports if port not in nodes]
    extra = [node for node in nodes if node not in ports]
    if missing or extra:
        return f"missing {' '.join(missing) or 'nothing'}, extra {' '.join(extra) or 'nothing'}"
    index = next(index for index, (node, port) in enumerate(zip(nodes, ports)) if node != port)
    return f"node {index + 1} is {nodes[index]}, the .subckt has {ports[index]}"


@pytest.mark.parametrize("cell", LISTED)
def test_symbol_netlists_alone(tmp_path, cell):
    ports = listed_ports(cell)
    text = symbol.symbol_text(cell, ports)
    library = symbol_library(tmp_path / "lib", cell, text)
    bench = tmp_path / "bench" / f"{cell}_alone.sch"
    bench.parent.mkdir()
    bench.write_text(load_views_bench().bench_text(text, cell))

    code, deck, log = xschem_netlist(bench, tmp_path / "out", library)
    assert code == 0, log
    assert not re.search(r"^(Error|Warning)", log, re.MULTILINE), log
    assert instance_problem(deck, cell, ports) is None

    # a primitive carries no subcircuit, a subcircuit carries its schematic's
    subckts = [line.split()[2:] for line in cell_ports.joined_lines(deck)
               if line.lower().startswith(".subckt ") and line.split()[1] == cell]
    assert subckts == ([] if symbol.symbol_type(cell) == "primitive" else [ports])


# the views bench

def test_views_bench_is_current():
    print("writing the views bench from the committed array symbol", flush=True)
    views = load_views_bench()
    fresh = views.bench_text((XSCHEM / f"{ARRAY}.sym").read_text(), ARRAY)
    assert (XSCHEM / "views_bench.sch").read_text() == fresh


def views_deck():
    if not VIEWS_DECK.is_file():
        pytest.fail(f"{VIEWS_DECK} is missing; run make build/benches/views.spice first")
    sources = [XSCHEM / "views_bench.sch", XSCHEM / f"{ARRAY}.sym"]
    if any(source.stat().st_mtime > VIEWS_DECK.stat().st_mtime for source in sources):
        pytest.fail(f"{VIEWS_DECK} is older than its sources; run make build/benches/views.spice")
    return VIEWS_DECK.read_text()


def test_views_deck_lists_the_subckt_ports():
    print("reading the instance line of", VIEWS_DECK, flush=True)
    ports = cell_ports.read_ports(XSCHEM / f"{ARRAY}.spice", ARRAY)
    deck = views_deck()
    assert instance_problem(deck, ARRAY, ports) is None
    assert not re.search(rf"^\.subckt\s+{ARRAY}\b", deck, re.MULTILINE | re.IGNORECASE)


def damaged(deck, change):
    """The deck with its instance line joined, split into words and changed."""
    lines = cell_ports.joined_lines(deck)
    index = next(index for index, line in enumerate(lines) if line.startswith("xarray "))
    words = lines[index].split()
    change(words)
    lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def swap(words):
    words[5], words[40] = words[40], words[5]


def swap_neighbours(words):
    words[-3], words[-2] = words[-2], words[-3]


def drop(words):
    del words[20]


def rename(words):
    words[-1] = "onarow_array8t_16x15"


def repeat(words):
    words.insert(3, words[3])


@pytest.mark.parametrize("change, says", [
    (swap, "node 5 is"), (swap_neighbours, "node 66 is VSS"), (drop, "missing RE3"),
    (rename, "0 instance lines"), (repeat, "node 4 is"),
], ids=["swapped", "swapped-supplies", "missing", "renamed", "repeated"])
def test_instance_check_catches_damage(change, says):
    ports = cell_ports.read_ports(XSCHEM / f"{ARRAY}.spice", ARRAY)
    print("checking a damaged copy of the views deck's instance line", flush=True)
    problem = instance_problem(damaged(views_deck(), change), ARRAY, ports)
    assert problem is not None and says in problem, problem


def test_instance_check_catches_a_second_instance():
    ports = cell_ports.read_ports(XSCHEM / f"{ARRAY}.spice", ARRAY)
    deck = views_deck()
    line = next(line for line in cell_ports.joined_lines(deck) if line.startswith("xarray "))
    assert instance_problem(deck + line.replace("xarray", "xcopy", 1) + "\n", ARRAY, ports) == \
        f"2 instance lines of {ARRAY}"
