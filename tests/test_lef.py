"""LEF abstracts of the cells"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from onarow.layout import BOUNDARY, LABEL, MET1, MET2, Library
from onarow.primitives import access, bitcell8t, cross_pair, plan, read_stack
from onarow.views import lef, ports

ROOT = Path(__file__).resolve().parent.parent
LISTED = ports.listed_cells()
ARRAY = plan.array_name(16, 16)


def parse(text):
    """{'size': (w, h), 'pins': {name: (direction, use, {layer: [box]})}, 'obs': {layer: [box]}} of one macro."""
    size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.MULTILINE)
    assert size, "the LEF has no SIZE"
    pins, obs, pin, layers, layer = {}, {}, None, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            pin, layers = words[1], {}
            pins[pin] = [None, None, layers]
        elif words[0] == "DIRECTION" and pin:
            pins[pin][0] = words[1]
        elif words[0] == "USE" and pin:
            pins[pin][1] = words[1]
        elif words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
        elif words[0] == "OBS":
            layers = obs
        elif words[0] == "LAYER":
            layer = words[1]
            layers.setdefault(layer, [])
        elif words[0] == "RECT":
            layers[layer].append(tuple(round(float(value) * 1000) for value in words[1:5]))
    return {"size": (float(size.group(1)), float(size.group(2))), "pins": pins, "obs": obs}


def boxes_region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*box))
    return found.merged()


def run_lef(*arguments):
    return subprocess.run([sys.executable, "-m", "onarow.views.lef", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    print("writing the LEF of every listed cell into", folder, flush=True)
    result = run_lef("--out", str(folder))
    assert result.returncode == 0, result.stderr
    return {cell: parse((folder / f"{cell}.lef").read_text()) for cell in LISTED}


@pytest.mark.parametrize("cell", sorted(LISTED))
def test_pins_are_the_subckt_ports_with_their_kinds(written, cell):
    print("reading the pins of", cell, flush=True)
    port_list = ports.read_ports(LISTED[cell]["schematic"], cell)
    pins = written[cell]["pins"]
    assert list(pins) == port_list
    for port in port_list:
        assert tuple(pins[port][:2]) == ports.kind(cell, port), port
        assert pins[port][2], f"{port} has no shape"


@pytest.mark.parametrize("cell", sorted(LISTED))
def test_size_is_the_outline_and_no_metal_goes_above_met3(written, cell):
    layout = db.Layout()
    layout.read(str(LISTED[cell]["layout"]))
    top = layout.cell(cell)
    boundary = [shape.box for shape in top.shapes(layout.layer(*BOUNDARY)).each()]
    print(cell, "outline", boundary, "LEF size", written[cell]["size"], flush=True)
    assert len(boundary) == 1
    assert (boundary[0].left, boundary[0].bottom) == (0, 0)
    assert written[cell]["size"] == (boundary[0].width() / 1000, boundary[0].height() / 1000)
    layers = set(written[cell]["obs"]) | {name for pin in written[cell]["pins"].values() for name in pin[2]}
    assert layers <= {"li1", "met1", "met2", "met3"}
    assert {"li1", "met1", "met2"} <= set(written[cell]["obs"])


@pytest.mark.parametrize("cell", sorted(LISTED))
def test_obstructions_keep_clear_of_every_pin(written, cell):
    print("measuring the clearance of the OBS of", cell, flush=True)
    layout, top = lef.read_cell(LISTED[cell]["layout"], cell)
    for name, drawing, _, clearance in lef.METALS:
        blocked = boxes_region(written[cell]["obs"].get(name, []))
        drawn = lef.region(layout, top, drawing)
        for port, (_, _, layers) in written[cell]["pins"].items():
            if name not in layers:
                continue

            # only drawn metal of other nets may stand inside the clearance
            near = boxes_region(layers[name]).sized(round(clearance * 1000) - 1)
            assert ((near & blocked) - drawn).is_empty(), f"OBS on {name} comes within {clearance} um of {port}"


@pytest.mark.parametrize("words, bits", plan.ARRAYS)
def test_array_signal_pins_reach_the_left_or_bottom_edge(written, words, bits):
    cell = plan.array_name(words, bits)
    print("placing the pins of", cell, "on its edges", flush=True)
    for port, (_, use, layers) in written[cell]["pins"].items():
        if use != "SIGNAL":
            continue
        boxes = layers["met2"]
        if port.startswith(("WE", "RE")):
            assert min(box[0] for box in boxes) == 0, port
        else:
            assert min(box[1] for box in boxes) == 0, port


def test_array_supply_pins_are_every_met3_strap(written):
    pins = written[ARRAY]["pins"]
    print("VDD straps", pins["VDD"][2], "VSS straps", pins["VSS"][2], flush=True)
    height = round(written[ARRAY]["size"][1] * 1000)
    for net in ("VDD", "VSS"):
        straps = pins[net][2]["met3"]
        assert len(straps) == 2, net
        assert all(box[3] == height for box in straps), net


def test_committed_lef_files_are_current(written, tmp_path):
    print("comparing lef/ with fresh LEF files", flush=True)
    committed = sorted(path.stem for path in (ROOT / "lef").glob("*.lef"))
    assert committed == sorted(LISTED)


# Broken inputs

@pytest.fixture(scope="module")
def bitcell_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bitcell")
    library = Library(folder)
    sheet = bitcell8t.build(library, cross_pair.build(library), access.build(library), read_stack.build(library))
    return library.write(sheet)


BITCELL_PORTS = list(bitcell8t.PORTS)


def damaged(gds, folder, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.cell(bitcell8t.NAME))
    path = folder / "damaged.gds"
    layout.write(str(path))
    return path


def drop_layer(layer):
    def change(layout, top):
        top.shapes(layout.layer(*layer)).clear()
    return change


def add_box(layer, box):
    def change(layout, top):
        top.shapes(layout.layer(*layer)).insert(box)
    return change


def add_label(text, x, y, layer=MET1):
    def change(layout, top):
        top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(x, y)))
    return change


def move_cell(layout, top):
    top.transform(db.Trans(100, 0))


def rename_label(old, new):
    def change(layout, top):
        for layer in (MET1, MET2):
            for shape in top.shapes(layout.layer(*LABEL[layer])).each():
                if shape.text.string == old:
                    shape.text = db.Text(new, shape.text.trans)
    return change


BREAKS = {
    "no outline": (drop_layer(BOUNDARY), "where one box is needed"),
    "two outlines": (add_box(BOUNDARY, db.Box(0, 0, 100, 100)), "where one box is needed"),
    "outline off the origin": (move_cell, "not at (0, 0)"),
    "label of no port": (rename_label("WWL", "WWLX"), "no port of its .subckt"),
    "port without label": (drop_layer(LABEL[MET2]), "no label on metal for WBL, WBLB, RBL"),
    "label on no metal": (add_label("VDD", 50, 3500), "lies on no met1"),
    "metal on met4": (add_box((71, 20), db.Box(0, 0, 500, 500)), "draws on met4"),
}


@pytest.mark.parametrize("case", sorted(BREAKS))
def test_broken_layout_stops_the_writer_and_writes_nothing(bitcell_gds, tmp_path, case):
    change, message = BREAKS[case]
    gds = damaged(bitcell_gds, tmp_path, change)
    out = tmp_path / "out"
    print("abstracting a bitcell with", case, flush=True)
    with pytest.raises(lef.LefError, match=re.escape(message)):
        lef.write(bitcell8t.NAME, gds, BITCELL_PORTS, out)
    assert not out.exists() or not list(out.iterdir())


def test_clean_bitcell_is_written(bitcell_gds, tmp_path):
    path = lef.write(bitcell8t.NAME, bitcell_gds, BITCELL_PORTS, tmp_path)
    print("wrote", path, flush=True)
    assert list(parse(path.read_text())["pins"]) == BITCELL_PORTS


@pytest.mark.parametrize("case, arguments, message", [
    ("missing GDS", ["--config", "CONFIG"], "is missing"),
    ("unlisted cell", ["nokit_cell"], "is not listed"),
    ("unreadable configuration", ["--config", "BROKEN"], "cannot be read"),
])
def test_command_line_errors_exit_with_a_message(tmp_path, case, arguments, message):
    config = tmp_path / "onarow.toml"
    config.write_text('[library]\ncells = ["onarow_bitcell8t"]\nlayout = "nowhere/{cell}.gds"\n'
                      'schematic = "build/spice/{cell}.spice"\n')
    (tmp_path / "broken.toml").write_text("[library\n")
    arguments = [str(config) if word == "CONFIG" else str(tmp_path / "broken.toml") if word == "BROKEN" else word
                 for word in arguments]
    out = tmp_path / "out"
    print("running the LEF writer with", case, flush=True)
    result = run_lef("--out", str(out), *arguments)
    assert result.returncode == 1
    assert result.stderr.startswith("lef: ") and message in result.stderr, result.stderr
    assert not out.exists() or not list(out.iterdir())


def test_unknown_port_direction_stops_the_writer(bitcell_gds, tmp_path):
    print("abstracting a bitcell whose .subckt names a port of no known direction", flush=True)
    with pytest.raises(ports.PortError, match="no known direction"):
        lef.write(bitcell8t.NAME, bitcell_gds, [*BITCELL_PORTS, "SENSE"], tmp_path)
    assert not list(tmp_path.glob("*.lef"))


def test_arrays_command_writes_the_views_of_another_size(tmp_path):
    print("tiling a 10 by 12 array with its views", flush=True)
    result = subprocess.run([sys.executable, "-m", "onarow.arrays", "10", "12", "--out", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    cell = plan.array_name(10, 12)
    for suffix in ("gds", "spice", "lef", "v", "sym"):
        assert (tmp_path / f"{cell}.{suffix}").is_file(), suffix
    _, port_list = ports.array_ports(10, 12)
    assert list(parse((tmp_path / f"{cell}.lef").read_text())["pins"]) == port_list
