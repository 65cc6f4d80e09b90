import cmath
import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from padtripsizer import spice
from padtripsizer.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "ldo"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ldo.limits.toml").read_text())["spec"]}
CLOAD = 100e-12

# stand-in regulator: set point, line regulation, output resistance, quiescent current
SET = 1.8
LINE = 0.01
ROUT = 5.0
QUIESCENT = 30e-6

# stand-in supply ripple path: a high pass of 100 kHz into the set point
RIPPLE = 0.05
RIPPLE_R = 1e3
RIPPLE_C = 1 / (2 * math.pi * 100e3 * RIPPLE_R)

# step bench schedule in us, and the stand-in's light and heavy loads
RISE = 100.0
FALL = 150.0
LIGHT = 0.1e-3
HEAVY = 10e-3



def load(name):
    spec = importlib.util.spec_from_file_location(f"ldo_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load("loop")
operating = load("operating")


def passes(row, value):
    limits = LIMITS[row]
    return limits.get("min", -float("inf")) <= value <= limits.get("max", float("inf"))


def spans(times, node):
    """PWL of time that adds each (start, stop, value) in us, with 0.1 us edges, and is 0 elsewhere."""
    points = ["0 0"]
    for start, stop, value in sorted(times):
        points += [f"{start - 0.05}u 0", f"{start + 0.05}u {value}", f"{stop - 0.05}u {value}", f"{stop + 0.05}u 0"]
    return f"v{node} {node} vss pwl({' '.join(points)})"


# latch of the stand-in with a false point: 1 mA at most into 1 kohm, high or low, and
# 20 nF from VIN that kicks it high while VIN ramps
LATCH_C = 20e-9
FALSE = 3.19


def regulator(level=SET, line=LINE, rout=ROUT, quiescent=QUIESCENT, ripple=RIPPLE, extra=(), fb_offset=0.0,
              latch=False):
    """Ideal regulator: VOUT = level + line (VIN - 3.3) + ripple x high-passed VIN + extra, behind rout.

    The supply pays the quiescent current and every amp that the output delivers. fb reads
    VOUT / SET + fb_offset. With latch, VOUT sits at FALSE until VIN has once ramped up, so
    that a plain op finds the false point.
    """
    core = f"{level} + {line} * (v(vin, vss) - 3.3) + {ripple} * v(high, vss) + v(extra, vss)"
    if latch:
        core = f"{FALSE} + ({core} - {FALSE}) * 0.5 * (1 + tanh(10 * (v(state, vss) - 1)))"
    lines = [
        ".subckt ldo vin vss vref vout",
        f"chigh vin high {RIPPLE_C}",
        f"rhigh high vss {RIPPLE_R}",
        spans(extra, "extra"),
        f"bcore core vss v = {core}",
        "vsense core out 0",
        f"rout out vout {rout}",
        f"bdraw vin vss i = {quiescent} + i(vsense)",
        f"bfb fb vss v = v(vout, vss) / {SET} + {fb_offset}",
    ]
    if latch:
        lines += [f"clatch vin state {LATCH_C}", "rlatch state vss 1k",
                  "blatch vss state i = 1m * (1 + tanh(20 * (v(state, vss) - 0.5)))"]
    return "\n".join(lines + [".ends"])


def deck(name, vdd=3.3, iload="1m", **options):
    title, body = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
    return "\n".join([title, f".param vdd={vdd} iload={iload} cload=100p", regulator(**options), body])


def run(name, folder, text=None, **options):
    return spice.run(text or deck(name, **options), folder, name=name)


def hand_transfer(frequency, line=LINE, ripple=RIPPLE, rout=ROUT):
    s = 2j * math.pi * frequency
    high = s * RIPPLE_R * RIPPLE_C / (1 + s * RIPPLE_R * RIPPLE_C)
    return (line + ripple * high) / (1 + s * rout * CLOAD)


@pytest.mark.parametrize("name", ["dc", "step"])
def test_deck_keeps_bench_title_line(name):
    title = (BENCHES / f"{name}.sp").read_text().splitlines()[0]
    assert title.startswith("* ldo")


@pytest.mark.parametrize("name", ["dc", "step"])
def test_missing_parameters_fail(tmp_path, ngspice, name):
    text = deck(name).replace(".param vdd=3.3 iload=1m cload=100p\n", "")
    with pytest.raises(SimulationError):
        run(name, tmp_path / name, text=text)


@pytest.mark.parametrize("vdd, iload, vout", [
    # 3 mV of line drop and 50 mV across rout: 1.747 V, just under the 1.75 V floor
    (3.0, "10m", SET - 0.3 * LINE - ROUT * 10e-3),
    (3.6, "100u", SET + 0.3 * LINE - ROUT * 100e-6),
])
def test_dc_output_voltage(tmp_path, ngspice, vdd, iload, vout):
    values = run("dc", tmp_path / "dc", vdd=vdd, iload=iload)
    assert values["vout"] == pytest.approx(vout, abs=1e-4)
    assert passes("vout", values["vout"]) == (vdd > 3.3)


@pytest.mark.parametrize("quiescent", [49.9e-6, 50.1e-6])
def test_dc_quiescent_current_in_microamps(tmp_path, ngspice, quiescent):
    values = run("dc", tmp_path / "iq", vdd=3.6, iload="0", quiescent=quiescent)
    assert values["iq"] == pytest.approx(quiescent * 1e6, abs=0.01)
    assert passes("iq", values["iq"]) == (quiescent < 50e-6)


def test_dc_supply_current_carries_the_load(tmp_path, ngspice):
    values = run("dc", tmp_path / "loaded", iload="10m")
    assert values["iq"] == pytest.approx((QUIESCENT + 10e-3) * 1e6, rel=1e-4)


@pytest.mark.parametrize("level", [3.31, -0.05])
def test_dc_output_outside_the_supply_is_void(tmp_path, ngspice, level):
    with pytest.raises(SimulationError, match=r"in_range.*failed"):
        run("dc", tmp_path / "outside", level=level, line=0, ripple=0)
    assert len(re.findall(r"(?<![\w.])in_range\b", (BENCHES / "dc.sp").read_text())) > 1


def test_dc_output_just_inside_the_supply_stands(tmp_path, ngspice):
    values = run("dc", tmp_path / "inside", level=3.29, line=0, ripple=0, iload="0")
    assert values["vout"] == pytest.approx(3.29, abs=1e-4)


@pytest.mark.parametrize("dip, bump", [(0.05, 0.08), (0.15, 0.151)])
def test_step_against_the_settled_output(tmp_path, ngspice, dip, bump):
    # a dip and a bump of the set point 2 us after each edge, on top of the drop across rout
    extra = [(RISE + 2, RISE + 4, -dip), (FALL + 2, FALL + 4, bump)]
    values = run("step", tmp_path / "step", extra=extra)
    static = ROUT * (HEAVY - LIGHT)
    assert values["undershoot"] == pytest.approx((static + dip) * 1e3, abs=0.1)
    assert values["overshoot"] == pytest.approx((static + bump) * 1e3, abs=0.1)
    assert passes("undershoot", values["undershoot"])
    assert passes("overshoot", values["overshoot"]) == (bump < 0.1505)


def test_step_ignores_dips_outside_its_windows(tmp_path, ngspice):
    # a dip before the first edge and a bump before the second one, both settled by the
    # windows; the bump's 0.1 us fall rings by 0.2 mV in the stand-in
    extra = [(80, 85, -0.3), (120, 125, 0.3)]
    values = run("step", tmp_path / "early", extra=extra)
    static = ROUT * (HEAVY - LIGHT)
    assert values["undershoot"] == pytest.approx(static * 1e3, abs=0.3)
    assert values["overshoot"] == pytest.approx(static * 1e3, abs=0.3)


def test_step_output_outside_the_supply_is_void(tmp_path, ngspice):
    with pytest.raises(SimulationError, match=r"in_range.*failed"):
        run("step", tmp_path / "outside", level=3.4, line=0, ripple=0)


# loop stand-in: divider 80k over 100k, an input transconductor into r1 and c1, a unity
# driver of the pass gate referred to VIN, and a pass transconductor into ro and the load
DIVIDER = 100e3 / 180e3
R1 = 1e6
RO = 500.0
GM1 = 1e-5


def output_resistance():
    return 1 / (1 / RO + 1 / 180e3)


def pass_gm(gain):
    return gain / (GM1 * R1 * output_resistance() * DIVIDER)


def two_pole(gain=1000.0, first=1e3, local=0.0, local_time=1e-6, feedback="fb"):
    c1 = 1 / (2 * math.pi * first * R1)
    lines = [
        ".subckt ldo vin vss vref vout",
        f"rtop vout {feedback} 80k",
        f"rbottom {feedback} vss 100k",
        f"g1 vss x {feedback} vref {GM1}",
        f"r1 x vss {R1}",
        f"c1 x vss {c1}",
        "eg g vin x vss 1",
        f"gpass vout vin g vin {pass_gm(gain)}",
        f"ro vout vss {RO}",
    ]
    if local:
        # a local loop from a high pass of VOUT back into x, which the fb probe leaves closed
        lines += ["ebuffer copy vss vout vss 1", f"clocal copy high {local_time / 1e3}", "rlocal high vss 1k",
                  f"glocal vss x high vss {local}"]
    return "\n".join(lines + [".ends"]) + "\n"


def hand_loops(frequency, gain=1000.0, first=1e3, local=0.0, local_time=1e-6):
    """Return ratios at fb and at the pass gate: T / (1 + L) and T + L."""
    s = 2j * math.pi * frequency
    c1 = 1 / (2 * math.pi * first * R1)
    first_stage = 1 / (1 / R1 + s * c1)
    output = 1 / (1 / output_resistance() + s * CLOAD)
    main = DIVIDER * GM1 * first_stage * pass_gm(gain) * output
    inner = local * s * local_time / (1 + s * local_time) * first_stage * pass_gm(gain) * output
    return main / (1 + inner), main + inner


def hand_margin(loop_gain):
    """Phase margin at the unity crossing of a return ratio, from a fine sweep and a bisection."""
    frequencies = [10 ** (k / 400) for k in range(0, 4001)]
    phase, previous = None, None
    for low, high in zip(frequencies, frequencies[1:]):
        angle = math.degrees(cmath.phase(loop_gain(low)))
        phase = angle if phase is None else phase + (angle - previous + 180) % 360 - 180
        previous = angle
        if abs(loop_gain(low)) >= 1 > abs(loop_gain(high)):
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if abs(loop_gain(middle)) >= 1 else (low, middle)
            angle = math.degrees(cmath.phase(loop_gain(low)))
            return 180 + phase + (angle - previous + 180) % 360 - 180
    return None


def hand_two_pole_margin(gain, first):
    """Closed form: |T| = 1 where (1 + x / f1^2)(1 + x / f2^2) = gain^2, x the crossing squared."""
    second = 1 / (2 * math.pi * output_resistance() * CLOAD)
    a, b = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b + 4 * a * (gain ** 2 - 1))) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first)) - math.degrees(math.atan(crossing / second))


def run_loop(folder, netlist, iload="1m", script="loop"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("* The cells of bench loop\n" + netlist)
    (folder / "header.spice").write_text(f".temp 50\n.param vdd=3.3 iload={iload} cload=100p\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_TEMP="50", SIGNOFF_ILOAD=iload,
                       SIGNOFF_CLOAD="100p", SIGNOFF_SEED="")
    done = subprocess.run([sys.executable, str(BENCHES / f"{script}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    return done.returncode, {name: float(value) for name, value in spice.figures(done.stdout).items()}, done.stderr


@pytest.mark.parametrize("gain, first", [(1000.0, 1e3), (99.0, 10e3)])
def test_loop_two_pole_gain_and_margin(tmp_path, ngspice, gain, first):
    code, values, message = run_loop(tmp_path / "loop", two_pole(gain, first))
    assert code == 0, message
    low = 20 * math.log10(abs(hand_loops(1.0, gain, first)[0]))
    margin = hand_two_pole_margin(gain, first)
    assert values["gain_dc"] == pytest.approx(low, abs=0.01)
    assert values["phase_margin"] == pytest.approx(margin, abs=0.2)
    assert values["phase_margin_fb"] == pytest.approx(values["phase_margin_gate"], abs=0.01)
    # 99 is just under the 40 dB floor of loop_gain_dc
    assert passes("loop_gain_dc", values["gain_dc"]) == (gain > 100)


def test_loop_margin_just_under_the_floor(tmp_path, ngspice):
    # 60 dB and a first pole at 4.6 kHz put the crossing near the output pole, a little under 45 degrees
    gain, first = 1000.0, 4.6e3
    margin = hand_two_pole_margin(gain, first)
    assert 40 < margin < 45
    code, values, message = run_loop(tmp_path / "loop", two_pole(gain, first))
    assert code == 0, message
    assert values["phase_margin"] == pytest.approx(margin, abs=0.2)
    assert not passes("phase_margin", values["phase_margin"])


@pytest.mark.parametrize("local, local_time, lower", [
    pytest.param(1e-5, 1e-6, "gate", id="gate-lower"),
    pytest.param(1e-5, 1e-8, "fb", id="fb-lower"),
])
def test_loop_reports_the_lower_margin(tmp_path, ngspice, local, local_time, lower):
    code, values, message = run_loop(tmp_path / "loop", two_pole(local=local, local_time=local_time))
    assert code == 0, message
    at_fb = hand_margin(lambda frequency: hand_loops(frequency, local=local, local_time=local_time)[0])
    at_gate = hand_margin(lambda frequency: hand_loops(frequency, local=local, local_time=local_time)[1])
    assert values["phase_margin_fb"] == pytest.approx(at_fb, abs=0.3)
    assert values["phase_margin_gate"] == pytest.approx(at_gate, abs=0.3)
    assert abs(at_fb - at_gate) > 2
    assert values["phase_margin"] == pytest.approx(min(at_fb, at_gate), abs=0.3)
    assert values["phase_margin"] == values[f"phase_margin_{lower}"]


def test_loop_without_unity_crossing_fails(tmp_path, ngspice):
    # a loop gain under one leaves fb far from VREF, so the ramp's check voids the run first
    code, values, message = run_loop(tmp_path / "loop", two_pole(gain=0.9))
    assert code != 0
    assert "does not regulate" in message
    assert "phase_margin" not in values


def test_loop_without_fb_gate_fails(tmp_path, ngspice):
    code, _, message = run_loop(tmp_path / "loop", two_pole(feedback="tap"))
    assert code != 0
    assert "gate on net fb" in message


@pytest.mark.parametrize("netlist, words", [
    pytest.param(None, "missing", id="missing"),
    pytest.param("* nothing here\n", "no subcircuit ldo", id="empty"),
    pytest.param(two_pole().replace(".ends", ""), "no .ends", id="no-ends"),
    pytest.param(two_pole().replace("r1 x vss", "xbroken x vss nosuchcell\nr1 x vss"), "ngspice", id="garbled-line"),
])
def test_loop_bad_netlist_fails(tmp_path, ngspice, netlist, words):
    folder = tmp_path / "loop"
    if netlist is None:
        folder.mkdir()
        (folder / "header.spice").write_text(".temp 50\n")
        environment = dict(os.environ, SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_HEADER=str(folder / "header.spice"),
                           SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_ILOAD="1m", SIGNOFF_CLOAD="100p")
        done = subprocess.run([sys.executable, str(BENCHES / "loop.py")], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        code, message = done.returncode, done.stderr
    else:
        code, _, message = run_loop(folder, netlist)
    assert code != 0
    assert words in message


KIT_CELL = """.subckt ldo VIN VSS VREF VOUT
XM1 x1 fb t VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=20
XM2 x VREF t VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=20
XMP0 VOUT g VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
XMP1 VIN g VOUT VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5
+ W=10 nf=1
XR1 VOUT fb VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.9
XR2 fb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=13.6
XM4 g x1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10
.ends
"""


def test_loop_cuts_kit_mos_gates():
    text, net, behind = loop.open_loop(KIT_CELL, "fb")
    assert (net, behind) == ("fb", "fb_probe")
    assert ".subckt ldo_open VIN VSS VREF VOUT fb fb_probe" in text
    assert "XM1 x1 fb_probe t VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=20" in text
    assert "XR1 VOUT fb VSS" in text

    # both fingers of the pass device, drain and source either way round, and the
    # continued line joined
    text, net, behind = loop.open_loop(KIT_CELL, "gate")
    assert (net, behind) == ("g", "g_probe")
    assert "XMP0 VOUT g_probe VIN VIN" in text
    assert "XMP1 VIN g_probe VOUT VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1" in text
    assert "XM4 g x1 VIN VIN" in text


def test_loop_pass_gates_on_two_nets_fail():
    with pytest.raises(loop.LoopError, match="gates on"):
        loop.open_loop(KIT_CELL.replace("XMP0 VOUT g VIN", "XMP0 VOUT h VIN"), "gate")


# psrr and the operating point from the ramp
def run_psrr(folder, iload="10m", **options):
    return run_loop(folder, regulator(**options) + "\n", iload=iload, script="psrr")


@pytest.mark.parametrize("line", [0.0099, 0.0101])
def test_psrr_positive_rejection_in_db(tmp_path, ngspice, line):
    code, values, message = run_psrr(tmp_path / "psrr", line=line)
    assert code == 0, message
    for name, frequency in (("psrr_1k", 1e3), ("psrr_1m", 1e6)):
        assert values[name] == pytest.approx(-20 * math.log10(abs(hand_transfer(frequency, line))), abs=0.02)
    assert passes("psrr_1k", values["psrr_1k"]) == (line < 0.01)
    assert passes("psrr_1m", values["psrr_1m"])


def test_psrr_output_outside_the_supply_is_void(tmp_path, ngspice):
    code, values, message = run_psrr(tmp_path / "outside", level=3.4, line=0)
    assert code != 0
    assert "outside 0 to VIN" in message
    assert "psrr_1k" not in values


def test_latch_stand_in_has_a_false_point(tmp_path, ngspice):
    text = "\n".join(["* plain op of the latch stand-in", regulator(latch=True), "vsupply vin 0 3.3",
                      "vref vref 0 1", "xdut vin 0 vref vout ldo", "iload vout 0 10m",
                      ".control", "op", "let vout_op = v(vout)", "print vout_op", ".endc", ".end", ""])
    values = spice.run(text, tmp_path / "op", name="op")
    assert values["vout_op"] == pytest.approx(FALSE - ROUT * 10e-3, abs=1e-3)


def test_psrr_takes_the_point_of_the_ramp(tmp_path, ngspice):
    code, values, message = run_psrr(tmp_path / "latch", latch=True)
    assert code == 0, message
    nodes = operating.read_nodes(tmp_path / "latch" / "nodes.txt")
    assert nodes["vout"] == pytest.approx(SET - ROUT * 10e-3, abs=1e-3)
    for name, frequency in (("psrr_1k", 1e3), ("psrr_1m", 1e6)):
        assert values[name] == pytest.approx(-20 * math.log10(abs(hand_transfer(frequency))), abs=0.02)


def test_loop_takes_the_point_of_the_ramp(tmp_path, ngspice):
    latch = [f"clatch vin state {LATCH_C}", "rlatch state vss 1k",
             "blatch vss state i = 1m * (1 + tanh(20 * (v(state, vss) - 0.5)))",
             f"bfalse vss vout i = 0.1 * (1 - tanh(10 * (v(state, vss) - 1)))"]
    netlist = two_pole().replace(".ends", "\n".join(latch) + "\n.ends")
    code, values, message = run_loop(tmp_path / "loop", netlist)
    assert code == 0, message
    assert values["gain_dc"] == pytest.approx(20 * math.log10(abs(hand_loops(1.0)[0])), abs=0.01)


@pytest.mark.parametrize("offset", [0.049, 0.051])
def test_fb_outside_the_window_is_void(tmp_path, ngspice, offset):
    # no load, so that fb reads exactly 1 V plus the offset
    code, values, message = run_psrr(tmp_path / "fb", iload="0", line=0, fb_offset=offset)
    assert (code == 0) == (offset < operating.WINDOW), message
    if offset > operating.WINDOW:
        assert "from VREF" in message
        assert "psrr_1k" not in values


@pytest.mark.parametrize("text, words", [
    pytest.param(None, "is missing", id="missing"),
    pytest.param("", "no voltage of vin, vout, xdut.fb", id="empty"),
    pytest.param(".ic v(vin) = 3.3\n.ic v(vout) = 1.8\n.ic v(xdut.fb) = 1\nnoise\n", "cannot read", id="garbled"),
    pytest.param(".ic v(vin) = 3.3\n.ic v(vout) = nan\n.ic v(xdut.fb) = 1\n", "not finite", id="nan"),
    pytest.param(".ic v(vin) = 3.3\n.ic v(vout) = 1.8x\n.ic v(xdut.fb) = 1\n", "not a number", id="word"),
    pytest.param(".ic v(vin) = 3.3\n.ic v(vout) = 1.8\n", "no voltage of xdut.fb", id="no-fb"),
])
def test_bad_node_file_fails(tmp_path, text, words):
    path = tmp_path / "nodes.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(operating.OperatingError, match=re.escape(words)):
        operating.read_nodes(path)


def test_nodeset_renames_the_cut_net():
    nodes = {"vout": 1.8, "xdut.fb": 1.0}
    lines = operating.nodeset(nodes, {"xdut.fb": ["driver", "behind"]}).splitlines()
    assert lines == [".nodeset v(vout)=1.8", ".nodeset v(driver)=1", ".nodeset v(behind)=1"]
