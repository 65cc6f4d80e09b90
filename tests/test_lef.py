import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from padtripsizer import circuit, lef
from padtripsizer.layout import block, layers

ROOT = Path(__file__).resolve().parents[1]
SIZES = "designs/porbod/sizes.json"

EXPECTED = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "VREF": ("INPUT", "ANALOG"),
    "CODE1": ("INPUT", "SIGNAL"),
    "CODE0": ("INPUT", "SIGNAL"),
    "PD": ("INPUT", "SIGNAL"),
    "RST_N": ("OUTPUT", "SIGNAL"),
}
DRAWING = {"li1": layers.LI, "met1": layers.MET1, "met2": layers.MET2, "met3": layers.MET3, "met4": layers.MET4}
LABELS = {"li1": layers.LABEL["li"], **{name: layers.LABEL[name] for name in ("met1", "met2", "met3", "met4")}}


def nm(word):
    return round(float(word) * 1000)


def parse(text):
    """(macro statements, {pin: {"DIRECTION", "USE", "shapes"}}, {layer: Region} of OBS)."""
    macro, pins, obstruction = {}, {}, {}
    pin, shapes, layer = None, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "PIN":
            pin = pins.setdefault(words[1], {"shapes": {}})
        elif key == "PORT":
            shapes = pin["shapes"]
        elif key == "OBS":
            shapes = obstruction
        elif key == "END":
            if shapes is not None:
                shapes = None
            elif pin is not None:
                pin = None
        elif key == "LAYER" and shapes is not None:
            layer = words[1]
        elif key == "RECT":
            shapes.setdefault(layer, db.Region()).insert(db.Box(*map(nm, words[1:5])))
        elif key in ("DIRECTION", "USE") and pin is not None:
            pin[key] = words[1]
        elif pin is None and shapes is None:
            macro[key] = words[1:]
    return macro, pins, obstruction


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    sizes = json.loads((ROOT / SIZES).read_text())
    block.build(sizes, folder / "porbod.gds")
    gds = db.Layout()
    gds.read(str(folder / "porbod.gds"))
    text = lef.write(ROOT / SIZES, folder / "porbod.lef")
    assert (folder / "porbod.lef").read_text() == text
    return gds, gds.top_cell(), text


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.shapes(index)).merged()


def label_points(layout, cell):
    out = {}
    for name, layer in LABELS.items():
        index = layout.find_layer(*layer)
        if index is not None:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    out.setdefault(shape.text.string, []).append((name, shape.text.trans.disp))
    return out


def touches(shapes, layer, point):
    return layer in shapes and any(shape.inside(point) for shape in shapes[layer].merged().each())


def test_seven_pins_with_their_directions(built):
    _, pins, _ = parse(built[2])
    assert list(pins) == circuit.PORTS
    assert {name: (pin["DIRECTION"], pin["USE"]) for name, pin in pins.items()} == EXPECTED


def test_pins_lie_on_metal_under_their_own_labels(built):
    layout, cell, text = built
    _, pins, _ = parse(text)
    labels = label_points(layout, cell)
    for name, pin in pins.items():
        shapes = pin["shapes"]
        assert shapes, name
        for layer, pieces in shapes.items():
            assert (pieces - region(layout, cell, DRAWING[layer])).is_empty(), (name, layer)
        assert any(touches(shapes, layer, point) for layer, point in labels[name]), f"{name} touches no label of its own"
        for other, found in labels.items():
            assert other == name or not any(touches(shapes, layer, point) for layer, point in found), (name, other)


def test_every_metal_lies_under_a_pin_or_an_obstruction(built):
    layout, cell, text = built
    _, pins, obstruction = parse(text)
    for layer, drawing in DRAWING.items():
        pinned = db.Region()
        for pin in pins.values():
            pinned += pin["shapes"].get(layer, db.Region())
        covered = obstruction.get(layer, db.Region())
        assert (region(layout, cell, drawing) - pinned - covered).is_empty(), layer
        assert (pinned & covered).is_empty(), layer
    assert set(obstruction) == set(DRAWING)


def test_size_is_the_drawn_bounding_box(built):
    layout, cell, text = built
    macro, _, _ = parse(text)
    box = cell.bbox()
    assert macro["CLASS"] == ["BLOCK"]
    assert [nm(word) for word in macro["SIZE"][::2]] == [box.width(), box.height()]
    assert [nm(word) for word in macro["ORIGIN"]] == [-box.left, -box.bottom]


def test_rebuild_is_byte_identical(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    lef.write(SIZES, first)
    lef.write(SIZES, second)
    assert first.read_bytes() == second.read_bytes()
    assert first.read_text().splitlines()[0] == "# generated by padtripsizer views from designs/porbod/sizes.json"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["first.lef", "second.lef"]


def lacking(path):
    sizes = json.loads((ROOT / SIZES).read_text())
    del sizes["por"]["w3"]
    path.write_text(json.dumps(sizes))


@pytest.mark.parametrize("fault", ["garbled", "lacking", "missing"])
def test_bad_sizes_fail_with_the_file_named(tmp_path, fault):
    sizes, out = tmp_path / "sizes.json", tmp_path / "porbod.lef"
    if fault == "garbled":
        sizes.write_text('{"detector": {"wpd": 2.0,')
    elif fault == "lacking":
        lacking(sizes)
    with pytest.raises(lef.LefError, match=re.escape(str(sizes))):
        lef.write(sizes, out)
    assert list(tmp_path.iterdir()) == ([sizes] if fault != "missing" else [])


def test_a_port_without_its_label_fails(tmp_path, monkeypatch):
    original = block.draw

    def unlabelled(plan):
        canvas = original(plan)
        canvas.texts = [text for text in canvas.texts if text[1] != "PD"]
        return canvas

    monkeypatch.setattr(block, "draw", unlabelled)
    with pytest.raises(lef.LefError, match="PD has no label"):
        lef.write(ROOT / SIZES, tmp_path / "porbod.lef")
    assert not (tmp_path / "porbod.lef").exists()
