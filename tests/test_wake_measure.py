import re
import tomllib
from pathlib import Path

import pytest

from padtripsizer import spice
from padtripsizer.spice import SimulationError
from standin import hysteretic, windows

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "porbod" / "wake.sp"
CONFIG = tomllib.loads((ROOT / "signoff" / "porbod.toml").read_text())
ENTRY = next(bench for bench in CONFIG["bench"] if bench["name"] == "wake")
ROWS = {row["name"]: row for row in CONFIG["spec"]}
SUPPLY = ".param vdd=3.3 vref=1.0"
VDD = 3.3

# stand-in levels in V
LEVEL00 = 2.40
RELEASE = 2.75

# bench slope in V/us
FAST = 0.023


def schedule(vdd=VDD):
    """Event times of the wake bench in us, worked out by hand from its slope and waits."""
    times = {"ready": vdd / FAST}
    back = times["ready"]
    for cycle, floor in ((1, 2.15), (2, 0.6)):
        times[f"sleep{cycle}"] = back + 100
        times[f"wake{cycle}"] = back + 300
        times[f"cross{cycle}"] = times[f"wake{cycle}"] + (vdd - LEVEL00) / FAST
        times[f"floor{cycle}"] = times[f"wake{cycle}"] + (vdd - floor) / FAST
        times[f"lift{cycle}"] = times[f"floor{cycle}"] + 300
        back = times[f"back{cycle}"] = times[f"lift{cycle}"] + (vdd - floor) / FAST
    return times


def stand_in(spans=()):
    """Ideal porbod: the hysteretic detector of the other tests at the code-00 level, whatever
    PD does. Each span adds its value to RST_N over VDD, clipped to 0..1, so +1 holds a reset
    off and -1 asserts one. VH and VL follow VDD at 0.45 and 0.40 of it."""
    return "\n".join([
        ".subckt porbod vdd vss vref code1 code0 pd rst_n",
        *hysteretic(LEVEL00, RELEASE),
        windows(spans, "force"),
        "bout rst_n vss v = v(vdd, vss) * min(max(v(gate, vss) + v(force, vss), 0), 1)",
        "bvh vh vss v = 0.45 * v(vdd, vss)",
        "bvl vl vss v = 0.40 * v(vdd, vss)",
        ".ends",
    ])


def deck(spans=()):
    title, body = BENCH.read_text().split("\n", 1)
    return "\n".join([title, SUPPLY, stand_in(spans), body])


def run(folder, spans=(), text=None):
    return spice.run(text or deck(spans), folder, name="wake", may_fail=ENTRY["may_fail"])


def printed(folder, name):
    line = re.compile(rf"^\s*{name}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    return [float(value) for value in line.findall((folder / "wake.log").read_text())]


def passes(row, value):
    return value <= ROWS[row]["max"]


def test_rows_are_binding_at_every_temperature_and_vref_end():
    for name in ("delay00_pd", "delay00_pd_deep"):
        row = ROWS[name]
        assert row["figure"] == f"wake.{name}"
        assert row["max"] == 50
        assert not row.get("stretch", False)
        assert row["at"] == {"temp": [-40, 50, 125], "vref": [0.98, 1.02]}
    assert sorted(ENTRY["as_printed"]) == ["delay00_pd", "delay00_pd_deep"]


def test_missing_supply_params_fail(tmp_path, ngspice):
    with pytest.raises(SimulationError, match="ngspice reported"):
        run(tmp_path / "no-supply", text=deck().replace(SUPPLY + "\n", ""))


def test_garbled_deck_fails(tmp_path, ngspice):
    with pytest.raises(SimulationError):
        run(tmp_path / "garbled", text=deck().replace("bmargin margin 0 v =", "bmargin margin 0 v = ("))


def test_prompt_asserts_give_the_delay_from_2v40(tmp_path, ngspice):
    # the stand-in asserts at its level, 2.40 V, in both cycles
    values = run(tmp_path / "clean")
    assert values["delay00_pd"] == pytest.approx(0.0, abs=0.5)
    assert values["delay00_pd_deep"] == pytest.approx(0.0, abs=0.5)


def test_delays_just_inside_and_just_past_the_limit(tmp_path, ngspice):
    times = schedule()
    # RST_N held high until 49 us after the crossing in the first cycle, 51 us in the second
    spans = [(times["wake1"], times["cross1"] + 49, 1), (times["wake2"], times["cross2"] + 51, 1)]
    folder = tmp_path / "limits"
    values = run(folder, spans)
    assert values["delay00_pd"] == pytest.approx(49, abs=0.5)
    assert values["delay00_pd_deep"] == pytest.approx(51, abs=0.5)
    assert passes("delay00_pd", values["delay00_pd"])
    assert not passes("delay00_pd_deep", values["delay00_pd_deep"])


def test_the_other_order_of_cycles(tmp_path, ngspice):
    times = schedule()
    spans = [(times["wake1"], times["cross1"] + 51, 1), (times["wake2"], times["cross2"] + 49, 1)]
    values = run(tmp_path / "swapped", spans)
    assert values["delay00_pd"] == pytest.approx(51, abs=0.5)
    assert values["delay00_pd_deep"] == pytest.approx(49, abs=0.5)
    assert not passes("delay00_pd", values["delay00_pd"])


def test_missing_assert_prints_the_time_to_the_end_of_the_cycle(tmp_path, ngspice):
    times = schedule()
    # no assert at all in the first cycle; in the second only on the way back up, at 2.18 V
    rising = times["lift2"] + (2.18 - 0.6) / FAST
    spans = [(times["wake1"], times["back1"] + 50, 1), (times["wake2"], rising, 1)]
    folder = tmp_path / "missing"
    values = run(folder, spans)
    assert values["delay00_pd"] == pytest.approx(times["back1"] - times["cross1"], abs=0.5)
    assert values["delay00_pd_deep"] == pytest.approx(rising - times["cross2"], abs=0.5)
    assert not passes("delay00_pd", values["delay00_pd"])
    assert not passes("delay00_pd_deep", values["delay00_pd_deep"])


def test_reset_already_asserted_when_pd_rises_fails_the_cycle(tmp_path, ngspice):
    times = schedule()
    # RST_N forced low from before PD rises to the end of the fall: PD cannot act, and the
    # cycle says nothing of the path under test
    spans = [(times["sleep1"] - 20, times["floor1"], -1)]
    values = run(tmp_path / "asserted", spans)
    assert values["delay00_pd"] == pytest.approx(times["back1"] - times["cross1"], abs=0.5)
    assert not passes("delay00_pd", values["delay00_pd"])


def test_assert_before_the_crossing_is_negative_and_listed_as_printed(tmp_path, ngspice):
    times = schedule()
    spans = [(times["cross1"] - 10, times["cross1"], -1)]
    values = run(tmp_path / "early", spans)
    assert values["delay00_pd"] == pytest.approx(-10, abs=0.5)
    assert printed(tmp_path / "early", "delay00_pd") == pytest.approx([-10], abs=0.5)
