import re
import tomllib
from pathlib import Path

import pytest

from padtripsizer import spice
from padtripsizer.spice import SimulationError
from standin import BAND, hysteretic

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "porbod" / "ramp.sp"
MAY_FAIL = next(bench["may_fail"] for bench in tomllib.loads((ROOT / "signoff" / "porbod.toml").read_text())["bench"]
                if bench["name"] == "ramp")
SUPPLY = ".param vdd=3.3 vref=1.0"

# bench supply timing, in us and V/us
POWER_UP = 143.478
FAST_SLOPE = 3.3 / POWER_UP
SLOW_SLOPE = FAST_SLOPE / 10
DIP_PLATEAU = 200.0

CROSSINGS = {"00": 2.40, "10": 2.15, "11": 1.90}
RELEASE = 2.75
POR_FALL = 2.52
LEVEL = 0.005
DELAY = 0.3

FIGURES = ["por_fast", "bod00_fast", "bod10_fast", "bod11_fast", "bod00_slow", "bod10_slow",
           "bod11_slow", "por_slow", "por_fall", "delay00", "delay10", "delay11",
           "step10_fast", "step11_fast", "step10_slow", "step11_slow"]


def pulses(windows, node):
    """PWL of time that is 1 inside each (start, stop) window in us, with 0.1 us edges."""
    points = ["0 0"]
    for start, stop in sorted(windows):
        points += [f"{start - 0.05}u 0", f"{start + 0.05}u 1", f"{stop - 0.05}u 1", f"{stop + 0.05}u 0"]
    return f"v{node} {node} vss pwl({' '.join(points)})"


def stand_in(levels=CROSSINGS, release=RELEASE, por_fall=POR_FALL, high=(), low=(), slow_high=(), slow_low=(),
             dip_low=(), pob_low=(), wild=(), slow_wild=(), dip_wild=(), wild_by=0.0):
    """Ideal porbod: a hysteretic level detector on VDD with its assert level picked by CODE.

    The detector output moves linearly across a 20 mV band around each level, so every edge is
    resolved to well under 1 mV at 23 V/ms. Its latch changes state only at the far side of a
    band, where both branches give the same output, so the output never jumps. The windows
    force RST_N high or low over stretches of the fast transient (high, low), the slow one
    (slow_high, slow_low) or the shallow-dip one (dip_low), or hold POB low in the slow one
    (pob_low), to remove or add edges. VH and VL follow VDD at 0.45 and 0.40 of it, and inside
    the windows of wild, slow_wild or dip_wild VL stands wild_by volts over the bench's guard,
    twice the top of VDD less VH.
    """
    one = "(v(code1, vss) > v(vdd, vss) / 2)"
    zero = "(v(code0, vss) > v(vdd, vss) / 2)"
    first, second, third = "({phase} < 1.5)", "({phase} > 1.5 && {phase} < 2.5)", "({phase} > 2.5)"
    return "\n".join([
        ".subckt porbod vdd vss vref code1 code0 pd rst_n",
        *hysteretic(f"{one} ? ({zero} ? {levels['11']} : {levels['10']}) : {levels['00']}", release),
        pulses(high, "high"),
        pulses(low, "low"),
        pulses(slow_high, "slowhigh"),
        pulses(slow_low, "slowlow"),
        pulses(dip_low, "diplow"),
        pulses(pob_low, "poblow"),
        pulses(wild, "wildfirst"),
        pulses(slow_wild, "wildslow"),
        pulses(dip_wild, "wilddip"),
        f"bwild wild vss v = {first} * v(wildfirst, vss) + {second} * v(wildslow, vss) + {third} * v(wilddip, vss)",
        "bvh vh vss v = 0.45 * v(vdd, vss)",
        f"bvl vl vss v = 0.40 * v(vdd, vss) + v(wild, vss) * ({2 * 3.3 - 0.45 * 3.3 + wild_by} - 0.40 * v(vdd, vss))",
        f"bforce force vss v = {first} * (v(high, vss) - v(low, vss)) + {second} * (v(slowhigh, vss) - v(slowlow, vss))"
        f" - {third} * v(diplow, vss)",
        "bout rst_n vss v = v(vdd, vss) * min(max(v(gate, vss) + v(force, vss), 0), 1)",
        f"bpob pob vss v = v(vdd, vss) * max(1 - {BAND.format(por_fall)} - {second} * v(poblow, vss), 0)",
        ".ends",
    ])


def deck(**stand_in_options):
    title, body = BENCH.read_text().split("\n", 1)
    return "\n".join([title, SUPPLY, stand_in(**stand_in_options), body])


def run(folder, **stand_in_options):
    return spice.run(deck(**stand_in_options), folder, expect=FIGURES, name="ramp", may_fail=MAY_FAIL)


def printed(folder, name):
    """Every value the bench printed under a name, in order (the runner keeps only the last)."""
    line = re.compile(rf"^\s*{name}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    return [float(value) for value in line.findall((folder / "ramp.log").read_text())]


def falling(level, crossing):
    """us from VDD falling through the crossing to an assert at level on the fast ramp."""
    return (crossing - level) / FAST_SLOPE


def recovery(level, dip):
    """us from an assert at level on the slow dip to the release on its way back up."""
    return (level - dip + RELEASE - dip) / SLOW_SLOPE + DIP_PLATEAU


def test_deck_keeps_bench_title_line():
    title = BENCH.read_text().splitlines()[0]
    assert title.startswith("*")
    assert deck().splitlines()[:2] == [title, SUPPLY]


def test_missing_supply_params_fail(tmp_path, ngspice):
    with pytest.raises(SimulationError, match="ngspice reported"):
        spice.run(deck().replace(SUPPLY + "\n", ""), tmp_path / "no-supply", expect=FIGURES, name="ramp")


def test_clean_levels_match_hand_values(tmp_path, ngspice):
    folder = tmp_path / "clean"
    values = run(folder)

    for code, level in CROSSINGS.items():
        for speed in ("fast", "slow"):
            assert values[f"bod{code}_{speed}"] == pytest.approx(level, abs=LEVEL)
        assert values[f"delay{code}"] == pytest.approx(0, abs=DELAY)
    assert values["por_fall"] == pytest.approx(POR_FALL, abs=LEVEL)

    # power-up and three fast releases, three slow releases and the dip recovery
    assert printed(folder, "por_fast") == pytest.approx([RELEASE] * 4, abs=LEVEL)
    assert printed(folder, "por_slow") == pytest.approx([RELEASE] * 4, abs=LEVEL)

    for speed in ("fast", "slow"):
        assert values[f"step10_{speed}"] == pytest.approx(
            values[f"bod00_{speed}"] - values[f"bod10_{speed}"], abs=1e-6)
        assert values[f"step11_{speed}"] == pytest.approx(
            values[f"bod10_{speed}"] - values[f"bod11_{speed}"], abs=1e-6)
        assert values[f"step10_{speed}"] == pytest.approx(0.25, abs=2 * LEVEL)
        assert values[f"step11_{speed}"] == pytest.approx(0.25, abs=2 * LEVEL)


def test_early_and_late_asserts_sign_the_delays(tmp_path, ngspice):
    levels = {"00": 2.45, "10": 2.12, "11": 1.90}
    folder = tmp_path / "delays"
    values = run(folder, levels=levels)

    for code, level in levels.items():
        assert values[f"bod{code}_fast"] == pytest.approx(level, abs=LEVEL)
        assert values[f"bod{code}_slow"] == pytest.approx(level, abs=LEVEL)
        assert values[f"delay{code}"] == pytest.approx(falling(level, CROSSINGS[code]), abs=DELAY)
    assert values["delay00"] < -1.5
    assert values["delay10"] > 1.0
    assert re.search(r"^delay00 = -\d", (folder / "ramp.log").read_text(), re.MULTILINE)

    # unequal steps, so a swapped difference shows
    for speed in ("fast", "slow"):
        assert values[f"step10_{speed}"] == pytest.approx(0.33, abs=2 * LEVEL)
        assert values[f"step11_{speed}"] == pytest.approx(0.22, abs=2 * LEVEL)

    # the dip follows the measured code-00 level, not the bench default of 2.38 V
    dip = levels["00"] - 0.02
    assert printed(folder, "t_sr")[-1] - printed(folder, "t_sa")[-1] == pytest.approx(
        recovery(levels["00"], dip) * 1e-6, abs=0.5e-6)


def test_missing_assert_prints_the_lowest_vdd_of_its_cycle(tmp_path, ngspice):
    folder = tmp_path / "no-assert"
    values = run(folder, high=[(620, 900)])
    assert values["bod10_fast"] == pytest.approx(0.6, abs=LEVEL)
    # the delay runs to the end of the cycle, far past the 50 us limit
    assert values["delay10"] > 200
    # a cycle that never asserts has no release, so one fast release fewer
    assert printed(folder, "por_fast") == pytest.approx([RELEASE] * 3, abs=LEVEL)
    assert values["bod11_fast"] == pytest.approx(CROSSINGS["11"], abs=LEVEL)


def test_missing_assert_on_a_slow_cycle(tmp_path, ngspice):
    values = run(tmp_path / "no-assert-slow", slow_high=[(2260, 3240)])
    assert values["bod11_slow"] == pytest.approx(1.6, abs=LEVEL)
    assert values["step11_slow"] == pytest.approx(CROSSINGS["10"] - 1.6, abs=2 * LEVEL)


@pytest.mark.parametrize("faults, position", [
    pytest.param({"slow_low": [(1840, 2190)]}, 1, id="release-late-slow-code10"),
    pytest.param({"slow_low": [(1840, 3300)]}, 1, id="no-release-slow-code10"),
    pytest.param({"dip_low": [(650, 1300)]}, 3, id="no-dip-recovery"),
])
def test_missing_release_prints_the_top(tmp_path, ngspice, faults, position):
    folder = tmp_path / "no-release"
    run(folder, **faults)
    assert printed(folder, "por_slow")[position] == pytest.approx(3.3, abs=LEVEL)


def test_missing_por_fall_prints_the_lowest_vdd_of_its_cycle(tmp_path, ngspice):
    values = run(tmp_path / "por-fall", pob_low=[(250, 1240)])
    assert values["por_fall"] == pytest.approx(2.1, abs=LEVEL)


def test_early_release_on_power_up_prints_a_failing_release(tmp_path, ngspice):
    early = 1.2 / FAST_SLOPE
    folder = tmp_path / "early"
    run(folder, high=[(early, early + 30)])
    releases = printed(folder, "por_fast")
    assert releases[0] == pytest.approx(1.2, abs=0.02)
    assert 3.3 in [round(value, 3) for value in releases]



def test_slow_transient_that_never_releases_on_power_up_prints_a_failing_release(tmp_path, ngspice):
    # its own power-up release is printed only when it is missing
    run(tmp_path / "clean")
    clean = printed(tmp_path / "clean", "por_fast")
    folder = tmp_path / "no-power-up"
    run(folder, slow_low=[(0, 300)])
    assert printed(folder, "por_fast") == pytest.approx(clean + [3.3], abs=LEVEL)


def test_dip_that_stays_above_the_cycle_threshold_prints_a_failing_release(tmp_path, ngspice):
    # a dip above 3.0 V never crosses the level that marks the start of a cycle; it
    # must still be searched, and a dip that never asserts prints the top as its release
    text = deck()
    assert "let dip = bod00_slow - 0.02" in text
    text = text.replace("let dip = bod00_slow - 0.02", "let dip = 3.1")
    folder = tmp_path / "high-dip"
    spice.run(text, folder, expect=FIGURES, name="ramp", may_fail=MAY_FAIL)
    assert printed(folder, "por_slow")[-1] == pytest.approx(3.3, abs=LEVEL)


# the guard of the bench against a solution of the kit's resistor model far outside the rails;
# a window at the top of VDD in each of the three transients
GUARDED = {"wild": "the first transient", "slow_wild": "the second transient", "dip_wild": "the shallow dip"}


@pytest.mark.parametrize("where", list(GUARDED))
def test_detector_just_inside_twice_the_top_keeps_its_levels(tmp_path, ngspice, where):
    folder = tmp_path / "inside"
    values = run(folder, **{where: [(200, 205)]}, wild_by=-0.01)
    assert values["bod00_fast"] == pytest.approx(CROSSINGS["00"], abs=LEVEL)
    assert "runs again" not in (folder / "ramp.log").read_text()


@pytest.mark.parametrize("where", list(GUARDED))
def test_detector_just_past_twice_the_top_voids_the_run(tmp_path, ngspice, where):
    # the stand-in is the same at the shorter step, so the second run leaves the rails too
    folder = tmp_path / "past"
    with pytest.raises(SimulationError):
        run(folder, **{where: [(200, 205)]}, wild_by=0.01)
    log = (folder / "ramp.log").read_text()
    for other, name in GUARDED.items():
        assert (f"{name} took VH and VL past twice the top of VDD" in log) == (other == where)
