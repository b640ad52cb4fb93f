"""Cell build"""

import klayout.db as db

from onarow import build

CELLS = ("onarow_cross_pair", "onarow_access", "onarow_read_stack", "onarow_bitcell8t",
         "onarow_tile8t_2x2", "onarow_tile8t_3x3", "onarow_dummy_edge", "onarow_core8t_9x15", "onarow_welltap",
         "onarow_read_inverter", "onarow_precharge", "onarow_column8t_16",
         "onarow_array8t_8x8", "onarow_array8t_9x15", "onarow_array8t_16x16")


def test_build_writes_every_cell(tmp_path):
    print("building every cell into", tmp_path, flush=True)
    assert build.main(["--out", str(tmp_path)]) == 0
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]
    assert not list(tmp_path.glob("*.part"))


def test_tiles_place_every_orientation(tmp_path):
    print("counting the bitcells in the tiles", flush=True)
    assert build.main(["--out", str(tmp_path)]) == 0
    for words, bits in ((2, 2), (3, 3)):
        name = f"onarow_tile8t_{words}x{bits}"
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        placed = [inst for inst in layout.cell(name).each_inst() if inst.cell.name == "onarow_bitcell8t"]
        assert len(placed) == words * bits
        assert len({(inst.trans.is_mirror(), inst.trans.angle) for inst in placed}) == 4


def test_wrong_kit_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    print("building with the kit nokit", flush=True)
    monkeypatch.setenv("PDK", "nokit")
    assert build.main(["--out", str(tmp_path / "out")]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_stale_device_is_removed(tmp_path):
    print("building over a device file that no cell uses", flush=True)
    stale = tmp_path / "sky130_fd_pr__nfet_01v8_STALE.gds"
    stale.write_bytes(b"")
    assert build.main(["--out", str(tmp_path)]) == 0
    assert not stale.exists()
    assert list(tmp_path.glob("sky130_fd_pr__*.gds"))
