import importlib.util
import json

import pytest

from padtripsizer.spice import SimulationError


@pytest.fixture
def bench(root):
    spec = importlib.util.spec_from_file_location("m1_turnon", root / "benches" / "porbod" / "m1_turnon.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_turn_on_by_hand(bench):
    # 1.02 + 1.157 + 200 nA * 310 kohm
    assert bench.turn_on(1.157, 200e-9, 310e3) == pytest.approx(2.239, abs=1e-9)


def test_turn_on_rows(bench):
    values = {bench.tag(20.0, 1.0, current): 1.0 for current in bench.CURRENTS}
    rows = bench.turn_on_rows(bench.vsg_rows(values, [(20.0, 1.0)]), 100e3)
    assert rows[0][:2] == (20.0, 1.0)
    assert rows[0][2] == pytest.approx([2.022, 2.025, 2.04, 2.12, 2.52])


def test_tags_match_the_study(bench):
    assert bench.tag(20.0, 0.5, 20e-9) == "w20_l0p5_i20n"
    assert bench.tag(80.0, 1.0, 5e-6) == "w80_l1_i5000n"


@pytest.mark.parametrize("broken", [None, "nan", "failed"])
def test_bad_figure_raises(bench, broken):
    values = {bench.tag(20.0, 0.5, current): 0.9 for current in bench.CURRENTS}
    name = bench.tag(20.0, 0.5, 200e-9)
    if broken is None:
        del values[name]
    else:
        values[name] = broken
    with pytest.raises(SimulationError, match=name):
        bench.vsg_rows(values, [(20.0, 0.5)])


def test_resistor_size_from_sizes(bench):
    text = json.dumps({"detector": {"r0_l": 43.69, "r_w": 0.35}})
    assert bench.resistor_size(text) == (43.69, 0.35)
    with pytest.raises(SimulationError, match="r0_l"):
        bench.resistor_size(json.dumps({"detector": {"r_w": 0.35}}))
