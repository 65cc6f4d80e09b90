import math

import pytest

from padtripsizer import ldo

TARGET = """block = "ldo"

[corner]
process = "tt"
temp = 50
vin = 3.3

[output]
vout = 1.8
vref = 1.0
iload_min = 1e-4
iload_max = 1e-2
cload = 1e-10

[dropout]
processes = ["ss", "sf"]
temp = -40
vin = 3.0
iload = 1e-2

[budget]
iq_ua = 50
vin = 3.6
"""


def test_thermal_voltage():
    assert ldo.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-3)


def test_gate_floor():
    # 1.0 V less 0.2 V of native VGS, then two saturation voltages of 0.15 V
    assert ldo.gate_floor(1.0, 0.2) == pytest.approx(1.1)


def test_pass_fingers():
    # 10 mA at 1.5 times over 0.4 mA a finger
    assert ldo.pass_fingers(10e-3, 0.4e-3) == 38
    with pytest.raises(ldo.LdoError):
        ldo.pass_fingers(10e-3, -1e-6)


def test_divider_units():
    assert ldo.divider_units(1.8, 1.0) == (4, 5)
    assert ldo.divider_units(2.5, 1.0) == (3, 2)


def test_resistor_length():
    # 25 kohm at 1.41 um: 25e3 x 1.354 / 2000 + 0.0592
    assert ldo.resistor_length(25e3, 1.41) == pytest.approx(16.98, abs=0.01)


def test_divider_sigma():
    # 4.64 % / sqrt(24 um2) a unit, ratio of 4 over 5 units, 4/9 of 1.8 V
    unit = 0.0464 / math.sqrt(24.0)
    expected = 1.8 * 4 / 9 * unit * math.sqrt(1 / 4 + 1 / 5)
    assert ldo.divider_sigma(1.8, 4, 5, 1.41, 24.0 / 1.41) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(5.08e-3, rel=0.01)


def test_bias_current_within_budget():
    # 50 uA x 0.75 less 8 uA over 2 + 10 + 16 branches of the reference
    current = ldo.bias_current(50e-6, 8e-6)
    assert current == pytest.approx(29.5e-6 / 28)
    assert ldo.quiescent_current(current, 8e-6) == pytest.approx(37.5e-6)
    with pytest.raises(ldo.LdoError):
        ldo.bias_current(10e-6, 8e-6)


def test_bias_resistor():
    assert ldo.bias_resistor(1.0, 0.2, 1e-6) == pytest.approx(800e3)
    with pytest.raises(ldo.LdoError):
        ldo.bias_resistor(1.0, 1.1, 1e-6)


def test_loop_gain():
    # 0.556 x 110 uS x 2 Mohm x 20 mS x 150 ohm
    gain = ldo.loop_gain(5 / 9, 110e-6, 2e6, 20e-3, 150.0)
    assert gain == pytest.approx(5 / 9 * 220 * 3.0)
    assert ldo.decibels(gain) == pytest.approx(20 * math.log10(366.67), abs=0.01)


def test_load_length():
    assert ldo.load_length(300.0, 200.0, 2.0) == 3.0
    assert ldo.load_length(100.0, 200.0, 2.0) == 2.0
    with pytest.raises(ldo.LdoError):
        ldo.load_length(1e6, 200.0, 2.0)


def test_output_pole():
    # 1.7 mS into 100 pF
    assert ldo.output_pole(1.7e-3, 100e-12) == pytest.approx(2.7056e6, rel=1e-3)


def test_unity_frequency():
    assert ldo.unity_frequency(0.5, 100e-6, 5e-12) == pytest.approx(1.5915e6, rel=1e-3)


def test_compensation_capacitor():
    # 60 degrees puts the unity gain at 0.577 of the pole
    pole = 2.7e6
    cc = ldo.compensation_capacitor(5 / 9, 110e-6, pole)
    assert cc == pytest.approx(5 / 9 * 110e-6 / (2 * math.pi * pole * math.tan(math.radians(30))))
    assert ldo.phase_margin(ldo.unity_frequency(5 / 9, 110e-6, cc), pole) == pytest.approx(60.0)
    assert ldo.compensation_capacitor(5 / 9, 1e-6, pole) == ldo.CC_MIN


def test_phase_margin():
    assert ldo.phase_margin(1e6, 1e6) == pytest.approx(45.0)
    assert ldo.phase_margin(1e6, 1e9) > 89.9


def test_rhp_zero():
    assert ldo.rhp_zero(1.7e-3, 6.3e-12) == pytest.approx(42.95e6, rel=1e-3)


def test_undershoot():
    # 0.73 V of gate swing in 1 us at 1.5 MHz
    assert ldo.undershoot(0.73, 1.5e6, 1e-6) == pytest.approx(0.73 / (2 * math.pi * 1.5), rel=1e-9)
    assert ldo.undershoot(0.73, 1.5e6, 1e-6) == pytest.approx(77.5e-3, rel=1e-3)


def test_capacitor_side():
    assert ldo.capacitor_side(5e-12) == pytest.approx(50.0)


def test_target_reads(tmp_path):
    path = tmp_path / "target.toml"
    path.write_text(TARGET)
    target = ldo.read_target(path)
    assert target["dropout"]["processes"] == ["ss", "sf"]


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "block"),
    (lambda text: text.replace("[budget]", "[budge]"), "budget"),
    (lambda text: text.replace("vout = 1.8", "vout = \"1.8\""), "output.vout"),
    (lambda text: text.replace("vout = 1.8", ""), "output.vout"),
    (lambda text: text.replace('"sf"', '"xx"'), "xx"),
    (lambda text: text.replace("vref = 1.0", "vref = 2.0"), "vref"),
    (lambda text: text + "[extra]\n", "extra"),
    (lambda text: text.replace("[corner]", "[corner"), "not TOML"),
])
def test_target_errors(tmp_path, change, message):
    path = tmp_path / "target.toml"
    path.write_text(change(TARGET))
    with pytest.raises(ldo.LdoError, match=message):
        ldo.read_target(path)


def test_missing_target(tmp_path):
    with pytest.raises(ldo.LdoError, match="no such target"):
        ldo.read_target(tmp_path / "none.toml")


def test_size_command_reports_a_bad_target(tmp_path, capsys):
    from padtripsizer import size
    path = tmp_path / "target.toml"
    path.write_text(TARGET.replace("iq_ua = 50", ""))
    assert size.main([str(path)]) == 1
    assert "budget.iq_ua" in capsys.readouterr().err
