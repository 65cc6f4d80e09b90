import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from padtripsizer import circuit
from padtripsizer.layout import block, layers, primitives as prim, rings

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sizes():
    return json.loads((ROOT / "designs/porbod/sizes.json").read_text())


def scaled(sizes, change):
    """A copy of sizes with change(key, value) applied to every number."""
    out = copy.deepcopy(sizes)

    def walk(part):
        for key, value in part.items():
            if isinstance(value, dict):
                walk(value)
            elif isinstance(value, (int, float)) and not isinstance(value, bool):
                part[key] = change(key, value)

    walk(out)
    return out


def smallest(key, value):
    if key == "r_w":
        return 0.35
    if key.startswith("r") and key.endswith("_l"):
        return 5.0
    if key.startswith("ct"):
        return 5.0
    return 0.42 if key.startswith("w") else 0.5 if key.startswith("l") else value


def largest(key, value):
    if key == "r_w":
        return 1.41
    if key.startswith("r") and key.endswith("_l"):
        return 200.0
    if key.startswith("ct"):
        return 40.0
    return 40.0 if key.startswith("w") else 25.0 if key.startswith("l") else value


def widest(key, value):
    if key == "r_w":
        return 0.69
    return value


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


@pytest.mark.parametrize("variant", ["today", "smallest", "largest", "r_0p69"])
def test_drawing_holds_every_device_and_its_predicted_area(sizes, variant, tmp_path):
    chosen = {"today": sizes, "smallest": scaled(sizes, smallest), "largest": scaled(sizes, largest),
              "r_0p69": scaled(sizes, widest)}[variant]
    path = tmp_path / "porbod.gds"
    block.build(chosen, path)
    layout, top = read(path)
    assert top.name == "porbod"
    assert top.dbbox().area() == pytest.approx(block.area(chosen), abs=1e-6)

    regions, _ = rings.load(path)
    found, findings = rings.check(regions, layout.dbu)
    mos = [device for device in circuit.devices(chosen) if device.kind in ("nmos", "pmos")]
    assert len(found) == len(mos)
    assert not findings, [str(finding) for finding in findings]


def test_ports_are_labelled_on_met1_in_the_top_cell(sizes, tmp_path):
    path = tmp_path / "porbod.gds"
    block.build(sizes, path)
    layout, top = read(path)
    metal = db.Region(top.shapes(layout.layer(*layers.MET1)))
    texts = {}
    for shape in top.shapes(layout.layer(*layers.LABEL["met1"])).each():
        if shape.is_text():
            texts[shape.text.string] = shape.text.trans.disp
    assert set(circuit.PORTS) <= set(texts)
    for name in circuit.PORTS:
        point = texts[name]
        assert not metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty(), name


# listed miss, see tests/misses.md
@pytest.mark.xfail(strict=True, reason="the capacitor's tab moves a met2 crossing, so a larger plate can draw a smaller block")
def test_area_never_shrinks_with_a_larger_capacitor(root):
    sizes = json.loads((root / "tests/cases/layout/sizes-issue8.json").read_text())
    areas = [block.area(scaled(sizes, lambda key, value: float(plate) if key.startswith("ct") else value))
             for plate in (5, 10, 15, 20, 22, 25, 30, 35, 40)]
    assert areas[-1] >= 40.28 * 40.28
    assert areas == sorted(areas)


@pytest.mark.parametrize("key, good, bad", [("w", 0.42, 0.415), ("l", 0.5, 0.495)])
def test_transistor_limits(sizes, key, good, bad):
    def set_first(value):
        chosen = copy.deepcopy(sizes)
        chosen["logic"]["gate"][key + "n"] = value
        return chosen

    assert block.area(set_first(good)) > 0
    with pytest.raises(block.LayoutError):
        block.area(set_first(bad))


@pytest.mark.parametrize("width, allowed", [(0.35, True), (0.36, False), (5.73, True), (5.74, False)])
def test_resistor_widths(sizes, width, allowed):
    # the same resistance at the new width, as a sizing would draw it
    chosen = copy.deepcopy(sizes)
    detector = chosen["detector"]
    for key in ("r0_l", "r1a_l", "r1b_l"):
        detector[key] = round(detector[key] * width / detector["r_w"], 2)
    detector["r_w"] = width
    if allowed:
        assert block.area(chosen) > 0
    else:
        with pytest.raises(block.LayoutError):
            block.area(chosen)


def test_split_puts_each_item_where_it_is_narrower_in_either_order():
    items = [("a", 5000, 1000), ("b", 1000, 5000)]
    for ordered in (items, items[::-1]):
        sums, where = block.split(ordered, [0, 0])
        assert where == {"a": 1, "b": 0}
        assert sums == [1000, 1000]


def test_split_refuses_an_item_that_fits_no_row():
    assert block.split([("a", None, None)], [0, 0]) is None


def test_main_reports_bad_input(tmp_path, capsys):
    garbled = tmp_path / "sizes.json"
    garbled.write_text("{ not json")
    assert block.main([str(garbled), str(tmp_path / "out.gds")]) != 0
    assert block.main([str(tmp_path / "absent.json"), str(tmp_path / "out.gds")]) != 0
    assert "block:" in capsys.readouterr().err
    assert not (tmp_path / "out.gds").exists()


def drawn_gate(gate_end, height=21120):
    """Poly of one lying 0.42 by 20 um PMOS drawn in a hole of height, and its pins."""
    device = prim.Mos("XP", "pmos", 420, 20000, {"d": "a", "g": "g", "s": "b", "b": "VDD"}, "VDD", True, gate_end=gate_end)
    assert device.fit(height) is not None and not device.upright
    canvas = prim.Canvas()
    pins = device.draw(prim.Frame(canvas, 0, 0, height, False), height, far_wall=290, near_wall=290)
    return canvas.regions[layers.POLY].merged(), canvas.regions[layers.LICON].merged(), pins, device.width


def test_a_gate_contacted_at_its_end_sheds_poly_but_keeps_its_place():
    poly, licon, pins, width = drawn_gate(False)
    end_poly, end_licon, end_pins, end_width = drawn_gate(True)
    assert (end_pins, end_width) == (pins, width)
    # the 1.0 um wide gate keeps its 0.13 um endcaps, 0.68 um in all, and a head at its channel end
    assert end_poly.area() < 0.72 * poly.area()
    assert end_poly.bbox().top == poly.bbox().top
    assert end_licon.count() < licon.count()


def test_only_the_bod_feedback_stack_is_contacted_at_its_end(sizes):
    ends = sorted(device.name for device in circuit.devices(sizes) if device.gate_end)
    assert ends == sorted(["XBP6"] + [f"XBP6{chr(ord('A') + k)}" for k in range(sizes["bod"]["n6"] - 1)])
