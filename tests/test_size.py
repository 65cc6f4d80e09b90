import json
import math
from pathlib import Path

import pytest

from padtripsizer import size, spice

TARGET = """
[corner]
process = "tt"
temp = 50
vref = 1.0
vdd = 3.3
[levels]
por_release = 2.75
bod00 = 2.40
bod10 = 2.15
bod11 = 1.90
"""


def write(tmp_path, text):
    path = tmp_path / "target.toml"
    path.write_text(text)
    return path


def test_default_target_reads(tmp_path):
    target = size.read_target(write(tmp_path, TARGET))
    assert target["levels"]["bod10"] == 2.15


@pytest.mark.parametrize("text, message", [
    (TARGET.replace("bod10 = 2.15\n", ""), "levels.bod10"),
    (TARGET.replace('process = "tt"', 'process = "xx"'), "corner.process"),
    (TARGET.replace("temp = 50", 'temp = "warm"'), "corner.temp"),
    (TARGET + "[spending]\nsupply_ua = 14.0\n", r"unknown table \[spending\]"),
    (TARGET + "[budget]\ndetector_ua = 5.0\n", r"unknown field budget.detector_ua"),
    (TARGET + "[timing]\nct_w = 22.0\n", r"unknown table \[timing\]"),
    (TARGET.replace("[levels]", "[level]"), r"unknown table \[level\]"),
    (TARGET + "\n[levels", "not TOML"),
    (TARGET.replace("bod00 = 2.40", "bod00 = 2.349").replace("bod10 = 2.15", "bod10 = 2.30"), "50 mV"),
    (TARGET.replace("bod00 = 2.40", "bod00 = 2.25").replace("bod10 = 2.15", "bod10 = 2.201"), "50 mV"),
])
def test_bad_target_fails(tmp_path, text, message):
    with pytest.raises(size.SizeError, match=message):
        size.read_target(write(tmp_path, text))


def test_steps_of_exactly_50_mv_pass(tmp_path):
    size.read_target(write(tmp_path, TARGET.replace("bod10 = 2.15", "bod10 = 2.30").replace("bod00 = 2.40", "bod00 = 2.35")))


@pytest.mark.parametrize("key, low, high", [(key, low, high) for key, (low, high) in size.RANGES.items()])
def test_levels_just_outside_the_served_range_fail(tmp_path, key, low, high):
    levels = {"por_release": 2.75, "bod00": 2.40, "bod10": 2.15, "bod11": 1.90}
    for value in (low - 0.001, high + 0.001):
        text = TARGET.replace(f"{key} = {levels[key]:.2f}", f"{key} = {value:.3f}")
        with pytest.raises(size.SizeError, match=rf"levels.{key} = {value:g} V lies outside the range .* {low:.2f} to {high:.2f} V"):
            size.read_target(write(tmp_path, text))


def test_levels_at_the_ends_of_the_served_range_pass(tmp_path):
    low = {key: low for key, (low, high) in size.RANGES.items()}
    high = {key: high for key, (low, high) in size.RANGES.items()}
    for ends in (low, high):
        text = "\n".join(line for line in TARGET.splitlines() if not line.startswith(tuple(ends)))
        text = text.replace("[levels]", "[levels]\n" + "\n".join(f"{key} = {value:.2f}" for key, value in ends.items()))
        assert size.read_target(write(tmp_path, text))["levels"] == ends


def test_missing_target_fails(tmp_path):
    with pytest.raises(size.SizeError, match="no such target"):
        size.read_target(tmp_path / "none.toml")


def test_resistor_length_by_hand():
    # 0.35 um: effective width 0.35 - 0.056 - 0.0672 * 0.34 = 0.271152 um
    assert size.resistor_ohms(42.11, 0.35) == pytest.approx(2000 * (42.11 - 0.0592) / 0.271152, rel=1e-6)
    assert size.resistor_length(310.2e3, 0.35) == pytest.approx(42.11, abs=0.01)
    assert size.resistor_ohms(20.0, 0.69) < size.resistor_ohms(20.0, 0.35) / 2


def test_main_reports_a_bad_target(tmp_path, capsys):
    assert size.main([str(write(tmp_path, TARGET.replace("bod00 = 2.40\n", "")))]) == 1
    assert "levels.bod00" in capsys.readouterr().err


def test_a_crash_in_a_trim_run_raises_instead_of_reading_as_a_missing_edge(tmp_path):
    import json
    from padtripsizer import spice
    target = size.read_target(write(tmp_path, TARGET))
    sizes = json.loads((Path(__file__).resolve().parents[1] / "designs/porbod/sizes.json").read_text())
    # no model bin holds a 0.2 um wide device
    sizes["bod"]["composite_a"]["w1"] = 0.2
    with pytest.raises(spice.SimulationError):
        size.simulate(sizes, target, "11", tmp_path / "run")


FIT = {"k_prime": 50e-6, "vth": 0.9, "n": 1.6, "theta": 0.3, "gamma": 0.5}


def test_geometry_fit_interpolates_in_log_width_and_log_length():
    table = {"0.42x20": dict(FIT, vth=0.90), "4x20": dict(FIT, vth=1.00), "1x0.5": dict(FIT, vth=0.70)}
    middle = (0.42 * 4) ** 0.5
    assert size.geometry_fit(table, middle, 20.0)["vth"] == pytest.approx(0.95)
    # 15 um lies ln(30)/ln(40) of the way from 0.5 to 20 um; at 0.5 um the one width listed holds
    assert size.geometry_fit(table, 0.42, 15.0)["vth"] == pytest.approx(0.70 + 0.2 * math.log(30) / math.log(40))
    # beyond the listed sizes the edge holds, in either order of the table
    assert size.geometry_fit(table, 10.0, 40.0)["vth"] == pytest.approx(1.00)
    assert size.geometry_fit(dict(reversed(list(table.items()))), 0.2, 20.0)["vth"] == pytest.approx(0.90)
    assert size.geometry_fit(table, 1.0, 0.3)["vth"] == pytest.approx(0.70)


def test_missing_corner_in_the_fits_names_it():
    fits = {"mos": {"nmos": {"tt": {"50": {}}}}}
    with pytest.raises(size.SizeError, match="no nmos fit at ss, 50 C"):
        size.corner_fits(fits, "nmos", "ss", 50)
    with pytest.raises(size.SizeError, match="temperatures: 50"):
        size.corner_fits(fits, "nmos", "tt", 27)


def lengths_study(monkeypatch, broken):
    monkeypatch.setattr(size, "SWITCHED_LENGTHS", (4.0, 8.0, 20.0))
    monkeypatch.setattr(size, "TRIALS", 6)
    monkeypatch.setattr(size, "equation_sizes", lambda sizes, fits, target, length: {"length": length})
    monkeypatch.setattr(size.block, "area", lambda sizes: 3000.0 + 10 * abs(sizes["length"] - 8.0))
    monkeypatch.setattr(size, "violations", lambda sizes, fits, target: (broken(sizes["length"]), {}))


def test_least_area_length_is_taken_and_the_same_twice(monkeypatch):
    lengths_study(monkeypatch, lambda length: [("bod10 window", -0.1)])
    first = size.choose_length({}, {}, {})
    assert first[:2] == (8.0, 3000.0)
    assert size.choose_length({}, {}, {})[:2] == first[:2]


def test_a_broken_constraint_rules_out_the_least_area(monkeypatch):
    lengths_study(monkeypatch, lambda length: [("slope at trip11", 0.01 if length == 8.0 else -0.01)])
    assert size.choose_length({}, {}, {})[0] in (4.0, 20.0)


def test_infeasible_target_names_the_binding_constraint(monkeypatch):
    lengths_study(monkeypatch, lambda length: [("bod10 window", 0.02 + length / 1000), ("slope at trip10", -0.1)])
    with pytest.raises(size.SizeError, match=r"binding: bod10 window by 24 mV .*length 4.0 um"):
        size.choose_length({}, {}, {})


def test_default_design_predicts_every_level(root):
    import json
    from padtripsizer import fit
    sizes = json.loads((root / "designs/porbod/sizes.json").read_text())
    found = size.predict(sizes, fit.load(root / "fits/porbod.json"), "tt", 50, 1.0)
    for key in ("release", "bod00", "bod10", "bod11", "hold", "turn_on"):
        assert found[key] is not None, key
    assert found["release"] > found["bod00"] > found["bod10"] >= found["bod11"] > found["turn_on"]


def test_supply_budget_defaults_to_the_specification(tmp_path):
    assert size.read_target(write(tmp_path, TARGET))["budget"]["supply_ua"] == 15.0
    given = TARGET + "[budget]\nsupply_ua = 14.0\n"
    assert size.read_target(write(tmp_path, given))["budget"]["supply_ua"] == 14.0
    with pytest.raises(size.SizeError, match="budget.supply_ua"):
        size.read_target(write(tmp_path, TARGET + '[budget]\nsupply_ua = "low"\n'))


class Blank:
    """A model whose levels all lack a crossing."""

    def __init__(self, *args):
        pass

    def levels(self):
        return dict.fromkeys(size.LEVELS), {}


def blank_violations(tmp_path, monkeypatch, supply):
    monkeypatch.setattr(size, "Model", Blank)
    monkeypatch.setattr(size, "worst_supply", lambda sizes, fits: (supply, ("ff", 125, 1.02, "low", "00")))
    return dict(size.violations({}, {}, size.read_target(write(tmp_path, TARGET)))[0])


def test_no_crossing_in_any_window_breaks_without_a_crash(tmp_path, monkeypatch):
    broken = blank_violations(tmp_path, monkeypatch, 10e-6)
    for key in size.WINDOWS:
        assert broken[f"{key} window: no crossing"] == math.inf
    assert not any(name.startswith("50 mV step") for name in broken)


def test_supply_current_over_the_budget_breaks(tmp_path, monkeypatch):
    over = blank_violations(tmp_path, monkeypatch, 16.1e-6)
    name = next(name for name in over if name.startswith("supply current"))
    assert "ff, 125 C, VREF 1.02 V, R low, code 00, 16.10 uA" in name
    assert over[name] == pytest.approx(1.1 * size.SUPPLY_WEIGHT)
    under = blank_violations(tmp_path, monkeypatch, 14.0e-6)
    assert max(amount for name, amount in under.items() if name.startswith("supply")) < 0


def test_infeasible_supply_is_named_in_microamperes(monkeypatch):
    lengths_study(monkeypatch, lambda length: [("supply current at ff, 16.10 uA against 15 uA", 1.1 * size.SUPPLY_WEIGHT)])
    with pytest.raises(size.SizeError, match=r"binding: supply current .* by 1.10 uA"):
        size.choose_length({}, {}, {})


def present_sizes(root):
    import json
    return json.loads((root / "designs/porbod/sizes.json").read_text())


def test_supply_current_rises_with_the_code_and_the_fast_hot_corner(root):
    from padtripsizer import fit
    sizes, fits = present_sizes(root), fit.load(root / "fits/porbod.json")
    hot = size.Model(sizes, fits, "ff", 125, 1.02, "low")
    assert hot.supply_current(3.6, "00") > hot.supply_current(3.6, "10") > hot.supply_current(3.6, "11")
    assert hot.supply_current(3.6, "00") > size.Model(sizes, fits, "tt", 50, 1.0).supply_current(3.6, "00")
    worst, where = size.worst_supply(sizes, fits)
    assert worst == pytest.approx(hot.supply_current(3.6, "00")) and where == ("ff", 125, 1.02, "low", "00")


def supply_deck(sizes, process, temp, vref, code, res):
    from padtripsizer import circuit, kit
    bits = {"1": "v(vdd)", "0": "0"}
    return f"""porbod static supply current at {process} {temp} C, VREF {vref} V, R {res}, code {code}
{chr(10).join(kit.model_lines(process, res=res))}
.temp {temp}
{circuit.spice(sizes)}
vsup vdd 0 pwl(0 0 1m 3.6 2m 3.6)
vref vref 0 {vref}
vpd pd 0 0
bcode1 code1 0 v = {bits[code[0]]}
bcode0 code0 0 v = {bits[code[1]]}
xdut vdd 0 vref code1 code0 pd rst_n porbod
cload rst_n 0 1p
.option method=gear reltol=1e-4
.control
tran 1u 2m 0 2u
meas tran supply avg i(vsup) from=1.9m to=2m
meas tran rst_n find v(rst_n) at=2m
.endc
.end
"""


def test_supply_model_reads_a_little_over_ngspice(root, tmp_path, ngspice, pdk):
    from padtripsizer import fit, spice
    sizes = present_sizes(root)
    found = spice.run(supply_deck(sizes, "ff", 125, 1.02, "00", "low"), tmp_path, expect=("supply", "rst_n"))
    assert found["rst_n"] > 3.5
    model = size.Model(sizes, fit.load(root / "fits/porbod.json"), "ff", 125, 1.02, "low").supply_current(3.6, "00")
    # the budget takes no margin, so the model must not read under ngspice
    assert 1.0 <= model / -found["supply"] <= 1.1


def test_windows_follow_the_target():
    default = {"por_release": 2.75, "bod00": 2.40, "bod10": 2.15, "bod11": 1.90}
    assert size.windows_of(default) == size.WINDOWS
    moved = size.windows_of(dict(default, bod00=2.52))
    assert moved["bod00"] == (2.32, 2.72)
    assert moved["bod10"] == size.WINDOWS["bod10"]


def test_every_feasible_length_comes_in_the_order_of_its_area(monkeypatch):
    lengths_study(monkeypatch, lambda length: [("bod10 window", 0.01 if length == 20.0 else -0.1)])
    assert [item[:2] for item in size.choose_length({}, {}, {}, every=True)] == [(8.0, 3000.0), (4.0, 3040.0)]


def fake_trim(monkeypatch, jobs, level):
    """trim against a level that grows with the width, run with a number of jobs."""
    monkeypatch.setattr(size, "JOBS", jobs)
    runs = []

    def simulate(sizes, target, code, folder, figure, goal):
        runs.append(sizes["width"])
        return {"assert": level(sizes["width"]), "release": None, "por_fall": None}

    monkeypatch.setattr(size, "simulate", simulate)
    setter = lambda sizes, width: sizes.__setitem__("width", width)
    return runs, setter


@pytest.mark.parametrize("start", [None, 1.0, 0.5])
def test_trim_gives_the_same_width_on_one_job_and_on_seven(monkeypatch, tmp_path, start):
    level = lambda width: 2.0 + 0.3 * math.log(width)
    widths = []
    for jobs in (1, 7):
        runs, setter = fake_trim(monkeypatch, jobs, level)
        sizes = {}
        widths.append(size.trim(sizes, {}, tmp_path, setter, (0.42, 16.0), "10", "assert", 2.25, True,
                                start, 2.0 if start else None, 6 if start else size.TRIM_STEPS))
        assert sizes["width"] == widths[-1]
    assert widths[0] == widths[1]
    assert level(widths[0]) == pytest.approx(2.25, abs=0.02)


def test_trim_leaves_a_narrow_bracket_that_holds_no_crossing(monkeypatch, tmp_path):
    # the goal needs about 2.3 um, far above twice the 0.5 um start
    runs, setter = fake_trim(monkeypatch, 1, lambda width: 2.0 + 0.3 * math.log(width))
    width = size.trim({}, {}, tmp_path, setter, (0.42, 16.0), "10", "assert", 2.25, True, 0.5, 2.0, 6)
    assert max(runs) > 1.0
    assert 2.0 + 0.3 * math.log(width) == pytest.approx(2.25, abs=0.02)


def test_a_missing_assert_counts_as_below_the_goal(monkeypatch, tmp_path):
    runs, setter = fake_trim(monkeypatch, 1, lambda width: None if width < 1.0 else 2.0 + 0.3 * math.log(width))
    width = size.trim({}, {}, tmp_path, setter, (0.42, 16.0), "10", "assert", 2.1, True)
    assert 1.0 <= width < 1.5


def test_supply_points_of_the_short_decks():
    rate = size.TRIM_RAMP * 1e3
    release = size.supply_points(3.3, "release", 2.75)
    assert release[-1][1] == 3.3
    assert (release[-1][1] - release[-2][1]) / (release[-1][0] - release[-2][0]) == pytest.approx(rate)
    found = size.supply_points(3.3, "assert", 1.9)
    (t0, upper), (t1, lower) = found[-2], found[-1]
    assert (upper, lower) == pytest.approx((1.9 + size.SLOW_SPAN, 1.9 - size.SLOW_SPAN))
    assert (upper - lower) / (t1 - t0) == pytest.approx(rate)
    whole = size.supply_points(3.3)
    assert whole[1][0] == pytest.approx(3.3 / rate)
    assert whole[-1][1] == size.FALL_TO


def test_por_pair_under_the_least_width_is_drawn_longer():
    sizes = {"por": {}}
    size.set_por(sizes, 0.6)
    assert (sizes["por"]["w1"], sizes["por"]["l1"]) == (0.6, size.POR_LENGTH)
    size.set_por(sizes, 0.21)
    assert (sizes["por"]["w1"], sizes["por"]["l1"]) == (size.LEAST_WIDTH, 2 * size.POR_LENGTH)


def test_a_deck_run_before_is_not_run_again(monkeypatch, tmp_path, root):
    sizes = json.loads((root / "designs/porbod/sizes.json").read_text())
    target = size.read_target(root / "designs/porbod/target.toml")
    decks = []

    def run(deck, folder, **options):
        decks.append(deck)
        return {"assert": 2.0 + len(decks) / 100}

    monkeypatch.setattr(size.spice, "run", run)
    monkeypatch.setattr(size, "TRIMS_RUN", {})
    first = size.simulate(sizes, target, "10", tmp_path / "a", "assert", 2.15)
    assert size.simulate(sizes, target, "10", tmp_path / "b", "assert", 2.15) == first
    wider = json.loads(json.dumps(sizes))
    size.set_composite("b", 20.0)(wider, 3.0)
    assert size.simulate(wider, target, "10", tmp_path / "c", "assert", 2.15)["assert"] == pytest.approx(2.02)
    assert size.simulate(sizes, target, "10", tmp_path / "d", "assert", 2.20)["assert"] == pytest.approx(2.03)
    assert len(decks) == 3


def test_models_share_a_level_only_where_its_devices_agree(root, monkeypatch):
    sizes = json.loads((root / "designs/porbod/sizes.json").read_text())
    fits = size.fit.load(size.FITS)
    longer = json.loads(json.dumps(sizes))
    longer["logic"]["hold"]["ln"] = 2 * sizes["logic"]["hold"]["ln"]
    wider = json.loads(json.dumps(sizes))
    wider["bod"]["composite_a"]["w1"] = wider["bod"]["composite_a"]["w2"] = 2 * size.BASE_WIDTH

    def levels(design):
        model = size.Model(design, fits, "tt", 50, 1.0)
        return model.get("hold"), model.get("trip11"), model.get("trip00")

    shared = [levels(design) for design in (sizes, longer, wider)]
    monkeypatch.setattr(size, "LEVELS_FOUND", {})
    monkeypatch.setattr(size, "DETECTORS", {})
    alone = []
    for design in (sizes, longer, wider):
        alone.append(levels(design))
        size.LEVELS_FOUND.clear()
        size.DETECTORS.clear()
    assert shared == alone
    # the hold's length moves the hold alone, the base composite every code
    assert alone[1][0] != alone[0][0] and alone[1][1:] == alone[0][1:]
    assert alone[2][0] == alone[0][0] and alone[2][1] != alone[0][1] and alone[2][2] != alone[0][2]
