import json
from pathlib import Path

import klayout.db as db
import pytest

from padtripsizer.layout import block, layers, rings

UM = 1000


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    root = Path(__file__).resolve().parents[1]
    path = tmp_path_factory.mktemp("rings") / "porbod.gds"
    block.build(json.loads((root / "designs/porbod/sizes.json").read_text()), path)
    return path


def edit(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()

    def shapes(layer):
        return db.Region(cell.shapes(layout.layer(*layer)))

    def put(layer, region):
        index = layout.layer(*layer)
        cell.shapes(index).clear()
        cell.shapes(index).insert(region.merged())

    change(shapes, put)
    layout.write(str(target))
    return target


def first(clean, kind):
    """Bounding box of the hole around the first transistor of a kind, in the clean layout."""
    regions, _ = rings.load(clean)
    for island, found in rings.transistors(regions):
        if found == kind:
            for hole, _, _ in rings.holes(regions):
                if (island - hole).is_empty():
                    return hole.bbox()
    raise AssertionError(f"no {kind} in the clean layout")


def run(path, capsys):
    status = rings.main([str(path)])
    out = capsys.readouterr()
    return status, out.out + out.err


def test_clean_block_passes(clean, capsys):
    status, text = run(clean, capsys)
    assert status == 0, text
    assert "pass" in text


def test_ring_removed_fails(clean, tmp_path, capsys):
    hole = first(clean, "pmos")
    cut = db.Region(hole.enlarged(UM, UM))
    path = edit(clean, tmp_path / "removed.gds", lambda shapes, put: put(layers.TAP, shapes(layers.TAP) - cut))
    status, text = run(path, capsys)
    assert status == 1
    assert "no closed tap ring" in text


def test_gap_of_one_grid_step_opens_the_ring(clean, tmp_path, capsys):
    hole = first(clean, "nmos")
    middle = hole.center().y
    slot = db.Region(db.Box(-100 * UM, middle, hole.center().x, middle + 5))
    path = edit(clean, tmp_path / "opened.gds", lambda shapes, put: put(layers.TAP, shapes(layers.TAP) - slot))
    status, text = run(path, capsys)
    assert status == 1
    assert "NMOS" in text and "no closed tap ring" in text


def test_wall_shared_by_an_opening_fails(clean, tmp_path, capsys):
    hole = first(clean, "nmos")
    middle = hole.center().y
    slot = db.Region(db.Box(hole.right - 10, middle, hole.right + UM, middle + 200))
    path = edit(clean, tmp_path / "merged.gds", lambda shapes, put: put(layers.TAP, shapes(layers.TAP) - slot))
    status, text = run(path, capsys)
    assert status == 1


def test_wrong_tap_type_fails(clean, tmp_path, capsys):
    hole = first(clean, "nmos")
    area = db.Region(hole.enlarged(UM, UM)) - db.Region(hole)

    def swap(shapes, put):
        put(layers.PSDM, shapes(layers.PSDM) - area)
        put(layers.NSDM, shapes(layers.NSDM) + area)

    path = edit(clean, tmp_path / "wrong.gds", swap)
    status, text = run(path, capsys)
    assert status == 1
    assert "not p+ tap" in text


def test_ring_without_metal_fails(clean, tmp_path, capsys):
    path = edit(clean, tmp_path / "untied.gds", lambda shapes, put: put(layers.MCON, db.Region()))
    status, text = run(path, capsys)
    assert status == 1
    assert "met1" in text


def test_layout_without_transistors_fails(clean, tmp_path, capsys):
    path = edit(clean, tmp_path / "empty.gds", lambda shapes, put: put(layers.POLY, db.Region()))
    status, text = run(path, capsys)
    assert status != 0
    assert "no transistor" in text


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    status, text = run(path, capsys)
    assert status != 0
    assert "not a readable layout" in text


def test_missing_file_fails(tmp_path, capsys):
    status, text = run(tmp_path / "absent.gds", capsys)
    assert status != 0
    assert "no such file" in text


def test_truncated_file_fails(clean, tmp_path, capsys):
    path = tmp_path / "truncated.gds"
    path.write_bytes(clean.read_bytes()[:2000])
    status, text = run(path, capsys)
    assert status != 0
    assert "not a readable layout" in text
