"""Sizing of porbod from its target: equations 1.1 to 1.5 for the detector and the starting trigger sizes,
then the trigger widths trimmed in ngspice at the target's corner."""

import argparse
import copy
import json
import sys
import tempfile
import tomllib
from pathlib import Path

from . import circuit, equations, fit, kit, spice

CODES = ("00", "10", "11")
SHEET = 2000.0

# designer's choices that the equations do not set (um)
DEVICES = {
    "detector": {"wpd": 2.0, "lpd": 0.5, "r_w": 0.35, "w1": 40.0, "l1": 0.5, "w2": 80.0, "l2": 2.0},
    "por": {"senses": "vh", "l1": 2.0, "l2": 2.0, "w3": 0.42, "l3": 20.0,
            "w4": 0.42, "l4": 1.0, "w5": 0.42, "l5": 1.0, "w6": 0.42, "l6": 20.0, "n6": 8},
    "bod": {"w1": 0.75, "l1": 0.5, "w2": 0.75, "l2": 0.5, "w3": 0.42, "l3": 20.0,
            "w5": 4.0, "l5": 0.5, "w6": 0.42, "l6": 20.0, "n6": 4, "n3": 3, "wsw": 1.0, "lsw": 0.5},
    "logic": {"gate": {"wn": 0.42, "ln": 0.5, "wp": 0.84, "lp": 0.5},
              "output": {"wn": 2.0, "ln": 0.5, "wp": 4.0, "lp": 0.5},
              "blank": {"wp": 0.42, "lp": 0.5, "wn": 0.84, "ln": 20.0, "wc": 4.0, "lc": 4.0,
                        "wr": 0.42, "lr": 0.5},
              "set_pullup": {"w": 0.42, "l": 20.0},
              "hold": {"ws": 0.42, "ls": 0.5, "wp": 0.42, "lp": 20.0, "wn": 0.42, "ln": 4.0,
                       "wq": 2.0, "lq": 0.5}},
}

# trim brackets of the widths that ngspice sets (um)
BRACKETS = {"por": (0.42, 4.0), "b": (0.42, 4.0), "c": (0.42, 16.0)}

# at tt the power-up hold asserts above the code-11 trip of the bod trigger, so the
# base composite is not trimmed; it is drawn at the longest length and twice the
# least width
BASE_WIDTH = 0.84
BASE_LENGTH = 20.0
SWITCHED_LENGTH = 20.0
VL_TAP = 0.5
TRIM_STEPS = 8

FIELDS = {
    "corner": ("process", "temp", "vref", "vdd"),
    "levels": ("por_release", "bod00", "bod10", "bod11"),
    "budget": ("detector_ua", "headroom"),
    "timing": ("ct_w", "ct_l", "ramp_v_per_ms"),
}


class SizeError(RuntimeError):
    pass


def read_target(path):
    path = Path(path)
    try:
        target = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: no such target") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML ({error})") from None
    for table, keys in FIELDS.items():
        if not isinstance(target.get(table), dict):
            raise SizeError(f"{path}: missing table [{table}]")
        for key in keys:
            value = target[table].get(key)
            if key == "process":
                if value not in kit.PROCESSES:
                    raise SizeError(f"{path}: corner.process must be one of {', '.join(kit.PROCESSES)}, not {value!r}")
            elif not isinstance(value, (int, float)) or isinstance(value, bool):
                raise SizeError(f"{path}: {table}.{key} must be a number, not {value!r}")
    levels = target["levels"]
    order = [levels["por_release"], levels["bod00"], levels["bod10"], levels["bod11"]]
    if any(high - low < 0.05 - 1e-9 for high, low in zip(order, order[1:])):
        raise SizeError(f"{path}: levels must fall by 50 mV or more from por_release to bod00, bod10 and bod11")
    return target


def effective_width(width):
    """The body width of the kit's res_xhigh_po model, with its narrow-width term."""
    return width - 0.056 - 0.0672 * max(0.69 - width, 0.0)


def resistor_length(ohms, width):
    """Body length of a res_xhigh_po of one kit width, heads left out."""
    return round(ohms * effective_width(width) / SHEET + 0.0592, 2)


def resistor_ohms(length, width):
    return SHEET * (length - 0.0592) / effective_width(width)


class Devices:
    """Square-law figures of the 5 V devices at the target's corner."""

    def __init__(self, process, temp):
        self.kn, self.vtn = fit.square_law("nmos", 10.0, 1.0, process, temp)
        self.kp, self.vtp = fit.square_law("pmos", 10.0, 1.0, process, temp, vgs=(1.2, 1.5))


class Detector:
    """VS, VH and VL of the level detector at one VDD, from equations 1.1 and 1.2 and Kirchhoff's law."""

    def __init__(self, sizes, devices, vref):
        det = sizes["detector"]
        self.r0 = resistor_ohms(det["r0_l"], det["r_w"])
        self.r1b = resistor_ohms(det["r1b_l"], det["r_w"])
        self.r1 = resistor_ohms(det["r1a_l"], det["r_w"]) + self.r1b
        self.s1, self.s2 = det["w1"] / det["l1"], det["w2"] / det["l2"]
        self.d, self.vref = devices, vref

    def vm_of(self, current):
        return equations.saturation_vgs(self.d.kn, self.s2, current, self.d.vtn)

    def vh_of(self, current):
        return self.vm_of(current) + current * self.r1

    def source_of(self, vdd, current):
        vs = vdd - current * self.r0
        vh = self.vh_of(current)
        vsg = vs - self.vref
        drawn = equations.triode_current(self.d.kp, self.s1, vsg, self.d.vtp, vs - vh)
        return drawn - current

    def current(self, vdd):
        turn_on = self.vref + self.d.vtp
        if vdd <= turn_on + 1e-3:
            return 0.0
        return equations.crossing(lambda i: self.source_of(vdd, i), 1e-12, (vdd - turn_on) / self.r0,
                                  f"detector current at {vdd:.2f} V")

    def nodes(self, vdd):
        current = self.current(vdd)
        if current <= 0:
            return 0.0, 0.0, 0.0
        vm = self.vm_of(current)
        return current, vm + current * self.r1, vm + current * self.r1b


def predict(sizes, devices, vref, vdd_top):
    """Release, POR falling trip and BOD levels by the equations."""
    det = Detector(sizes, devices, vref)
    por, bod = sizes["por"], sizes["bod"]
    k_por_rise = (por["w1"] / por["l1"]) / (por["w3"] / por["l3"])
    k_por_fall = (por["w4"] / por["l4"]) / (por["w6"] / por["l6"])
    k_bod_rise = (bod["w1"] / bod["l1"]) / (bod["w3"] / bod["l3"])
    k6 = bod["w6"] / bod["l6"]
    low, high = vref + devices.vtp + 0.01, vdd_top
    vh = lambda v: det.nodes(v)[1]
    vl = lambda v: det.nodes(v)[2]
    def level(name, function):
        try:
            return equations.crossing(function, low, high, name)
        except equations.EquationError:
            return None

    out = {}
    out["por_rise"] = level("POR rising trip", lambda v: vh(v) - equations.rising_trip(v, k_por_rise, devices.vtn))
    out["bod_rise"] = level("BOD rising trip", lambda v: vl(v) - equations.rising_trip(v, k_bod_rise, devices.vtn))
    rises = [value for value in (out["por_rise"], out["bod_rise"]) if value is not None]
    out["release"] = max(rises) if len(rises) == 2 else None
    out["por_fall"] = level("POR falling trip", lambda v: vh(v) - equations.falling_trip(v, k_por_fall, devices.vtp))
    pull = {}
    for tag in "abc":
        part = bod[f"composite_{tag}"]
        pull[tag] = equations.composite_ratio(part["w1"] / part["l1"], part["w2"] / part["l2"])
    for code, tags in (("00", "abc"), ("10", "ab"), ("11", "a")):
        k4 = sum(pull[tag] for tag in tags)
        out[f"bod{code}"] = level(f"BOD code {code}", lambda v: vl(v) - equations.falling_trip(v, k4 / k6, devices.vtp))
    return out


def sweep_deck(sizes, target, code):
    corner, timing = target["corner"], target["timing"]
    top = corner["vdd"]
    rate = timing["ramp_v_per_ms"] * 1e3
    rise, fall_to = top / rate, 1.2
    fall = (top - fall_to) / rate
    bits = {"1": "v(vdd)", "0": "0"}
    return f"""porbod trim at {corner['process']} {corner['temp']} C, code {code}
{chr(10).join(kit.model_lines(corner['process']))}
.temp {corner['temp']}
{circuit.spice(sizes)}
vsup vdd 0 pwl(0 0 {rise:.6g} {top} {rise + 1e-4:.6g} {top} {rise + 1e-4 + fall:.6g} {fall_to})
vref vref 0 {corner['vref']}
vpd pd 0 0
bcode1 code1 0 v = {bits[code[0]]}
bcode0 code0 0 v = {bits[code[1]]}
xdut vdd 0 vref code1 code0 pd rst_n porbod
cload rst_n 0 1p
bhalf half 0 v = v(vdd) / 2
.option method=gear reltol=1e-4 trtol=1
.control
tran 0.5u {rise + 1e-4 + fall:.6g} 0 1u
meas tran t_up when v(vdd)=0.9 rise=1
meas tran t_top when v(vdd)={top - 0.05} rise=1
let t_rel = 1
meas tran t_rel when v(rst_n)=v(half) rise=1 td=$&t_up
if t_rel < 1
  meas tran release find v(vdd) at=$&t_rel
  let t_pf = 1
  meas tran t_pf when v(xdut.pob)=v(half) rise=1 td=$&t_top
  if t_pf < 1
    meas tran por_fall find v(vdd) at=$&t_pf
  end
  let t_as = 1
  meas tran t_as when v(rst_n)=v(half) fall=1 td=$&t_rel
  if t_as < 1
    meas tran assert find v(vdd) at=$&t_as
  end
end
.endc
.end
"""


EDGES = ("t_rel", "t_pf", "t_as")


def simulate(sizes, target, code, folder):
    """Release, POR falling trip and assert level on slow ramps; None for an edge that never comes.
    Any other ngspice fault raises."""
    found = spice.run(sweep_deck(sizes, target, code), folder, name=f"trim_{code}", may_fail=EDGES)
    return {key: found.get(key) for key in ("release", "por_fall", "assert")}


def trim(sizes, target, folder, setter, bracket, code, figure, goal, rising):
    """Bisect one width on a log scale so that a simulated figure meets its goal."""
    low, high = bracket
    for _ in range(TRIM_STEPS):
        middle = round((low * high) ** 0.5, 2)
        setter(sizes, middle)
        value = simulate(sizes, target, code, folder)[figure]
        # a missing assert lies below the falling ramp, a missing release above the rising one
        below = figure == "assert" if value is None else value < goal
        if below == rising:
            low = middle
        else:
            high = middle
    width = round((low * high) ** 0.5, 2)
    setter(sizes, width)
    return width


def set_por(sizes, width):
    sizes["por"]["w1"] = sizes["por"]["w2"] = width


def set_base(sizes, length):
    sizes["bod"]["composite_a"] = {"w1": BASE_WIDTH, "l1": length, "w2": BASE_WIDTH, "l2": length}


def set_composite(tag):
    def setter(sizes, width):
        sizes["bod"][f"composite_{tag}"] = {"w1": width, "l1": SWITCHED_LENGTH, "w2": width, "l2": SWITCHED_LENGTH}
    return setter


def size(target, folder):
    corner, levels, budget, timing = target["corner"], target["levels"], target["budget"], target["timing"]
    devices = Devices(corner["process"], corner["temp"])
    sizes = copy.deepcopy(DEVICES)
    det = sizes["detector"]

    # detector: R0 sets the current at 3.6 V, R1 puts VH that far under VS
    current = budget["detector_ua"] * 1e-6
    vs = corner["vref"] + devices.vtp + (2.0 * current / (devices.kp * det["w1"] / det["l1"])) ** 0.5
    vgs2 = equations.saturation_vgs(devices.kn, det["w2"] / det["l2"], current, devices.vtn)
    det["r0_l"] = resistor_length((3.6 - vs) / current, det["r_w"])
    r1_l = resistor_length((vs - budget["headroom"] - vgs2) / current, det["r_w"])
    det["r1a_l"] = round(r1_l * (1 - VL_TAP), 2)
    det["r1b_l"] = round(r1_l - det["r1a_l"], 2)
    det["ct_w"], det["ct_l"] = timing["ct_w"], timing["ct_l"]

    # starting sizes for the trims
    set_por(sizes, 0.6)
    set_base(sizes, BASE_LENGTH)
    for tag, width in (("b", 0.42), ("c", 1.5)):
        set_composite(tag)(sizes, width)

    # the release first, so that every trim run releases; the switched composites
    # set codes 10 and 00, and the release is trimmed again last, because the bod
    # trigger's rising trip can hold it back
    trim(sizes, target, folder, set_por, BRACKETS["por"], "00", "release", levels["por_release"], rising=False)
    trim(sizes, target, folder, set_composite("b"), BRACKETS["b"], "10", "assert", levels["bod10"], rising=True)
    trim(sizes, target, folder, set_composite("c"), BRACKETS["c"], "00", "assert", levels["bod00"], rising=True)
    trim(sizes, target, folder, set_por, BRACKETS["por"], "00", "release", levels["por_release"], rising=False)

    simulated = {code: simulate(sizes, target, code, folder) for code in CODES}
    predicted = predict(sizes, devices, corner["vref"], 3.6)
    return sizes, simulated, predicted, devices


def report(target_path, sizes, simulated, predicted, devices, target):
    corner = target["corner"]
    rows = [("POR release", "por_release", predicted["release"], simulated["00"]["release"]),
            ("POR falling trip", None, predicted["por_fall"], simulated["00"]["por_fall"])]
    for code in CODES:
        rows.append((f"BOD assert, code {code}", f"bod{code}", predicted[f"bod{code}"], simulated[code]["assert"]))
    lines = [f"# porbod sizing at {corner['process']}, {corner['temp']} C, VREF {corner['vref']} V", "",
             f"Made by `padtripsizer size {target_path}`. The levels are in volts of VDD; the simulated ones come "
             f"from {target['timing']['ramp_v_per_ms']} V/ms ramps of the schematic in ngspice.", "",
             f"Fitted at the corner: K'n {devices.kn * 1e6:.1f} uA/V2, Vtn {devices.vtn:.3f} V, "
             f"K'p {devices.kp * 1e6:.1f} uA/V2, |Vtp| {devices.vtp:.3f} V.", "",
             "| Level | Target | Equations | ngspice |", "|---|---|---|---|"]
    def show(value):
        return "none" if value is None else f"{value:.3f}"
    for label, key, eq, sim in rows:
        goal = f"{target['levels'][key]:.3f}" if key else ""
        lines.append(f"| {label} | {goal} | {show(eq)} | {show(sim)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="padtripsizer size", description="Size porbod from a target file.")
    parser.add_argument("target", help="target TOML, such as designs/porbod/target.toml")
    parser.add_argument("--out", help="sizes JSON (default: sizes.json beside the target)")
    args = parser.parse_args(argv)
    try:
        target = read_target(args.target)
        with tempfile.TemporaryDirectory(prefix="size-") as folder:
            sizes, simulated, predicted, devices = size(target, folder)
    except (SizeError, kit.KitError, fit.FitError, equations.EquationError, spice.SimulationError) as error:
        print(f"padtripsizer size: {error}", file=sys.stderr)
        return 1
    missing = [code for code in CODES if None in (simulated[code]["release"], simulated[code]["assert"])]
    if missing:
        print(f"padtripsizer size: no release or assert with code {', '.join(missing)} after the trim", file=sys.stderr)
        return 1

    out = Path(args.out) if args.out else Path(args.target).with_name("sizes.json")
    sizes["generated"] = f"padtripsizer size {args.target}"
    out.write_text(json.dumps(sizes, indent=1) + "\n")
    text = report(args.target, sizes, simulated, predicted, devices, target)
    out.with_name("size-report.md").write_text(text)
    print(text, end="")
    return 0
