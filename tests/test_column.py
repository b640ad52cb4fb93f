"""Column and its read foot"""

import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

from onarow.layout import LABEL, MET1, MET2, Library
from onarow.primitives import (access, bitcell8t, column8t, cross_pair, plan, precharge, read_inverter,
                               read_stack)

ROOT = Path(__file__).resolve().parent.parent


def load_column_script():
    spec = importlib.util.spec_from_file_location("column", ROOT / "xschem" / "column.py")
    column = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(column)
    return column


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("column")
    print("building the column into", folder, flush=True)
    library = Library(folder)
    bitcell = bitcell8t.build(library, cross_pair.build(library), access.build(library), read_stack.build(library))
    inverter = read_inverter.build(library)
    foot = precharge.build(library)
    column = column8t.build(library, bitcell, inverter, foot)
    for sheet in (inverter, foot, column):
        library.write(sheet)
    return folder


def read_cell(folder, name):
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    return layout, layout.cell(name)


def labels(layout, cell):
    found = set()
    for layer in (MET1, MET2):
        for shape in cell.shapes(layout.layer(*LABEL[layer])).each():
            found.add(shape.text.string)
    return found


@pytest.mark.parametrize("name", [precharge.NAME, read_inverter.NAME])
def test_foot_cells_are_pitch_matched(built, name):
    print("measuring", name, flush=True)
    layout, cell = read_cell(built, name)
    box = cell.dbbox()
    assert box.left >= -1e-6
    assert box.right <= plan.WIDTH + 1e-6
    well = layout.layer(64, 20)
    assert cell.dbbox_per_layer(well).width() == pytest.approx(plan.WIDTH)


def test_column_labels_every_port(built):
    column = load_column_script()
    layout, cell = read_cell(built, column8t.name())
    print("reading the labels of", cell.name, flush=True)
    assert labels(layout, cell) == set(column.port_list())


@pytest.mark.parametrize("name, ports", [(precharge.NAME, precharge.PORTS), (read_inverter.NAME, read_inverter.PORTS)])
def test_foot_cells_label_their_ports(built, name, ports):
    layout, cell = read_cell(built, name)
    print("reading the labels of", name, flush=True)
    assert labels(layout, cell) == set(ports)


def test_column_stacks_the_foot_under_word_0(built):
    layout, cell = read_cell(built, column8t.name())
    print("placing the foot of", cell.name, flush=True)
    placed = {inst.cell.name: inst.dcplx_trans.disp for inst in cell.each_inst() if inst.cell.name.startswith("onarow_")}
    words = [inst for inst in cell.each_inst() if inst.cell.name == bitcell8t.NAME]
    assert len(words) == column8t.WORDS
    # measure from word 0, since the column is moved to start at (0, 0)
    word0 = min(inst.dcplx_trans.disp.y for inst in words)
    assert placed[read_inverter.NAME].y - word0 == pytest.approx(-read_inverter.HEIGHT)
    assert placed[precharge.NAME].y - word0 == pytest.approx(-read_inverter.HEIGHT - precharge.HEIGHT)
    assert placed[precharge.NAME].y == pytest.approx(0)
    assert cell.dbbox().width() == pytest.approx(plan.WIDTH)


def sizes_in_schematic(path):
    """Device name, W and L of every device in an xschem schematic."""
    text = path.read_text()
    found = {}
    for block in re.findall(r"C \{sky130_fd_pr/(\w+)\.sym\}[^{]*\{name=(\w+)\s+W=([\d.]+)\s+L=([\d.]+)", text):
        model, name, width, length = block
        found[name] = (f"sky130_fd_pr__{model}", float(width), float(length))
    return found


def test_layout_sizes_equal_the_schematics():
    print("comparing the drawn sizes with the schematics", flush=True)
    assert sizes_in_schematic(ROOT / "xschem" / "onarow_precharge.sch") == {
        "PRE": precharge.PRECHARGE, "KEEP": precharge.KEEPER}
    assert sizes_in_schematic(ROOT / "xschem" / "onarow_read_inverter.sch") == {
        "MP": read_inverter.PFET, "MN": read_inverter.NFET}


def test_column_netlist_and_symbol_are_current(tmp_path):
    column = load_column_script()
    print("writing the column's netlist and symbol into", tmp_path, flush=True)
    for written in column.write_column(tmp_path):
        committed = ROOT / "xschem" / written.name
        assert committed.is_file(), f"{committed.name} is not committed"
        assert committed.read_text() == written.read_text(), f"{committed.name} differs from xschem/column.py's output"


def test_symbol_pins_follow_the_netlist_ports():
    column = load_column_script()
    print("reading the pin order of the column symbol", flush=True)
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=", column.column_symbol(), re.M)
    assert pins == column.port_list()


def test_column_netlist_holds_one_bitcell_per_word():
    column = load_column_script()
    print("counting the bitcells of the column netlist", flush=True)
    lines = column.column_netlist().splitlines()
    cells = [line for line in lines if line.endswith(" onarow_bitcell8t")]
    assert len(cells) == 16
    assert [line.split()[1:3] for line in cells] == [[f"WWL{word}", f"RWL{word}"] for word in range(16)]
    assert sum(line.endswith(" onarow_precharge") for line in lines) == 1
    assert sum(line.endswith(" onarow_read_inverter") for line in lines) == 1
