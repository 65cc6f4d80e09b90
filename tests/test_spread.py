import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from padtripsizer import check, fit, size

SHIFT = 0.02
FRONT_RUNS = {
    "ss_low": ("ss", 50, 0.98, 0.0), "ss_high": ("ss", 50, 1.02, 0.0), "ss_shifted": ("ss", 50, 1.02, SHIFT),
    "ff_low": ("ff", 50, 0.98, 0.0), "ff_high": ("ff", 50, 1.02, 0.0), "ff_shifted": ("ff", 50, 1.02, SHIFT),
    "cold": ("tt", -40, 1.0, 0.0), "hot": ("tt", 125, 1.0, 0.0),
}


def front(arguments):
    sizes, folder, (process, temp, vref, shift) = arguments
    return check.front_levels(sizes, folder, process, temp, vref, m2_shift=shift)


ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def design():
    return json.loads((ROOT / "designs" / "porbod" / "sizes.json").read_text())


@pytest.fixture(scope="module")
def fits():
    return fit.load(size.FITS)


@pytest.fixture(scope="module")
def swept(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("front")
    jobs = [(design, folder / name, run) for name, run in FRONT_RUNS.items()]
    with ProcessPoolExecutor(len(jobs)) as pool:
        return dict(zip(FRONT_RUNS, pool.map(front, jobs)))


def predicted(design, fits, name, process, temp, vref, shift=0.0):
    return size.Model(design, fits, process, temp, vref, m2_shift=shift).get(name)


def same_within_two(model, simulated):
    return model * simulated > 0 and 0.5 <= model / simulated <= 2.0


@pytest.mark.parametrize("process", ["ss", "ff"])
def test_m2_term_of_code_10_matches_ngspice(swept, design, fits, process):
    simulated = (swept[f"{process}_shifted"]["trip10"] - swept[f"{process}_high"]["trip10"]) / SHIFT
    model = (predicted(design, fits, "trip10", process, 50, 1.02, SHIFT)
             - predicted(design, fits, "trip10", process, 50, 1.02)) / SHIFT
    assert same_within_two(model, simulated), (model, simulated)


@pytest.mark.parametrize("process", ["ss", "ff"])
def test_vref_gain_of_the_por_matches_ngspice(swept, design, fits, process):
    simulated = (swept[f"{process}_high"]["por_rise"] - swept[f"{process}_low"]["por_rise"]) / 0.04
    model = (predicted(design, fits, "por_rise", process, 50, 1.02)
             - predicted(design, fits, "por_rise", process, 50, 0.98)) / 0.04
    assert same_within_two(model, simulated), (model, simulated)
    assert same_within_two(1 - 1 / model, 1 - 1 / simulated), (1 - 1 / model, 1 - 1 / simulated)


# listed miss, see tests/misses.md
@pytest.mark.xfail(strict=True, reason="the BOD trigger's trips rise at -40 C far more than the equations give")
def test_temperature_slope_of_code_11_matches_ngspice(swept, design, fits):
    span = size.TEMPS[-1] - size.TEMPS[0]
    simulated = (swept["hot"]["trip11"] - swept["cold"]["trip11"]) / span
    model = (predicted(design, fits, "trip11", "tt", 125, 1.0) - predicted(design, fits, "trip11", "tt", -40, 1.0)) / span
    assert same_within_two(model, simulated), (model, simulated)


def test_ramp_lag_of_vh_matches_a_ramp_run(design, fits, tmp_path):
    level = 2.15
    simulated = check.vh_lag(design, tmp_path, "tt", -40, 1.0, level, size.FAST_RAMP)
    model = size.Model(design, fits, "tt", -40, 1.0)
    estimate = size.FAST_RAMP * size.time_constant(model, level, size.ct_farads(design, fits, "typ", -40))
    assert same_within_two(estimate, simulated), (estimate, simulated)


def test_front_levels_of_a_deck_that_ngspice_rejects_raise(design, tmp_path, monkeypatch):
    monkeypatch.setattr(check, "front_deck", lambda *args, **kwargs: "broken\nxbad 1 2 nomodel\n.end\n")
    with pytest.raises(check.spice.SimulationError):
        check.front_levels(design, tmp_path, "tt", 50, 1.0)


def test_vh_lag_without_its_figures_raises(design, tmp_path, monkeypatch):
    monkeypatch.setattr(check, "lag_deck", lambda *args, **kwargs: "empty\nr1 1 0 1k\nv1 1 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(check.spice.SimulationError, match="vh_ramp"):
        check.vh_lag(design, tmp_path, "tt", 50, 1.0, 2.15, size.FAST_RAMP)


# worst margins and aims on made-up tables
def table(*values):
    rows = []
    for number, value in enumerate(values):
        moved = {key: 2.75 if key == "por_release" else 2.40 if key == "bod00" else 2.15 if key == "bod10" else 1.90
                 for key in size.WINDOWS}
        moved["bod00"] = value
        rows.append((("tt", 50, 1.0, "low", f"c{number}"), moved, {}))
    return rows


@pytest.mark.parametrize("values", [(2.21, 2.55), (2.55, 2.21)])
def test_worst_margin_is_the_nearer_edge_in_either_order(values):
    found = size.worst_margins(table(*values))["bod00"]
    assert found["worst"][1] == 2.21
    assert found["worst"][0] == pytest.approx(0.01)
    assert (found["lowest"], found["highest"]) == (2.21, 2.55)


def test_a_level_just_past_its_window_has_a_negative_margin():
    found = size.worst_margins(table(2.40, 2.601))["bod00"]
    assert found["worst"][0] == pytest.approx(-0.001)
    assert found["worst"][2][4] == "c1"


def test_a_missing_level_is_the_worst_margin():
    found = size.worst_margins(table(2.40, None))["bod00"]
    assert found["worst"][0] == -math.inf
    assert found["lowest"] == found["highest"] == 2.40


def test_aim_centres_the_spread_by_hand():
    aims = {"por_release": 2.75, "bod00": 2.40, "bod10": 2.15, "bod11": 1.90}
    # spread 2.26 to 2.60 in a window of 2.20 to 2.60: the top margin is 0, the bottom 0.06, so 30 mV down
    assert size.centred_aims(aims, size.worst_margins(table(2.26, 2.60)))["bod00"] == pytest.approx(2.37)
    # and 2.20 to 2.54 the other way up
    assert size.centred_aims(aims, size.worst_margins(table(2.20, 2.54)))["bod00"] == pytest.approx(2.43)


@pytest.mark.parametrize("low, high, aim", [(2.30, 2.60, 2.37), (2.20, 2.50, 2.43)])
def test_aim_moves_no_further_than_the_on_target_tolerance(low, high, aim):
    aims = {"por_release": 2.75, "bod00": 2.40, "bod10": 2.15, "bod11": 1.90}
    # 50 mV of centring asked, 30 mV given
    assert size.ON_TARGET == pytest.approx(0.03)
    assert size.centred_aims(aims, size.worst_margins(table(low, high)))["bod00"] == pytest.approx(aim)


def test_aims_keep_their_steps_apart():
    aims = {"por_release": 2.75, "bod00": 2.40, "bod10": 2.37, "bod11": 1.90}
    rows = table(2.40, 2.40)
    for _, moved, _ in rows:
        moved["bod10"] = 2.15
    moved = size.centred_aims(aims, size.worst_margins(rows))
    assert moved["bod00"] - moved["bod10"] == pytest.approx(size.AIM_STEP)


def test_release_aim_centres_its_spread_past_the_on_target_tolerance():
    aims = {"por_release": 2.75, "bod00": 2.40, "bod10": 2.15, "bod11": 1.90}
    rows = table(2.40, 2.40)
    # release spread 2.60 to 3.00 in 2.55 to 2.95: centring asks 50 mV down, more than ON_TARGET
    for low_or_high, value in zip((0, -1), (2.60, 3.00)):
        rows[low_or_high][1]["por_release"] = value
    moved = size.centred_aims(aims, size.worst_margins(rows))
    assert moved["por_release"] == pytest.approx(2.70)
    # and 2.50 to 2.90 the other way up
    for low_or_high, value in zip((0, -1), (2.50, 2.90)):
        rows[low_or_high][1]["por_release"] = value
    assert size.centred_aims(aims, size.worst_margins(rows))["por_release"] == pytest.approx(2.80)
