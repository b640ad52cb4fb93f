"""Core tiler"""

import importlib.util
import math
from pathlib import Path

import klayout.db as db
import pytest

from onarow import arrays, tiler
from onarow.layout import BOUNDARY, LABEL, MET1, MET2, MET3, Library
from onarow.primitives import dummy_edge, guard_ring, plan

ROOT = Path(__file__).resolve().parent.parent


def load_core_script():
    spec = importlib.util.spec_from_file_location("core", ROOT / "xschem" / "core.py")
    core = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(core)
    return core


@pytest.mark.parametrize("value, expected", [(8, 8), ("16", 16), (" 9 ", 9)])
def test_counts_in_range(value, expected):
    print("taking the count", repr(value), flush=True)
    assert plan.count(value, "the word count") == expected


@pytest.mark.parametrize("value", [7, 17, "7", "17", 0, -8, "9.5", 9.5, 9.0, "nine", "", "0x9", "\u00b2", "\u0669", True, None])
def test_counts_out_of_range_name_the_range(value):
    print("refusing the count", repr(value), flush=True)
    with pytest.raises(plan.SizeError, match="from 8 to 16"):
        plan.count(value, "the bit count")


@pytest.mark.parametrize("words, bits", [("17", "9"), ("9", "7"), ("9.5", "9"), ("8", "eight")])
def test_bad_size_stops_and_writes_nothing(tmp_path, capsys, words, bits):
    print("tiling", words, "by", bits, flush=True)
    out = tmp_path / "out"
    assert arrays.main([words, bits, "--out", str(out)]) == 1
    assert "from 8 to 16" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("counts", [["17", "9"], ["9", "15.0"], ["9"], ["9", "15", "2"]])
def test_core_script_stops_on_bad_size(tmp_path, capsys, counts):
    core = load_core_script()
    before = sorted(path.name for path in (ROOT / "xschem").iterdir())
    print("writing the core netlist of", counts, flush=True)
    assert core.main(counts) == 1
    assert "from 8 to 16" in capsys.readouterr().err
    assert sorted(path.name for path in (ROOT / "xschem").iterdir()) == before


@pytest.mark.parametrize("words, bits", plan.CORES)
def test_core_netlist_is_current(words, bits):
    core = load_core_script()
    committed = ROOT / "xschem" / f"{plan.core_name(words, bits)}.spice"
    print("comparing", committed.name, "with the script's output", flush=True)
    assert committed.is_file(), "committed core netlist is missing"
    text = core.core_netlist(words, bits)
    assert text == committed.read_text()
    lines = text.splitlines()
    assert sum(line.startswith("XD") for line in lines) == 2 * (bits + 2) + 2 * words
    assert sum(line.endswith(" onarow_bitcell8t") for line in lines) == words * bits


def test_dummy_netlist_is_current():
    core = load_core_script()
    committed = ROOT / "xschem" / f"{dummy_edge.NAME}.spice"
    print("comparing", committed.name, "with the script's output", flush=True)
    assert committed.is_file(), "committed dummy edge netlist is missing"
    text = core.dummy_text()
    assert text == committed.read_text()
    lines = text.splitlines()
    assert f".subckt {dummy_edge.NAME} VDD VSS" in lines
    assert sum(line.startswith("X") for line in lines) == len(dummy_edge.DEVICES)


def test_dummy_labels_its_rails_and_nothing_else(tmp_path):
    print("drawing the dummy edge cell into", tmp_path, flush=True)
    library = Library(tmp_path)
    path = library.write(dummy_edge.build(library))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(dummy_edge.NAME)

    # each port is one label on the met1 rail of its net
    rails = {"VSS": plan.VSS_RAIL, "VDD": plan.VDD_RAIL}
    labels = [shape.text for shape in top.shapes(layout.layer(*LABEL[MET1])).each()]
    assert sorted(text.string for text in labels) == sorted(dummy_edge.PORTS)
    metal = db.Region(top.shapes(layout.layer(*MET1)))
    for text in labels:
        low, high = rails[text.string]
        assert low * 1000 < text.y < high * 1000, text.string
        assert metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))), text.string
    for layer in (LABEL[MET2], LABEL[MET3]):
        assert top.shapes(layout.layer(*layer)).is_empty()

    # the outline is the bitcell's pitch
    outline = [shape.box for shape in top.shapes(layout.layer(*BOUNDARY)).each()]
    assert outline == [db.Box(0, 0, round(plan.WIDTH * 1000), round(plan.HEIGHT * 1000))]


def core_layout(tmp_path, words, bits):
    out = tmp_path / f"{words}x{bits}"
    assert arrays.main([str(words), str(bits), "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out / f"{plan.core_name(words, bits)}.gds"))
    assert not list(out.glob("*.part"))
    return layout, layout.cell(plan.core_name(words, bits))


@pytest.mark.parametrize("words, bits", [(8, 8), (9, 15), (16, 16)])
def test_core_places_cells_and_labels_every_port(tmp_path, words, bits):
    print("tiling a core of", words, "by", bits, flush=True)
    layout, top = core_layout(tmp_path, words, bits)

    # count the bitcells and dummies and their orientations
    placed = {}
    for inst in top.each_inst():
        placed.setdefault(inst.cell.name, []).append(inst)
    assert len(placed["onarow_bitcell8t"]) == words * bits
    assert len(placed[dummy_edge.NAME]) == 2 * (bits + 2) + 2 * words
    assert len({(inst.trans.is_mirror(), inst.trans.angle) for inst in placed["onarow_bitcell8t"]}) == 4
    assert len([name for name in placed if name.startswith("onarow_guard_ring_")]) == 1

    # every port of the netlist is a label of the top cell
    header = load_core_script().core_netlist(words, bits).split(f".subckt {plan.core_name(words, bits)} ")[1]
    ports = header.splitlines()[0].split()
    labels = {shape.text.string for shape in top.shapes(layout.layer(68, 5)).each()}
    labels |= {shape.text.string for shape in top.shapes(layout.layer(69, 5)).each()}
    assert set(ports) == labels


def test_ring_encloses_the_dummies(tmp_path):
    print("measuring the ring of a 9 by 15 core", flush=True)
    layout, top = core_layout(tmp_path, 9, 15)
    ring = next(inst for inst in top.each_inst() if inst.cell.name.startswith("onarow_guard_ring_"))
    # measure from the first bitcell, since the core is moved to start at (0, 0)
    first = min((inst.trans.disp.x, inst.trans.disp.y) for inst in top.each_inst()
                if inst.cell.name == "onarow_bitcell8t")
    box = ring.bbox().moved(-first[0], -first[1])

    # the implant band starts at the clearance outside the dummy ring
    dbu = layout.dbu
    assert box.left * dbu == pytest.approx(-plan.WIDTH - tiler.CLEARANCE - guard_ring.IMPLANT)
    assert box.bottom * dbu == pytest.approx(-plan.HEIGHT - tiler.CLEARANCE - guard_ring.IMPLANT)
    assert box.right * dbu == pytest.approx(16 * plan.WIDTH + tiler.CLEARANCE + guard_ring.IMPLANT)
    assert box.top * dbu == pytest.approx(10 * plan.HEIGHT + tiler.CLEARANCE + guard_ring.IMPLANT)


@pytest.mark.parametrize("start, stop, count", [(0.0, 1.0, 3), (0.0, 0.5, 2), (0.0, 0.505, 3), (-0.33, 66.05, 134)])
def test_ring_contacts_keep_the_pitch(start, stop, count):
    print("spacing ring contacts from", start, "to", stop, flush=True)
    centres = guard_ring.positions(start, stop)
    assert len(centres) == count
    assert centres[0] == pytest.approx(start) and centres[-1] == pytest.approx(stop)
    assert max(b - a for a, b in zip(centres, centres[1:])) <= guard_ring.PITCH + guard_ring.GRID


@pytest.mark.parametrize("width, height, message", [(0, 5, "positive size"), (5, -1, "positive size"),
                                                    (10.002, 5, "grid"), (10, 5.0001, "grid")])
def test_ring_refuses_a_bad_box(width, height, message):
    from onarow.layout import Library

    print("drawing a ring around a box of", width, "by", height, flush=True)
    with pytest.raises(ValueError, match=message):
        guard_ring.build(Library("unused"), width, height)


def test_make_checks_the_rings_of_every_core():
    print("comparing the Makefile's cores with plan.CORES", flush=True)
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("CORES ="))
    assert line.split("=", 1)[1].split() == [f"{words}x{bits}" for words, bits in plan.CORES]


def test_ring_figures_of_a_core_match_a_hand_calculation(tmp_path):
    from onarow.checks import guard_ring as ring_check

    print("checking the ring of a 9 by 15 core against a hand calculation", flush=True)
    arrays.main(["9", "15", "--out", str(tmp_path)])
    figures = ring_check.check(tmp_path / "onarow_core8t_9x15.gds").figures()

    # the tap's hole is the ring's box, which clears the dummy ring by 0.5 um, plus the 0.125 um implant band
    width = 17 * 3.76 + 2 * 0.5 + 2 * 0.125
    height = 11 * 2.97 + 2 * 0.5 + 2 * 0.125
    assert figures["ring_enclosed_um2"] == pytest.approx(width * height, abs=1e-3)

    # contacts every 0.5 um or less along centre lines 0.33 um outside the box, corners included
    along = math.ceil((17 * 3.76 + 1.0 + 0.66) / 0.5) + 1
    up = math.ceil((11 * 2.97 + 1.0 + 0.66) / 0.5) + 1
    assert figures["ring_licons"] == figures["ring_mcons"] == 2 * along + 2 * (up - 2) == 402
    assert figures["bitcells"] == 135
    assert figures["ring_licon_gap_um"] == pytest.approx(0.33, abs=0.005)


@pytest.mark.parametrize("layer, what", [((66, 44), "licons"), ((67, 44), "mcons")])
def test_core_ring_missing_one_contact_fails(tmp_path, layer, what):
    from onarow.checks import guard_ring as ring_check

    print("removing one", what[:-1], "from the ring of a 9 by 15 core", flush=True)
    arrays.main(["9", "15", "--out", str(tmp_path)])
    path = tmp_path / "onarow_core8t_9x15.gds"
    layout = db.Layout()
    layout.read(str(path))
    ring = next(cell for cell in layout.each_cell() if cell.name.startswith("onarow_guard_ring_"))

    # take out the contact nearest the middle of the bottom side
    shapes = ring.shapes(layout.layer(*layer))
    middle = ring.bbox().center().x
    bottom = min(shape.bbox().bottom for shape in shapes.each())
    target = min((shape for shape in shapes.each() if shape.bbox().bottom == bottom),
                 key=lambda shape: abs(shape.bbox().center().x - middle))
    shapes.erase(target)
    layout.write(str(path))

    # two pitches less one contact: about 0.33 + 0.17 + 0.33 um
    with pytest.raises(ring_check.GuardRingError, match=f"the {what} on the .* leave a gap of 0.8"):
        ring_check.check(path)


def test_no_primitive_imports_the_tiler():
    import ast
    for path in sorted((ROOT / "onarow" / "primitives").glob("*.py")):
        print("reading the imports of", path.name, flush=True)
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [f"{node.module}.{alias.name}" for alias in node.names]
            else:
                continue
            assert not any(name.split(".")[:2] == ["onarow", "tiler"] for name in names), (path.name, names)
