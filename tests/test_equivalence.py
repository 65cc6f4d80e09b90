import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "porbod"))

import equivalence  # noqa: E402


def write(folder, bench, point, text):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log").write_text(text)


def pair(tmp_path, bench, before, after, point="tt_temp_50_vref_1.0"):
    write(tmp_path / "before", bench, point, before)
    write(tmp_path / "after", bench, point, after)
    return str(tmp_path / "before"), str(tmp_path / "after")


def run(tmp_path, *arguments):
    out = tmp_path / "table.md"
    status = equivalence.main([*arguments, "--out", str(out)])
    return status, out.read_text() if out.exists() else ""


@pytest.mark.parametrize("bench, name, base, inside, past", [
    ("ramp", "bod10_slow", 2.15, 2.1519, 2.1521),
    ("ramp", "delay00", 1.7, 2.19, 2.21),
    ("iq", "iq00", 10.0, 10.099, 10.101),
    ("pd", "pd_hold", 0.9999, 1.0008, 1.0010),
])
@pytest.mark.parametrize("order", ["up", "down"])
def test_a_figure_just_past_its_tolerance_fails(tmp_path, bench, name, base, inside, past, order):
    for label, value, expected in (("inside", inside, 0), ("past", past, 1)):
        if order == "down":
            value = base - (value - base)
        before, after = pair(tmp_path / label, bench, f"{name} = {base}\n", f"{name} = {value:.6f}\n")
        assert run(tmp_path / label, before, after)[0] == expected, (label, value)


def test_largest_change_is_found_in_either_order(tmp_path):
    before, after = pair(tmp_path, "ramp", "por_fast = 2.700\npor_fast = 2.800\n",
                         "por_fast = 2.7015\npor_fast = 2.7990\n", point="a")
    write(tmp_path / "before", "ramp", "b", "por_fast = 2.700\npor_fast = 2.800\n")
    write(tmp_path / "after", "ramp", "b", "por_fast = 2.6990\npor_fast = 2.8018\n")
    status, text = run(tmp_path, before, after)
    assert status == 0
    assert "| ramp | por_fast | 4 | +1.80 mV | b | 0 |" in text
    rows, _ = equivalence.compare(after, before, ["ramp"])
    assert max(rows, key=lambda row: abs(row[7]))[3] == "b"


def test_a_value_that_one_side_lacks_fails(tmp_path):
    before, after = pair(tmp_path, "ramp", "por_fast = 2.7\npor_fast = 2.7\n", "por_fast = 2.7\n")
    status, text = run(tmp_path, before, after)
    assert status == 1
    assert "printed 2 times before and 1 after" in text


def test_a_point_that_one_side_lacks_fails(tmp_path):
    before, after = pair(tmp_path, "slow", "first_release = 2.7\n", "first_release = 2.7\n")
    write(tmp_path / "before", "slow", "ss_temp_125", "first_release = 2.7\n")
    status, text = run(tmp_path, before, after)
    assert status == 1
    assert "ss_temp_125: only in" in text


def test_a_point_with_no_figure_fails(tmp_path):
    before, after = pair(tmp_path, "iq", "t_rel = 1e-4\n", "t_rel = 1e-4\n")
    assert run(tmp_path, before, after)[0] == 1


def test_garbled_and_missing_input_fail(tmp_path, capsys):
    before, after = pair(tmp_path, "iq", "iq00 = 10.0\n", "iq00 = nonsense\n")
    assert run(tmp_path, before, after)[0] == 2
    assert "is not a number" in capsys.readouterr().err
    assert run(tmp_path, before, str(tmp_path / "nowhere"), "--bench", "iq")[0] == 2
    assert run(tmp_path, str(tmp_path / "nowhere"), after)[0] == 2
    assert run(tmp_path, before, after, "--points", "ff_temp_-40")[0] == 2
