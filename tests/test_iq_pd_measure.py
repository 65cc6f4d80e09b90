import re
import tomllib
from pathlib import Path

import pytest

from padtripsizer import spice
from padtripsizer.spice import SimulationError
from standin import hysteretic, windows

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "porbod"
CONFIG = tomllib.loads((ROOT / "signoff" / "porbod.toml").read_text())
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "porbod.limits.toml").read_text())["spec"]}
SUPPLY = ".param vdd=3.3 vref=1.0"
VDD = 3.3
MAY_FAIL = {"iq": [], "pd": ["t_rel", "t_as", "t_unmask", "t_reset"]}

# stand-in levels in V, as in the ramp test
CROSSINGS = {"00": 2.40, "10": 2.15, "11": 1.90}
RELEASE = 2.75
LEVEL = 0.005

# stand-in blanking after the first PD pulse, in us
BLANKING = 12.0

# bench slopes in V/us
FAST = 0.023
SLOW = 0.0023


def schedule(vdd=VDD):
    """Event times of the pd bench in us, worked out by hand from its slopes and waits."""
    times = {"ready": vdd / FAST}
    times["sleep0"] = times["ready"] + 100
    times["wake0"] = times["sleep0"] + 200
    back = times["wake0"]
    for step, level in enumerate((2.65, 2.40, 2.15), start=1):
        floor = back + 100 + (vdd - level) / SLOW
        times[f"sleep{step}"] = floor + 20
        times[f"wake{step}"] = floor + 220
        back = floor + 320 + (vdd - level) / FAST
    times["ready2"] = vdd / SLOW
    times["collapse"] = times["ready2"] + 100
    times["restored"] = times["collapse"] + 2 * (vdd - 0.6) / FAST + 20
    times["wake"] = times["restored"] + 150
    times["brown"] = times["wake"] + 150
    return times


def stand_in(currents=(10e-6, 8e-6, 6e-6), sleeping=100e-9, release=RELEASE, first=(), second=None,
             blanking=BLANKING):
    """Ideal porbod: the ramp test's hysteretic detector, and a supply current set by CODE and PD.

    The current is drawn from VDD by a behavioural source, currents[0..2] for codes 00, 10
    and 11 and sleeping with PD high, blended linearly over the input edges. The spans add
    their value to RST_N over VDD, clipped to 0..1: first over the first transient, second
    over the second (pd bench only; None leaves the stand-in without the phase parameter).
    The mask (maskb low) covers the first PD pulse and the blanking after it.
    """
    share = "min(max(v({}, vss) / max(v(vdd, vss), 0.1), 0), 1)"
    one, zero, asleep = share.format("code1"), share.format("code0"), share.format("pd")
    level = f"({one} > 0.5 ? ({zero} > 0.5 ? {CROSSINGS['11']} : {CROSSINGS['10']}) : {CROSSINGS['00']})"
    active = f"(1 - {one}) * {currents[0]} + {one} * (1 - {zero}) * {currents[1]} + {one} * {zero} * {currents[2]}"
    if second is None:
        force, spans = "v(first, vss)", [windows(first, "first")]
    else:
        force = "(2 - {phase}) * v(first, vss) + ({phase} - 1) * v(second, vss)"
        spans = [windows(first, "first"), windows(second, "second")]
    return "\n".join([
        ".subckt porbod vdd vss vref code1 code0 pd rst_n",
        *hysteretic(level, release),
        *spans,
        f"bforce force vss v = {force}",
        "bout rst_n vss v = v(vdd, vss) * min(max(v(gate, vss) + v(force, vss), 0), 1)",
        f"bdraw vdd vss i = {asleep} * {sleeping} + (1 - {asleep}) * ({active})",
        windows([(schedule()["sleep0"], schedule()["wake0"] + blanking, 1)], "masked"),
        "bmaskb maskb vss v = v(vdd, vss) * (1 - v(masked, vss))",
        ".ends",
    ])


def deck(name, **stand_in_options):
    title, body = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
    if name == "pd":
        stand_in_options.setdefault("second", ())
    return "\n".join([title, SUPPLY, stand_in(**stand_in_options), body])


def run(name, folder, text=None, **stand_in_options):
    return spice.run(text or deck(name, **stand_in_options), folder, name=name, may_fail=MAY_FAIL[name])


def printed(folder, bench, name):
    """Every value the bench printed under a name, in order (the runner keeps only the last)."""
    line = re.compile(rf"^\s*{name}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    return [float(value) for value in line.findall((folder / f"{bench}.log").read_text())]


def passes(row, value):
    limits = LIMITS[row]
    return limits.get("min", -float("inf")) <= value <= limits.get("max", float("inf"))


@pytest.mark.parametrize("name", ["iq", "pd"])
def test_bench_is_registered(name):
    entry = next((bench for bench in CONFIG["bench"] if bench["name"] == name), None)
    assert entry is not None, f"signoff/porbod.toml has no [[bench]] {name}"
    assert entry["deck"] == f"benches/porbod/{name}.sp"
    assert sorted(entry.get("may_fail", [])) == sorted(MAY_FAIL[name])


@pytest.mark.parametrize("name", ["iq", "pd"])
def test_deck_keeps_bench_title_line(name):
    title = (BENCHES / f"{name}.sp").read_text().splitlines()[0]
    assert title.startswith("*")
    assert deck(name).splitlines()[:2] == [title, SUPPLY]


@pytest.mark.parametrize("name", ["iq", "pd"])
def test_missing_supply_params_fail(tmp_path, ngspice, name):
    with pytest.raises(SimulationError, match="ngspice reported"):
        run(name, tmp_path / "no-supply", text=deck(name).replace(SUPPLY + "\n", ""))


def test_garbled_deck_fails(tmp_path, ngspice):
    text = deck("pd").replace("bsupply vdd 0 v =", "bsupply vdd 0 v = (")
    with pytest.raises(SimulationError):
        run("pd", tmp_path / "garbled", text=text)


def test_iq_prints_each_code_current_in_microamps(tmp_path, ngspice):
    # code 00 just inside the 15 uA limit, code 10 just past it
    values = run("iq", tmp_path / "iq", currents=(14.9e-6, 15.1e-6, 7.3e-6))
    assert values["iq00"] == pytest.approx(14.9, rel=1e-3)
    assert values["iq10"] == pytest.approx(15.1, rel=1e-3)
    assert values["iq11"] == pytest.approx(7.3, rel=1e-3)
    assert passes("iq00", values["iq00"])
    assert not passes("iq10", values["iq10"])


@pytest.mark.parametrize("options", [
    pytest.param({"release": 3.5}, id="no-release"),
    pytest.param({"first": [(100, 320, -1)]}, id="release-after-first-window"),
    pytest.param({"first": [(550, 560, -1)]}, id="assert-in-a-window"),
])
def test_iq_without_a_steady_release_is_void(tmp_path, ngspice, options):
    folder = tmp_path / "iq"
    with pytest.raises(SimulationError, match=r"t_rel.*failed"):
        run("iq", folder, **options)
    # the currents are printed all the same
    assert printed(folder, "iq", "iq00") == pytest.approx([10.0], rel=1e-3)
    # sign-off voids a run whose failed measure is used by other lines
    assert len(re.findall(r"(?<![\w.])t_rel\b", (BENCHES / "iq.sp").read_text())) > 1


def test_pd_clean_figures(tmp_path, ngspice):
    folder = tmp_path / "clean"
    values = run("pd", folder, sleeping=195e-9)

    assert values["ipd"] == pytest.approx(195, rel=1e-3)
    assert passes("ipd", values["ipd"])

    # the pulse at the top, then 2.65, 2.40 and 2.15 V
    assert printed(folder, "pd", "pd_hold") == pytest.approx([1.0] * 4, abs=1e-3)

    # power-up with PD high, the release after the collapse and the brown-out after wake-up
    assert printed(folder, "pd", "por_pd") == pytest.approx([RELEASE] * 3, abs=LEVEL)

    # the stand-in has no power-down of its own, so the collapse asserts at the code-00 level
    # PD falls over 1 us, and the blanking counts from the middle of that edge
    assert values["blanking"] == pytest.approx(BLANKING - 0.5, abs=0.1)
    assert values["collapse"] == pytest.approx(CROSSINGS["00"], abs=LEVEL)


def test_pd_dips_early_release_and_collapse(tmp_path, ngspice):
    times = schedule()
    first = [
        (times["sleep0"] + 50, times["sleep0"] + 60, -0.11),
        (times["sleep1"] + 50, times["sleep1"] + 60, -0.09),
        # 90 us after PD falls, inside the blanking
        (times["wake2"] + 90, times["wake2"] + 95, -0.11),
    ]
    early = 2.3 / SLOW
    second = [
        (early, early + 250, 1),
        # the latch comes back released from the collapse
        (times["collapse"] - 5, times["restored"] + 10, 1),
    ]
    folder = tmp_path / "faults"
    values = run("pd", folder, sleeping=205e-9, first=first, second=second)

    assert values["ipd"] == pytest.approx(205, rel=1e-3)
    assert not passes("ipd", values["ipd"])

    holds = printed(folder, "pd", "pd_hold")
    assert holds == pytest.approx([0.89, 0.91, 0.89, 1.0], abs=1e-3)
    assert [passes("pd_hold", hold) for hold in holds] == [False, True, False, True]

    releases = printed(folder, "pd", "por_pd")
    assert releases == pytest.approx([2.3, VDD, RELEASE], abs=LEVEL)
    assert [passes("por_pd", release) for release in releases] == [False, False, True]

    # no reset during the collapse prints its lowest VDD
    assert values["collapse"] == pytest.approx(0.6, abs=LEVEL)


def test_pd_missing_release_and_brown_out_after_wake_up(tmp_path, ngspice):
    times = schedule()
    second = [
        # no release before the collapse
        (times["ready2"] - 300, times["collapse"] + 30, -1),
        # a release after the collapse that drops out once PD falls
        (times["wake"] + 50, times["wake"] + 60, -1),
        # the brown-out never asserts
        (times["brown"] - 10, times["brown"] + 1200, 1),
    ]
    folder = tmp_path / "no-release"
    run("pd", folder, second=second)

    releases = printed(folder, "pd", "por_pd")
    assert releases == pytest.approx([VDD, RELEASE, VDD, VDD], abs=LEVEL)
    assert [passes("por_pd", release) for release in releases] == [False, True, False, False]


@pytest.mark.parametrize("blanking, printed_as", [(100.4, 99.9), (100.6, 100.0)])
def test_blanking_inside_and_past_its_window(tmp_path, ngspice, blanking, printed_as):
    values = run("pd", tmp_path / "blanking", blanking=blanking)
    assert values["blanking"] == pytest.approx(printed_as, abs=0.1)


def test_pd_at_the_power_down_row_supply_measures_only_the_first_pulse(tmp_path, ngspice):
    # the schedule scales with the supply, and only the power-down current row runs at 3.6 V
    text = deck("pd", sleeping=150e-9).replace(SUPPLY, ".param vdd=3.6 vref=1.0")
    folder = tmp_path / "current-only"
    values = run("pd", folder, text=text)
    assert values["ipd"] == pytest.approx(150, rel=1e-3)
    assert printed(folder, "pd", "pd_hold") == pytest.approx([1.0], abs=1e-3)
    assert "por_pd" not in values


def test_pd_just_under_the_power_down_row_supply_runs_whole(tmp_path, ngspice):
    text = deck("pd").replace(SUPPLY, ".param vdd=3.44 vref=1.0")
    folder = tmp_path / "whole"
    values = run("pd", folder, text=text)
    assert len(printed(folder, "pd", "pd_hold")) == 4
    assert len(printed(folder, "pd", "por_pd")) == 3
    assert values["collapse"] == pytest.approx(CROSSINGS["00"], abs=LEVEL)
