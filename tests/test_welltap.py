"""Well tap strip"""

import klayout.db as db
import pytest

from onarow.layout import MET1, Library
from onarow.primitives import welltap


def read_rails(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    rails = [shape.dbox for shape in cell.shapes(layout.layer(*MET1)).each()]
    return cell.name, sorted(round(rail.center().y, 3) for rail in rails), {round(rail.width(), 3) for rail in rails}


def test_default_cell(tmp_path):
    print("building the default welltap", flush=True)
    library = Library(tmp_path)
    path = library.write(welltap.build(library))
    name, centres, widths = read_rails(path)
    assert name == "onarow_welltap"
    assert centres == [0.0, 2.72]
    assert widths == {0.92}


def test_wider_cell_is_named_by_width(tmp_path):
    print("building a welltap of three sites", flush=True)
    library = Library(tmp_path)
    path = library.write(welltap.build(library, width=1.38))
    name, centres, widths = read_rails(path)
    assert name == "onarow_welltap_1380"
    assert centres == [0.0, 2.72]
    assert widths == {1.38}


def test_width_between_sites_fits_a_gap(tmp_path):
    print("building a welltap 1.46 um wide, off the site grid", flush=True)
    library = Library(tmp_path)
    path = library.write(welltap.build(library, width=1.46))
    name, centres, widths = read_rails(path)
    assert name == "onarow_welltap_1460"
    assert centres == [0.0, 2.72]
    assert widths == {1.46}
    assert welltap.rail_contacts(1.46) == [0.23, 0.69, 1.23]


@pytest.mark.parametrize("width", [0.915, 0.46, 1.002, 1.0025, "1.0", None, True])
def test_width_not_allowed(tmp_path, width):
    print(f"building a welltap {width!r} um wide", flush=True)
    with pytest.raises(ValueError, match=r"multiples of 0\.005 um from 0\.92 um"):
        welltap.build(Library(tmp_path), width=width)


# signoff's lvs refuses a schematic with no device (the tool: row of onarow:lvs:onarow_welltap in
# signoff/pending), so these tests extract the strip with Magic and compare it with its schematic
def extract(gds, cell, folder):
    import os
    import shutil
    import subprocess
    from pathlib import Path

    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    script = folder / "extract.tcl"
    script.write_text(f"gds read {gds}\nload {cell}\nselect top cell\nextract all\n"
                      "ext2spice lvs\next2spice\nquit -noprompt\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder,
                         capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    netlist = folder / f"{cell}.spice"
    if run.returncode != 0 or not netlist.is_file():
        pytest.fail(f"magic could not extract {cell}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return subckt(netlist.read_text())


def subckt(text):
    """Ports and device lines of the one subcircuit in a netlist."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise ValueError(f"expected one .subckt, found {len(headers)}")
    devices = [line for line in lines if line[0].upper() in "XMRCDQ"]
    return headers[0][1], headers[0][2:], devices


def test_extracted_strip_matches_its_schematic(tmp_path):
    from pathlib import Path

    print("extracting the welltap with Magic", flush=True)
    library = Library(tmp_path)
    path = library.write(welltap.build(library))
    schematic = Path(__file__).resolve().parent.parent / "xschem" / "onarow_welltap.spice"
    assert extract(path, welltap.NAME, tmp_path) == subckt(schematic.read_text()) == (welltap.NAME, ["VDD", "VSS"], [])


def test_shorted_rails_fail_the_comparison(tmp_path):
    print("extracting a welltap whose rails are shorted on met1", flush=True)
    library = Library(tmp_path)
    sheet = welltap.build(library)
    sheet.box(MET1, 0.7, 0, 0.9, 2.72)
    path = library.write(sheet)
    name, ports, devices = extract(path, welltap.NAME, tmp_path)
    print("ports after the short:", ports, flush=True)
    assert ports != ["VDD", "VSS"]


def test_netlist_reader_refuses_a_garbled_schematic():
    print("reading a netlist with no subcircuit", flush=True)
    with pytest.raises(ValueError, match="one .subckt"):
        subckt("* nothing here\n.ends\n")


@pytest.mark.parametrize("kit_cell", ["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_4"])
def test_implants_keep_the_spacing_to_an_abutting_hd_cell(tmp_path, kit_cell):
    import os
    from pathlib import Path

    from onarow.layout import NSDM, PSDM

    print("abutting the welltap to", kit_cell, "and measuring the implant spacing", flush=True)
    kit = db.Layout()
    kit.read(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
    library = Library(tmp_path)
    path = library.write(welltap.build(library))
    strip = db.Layout()
    strip.read(str(path))

    # place the kit cell on both sides of the strip, as in a row
    def region(layout, cell, layer, shift):
        found = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        return found.moved(shift, 0)

    width = round(welltap.WIDTH * 1000)
    neighbour = kit.cell(kit_cell)
    kit_width = neighbour.bbox().width() - 2 * 190
    for layer in (NSDM, PSDM):
        own = region(strip, strip.top_cell(), layer, 0)
        beside = region(kit, neighbour, layer, -kit_width) + region(kit, neighbour, layer, width)
        merged = (own + beside).merged()

        # same-type implant keeps 0.38 um everywhere once merged
        assert merged.space_check(380).is_empty(), f"{layer} spacing under 0.38 um beside {kit_cell}"
        assert merged.width_check(380).is_empty(), f"{layer} width under 0.38 um beside {kit_cell}"
        assert (own & region(strip, strip.top_cell(), PSDM if layer == NSDM else NSDM, 0)).is_empty()
