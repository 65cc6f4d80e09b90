from pathlib import Path

import pytest

from padtripsizer import size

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
[budget]
detector_ua = 5.0
headroom = 0.1
[timing]
ct_w = 22.0
ct_l = 22.0
ramp_v_per_ms = 2.3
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
    (TARGET.replace("[budget]", "[spending]"), r"\[budget\]"),
    (TARGET + "\n[levels", "not TOML"),
    (TARGET.replace("bod10 = 2.15", "bod10 = 2.351"), "50 mV"),
    (TARGET.replace("bod11 = 1.90", "bod11 = 2.101"), "50 mV"),
])
def test_bad_target_fails(tmp_path, text, message):
    with pytest.raises(size.SizeError, match=message):
        size.read_target(write(tmp_path, text))


def test_steps_of_exactly_50_mv_pass(tmp_path):
    size.read_target(write(tmp_path, TARGET.replace("bod10 = 2.15", "bod10 = 2.35")))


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
