"""Write drivers under the column foot"""

import klayout.db as db
import pytest

from onarow import merge
from onarow.layout import LABEL, MET1, MET2, Library
from onarow.primitives import kit, plan, read_inverter, write_drivers

SIZES = (8, 15, 16)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("write_drivers")
    print("building the write drivers for", SIZES, "bits into", folder, flush=True)
    library = Library(folder)
    for bits in SIZES:
        library.write(write_drivers.build(library, bits))
    return folder


def read_cell(folder, bits):
    layout = db.Layout()
    layout.read(str(folder / f"{write_drivers.name(bits)}.gds"))
    return layout, layout.cell(write_drivers.name(bits))


def metal(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def reach(region, x, y):
    """Bottom and top in um of the merged metal under the point (x, y)."""
    probe = db.Region(db.Box(round(x * 1000), round(y * 1000), round(x * 1000) + 1, round(y * 1000) + 1))
    found = region.interacting(probe)
    if found.is_empty():
        return None, None
    box = found.bbox()
    return round(box.bottom / 1000, 3), round(box.top / 1000, 3)


@pytest.mark.parametrize("bits", SIZES)
def test_pins_reach_the_bottom_edge(built, bits):
    layout, cell = read_cell(built, bits)
    print("reading the met2 pins of", cell.name, flush=True)
    met2 = metal(layout, cell, MET2)
    labels = {text.text_string: text.text_dpos for text in cell.shapes(layout.layer(*LABEL[MET2])).each()}
    expected = {f"D{bit}" for bit in range(bits)} | {f"Q{bit}" for bit in range(bits)} | {"PRE_N"}
    assert set(labels) == expected
    for port, position in labels.items():
        assert reach(met2, position.x, position.y)[0] == write_drivers.BOTTOM, port


@pytest.mark.parametrize("bits", SIZES)
def test_outputs_meet_the_foot_columns(built, bits):
    layout, cell = read_cell(built, bits)
    print("reading the WBL, WBLB and Q columns of", cell.name, flush=True)
    met2 = metal(layout, cell, MET2)
    for bit in range(bits):
        for x in (plan.X_WBL, plan.X_WBLB):
            assert reach(met2, plan.bit_x(bit, x), write_drivers.TOP - 0.01)[1] == write_drivers.TOP, (bit, x)
        x_q = plan.bit_x(bit, read_inverter.X_Q)
        assert reach(met2, x_q, write_drivers.TOP - 0.01) == (write_drivers.BOTTOM, write_drivers.TOP), bit


def test_buffered_pre_n_runs_to_the_precharge_track(built):
    layout, cell = read_cell(built, 8)
    print("following PRE_N after its buffer", flush=True)
    met1 = metal(layout, cell, MET1)
    low, high = write_drivers.PRE_N_TRACK
    track = met1.interacting(db.Region(db.Box(-1, round(low * 1000), 0, round(high * 1000))))
    assert track.bbox().right == 0
    assert track.bbox().left < 0


def test_kit_cells_are_placed_as_drawn(built):
    layout, cell = read_cell(built, 16)
    print("comparing the placed kit cells with", kit.gds_path(), flush=True)
    placed = [layout.cell(instance.cell_index).name for instance in cell.each_inst()]
    if write_drivers.PRE_N_DRIVER.name == write_drivers.BUFFER:
        assert placed.count(write_drivers.BUFFER) == 17
    else:
        assert placed.count(write_drivers.BUFFER) == 16
        assert placed.count(write_drivers.PRE_N_DRIVER.name) == 1
    assert placed.count(write_drivers.INVERTER) == 16
    source = db.Layout()
    source.read(str(kit.gds_path()))
    for name in (write_drivers.BUFFER, write_drivers.INVERTER, write_drivers.PRE_N_DRIVER.name):
        assert merge.content(layout, layout.cell(name)) == merge.content(source, source.cell(name))


@pytest.mark.parametrize("bits", [7, 17, "x"])
def test_bit_count_out_of_range(tmp_path, bits):
    print(f"building the write drivers for {bits!r} bits", flush=True)
    with pytest.raises(plan.SizeError):
        write_drivers.build(Library(tmp_path), bits)
