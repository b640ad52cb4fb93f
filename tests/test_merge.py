# GDS merge tests

import shutil

import klayout.db as db
import pytest

from onarow.merge import main

DEVICE = "sky130_fd_pr__nfet_01v8_test"
DIFF = (65, 20)


def write_cells(path, top):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(DEVICE)
    device.shapes(layout.layer(*DIFF)).insert(db.Box(0, 0, 420, 150))
    device.shapes(layout.layer(66, 20)).insert(db.Box(-130, 50, 550, 100))
    cell = layout.create_cell(top)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Point(0, 0))))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Point(1000, 0))))
    layout.write(str(path))
    return path


def planted_copy(source, target, move):
    shutil.copy(source, target)
    layout = db.Layout()
    layout.read(str(target))
    move(layout)
    layout.write(str(target))
    return target


def move_shape(layout):
    device = layout.cell(DEVICE)
    shape = next(device.shapes(layout.layer(*DIFF)).each())
    shape.transform(db.Trans(db.Vector(5, 0)))


def move_instance(layout):
    top = layout.cell("onarow_b")
    instance = next(top.each_inst())
    instance.transform(db.Trans(db.Vector(0, 5)))


@pytest.fixture
def cells(tmp_path):
    return write_cells(tmp_path / "onarow_a.gds", "onarow_a"), write_cells(tmp_path / "onarow_b.gds", "onarow_b")


def test_identical_duplicates_merge(tmp_path, cells):
    out = tmp_path / "onarow.gds"
    assert main([str(out), *map(str, cells)]) == 0

    # check one copy of the shared device
    layout = db.Layout()
    layout.read(str(out))
    assert sorted(cell.name for cell in layout.each_cell()) == sorted([DEVICE, "onarow_a", "onarow_b"])
    assert layout.cell(DEVICE).shapes(layout.layer(*DIFF)).size() == 1
    assert len(list(layout.cell("onarow_b").each_inst())) == 2
    assert not (tmp_path / "onarow.gds.partial").exists()


@pytest.mark.parametrize("move, name", [(move_shape, DEVICE), (move_instance, "onarow_b")])
@pytest.mark.parametrize("planted_last", [True, False])
def test_differing_cell_fails(tmp_path, cells, capsys, move, name, planted_last):
    planted = planted_copy(cells[1], tmp_path / "planted.gds", move)
    inputs = [cells[1], planted] if planted_last else [planted, cells[1]]
    out = tmp_path / "onarow.gds"
    assert main([str(out), *map(str, inputs)]) == 1

    # check the message and that nothing was written
    message = capsys.readouterr().err
    assert f"cell {name} differs" in message
    assert str(cells[1]) in message and str(planted) in message
    assert list(tmp_path.glob("onarow.gds*")) == []


def test_missing_input_fails(tmp_path, cells, capsys):
    out = tmp_path / "onarow.gds"
    missing = tmp_path / "onarow_c.gds"
    assert main([str(out), str(cells[0]), str(missing)]) == 1
    assert f"{missing}: no such file" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_input_fails(tmp_path, cells, capsys):
    out = tmp_path / "onarow.gds"
    garbled = tmp_path / "onarow_c.gds"
    garbled.write_text("not a stream file\n")
    assert main([str(out), str(cells[0]), str(garbled)]) == 1
    assert f"{garbled}: cannot read as GDS" in capsys.readouterr().err
    assert not out.exists()


def test_no_input_fails(tmp_path, capsys):
    assert main([str(tmp_path / "onarow.gds")]) == 2
    assert "usage" in capsys.readouterr().err
