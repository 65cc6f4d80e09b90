import re
import tomllib
from pathlib import Path

import pytest

from padtripsizer import spice
from padtripsizer.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "porbod" / "slow.sp"
CONFIG = ROOT / "signoff" / "porbod.toml"
SUPPLY = ".param vdd=3.3 vref=1.0"

# bench ramp: 0 to 3.3 V in 50 ms
TOP = 3.3
RAMP = 50.0
RELEASE = 2.70
LIMIT = 2.55
LEVEL = 0.002


def bench_entry():
    for bench in tomllib.loads(CONFIG.read_text())["bench"]:
        if bench["name"] == "slow":
            return bench
    raise LookupError(f"{CONFIG} has no [[bench]] named slow")


def at(level):
    """ms at which the bench ramp passes a VDD level."""
    return level / TOP * RAMP


def forcing(windows):
    """PWL that is +1 (high) or -1 (low) inside each (start, stop, value) window of VDD, with 1 us edges."""
    points = ["0 0"]
    for start, stop, value in sorted(windows):
        points += [f"{at(start) - 0.001}m 0", f"{at(start)}m {value}", f"{at(stop)}m {value}", f"{at(stop) + 0.001}m 0"]
    return f"vforce force vss pwl({' '.join(points)})"


def stand_in(release=RELEASE, high=(), low=()):
    """Ideal porbod: RST_N follows VDD above the release level and is held low below it.

    The output moves linearly across a 20 mV band centred on the release level, so it crosses
    VDD/2 exactly there. The windows, given as VDD levels, force RST_N high or low on the ramp.
    """
    windows = [(start, stop, 1) for start, stop in high] + [(start, stop, -1) for start, stop in low]
    return "\n".join([
        ".subckt porbod vdd vss vref code1 code0 pd rst_n",
        f"bband band vss v = min(max((v(vdd, vss) - {release}) / 0.02 + 0.5, 0), 1)",
        forcing(windows),
        "bout rst_n vss v = v(vdd, vss) * min(max(v(band, vss) + v(force, vss), 0), 1)",
        ".ends",
    ])


def deck(**stand_in_options):
    title, body = BENCH.read_text().split("\n", 1)
    return "\n".join([title, SUPPLY, stand_in(**stand_in_options), body])


def run(folder, text=None, **stand_in_options):
    text = deck(**stand_in_options) if text is None else text
    return spice.run(text, folder, expect=["first_release"], name="slow", may_fail=bench_entry().get("may_fail", []))


def releases(folder):
    """Every first_release the bench printed, in order (the runner keeps only the last)."""
    line = re.compile(r"^\s*first_release\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    return [float(value) for value in line.findall((folder / "slow.log").read_text())]


def test_deck_keeps_bench_title_line():
    title = BENCH.read_text().splitlines()[0]
    assert title.startswith("*")
    assert deck().splitlines()[:2] == [title, SUPPLY]


def test_bench_entry_names_this_deck():
    assert ROOT / bench_entry()["deck"] == BENCH


def test_missing_supply_params_fail(tmp_path, ngspice):
    with pytest.raises(SimulationError, match="ngspice reported"):
        spice.run(deck().replace(SUPPLY + "\n", ""), tmp_path / "no-supply", expect=["first_release"], name="slow")


def test_lost_ramp_start_fails(tmp_path, ngspice):
    # every release is searched from the 0.9 V crossing, so a deck that loses it must fail
    text = deck()
    assert "v(vdd)=0.9 rise=1" in text
    with pytest.raises(SimulationError, match="ngspice reported"):
        run(tmp_path / "garbled", text=text.replace("v(vdd)=0.9 rise=1", "v(vdd)=9 rise=1"))


def test_clean_release_matches_hand_value(tmp_path, ngspice):
    folder = tmp_path / "clean"
    values = run(folder)
    assert values["first_release"] == pytest.approx(RELEASE, abs=LEVEL)
    assert releases(folder) == pytest.approx([RELEASE], abs=LEVEL)


@pytest.mark.parametrize("release, passes", [
    pytest.param(LIMIT + 0.005, True, id="just-above"),
    pytest.param(LIMIT - 0.005, False, id="just-below"),
])
def test_release_near_the_limit(tmp_path, ngspice, release, passes):
    values = run(tmp_path / "limit", release=release)
    assert values["first_release"] == pytest.approx(release, abs=LEVEL)
    assert (values["first_release"] >= LIMIT) == passes


def test_release_already_present_at_the_start_prints_the_start(tmp_path, ngspice):
    folder = tmp_path / "early"
    run(folder, release=0.5)
    assert releases(folder) == pytest.approx([0.9], abs=LEVEL)


def test_missing_release_prints_the_top(tmp_path, ngspice):
    folder = tmp_path / "no-release"
    run(folder, release=4.0)
    assert releases(folder) == pytest.approx([TOP], abs=LEVEL)


@pytest.mark.parametrize("faults, expected", [
    pytest.param({"low": [(2.80, 2.90)]}, [RELEASE, 2.90], id="drop-and-recover"),
    pytest.param({"low": [(2.80, 2.90), (3.00, 3.40)]}, [RELEASE, 2.90, TOP], id="drop-for-good"),
    pytest.param({"high": [(0.50, 1.20)]}, [0.9, RELEASE], id="early-then-drop"),
    pytest.param({"high": [(1.50, 1.60)]}, [1.50, RELEASE], id="glitch-on-the-way-up"),
])
def test_chattering_release_prints_every_release(tmp_path, ngspice, faults, expected):
    folder = tmp_path / "chatter"
    run(folder, **faults)
    assert releases(folder) == pytest.approx(expected, abs=LEVEL)
