"""Wordline driver column"""

import klayout.db as db
import pytest

from onarow.layout import LABEL, MET2, POLY, Library
from onarow.primitives import kit, plan, wordline

SIZES = (8, 9, 16)


@pytest.fixture(scope="module")
def columns(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wordline")
    library = Library(folder)
    built = {}
    for words in SIZES:
        print(f"building the driver column of {words} words", flush=True)
        layout = db.Layout()
        layout.read(str(library.write(wordline.build(library, words))))
        built[words] = layout
    return built


def met2_boxes(layout, words):
    cell = layout.cell(wordline.name(words))
    return [shape.dbox for shape in cell.shapes(layout.layer(*MET2)).each()]


def labels(layout, prefix):
    found = {}
    for cell in layout.top_cells():
        for shape in cell.shapes(layout.layer(*LABEL[MET2])).each():
            if shape.is_text() and shape.text.string.startswith(prefix):
                found[shape.text.string] = shape.dtext.position()
    return found


@pytest.mark.parametrize("words", SIZES)
def test_outputs_meet_the_core_tracks(columns, words):
    print(f"checking the WWL and RWL ends of {words} words", flush=True)
    boxes = met2_boxes(columns[words], words)
    for word in range(words):
        for track in (plan.WWL_TRACK, plan.RWL_TRACK):
            centre = wordline.track_centre(word, track)
            ends = [box for box in boxes if abs(box.right - wordline.X_RIGHT) < 1e-6
                    and abs(box.center().y - centre) < 1e-6 and abs(box.height() - 0.26) < 1e-6]
            assert ends, f"word {word}: no met2 end at x = {wordline.X_RIGHT} on the track at y = {centre:.3f}"


@pytest.mark.parametrize("words", SIZES)
def test_inputs_are_labelled_at_the_left_edge(columns, words):
    print(f"checking the WE and RE labels of {words} words", flush=True)
    layout = columns[words]
    boxes = met2_boxes(layout, words)
    for prefix in ("WE", "RE"):
        found = labels(layout, prefix)
        assert sorted(found) == sorted(f"{prefix}{word}" for word in range(words))
        for text, where in found.items():
            assert where.x < wordline.X_LEFT + 0.2, f"{text} is labelled at x = {where.x:.3f}"
            assert any(abs(box.left - wordline.X_LEFT) < 1e-6 and box.contains(where) for box in boxes), text


def test_kit_cells_are_placed_as_instances(columns):
    print("checking that the buffers are instances of the kit's cell", flush=True)
    layout = columns[16]
    top = layout.cell(wordline.name(16))
    placed = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert placed.count(wordline.BUFFER) == 16
    assert placed.count(wordline.READ_DRIVER.name) == 16
    assert top.shapes(layout.layer(*POLY)).is_empty()

    for name in (wordline.BUFFER, wordline.READ_DRIVER.name):
        source = kit.read(kit.gds_path()).cell(name)
        assert layout.cell(name).bbox() == source.bbox()


@pytest.mark.parametrize("words", [7, 17, "x"])
def test_word_count_out_of_range(tmp_path, words):
    print(f"building a column of {words!r} words", flush=True)
    with pytest.raises(plan.SizeError, match="from 8 to 16"):
        wordline.build(Library(tmp_path), words)
