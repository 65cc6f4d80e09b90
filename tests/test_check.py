import json

import numpy as np
import pytest

from padtripsizer import check, circuit, kit, size, spice

STEP = check.STEP
UP = list(np.round(np.arange(check.POINTS) * STEP, 3))
DOWN = UP[::-1]

# slow reference ramp, V/ms, and the agreement it must reach with the DC levels
RAMP = 0.23
AGREEMENT = 0.030


def output(supplies, high_windows):
    """RST_N at VDD inside any (low, high) window of VDD and at 0 elsewhere."""
    return [supply if any(low <= supply <= high for low, high in high_windows) else 0.0 for supply in supplies]


def test_rising_edge_is_found_between_its_points():
    found = check.crossing(UP, output(UP, [(2.751, 9)]), rising=True)
    assert 2.752 - STEP < found < 2.752


def test_missing_edge_gives_none():
    assert check.crossing(UP, output(UP, []), rising=True) is None
    assert check.crossing(DOWN, output(DOWN, [(0, 9)]), rising=False) is None


def test_first_edge_in_the_sweep_direction_counts():
    twice = [(1.5, 1.7), (2.6, 9)]
    assert 1.500 - STEP < check.crossing(UP, output(UP, twice), rising=True) < 1.500
    assert 2.000 - STEP < check.crossing(DOWN, output(DOWN, [(0, 1.5), (2.0, 2.4)]), rising=False) < 2.000


def test_edges_of_the_other_sense_are_passed_over():
    # on the way down RST_N first rises at 2.5 V, then falls at 2.2 V
    falling = output(DOWN, [(2.2, 2.5)])
    assert 2.200 - STEP < check.crossing(DOWN, falling, rising=False) < 2.200
    assert 2.500 < check.crossing(DOWN, falling, rising=True) < 2.500 + STEP
    assert check.crossing(UP, output(UP, [(0, 2.4)]), rising=True) is None


def test_edges_under_the_floor_are_left_out():
    low_glitch = output(UP, [(0.35, 0.36), (2.7, 9)])
    assert 2.700 - STEP < check.crossing(UP, low_glitch, rising=True, floor=check.LOGIC_FLOOR) < 2.700


def test_short_sweep_is_an_error():
    text = "\n".join(f"release {supply} 0" for supply in UP[:-1])
    with pytest.raises(check.CheckError, match=f"release printed {check.POINTS - 1} of {check.POINTS}"):
        check.read_sweeps(text, ["release"])


def sweep_text(level, supplies, outputs):
    return "\n".join(f"{level} {supply} {output}" for supply, output in zip(supplies, outputs))


def test_sweep_that_stops_past_its_edge_keeps_the_level():
    whole = output(DOWN, [(2.3, 9)])
    stop = next(k for k, supply in enumerate(DOWN) if supply < 2.3) + check.TAIL + 1
    short = check.read_sweeps(sweep_text("bod00", DOWN[:stop], whole[:stop]), ["bod00"])["bod00"]
    assert len(short[0]) == stop < check.POINTS
    assert check.crossing(*short, rising=False) == check.crossing(DOWN, whole, rising=False)


def test_sweep_that_stops_before_its_edge_is_an_error():
    # an edge of the other sense does not end a falling sweep
    whole = output(DOWN, [(0, 2.5)])
    with pytest.raises(check.CheckError, match="bod00 printed 300 of"):
        check.read_sweeps(sweep_text("bod00", DOWN[:300], whole[:300]), ["bod00"])


def test_stopped_sweep_gives_the_level_of_the_whole_one(root, tmp_path, ngspice, pdk, monkeypatch):
    sizes = json.loads((root / "designs/porbod/sizes.json").read_text())
    target = size.read_target(root / "designs/porbod/target.toml")
    stopped = check.simulate(sizes, target, tmp_path / "stopped", levels=("bod00",))
    monkeypatch.setattr(check, "TAIL", check.POINTS)
    whole = check.simulate(sizes, target, tmp_path / "whole", levels=("bod00",))
    printed = [(tmp_path / name / "sweep.log").read_text().count("\nbod00 ") for name in ("stopped", "whole")]
    assert printed[0] < check.POINTS / 2 and printed[1] == check.POINTS
    assert stopped["bod00"] == whole["bod00"]


@pytest.mark.parametrize("error, counts", [(0.059, True), (-0.059, True), (0.061, False), (-0.061, False)])
def test_60_mv_bound(error, counts):
    predicted = {"release": 2.70 + error, "bod00": 2.40, "bod10": 2.15, "bod11": 1.90}
    simulated = {"release": 2.70, "bod00": 2.41, "bod10": 2.15, "bod11": 1.89}
    errors, reason = check.judge(predicted, simulated)
    assert errors["release"] == pytest.approx(error)
    assert (reason is None) == counts
    row = {"case": "case01", "status": "miss" if reason else "ok", "predicted": predicted, "simulated": simulated,
           "errors": errors, "reason": reason}
    assert check.report([row], "padtripsizer check", 1.0).endswith(f"within_60mv = {int(counts)}\n")


@pytest.mark.parametrize("errors, expected", [
    ([0.020, -0.050], -0.050), ([-0.050, 0.020], -0.050),
    ([0.050, -0.020], 0.050), ([-0.020, 0.050], 0.050),
])
def test_worst_error_keeps_its_sign(errors, expected):
    assert check.worst(errors) == expected


def test_missing_level_is_a_miss_with_its_reason():
    levels = {"release": 2.70, "bod00": 2.40, "bod10": 2.15, "bod11": 1.90}
    assert "no bod11" in check.judge(dict(levels, bod11=None), levels)[1]
    assert "never crosses VDD/2 for bod00" in check.judge(levels, dict(levels, bod00=None))[1]


def test_garbled_target_fails_clearly(tmp_path, capsys):
    (tmp_path / "case01.toml").write_text("[levels\nbod00 = 2.4\n")
    assert check.main([str(tmp_path), "--out", str(tmp_path / "out")]) != 0
    captured = capsys.readouterr()
    assert "case01.toml: not TOML" in captured.err
    assert "within_60mv = 0" in captured.out


def test_missing_path_fails_clearly(tmp_path, capsys):
    assert check.main([str(tmp_path / "none.toml"), "--out", str(tmp_path / "out")]) != 0
    assert "none.toml: no such target or folder" in capsys.readouterr().err


def test_cell_with_other_ports_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt porbod VDD VSS VREF CODE0 CODE1 PD RST_N\n.ends\n")
    with pytest.raises(check.CheckError, match="ports"):
        check.read_cell(netlist)
    netlist.write_text(".subckt porbod " + " ".join(circuit.PORTS) + "\n.ends\n")
    assert check.read_cell(netlist) == circuit.PORTS


def ramp_deck(sizes, corner):
    top, bottom = check.TOP, 1.5
    rise = top / RAMP * 1e-3
    end = rise + 1e-4 + (top - bottom) / RAMP * 1e-3
    return f"""porbod slow ramp against the dc levels
{chr(10).join(kit.model_lines(corner['process']))}
.temp {corner['temp']}
{circuit.spice(sizes)}
vsup vdd 0 pwl(0 0 {rise:.6g} {top} {rise + 1e-4:.6g} {top} {end:.6g} {bottom})
vref vref 0 {corner['vref']}
vpd pd 0 0
x00 vdd 0 vref 0 0 pd rst00 porbod
x10 vdd 0 vref vdd 0 pd rst10 porbod
c00 rst00 0 1p
c10 rst10 0 1p
bhalf half 0 v = v(vdd) / 2
.option method=gear reltol=1e-4 trtol=1
.control
tran 2u {end:.6g} 0 10u
meas tran t_up when v(vdd)=0.9 rise=1
meas tran t_top when v(vdd)={top - 0.05} rise=1
meas tran t_rel when v(rst00)=v(half) rise=1 td=$&t_up
meas tran release find v(vdd) at=$&t_rel
meas tran t_as when v(rst10)=v(half) fall=1 td=$&t_top
meas tran bod10 find v(vdd) at=$&t_as
.endc
.end
"""


def test_dc_levels_agree_with_a_slow_ramp(root, tmp_path, ngspice, pdk):
    sizes = json.loads((root / "designs/porbod/sizes.json").read_text())
    target = size.read_target(root / "designs/porbod/target.toml")
    dc = check.simulate(sizes, target, tmp_path / "dc", levels=("release", "bod10"))
    ramp = spice.run(ramp_deck(sizes, target["corner"]), tmp_path / "ramp", expect=["release", "bod10"], name="ramp")
    assert dc["release"] == pytest.approx(ramp["release"], abs=AGREEMENT)
    assert dc["bod10"] == pytest.approx(ramp["bod10"], abs=AGREEMENT)
