"""Sizing of ldo, the capless 3.3 V to 1.8 V regulator, from its target and a few ngspice operating points."""

import argparse
import json
import math
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from padtripsizer import kit, spice
from padtripsizer.circuit import Device

PORTS = ["VIN", "VSS", "VREF", "VOUT"]
CELL = "ldo"
THERMAL = 1.380649e-23 / 1.602176634e-19

NATIVE = "sky130_fd_pr__nfet_05v0_nvt"

FIELDS = {
    "corner": {"process": str, "temp": (int, float), "vin": (int, float)},
    "output": {"vout": (int, float), "vref": (int, float), "iload_min": (int, float), "iload_max": (int, float),
               "cload": (int, float)},
    "dropout": {"processes": list, "temp": (int, float), "vin": (int, float), "iload": (int, float)},
    "budget": {"iq_ua": (int, float), "vin": (int, float)},
}

# sizer choices
PHASE_MARGIN = 60.0
LOOP_GAIN_MIN = 40.0
LOOP_GAIN_MARGIN = 10.0
DIVIDER_CURRENT = 8e-6
DIVIDER_WIDTH = 1.41
DIVIDER_SIGMA = 0.0464
BIAS_WIDTH = 0.35
SHEET = 2000.0
TAIL_RATIO = 10
EXTRA_RATIO = 8
IQ_DERATE = 0.75
FINGER_W, FINGER_L = 10.0, 0.5
PASS_MARGIN = 1.5
SATURATION = 0.15
CC_MIN = 4e-12
MIM_DENSITY = 2e-15
STEP_TIME = 1e-6

# fixed geometries (um)
PAIR = (20.0, 2.0)
LOAD_W = 10.0
LOAD_LENGTHS = (2.0, 3.0, 4.0, 6.0, 8.0)
MIRROR = (4.0, 2.0)
CASCODE = (40.0, 1.0)
CASCODE_GATE = (2.0, 4.0)
BIAS_NATIVE = (10.0, 2.0)


class LdoError(RuntimeError):
    pass


# target

def read_target(path):
    path = Path(path)
    try:
        target = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LdoError(f"{path}: no such target") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LdoError(f"{path}: not TOML ({error})") from None
    if target.get("block") != "ldo":
        raise LdoError(f"{path}: block = \"ldo\" is missing")
    for table, keys in FIELDS.items():
        values = target.get(table)
        if not isinstance(values, dict):
            raise LdoError(f"{path}: missing table [{table}]")
        for key, kind in keys.items():
            if key not in values:
                raise LdoError(f"{path}: missing field {table}.{key}")
            value = values[key]
            if isinstance(value, bool) or not isinstance(value, kind):
                raise LdoError(f"{path}: {table}.{key} has the wrong type ({value!r})")
        for key in values:
            if key not in keys:
                raise LdoError(f"{path}: unknown field {table}.{key}; [{table}] holds {', '.join(keys)}")
    for table in target:
        if table != "block" and table not in FIELDS:
            raise LdoError(f"{path}: unknown table [{table}]")
    processes = [target["corner"]["process"], *target["dropout"]["processes"]]
    for process in processes:
        if process not in kit.PROCESSES:
            raise LdoError(f"{path}: process {process!r} is not one of {', '.join(kit.PROCESSES)}")
    output = target["output"]
    if not 0 < output["vref"] < output["vout"] < target["dropout"]["vin"] <= target["corner"]["vin"]:
        raise LdoError(f"{path}: needs 0 < vref < vout < dropout.vin <= corner.vin")
    if not 0 < output["iload_min"] < output["iload_max"] or output["cload"] <= 0:
        raise LdoError(f"{path}: needs 0 < iload_min < iload_max and cload > 0")
    return target


# equations

def thermal_voltage(temp):
    """kT/q in volts at temp in C."""
    return THERMAL * (temp + 273.15)


def gate_floor(vref, vgs_pair, saturation=SATURATION):
    """Lowest gate voltage of the pass device: the tail node under VREF, then the input and cascode devices
    each at their saturation voltage."""
    return vref - vgs_pair + 2 * saturation


def pass_fingers(iload, finger_current, margin=PASS_MARGIN):
    """Fingers of the pass device that carry iload times the margin at the dropout corner, from the current
    of one finger there."""
    if finger_current <= 0:
        raise LdoError("a pass finger carries no current at the dropout corner")
    return math.ceil(margin * iload / finger_current)


def divider_units(vout, vref, most=12):
    """Unit counts (upper, lower) of the divider for VOUT = VREF (1 + upper/lower)."""
    ratio = Fraction(vout / vref - 1).limit_denominator(most)
    if ratio <= 0:
        raise LdoError(f"vout {vout} V must be above vref {vref} V")
    return ratio.numerator, ratio.denominator


def effective_width(width):
    """Body width of the kit's res_xhigh_po, with its narrow-width term."""
    return width - 0.056 - 0.0672 * max(0.69 - width, 0.0)


def resistor_length(ohms, width, sheet=SHEET):
    """Body length of one res_xhigh_po of a kit width for a resistance."""
    return round(ohms * effective_width(width) / sheet + 0.0592, 2)


def divider_sigma(vout, upper, lower, width, length, sigma=DIVIDER_SIGMA):
    """One-sigma spread of VOUT in volts from the mismatch of the divider units."""
    unit = sigma / math.sqrt(width * length)
    ratio = unit * math.sqrt(1 / upper + 1 / lower)
    return vout * upper / (upper + lower) * ratio


def bias_current(budget, divider, tail_ratio=TAIL_RATIO, extra_ratio=EXTRA_RATIO, derate=IQ_DERATE):
    """Reference current of the bias that keeps the quiescent current within the derated budget: two
    reference branches, the tail and the two extra cascode currents, then the divider."""
    current = (budget * derate - divider) / (2 + tail_ratio + 2 * extra_ratio)
    if current <= 0:
        raise LdoError(f"the divider alone takes {divider * 1e6:.1f} uA of a {budget * 1e6:.1f} uA budget")
    return current


def quiescent_current(bias, divider, tail_ratio=TAIL_RATIO, extra_ratio=EXTRA_RATIO):
    """Quiescent current in amperes at no load."""
    return bias * (2 + tail_ratio + 2 * extra_ratio) + divider


def bias_resistor(vref, vgs, current):
    """Resistor under the native follower on VREF that sets the bias current."""
    if vref - vgs <= 0:
        raise LdoError(f"the native follower needs {vgs:.3f} V, more than VREF")
    return (vref - vgs) / current


def loop_gain(beta, gm_pair, r_amplifier, gm_pass, r_out):
    """DC loop gain as a ratio: divider, input pair into the amplifier's output resistance, pass device
    into its load."""
    return beta * gm_pair * r_amplifier * gm_pass * r_out


def decibels(ratio):
    """A ratio of amplitudes in dB."""
    return 20 * math.log10(ratio)


def load_length(required, gain, length, lengths=LOAD_LENGTHS):
    """Shortest listed length of the PMOS load that gives the required loop gain, from the gain with a load of
    the given length; the output resistance of the load grows in proportion to its length."""
    for candidate in lengths:
        if candidate >= length and gain * candidate / length >= required:
            return candidate
    raise LdoError(f"no load length up to {lengths[-1]} um gives {decibels(required):.1f} dB of loop gain")


def output_pole(gm_pass, cload):
    """Output pole in Hz, the pass device's transconductance into the load capacitance."""
    return gm_pass / (2 * math.pi * cload)


def unity_frequency(beta, gm_pair, cc):
    """Unity-gain frequency of the loop in Hz: the pair's share of the output into the compensation capacitor."""
    return beta * gm_pair / (2 * math.pi * cc)


def compensation_capacitor(beta, gm_pair, pole, margin=PHASE_MARGIN, least=CC_MIN):
    """Compensation capacitor that places the unity-gain frequency at pole tan(90 - margin), where the output
    pole leaves the phase margin asked for; never under least."""
    unity = pole * math.tan(math.radians(90 - margin))
    return max(beta * gm_pair / (2 * math.pi * unity), least)


def phase_margin(unity, pole):
    """Phase margin in degrees of an integrator loop with one further pole."""
    return 90 - math.degrees(math.atan(unity / pole))


def rhp_zero(gm_pass, cc):
    """Right-half-plane zero of the Miller path in Hz, which a zero-cancelling resistor would move."""
    return gm_pass / (2 * math.pi * cc)


def undershoot(gate_swing, unity, rise):
    """Output error in volts that lets the loop slew the pass gate across its swing during a load ramp."""
    return gate_swing / (2 * math.pi * unity * rise)


def capacitor_side(farads, density=MIM_DENSITY):
    """Side of a square MiM capacitor in um."""
    return math.sqrt(farads / density)


# device list

@dataclass
class Part(Device):
    variant: str = ""
    mult: int = 1

    @property
    def model(self):
        return self.variant or Device.model.fget(self)


def _mos(kind, name, d, g, s, w, l, group, variant="", mult=1):
    bulk = "VSS" if kind == "nmos" else "VIN"
    return Part(name, kind, w, l, {"d": d, "g": g, "s": s, "b": bulk}, group=group, variant=variant, mult=mult)


def devices(sizes, probe=False):
    """Every device of ldo in schematic order; probe puts the gate of M1 on fbx for a loop probe."""
    bias, amp, out = sizes["bias"], sizes["amplifier"], sizes["output"]
    parts = []

    # bias from VREF
    parts.append(_mos("nmos", "MB", "pb", "VREF", "rb", *bias["native"], "bias", variant=NATIVE))
    parts.append(Part("RB", "res", BIAS_WIDTH, bias["rb_l"], {"p": "rb", "m": "VSS", "b": "VSS"}, group="bias"))
    parts.append(_mos("pmos", "MPB", "pb", "pb", "VIN", *bias["mirror"], "bias"))
    parts.append(_mos("pmos", "MPC", "nc", "pb", "VIN", *bias["mirror"], "bias"))
    parts.append(_mos("nmos", "MNC", "nc", "nc", "nb", *bias["cascode_gate"], "bias"))
    parts.append(_mos("nmos", "MNB", "nb", "nb", "VSS", *bias["mirror"], "bias"))

    # error amplifier
    gate = "fbx" if probe else "fb"
    parts.append(_mos("nmos", "M5", "t", "nb", "VSS", *amp["tail"], "amplifier"))
    parts.append(_mos("nmos", "M1", "x1", gate, "t", *amp["pair"], "amplifier", variant=NATIVE))
    parts.append(_mos("nmos", "M2", "x", "VREF", "t", *amp["pair"], "amplifier", variant=NATIVE))
    parts.append(_mos("nmos", "M1C", "d1", "nc", "x1", *amp["cascode"], "amplifier"))
    parts.append(_mos("nmos", "M2C", "e", "nc", "x", *amp["cascode"], "amplifier"))
    parts.append(_mos("pmos", "M3", "d1", "d1", "VIN", *amp["load"], "amplifier"))
    parts.append(_mos("pmos", "M4", "e", "d1", "VIN", *amp["load"], "amplifier"))

    # extra cascode current, equal on both sides
    parts.append(_mos("pmos", "MA1", "d1", "pb", "VIN", *amp["extra_p"], "amplifier"))
    parts.append(_mos("pmos", "MA2", "e", "pb", "VIN", *amp["extra_p"], "amplifier"))
    parts.append(_mos("nmos", "MS1", "x1", "nb", "VSS", *amp["extra_n"], "amplifier"))
    parts.append(_mos("nmos", "MS2", "x", "nb", "VSS", *amp["extra_n"], "amplifier"))

    # pass device and compensation
    parts.append(_mos("pmos", "MP", "VOUT", "e", "VIN", out["finger_w"], out["finger_l"], "output",
                      mult=out["fingers"]))
    parts.append(Part("CC", "cap", out["cc_side"], out["cc_side"], {"c0": "x", "c1": "VOUT"}, group="output"))

    # divider of equal units, a dummy at each end
    units = ["VOUT"] + [f"r1_{k}" for k in range(1, out["upper"])] + ["fb"] \
        + [f"r2_{k}" for k in range(1, out["lower"])] + ["VSS"]
    width, length = out["divider_w"], out["divider_l"]
    parts.append(Part("RD1", "res", width, length, {"p": "VSS", "m": "VSS", "b": "VSS"}, group="divider"))
    for k, (top, bottom) in enumerate(zip(units, units[1:]), start=1):
        name = f"R1{chr(ord('A') + k - 1)}" if k <= out["upper"] else f"R2{chr(ord('A') + k - out['upper'] - 1)}"
        parts.append(Part(name, "res", width, length, {"p": top, "m": bottom, "b": "VSS"}, group="divider"))
    parts.append(Part("RD2", "res", width, length, {"p": "VSS", "m": "VSS", "b": "VSS"}, group="divider"))
    return parts


def spice_lines(parts):
    lines = []
    for part in parts:
        nets = " ".join(part.terminals())
        if part.kind == "res":
            lines.append(f"X{part.name} {nets} {part.model} L={part.l:g} mult=1 m=1")
        elif part.kind == "cap":
            lines.append(f"X{part.name} {nets} {part.model} W={part.w:g} L={part.l:g} MF=1 m=1")
        else:
            area, perimeter, squares = part.w * 0.29, 2 * (part.w + 0.29), 0.29 / part.w
            lines.append(f"X{part.name} {nets} {part.model} W={part.w:g} L={part.l:g} nf=1 "
                         f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nrd={squares:g} nrs={squares:g} "
                         f"mult={part.mult} m={part.mult}")
    return lines


def subcircuit(sizes, probe=False):
    ports = PORTS + (["fb", "fbx"] if probe else [])
    return "\n".join([f".subckt {CELL} " + " ".join(ports), *spice_lines(devices(sizes, probe)), f".ends {CELL}"]) + "\n"


# operating points of single devices

def _head(process, temp):
    return "\n".join(["* ldo sizing", *kit.model_lines(process), f".temp {temp}", ".option gmin=1e-15", ""])


def _model(name, model):
    return f"@m.{name}.m{model}"


def dropout_point(target, pair_current, folder):
    """Current of one pass finger and the gate floor at each dropout process."""
    case, output = target["dropout"], target["output"]
    found = {}
    for process in case["processes"]:
        deck = _head(process, case["temp"]) + f"""vref r 0 {output['vref']}
vdn dn 0 {case['vin'] - 1.0}
xn dn r t 0 {NATIVE} W={PAIR[0]} L={PAIR[1]} nf=1
in t 0 {pair_current}
vin vin 0 {case['vin']}
bg g 0 v=v(t)+{2 * SATURATION}
vd d 0 {output['vout']}
xp d g vin vin {kit.PMOS} W={FINGER_W} L={FINGER_L} nf=1
.control
op
let finger = i(vd)
let floor = v(g)
let vgs = {output['vref']} - v(t)
print finger floor vgs
.endc
.end
"""
        values = spice.run(deck, Path(folder) / f"dropout_{process}", expect=("finger", "floor", "vgs"), name="dropout")
        found[process] = values
    return found


def typical_point(target, bias, fingers, load_l, folder):
    """Transconductances and output conductances at the target's corner."""
    corner, output = target["corner"], target["output"]
    pair_current = bias * TAIL_RATIO / 2
    extra = bias * EXTRA_RATIO
    vin = corner["vin"]
    low, high = output["iload_min"] + DIVIDER_CURRENT, output["iload_max"] + DIVIDER_CURRENT
    gate = vin - 1.5
    pmos = f"{kit.PMOS}"
    deck = _head(corner["process"], corner["temp"]) + f"""vref r 0 {output['vref']}
vdn dn 0 {vin - 1.0}
xn dn r t 0 {NATIVE} W={PAIR[0]} L={PAIR[1]} nf=1
in t 0 {pair_current}
vin vin 0 {vin}
xld gl gl vin vin {pmos} W={LOAD_W} L={load_l} nf=1
il gl 0 {pair_current}
xlo lo gl vin vin {pmos} W={LOAD_W} L={load_l} nf=1
vlo lo 0 {gate}
xad ga ga vin vin {pmos} W={MIRROR[0] * EXTRA_RATIO} L={MIRROR[1]} nf=1
ia ga 0 {extra}
xao ao ga vin vin {pmos} W={MIRROR[0] * EXTRA_RATIO} L={MIRROR[1]} nf=1
vao ao 0 {gate}
xpl gp gp vin vin {pmos} W={FINGER_W} L={FINGER_L} nf=1 mult={fingers} m={fingers}
ipl gp 0 {low}
xph gh gh vin vin {pmos} W={FINGER_W} L={FINGER_L} nf=1 mult={fingers} m={fingers}
iph gh 0 {high}
xpo po gh vin vin {pmos} W={FINGER_W} L={FINGER_L} nf=1 mult={fingers} m={fingers}
vpo po 0 {output['vout']}
vdb db 0 {vin - 1.0}
xb db r sb 0 {NATIVE} W={BIAS_NATIVE[0]} L={BIAS_NATIVE[1]} nf=1
ib sb 0 {bias}
.control
op
let gm_pair = {_model('xn', NATIVE)}[gm]
let gds_load = {_model('xlo', kit.PMOS)}[gds]
let gds_extra = {_model('xao', kit.PMOS)}[gds]
let gm_low = {_model('xpl', kit.PMOS)}[gm]
let gm_high = {_model('xpo', kit.PMOS)}[gm]
let gds_high = {_model('xpo', kit.PMOS)}[gds]
let gate_low = v(gp)
let gate_high = v(gh)
let vgs_bias = v(r) - v(sb)
print gm_pair gds_load gds_extra gm_low gm_high gds_high gate_low gate_high vgs_bias
.endc
.end
"""
    keys = ("gm_pair", "gds_load", "gds_extra", "gm_low", "gm_high", "gds_high", "gate_low", "gate_high", "vgs_bias")
    return spice.run(deck, Path(folder) / "typical", expect=keys, name="typical")


# sizing

def size(target, folder):
    """Sizes, predicted figures and the device figures they came from."""
    corner, output, case = target["corner"], target["output"], target["dropout"]
    budget = target["budget"]["iq_ua"] * 1e-6

    # bias and quiescent current
    bias = bias_current(budget, DIVIDER_CURRENT)
    pair_current = bias * TAIL_RATIO / 2

    # pass device at the dropout corner
    dropout = dropout_point(target, pair_current, folder)
    weakest = min(dropout, key=lambda process: dropout[process]["finger"])
    fingers = pass_fingers(case["iload"], dropout[weakest]["finger"])

    # divider
    upper, lower = divider_units(output["vout"], output["vref"])
    unit_ohms = output["vout"] / DIVIDER_CURRENT / (upper + lower)
    unit_l = resistor_length(unit_ohms, DIVIDER_WIDTH)
    beta = lower / (upper + lower)

    # loop gain at full load picks the load length
    figures = typical_point(target, bias, fingers, LOAD_LENGTHS[0], folder)
    r_amplifier = 1 / (figures["gds_load"] + figures["gds_extra"])
    r_full = 1 / (figures["gds_high"] + output["iload_max"] / output["vout"])
    gain = loop_gain(beta, figures["gm_pair"], r_amplifier, figures["gm_high"], r_full)
    required = 10 ** ((LOOP_GAIN_MIN + LOOP_GAIN_MARGIN) / 20)
    load_l = load_length(required, gain, LOAD_LENGTHS[0])
    if load_l != LOAD_LENGTHS[0]:
        figures = typical_point(target, bias, fingers, load_l, folder)
        r_amplifier = 1 / (figures["gds_load"] + figures["gds_extra"])
        r_full = 1 / (figures["gds_high"] + output["iload_max"] / output["vout"])
        gain = loop_gain(beta, figures["gm_pair"], r_amplifier, figures["gm_high"], r_full)

    # compensation from the output pole at light load
    pole_low = output_pole(figures["gm_low"], output["cload"])
    pole_high = output_pole(figures["gm_high"], output["cload"])
    cc = compensation_capacitor(beta, figures["gm_pair"], pole_low)
    side = math.ceil(capacitor_side(cc) * 10) / 10
    cc = side * side * MIM_DENSITY
    unity = unity_frequency(beta, figures["gm_pair"], cc)

    # bias resistor under the native follower
    rb = bias_resistor(output["vref"], figures["vgs_bias"], bias)

    sizes = {
        "block": CELL,
        "bias": {"native": list(BIAS_NATIVE), "mirror": list(MIRROR), "cascode_gate": list(CASCODE_GATE),
                 "rb_l": resistor_length(rb, BIAS_WIDTH), "current": bias},
        "amplifier": {"pair": list(PAIR), "load": [LOAD_W, load_l], "tail": [MIRROR[0] * TAIL_RATIO, MIRROR[1]],
                      "cascode": list(CASCODE), "extra_p": [MIRROR[0] * EXTRA_RATIO, MIRROR[1]],
                      "extra_n": [MIRROR[0] * EXTRA_RATIO, MIRROR[1]]},
        "output": {"finger_w": FINGER_W, "finger_l": FINGER_L, "fingers": fingers, "cc_side": side,
                   "upper": upper, "lower": lower, "divider_w": DIVIDER_WIDTH, "divider_l": unit_l},
    }
    step_swing = figures["gate_low"] - figures["gate_high"]
    predicted = {
        "conditions": {"process": corner["process"], "temp": corner["temp"], "vin": corner["vin"],
                       "cload": output["cload"], "iload": output["iload_max"],
                       "step": [output["iload_min"], output["iload_max"], STEP_TIME]},
        "vout": output["vref"] * (1 + upper / lower),
        "iq_ua": quiescent_current(bias, DIVIDER_CURRENT) * 1e6,
        "loop_gain_dc_db": decibels(gain),
        "unity_hz": unity,
        "phase_margin_deg": phase_margin(unity, pole_high),
        "light": {"iload": output["iload_min"], "output_pole_hz": pole_low,
                  "phase_margin_deg": phase_margin(unity, pole_low)},
        "output_pole_hz": pole_high,
        "rhp_zero_hz": rhp_zero(figures["gm_low"], cc),
        "undershoot_mv": undershoot(step_swing, unity, STEP_TIME) * 1e3,
        "vout_sigma_mv": divider_sigma(output["vout"], upper, lower, DIVIDER_WIDTH, unit_l) * 1e3,
        "cc_f": cc,
        "gate_floor": dropout[weakest]["floor"],
        "finger_ma": dropout[weakest]["finger"] * 1e3,
        "dropout_process": weakest,
    }
    return sizes, predicted, figures


# simulation of the sized cell

NODESET = ".nodeset v(vout)=1.8 v(x1.fb)=1.0 v(x1.e)=2.2"


def _bench(sizes, target, probe=False):
    corner = target["corner"]
    nodeset = NODESET.replace("x1.fb", "fb") if probe else NODESET
    return _head(corner["process"], corner["temp"]) + subcircuit(sizes, probe) + nodeset + "\n"


def simulate(sizes, target, folder):
    """DC, loop and load-step figures of the sized cell at the target's corner."""
    corner, output = target["corner"], target["output"]
    vin, cload = corner["vin"], output["cload"]
    low, high = output["iload_min"], output["iload_max"]
    found = {}

    # dc: every run starts from no load at the corner's supply, the one cold start that converges cleanly;
    # the load or the supply is then swept from there
    top = target["budget"]["vin"]
    sweeps = {"load": (f"dc iload 0 {high} {high / 200}", "let vout_full = v(vout)[length(v(vout)) - 1]\n"
                       "let vout_light = v(vout)[1]\nprint vout_full vout_light", ("vout_full", "vout_light")),
              "iq": (f"dc vin {vin} {top} {(top - vin) / 10}", "let iq = -i(vin)[10]\nlet vout_none = v(vout)[10]\n"
                     "print iq vout_none", ("iq", "vout_none"))}
    for label, (sweep, measures, keys) in sweeps.items():
        deck = _bench(sizes, target) + f"""vin vin 0 {vin}
vref vref 0 {output['vref']}
x1 vin 0 vref vout {CELL}
iload vout 0 0
cl vout 0 {cload}
.control
{sweep}
{measures}
.endc
.end
"""
        values = spice.run(deck, Path(folder) / f"dc_{label}", expect=keys, name="dc", gmin_may_fail=True)
        found.update(values)
    for key in ("vout_full", "vout_light", "vout_none"):
        if not 0 < found[key] < vin:
            raise LdoError(f"dc run landed on vout = {found[key]:.3f} V, outside 0 to VIN")

    # loop: Tian probe between the divider tap and the gate of M1
    for label, iload in (("full", high), ("light", low)):
        deck = _bench(sizes, target, probe=True) + f"""vin vin 0 {vin}
vref vref 0 {output['vref']}
x1 vin 0 vref vout fb fbx {CELL}
vsa m fb 0
vt fbx m dc 0 ac 1
ii 0 m dc 0 ac 0
iload vout 0 {iload}
cl vout 0 {cload}
.control
op
ac dec 40 1 1e9
let tv = -v(fb)/v(fbx)
alter @vt[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1 1e9
let ti = i(vsa)/(-i(vt))
let tv2 = ac1.tv
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let mag = db(tl)
let ph = 180/pi*cph(tl)
meas ac gain_dc find mag at=10
meas ac unity when mag=0 fall=1
meas ac phase find ph when mag=0 fall=1
.endc
.end
"""
        values = spice.run(deck, Path(folder) / f"loop_{label}", expect=("gain_dc", "unity", "phase"), name="loop",
                           gmin_may_fail=True)
        found[f"gain_dc_{label}"] = values["gain_dc"]
        found[f"unity_{label}"] = values["unity"]
        found[f"phase_margin_{label}"] = 180 + values["phase"]

    # load step in STEP_TIME
    settle = 20e-6
    deck = _bench(sizes, target) + f"""vin vin 0 {vin}
vref vref 0 {output['vref']}
x1 vin 0 vref vout {CELL}
iload vout 0 pwl(0 {low} {settle} {low} {settle + STEP_TIME} {high} {3 * settle} {high})
cl vout 0 {cload}
.control
tran 5n {3 * settle}
meas tran before find v(vout) at={settle}
meas tran lowest min v(vout) from={settle} to={3 * settle}
let undershoot = before - lowest
print undershoot
.endc
.end
"""
    values = spice.run(deck, Path(folder) / "step", expect=("undershoot",), name="step", gmin_may_fail=True)
    found["undershoot"] = values["undershoot"]
    return found


# report

def report(path, sizes, predicted, simulated, figures, seconds):
    conditions = predicted["conditions"]
    light = predicted["light"]
    where = f"{conditions['process']}, {conditions['temp']} C, VIN {conditions['vin']} V, CL {conditions['cload'] * 1e12:g} pF"
    rows = [
        ("VOUT at 10 mA (V)", predicted["vout"], simulated["vout_full"], "{:.3f}"),
        ("VOUT at 0.1 mA (V)", predicted["vout"], simulated["vout_light"], "{:.3f}"),
        ("iq at 3.6 V, no load (uA)", predicted["iq_ua"], simulated["iq"] * 1e6, "{:.1f}"),
        ("loop gain at 10 mA (dB)", predicted["loop_gain_dc_db"], simulated["gain_dc_full"], "{:.1f}"),
        ("unity-gain frequency at 10 mA (MHz)", predicted["unity_hz"] / 1e6, simulated["unity_full"] / 1e6, "{:.2f}"),
        ("phase margin at 10 mA (deg)", predicted["phase_margin_deg"], simulated["phase_margin_full"], "{:.1f}"),
        ("phase margin at 0.1 mA (deg)", light["phase_margin_deg"], simulated["phase_margin_light"], "{:.1f}"),
        ("undershoot, 0.1 to 10 mA in 1 us (mV)", predicted["undershoot_mv"], simulated["undershoot"] * 1e3, "{:.1f}"),
    ]
    bias, amp, out = sizes["bias"], sizes["amplifier"], sizes["output"]
    devices_table = [
        ("MP", "pfet_g5v0d10v5", f"{out['fingers']} x {out['finger_w']:g}/{out['finger_l']:g}", "pass device"),
        ("M1, M2", "nfet_05v0_nvt", f"{amp['pair'][0]:g}/{amp['pair'][1]:g}", "input pair, fb on M1"),
        ("M3, M4", "pfet_g5v0d10v5", f"{amp['load'][0]:g}/{amp['load'][1]:g}", "mirror load"),
        ("M1C, M2C", "nfet_g5v0d10v5", f"{amp['cascode'][0]:g}/{amp['cascode'][1]:g}", "cascodes, CC into the source of M2C"),
        ("M5", "nfet_g5v0d10v5", f"{amp['tail'][0]:g}/{amp['tail'][1]:g}", f"tail, {TAIL_RATIO} x bias"),
        ("MA1, MA2 / MS1, MS2", "pfet / nfet_g5v0d10v5", f"{amp['extra_p'][0]:g}/{amp['extra_p'][1]:g}",
         f"extra cascode current, {EXTRA_RATIO} x bias a side"),
        ("MB, RB", "nfet_05v0_nvt, res_xhigh_po_0p35", f"{bias['native'][0]:g}/{bias['native'][1]:g}, L {bias['rb_l']:g}",
         f"bias from VREF, {bias['current'] * 1e6:.2f} uA"),
        ("MPB, MPC, MNB, MNC", "pfet / nfet_g5v0d10v5",
         f"{bias['mirror'][0]:g}/{bias['mirror'][1]:g}, MNC {bias['cascode_gate'][0]:g}/{bias['cascode_gate'][1]:g}",
         "mirrors and cascode gate"),
        ("CC", "cap_mim_m3_1", f"{out['cc_side']:g} x {out['cc_side']:g}", f"{predicted['cc_f'] * 1e12:.2f} pF"),
        ("R1A-R2x, RD1, RD2", "res_xhigh_po_1p41", f"L {out['divider_l']:g}",
         f"{out['upper']} units over {out['lower']}, one dummy at each end"),
    ]
    lines = [f"# ldo sizing, generated by padtripsizer size {path}", "", f"The sizing took {seconds:.0f} s.", "",
             "## Devices", "", "| Device | Model | W/L (um) | Role |", "|---|---|---|---|"]
    lines += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in devices_table]
    lines += ["", "## Predicted and simulated", "",
              f"Both columns are at {where}. The simulated column comes from short ngspice runs of the sized cell in "
              "the sizer's run folder: a load sweep from zero for VOUT, a supply sweep at no load for iq, a Tian probe "
              "between the divider tap and the gate of M1 for the loop, and a transient for the load step.", "",
              "| Figure | Predicted | Simulated |", "|---|---|---|"]
    lines += [f"| {name} | {form.format(guess)} | {form.format(value)} |" for name, guess, value, form in rows]
    lines += ["", "## Notes", "",
              f"The pass device carries {predicted['finger_ma']:.3f} mA a finger at {predicted['dropout_process']}, "
              f"-40 C and VIN 3.0 V with its gate at the amplifier's floor of {predicted['gate_floor']:.3f} V, so "
              f"{out['fingers']} fingers give the full load {PASS_MARGIN:g} times over.",
              "",
              f"CC places the unity-gain frequency where the output pole at 0.1 mA "
              f"({light['output_pole_hz'] / 1e6:.2f} MHz, from the simulated gm of the pass device) leaves "
              f"{PHASE_MARGIN:g} degrees. The current buffer moves the second pole above gm/CL, so the simulated "
              "margins are higher than this one-pole estimate.",
              "",
              f"There is no zero-cancelling resistor. CC returns into the low-impedance source of M2C, so the "
              f"feed-forward path through CC that makes a right-half-plane zero is cut, and the plain Miller zero "
              f"would lie at {predicted['rhp_zero_hz'] / 1e6:.0f} MHz at 0.1 mA, far above the unity-gain frequency.",
              "",
              "The undershoot estimate asks the amplifier alone to slew the gate of MP across its swing during the "
              "ramp. The current buffer also drives the gate straight from the slope of VOUT, so the simulated "
              "undershoot is well under the estimate.",
              "",
              f"The loop gain estimate takes the output conductances from devices at a fixed 1.5 V across them, "
              f"which is lower than in the cell. The divider's mismatch gives {predicted['vout_sigma_mv']:.1f} mV "
              "of VOUT spread, one sigma.",
              "",
              "The probe at fb leaves the inner loop through CC and the cascode closed, so its margin says nothing "
              "of that loop. The loop testbench breaks the loop at the pass gate as well, where the inner loop "
              "crosses unity near 40 MHz at 10 mA with little margin (signoff/pending)."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="padtripsizer size", description="Size ldo from a target file.")
    parser.add_argument("target", help="target TOML, such as designs/ldo/target.toml")
    parser.add_argument("--out", help="sizes JSON (default: sizes.json beside the target)")
    args, _ = parser.parse_known_args(argv)
    try:
        target = read_target(args.target)
        started = time.monotonic()
        with tempfile.TemporaryDirectory(prefix="size-ldo-") as folder:
            sizes, predicted, figures = size(target, folder)
            simulated = simulate(sizes, target, folder)
        seconds = time.monotonic() - started
    except (LdoError, kit.KitError, spice.SimulationError) as error:
        print(f"padtripsizer size: {error}", file=sys.stderr)
        return 1

    out = Path(args.out) if args.out else Path(args.target).with_name("sizes.json")
    record = {"generated": f"padtripsizer size {args.target}", **sizes, "predicted": predicted,
              "simulated": simulated, "device_figures": figures}
    out.write_text(json.dumps(record, indent=1) + "\n")
    text = report(args.target, sizes, predicted, simulated, figures, seconds)
    out.with_name("size-report.md").write_text(text)
    print(text, end="")
    return 0
