# Schematic netlists

import importlib.util
import os
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = "xschem/onarow_bitcell8t.sch"
SYMBOL = "xschem/onarow_bitcell8t.sym"
TIMEOUT_S = 120

PORTS = ["WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS"]

# name: model, W, L, drain, gate, source, body
DEVICES = {
    "XPU0": ("sky130_fd_pr__pfet_01v8", "0.42", "0.20", "S", "SB", "VDD", "VDD"),
    "XPU1": ("sky130_fd_pr__pfet_01v8", "0.42", "0.20", "SB", "S", "VDD", "VDD"),
    "XPD0": ("sky130_fd_pr__nfet_01v8", "0.55", "0.15", "S", "SB", "VSS", "VSS"),
    "XPD1": ("sky130_fd_pr__nfet_01v8", "0.55", "0.15", "SB", "S", "VSS", "VSS"),
    "XPG0": ("sky130_fd_pr__nfet_01v8", "0.55", "0.15", "WBL", "WWL", "S", "VSS"),
    "XPG1": ("sky130_fd_pr__nfet_01v8", "0.55", "0.15", "WBLB", "WWL", "SB", "VSS"),
    "XRD": ("sky130_fd_pr__nfet_01v8_lvt", "0.42", "0.15", "X", "S", "VSS", "VSS"),
    "XRA": ("sky130_fd_pr__nfet_01v8_lvt", "0.42", "0.15", "RBL", "RWL", "X", "VSS"),
}


class NetlistError(Exception):
    pass


def netlist(schematic, out_dir, cwd=ROOT):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    # run the Makefile's netlist command
    name = Path(schematic).stem + ".spice"
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", "xschem/xschemrc",
        "-o", str(out_dir), "-N", name,
        "--tcl", "set top_is_subckt 1",
        str(schematic),
    ]
    print("netlisting", schematic, flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise NetlistError(f"xschem exited with {result.returncode}: {result.stderr.strip()}")
    output = Path(out_dir) / name
    if not output.is_file():
        raise NetlistError(f"xschem wrote no {output}")
    return output.read_text()


def parse_subckt(text):
    # join continuation lines
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)

    header, devices, ends = None, {}, 0
    for card in cards:
        tokens = shlex.split(card)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise NetlistError("more than one .subckt")
            header = tokens[1:]
        elif keyword == ".ends":
            ends += 1
        elif keyword.startswith("x"):
            positional = [token for token in tokens if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens if "=" in token)
            devices[tokens[0]] = (positional[1:-1], positional[-1], params)
        else:
            raise NetlistError(f"unexpected card in a pure subcircuit: {card}")

    if header is None or ends != 1:
        raise NetlistError("no single .subckt ... .ends block")
    if len(devices) != len(DEVICES):
        raise NetlistError(f"{len(devices)} devices, expected {len(DEVICES)}")
    return header, devices


def test_bitcell_netlist(tmp_path):
    header, devices = parse_subckt(netlist(SCHEMATIC, tmp_path))
    assert header == ["onarow_bitcell8t"] + PORTS

    # compare every device with the contract
    for name, (model, width, length, *terminals) in DEVICES.items():
        print("checking", name, flush=True)
        assert name in devices, f"{name} missing"
        pins, found_model, params = devices[name]
        assert found_model == model, name
        assert pins == terminals, name
        assert float(params["W"]) == float(width), name
        assert float(params["L"]) == float(length), name
        assert params["nf"] == "1" and params["mult"] == "1", name


@pytest.mark.parametrize("words, bits", [(2, 2), (3, 3)])
def test_tile_netlist_is_current(tmp_path, words, bits):
    spec = importlib.util.spec_from_file_location("tile", ROOT / "xschem" / "tile.py")
    tile = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tile)
    committed = ROOT / "xschem" / f"onarow_tile8t_{words}x{bits}.spice"

    # write a fresh copy and compare
    fresh = tile.write_tile(tmp_path / committed.name, words=words, bits=bits)
    print("comparing", fresh.name, "with the committed copy", flush=True)
    assert committed.is_file(), "committed tile netlist is missing"
    assert fresh.read_text() == committed.read_text()
    assert fresh.read_text().splitlines()[0].startswith("*")
    assert sum(line.startswith("X") for line in fresh.read_text().splitlines()) == words * bits


# xschem exits with an error on the first and last cut, and on the middle cut it exits
# cleanly with PD0 dropped, so the device count has to catch it
@pytest.mark.parametrize("keep", ["C {sky130", ".sym} ", ".sym} 0 0 0 0 "],
                         ids=["symbol", "placement", "attributes"])
def test_garbled_schematic_fails(tmp_path, keep):
    shutil.copy(ROOT / SYMBOL, tmp_path)
    lines = (ROOT / SCHEMATIC).read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if "name=PD0" in line)
    lines[index] = lines[index][: lines[index].index(keep) + len(keep)]
    garbled = tmp_path / Path(SCHEMATIC).name
    garbled.write_text("\n".join(lines) + "\n")

    # netlisting or parsing must reject it
    print("netlisting a schematic with PD0 cut to", repr(lines[index]), flush=True)
    with pytest.raises(NetlistError):
        parse_subckt(netlist(garbled, tmp_path / "out"))
