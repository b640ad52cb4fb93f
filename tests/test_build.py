"""Cell build"""

import klayout.db as db

from onarow import build

CELLS = ("onarow_cross_pair", "onarow_access", "onarow_read_stack", "onarow_bitcell8t", "onarow_tile8t_2x2")


def test_build_writes_every_cell(tmp_path):
    print("building every cell into", tmp_path, flush=True)
    assert build.main(["--out", str(tmp_path)]) == 0
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]
    assert not list(tmp_path.glob("*.part"))


def test_tile_places_four_bitcells(tmp_path):
    print("counting the bitcells in the tile", flush=True)
    assert build.main(["--out", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "onarow_tile8t_2x2.gds"))
    tile = layout.cell("onarow_tile8t_2x2")
    placed = [inst for inst in tile.each_inst() if inst.cell.name == "onarow_bitcell8t"]
    assert len(placed) == 4
    assert len({(inst.trans.is_mirror(), inst.trans.angle) for inst in placed}) == 4


def test_wrong_kit_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    print("building with the kit nokit", flush=True)
    monkeypatch.setenv("PDK", "nokit")
    assert build.main(["--out", str(tmp_path / "out")]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
