"""Device generation"""

import shutil

import pytest

from onarow import magic


def no_files(folder):
    return not folder.exists() or not any(folder.iterdir())


@pytest.mark.parametrize("model, w, l, words", [
    ("sky130_fd_pr__nfet_01v8_lvt", 0.415, 0.15, "below the model's minimum of 0.42"),
    ("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.145, "below the model's minimum of 0.15"),
    ("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.345, "below the model's minimum of 0.35"),
    ("sky130_fd_pr__nfet_01v8", 0.4225, 0.15, "off the 0.005 um grid"),
    ("sky130_fd_pr__nfet_05v0", 1.0, 0.5, "unknown device"),
    ("sky130_fd_pr__nfet_01v8", "wide", 0.15, "not a number"),
])
def test_bad_size_stops_before_magic(tmp_path, monkeypatch, model, w, l, words):
    print(f"asking for {model} W={w} L={l}", flush=True)
    monkeypatch.setattr(magic.subprocess, "run", lambda *a, **k: pytest.fail("magic ran"))
    with pytest.raises(magic.DeviceError, match=words):
        magic.device(model, w, l, tmp_path / "out")
    assert no_files(tmp_path / "out")


def test_unset_pdk_root_stops(tmp_path, monkeypatch):
    print("asking for a device with PDK_ROOT unset", flush=True)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.DeviceError, match="PDK_ROOT is not set"):
        magic.device("sky130_fd_pr__nfet_01v8", 0.42, 0.15, tmp_path / "out")
    assert no_files(tmp_path / "out")


def test_wrong_kit_stops(tmp_path):
    print("asking for a device of the kit nokit", flush=True)
    with pytest.raises(magic.DeviceError, match="nokit"):
        magic.device("sky130_fd_pr__nfet_01v8", 0.42, 0.15, tmp_path / "out", kit="nokit")
    assert no_files(tmp_path / "out")


def test_missing_magic_stops(tmp_path, monkeypatch):
    print("asking for a device with magic off PATH", flush=True)
    monkeypatch.setattr(magic.shutil, "which", lambda name: None)
    with pytest.raises(magic.DeviceError, match="magic is not on PATH"):
        magic.device("sky130_fd_pr__nfet_01v8", 0.42, 0.15, tmp_path / "out")
    assert no_files(tmp_path / "out")


def test_failed_magic_leaves_nothing(tmp_path, monkeypatch):
    print("running a magic that writes no GDS", flush=True)
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text("#!/bin/sh\necho 'ONAROW_CELL sky130_fd_pr__nfet_01v8_FAKE'\nexit 0\n")
    (fake / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{magic.os.environ['PATH']}")
    with pytest.raises(magic.DeviceError, match="magic failed"):
        magic.device("sky130_fd_pr__nfet_01v8", 0.42, 0.15, tmp_path / "out")
    assert no_files(tmp_path / "out")


def test_smallest_lvt_device_is_made(tmp_path):
    print("generating the smallest nfet_01v8_lvt", flush=True)
    assert shutil.which("magic"), "magic is not on PATH"
    made = magic.device("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15, tmp_path)
    again = magic.device("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15, tmp_path / "again")
    print(f"made {made.cell}", flush=True)
    assert made.cell.startswith("sky130_fd_pr__nfet_01v8_lvt_")
    assert made.gds.read_bytes()[:4] == b"\x00\x06\x00\x02"
    assert again.cell == made.cell
