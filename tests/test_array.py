"""Array assembly"""

from pathlib import Path

import klayout.db as db
import pytest

from onarow import arrays, tiler
from onarow.layout import LABEL, MET2, MET3, Library
from onarow.primitives import plan, wordline

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    print("building the arrays", plan.ARRAYS, "into", folder, flush=True)
    library = Library(folder)
    _, sheets = tiler.build(library, plan.ARRAYS)
    return {sheet.cell.name: library.write(sheet) for sheet in sheets}


def read(built, words, bits):
    layout = db.Layout()
    layout.read(str(built[plan.array_name(words, bits)]))
    return layout, layout.top_cell()


def labels(layout, cell, layer):
    found = {}
    for shape in cell.shapes(layout.layer(*LABEL[layer])).each():
        found[shape.text.string] = (shape.text.x / 1000, shape.text.y / 1000)
    return found


def schematic_ports(words, bits):
    text = (ROOT / "xschem" / f"{plan.array_name(words, bits)}.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith(f".subckt {plan.array_name(words, bits)} "))
    return line.split()[2:]


@pytest.mark.parametrize("words, bits", plan.ARRAYS)
def test_every_port_is_labelled_in_the_top_cell(built, words, bits):
    layout, cell = read(built, words, bits)
    print("reading the top-level labels of", cell.name, flush=True)
    found = {**labels(layout, cell, MET2), **labels(layout, cell, MET3)}
    assert sorted(found) == sorted(schematic_ports(words, bits))


@pytest.mark.parametrize("words, bits", plan.ARRAYS)
def test_signal_pins_lie_on_the_boundary(built, words, bits):
    layout, cell = read(built, words, bits)
    box = cell.dbbox()
    print("placing the pins of", cell.name, "against its outline", box, flush=True)
    met2 = db.Region(cell.begin_shapes_rec(layout.layer(*MET2))).merged()
    for name, (x, y) in labels(layout, cell, MET2).items():
        wire = met2.interacting(db.Region(db.Box(round(x * 1000), round(y * 1000), round(x * 1000) + 1, round(y * 1000) + 1)))
        assert not wire.is_empty(), name
        edge = wire.bbox()
        if name.startswith(("WE", "RE")):
            assert edge.left == round(box.left * 1000), name
        else:
            assert edge.bottom == round(box.bottom * 1000), name


@pytest.mark.parametrize("words, bits", plan.ARRAYS)
def test_kit_cells_are_placed_by_instance(built, words, bits):
    layout, cell = read(built, words, bits)
    print("counting the kit cells of", cell.name, flush=True)
    placed = {}
    iterator = cell.begin_instances_rec()
    while not iterator.at_end():
        name = layout.cell(iterator.inst_cell().cell_index()).name
        placed[name] = placed.get(name, 0) + 1
        iterator.next()
    read_buffers = words + 1
    if wordline.READ_DRIVER.name == "sky130_fd_sc_hd__buf_4":
        assert placed["sky130_fd_sc_hd__buf_4"] == words + bits + read_buffers
    else:
        assert placed["sky130_fd_sc_hd__buf_4"] == words + bits
        assert placed[wordline.READ_DRIVER.name] == read_buffers
    assert placed["sky130_fd_sc_hd__inv_4"] == bits
    assert placed["onarow_bitcell8t"] == words * bits


def test_array_sizes_match_the_makefile():
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("ARRAYS ="))
    print("comparing the Makefile's arrays with plan.ARRAYS:", line, flush=True)
    assert line.split("=", 1)[1].split() == [f"{words}x{bits}" for words, bits in plan.ARRAYS]


def test_an_unsigned_size_builds(tmp_path, capsys):
    print("tiling an array of 10 words by 12 bits", flush=True)
    assert arrays.main(["10", "12", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "onarow_array8t_10x12.gds").is_file()
    assert (tmp_path / "onarow_core8t_10x12.gds").is_file()
    assert not list(tmp_path.glob("*.part"))
