"""Sizing of porbod from its target: equations 1.1 to 1.5 for the detector and the starting trigger sizes,
then the trigger widths trimmed in ngspice at the target's corner."""

import argparse
import copy
import hashlib
import json
import math
import os
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import optuna
from scipy.optimize import brentq

from . import circuit, equations, fit, kit, spice
from .layout import block

CODES = ("00", "10", "11")
SHEET = 2000.0

# designer's choices that the equations do not set (um)
DEVICES = {
    "detector": {"wpd": 2.0, "lpd": 0.5, "r_w": 0.35, "w1": 40.0, "l1": 0.5, "w2": 80.0, "l2": 2.0},
    "por": {"senses": "vh", "l1": 2.5, "l2": 2.5, "w3": 0.42, "l3": 20.0, "n3": 2,
            "w4": 0.42, "l4": 1.5, "w5": 0.42, "l5": 1.0, "w6": 0.42, "l6": 20.0, "n6": 8},
    "bod": {"w1": 1.5, "l1": 1.0, "w2": 1.5, "l2": 1.0, "w3": 0.42, "l3": 20.0,
            "w5": 4.0, "l5": 0.5, "w6": 0.42, "l6": 20.0, "n6": 8, "n3": 3, "wsw": 1.0, "lsw": 0.5},
    "logic": {"gate": {"wn": 0.42, "ln": 0.5, "wp": 0.84, "lp": 0.5},
              "output": {"wn": 2.0, "ln": 0.5, "wp": 4.0, "lp": 0.5},
              "blank": {"wp": 0.42, "lp": 0.5, "wn": 0.84, "ln": 8.0, "wc": 2.0, "lc": 2.0,
                        "wr": 0.42, "lr": 0.5, "wf": 0.84, "lf": 0.5},
              "set_pullup": {"w": 0.42, "l": 20.0},
              "hold": {"ws": 0.42, "ls": 0.5, "wp": 0.42, "lp": 20.0, "wn": 0.42, "ln": 4.0,
                       "wq": 2.0, "lq": 0.5},
              # cm must carry enough charge to lift cr over the threshold of XCQ at fs, 125 C on the
              # extracted netlist; at 4 by 4 um the latch stayed released after a collapse there
              "collapse": {"ws": 0.42, "ls": 1.0, "wp": 1.0, "lp": 0.5, "wc": 6.0, "lc": 6.0,
                           "wr": 0.42, "lr": 20.0, "wg": 0.42, "lg": 0.5, "wq": 2.0, "lq": 0.5}},
}

# trim brackets of the sizes that ngspice sets (um): widths, and the length of the hold's pull-down
BRACKETS = {"por": (0.15, 4.0), "b": (0.42, 4.0), "c": (0.42, 16.0), "hold": (0.5, 16.0)}
POR_LENGTH = 2.5

# code 11 is trimmed by the length of the hold's pull-down, so the base composite is drawn
# at the longest length and narrow enough that its own code-11 trip lies under the hold;
# set by the trigger, code 11 asserts far too late on the 23 V/ms fall. It stays at twice
# the least width, so that the planted fault at half its width is still a legal device
BASE_WIDTH = 0.84
BASE_LENGTH = 20.0
SWITCHED_LENGTH = 20.0
VL_TAP = 0.65
TRIM_STEPS = 8

# the trims start from the equations' sizes within a factor of two, and the second trim towards
# the centred aims within a quarter of the first trim's size: (spread, bisection steps)
FIRST_TRIM = (2.0, 6)
AIM_TRIM = (1.25, 4)

# the specification's limit of the bounding box (um2), and the switched lengths trimmed at
# most to draw under it
AREA_LIMIT = 3900.0
AREA_TRIES = 2

# processes and ngspice runs at once; `size --jobs` sets it
JOBS = 1

FIELDS = {
    "corner": ("process", "temp", "vref", "vdd"),
    "levels": ("por_release", "bod00", "bod10", "bod11"),
    "budget": ("supply_ua",),
}

# fields that a target may leave out: the specification's static current at 3.6 V (uA)
DEFAULTS = {"budget": {"supply_ua": 15.0}}

# levels that the sizer serves, inside the specification's windows less 50 mV at each end and
# within what the circuit reaches at tt, 50 C by the equations: the base composite at its least
# size trips code 11 at 1.925 V, composite B at the least width trips code 10 at 2.12 V (6 um
# long), and a composite C strong enough for code 00 over 2.45 V takes the static current at
# 3.6 V, ff, 125 C over 15 uA
RANGES = {"por_release": (2.60, 2.90), "bod00": (2.25, 2.45), "bod10": (2.10, 2.30), "bod11": (1.90, 2.05)}

# the sizer's own choices for every target: the detector current leaves the static current
# at 3.6 V, ff, 125 C under the budget with the triggers of the default design, and VH stays
# HEADROOM under the source of M1 at 3.6 V
DETECTOR_CURRENT = 4.2e-6
HEADROOM = 0.1
CT_SIDE = 22.0
TRIM_RAMP = 2.3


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
    for table, values in DEFAULTS.items():
        target.setdefault(table, {})
        if isinstance(target.get(table), dict):
            for key, value in values.items():
                target[table].setdefault(key, value)
    for table in target:
        if table not in FIELDS:
            raise SizeError(f"{path}: unknown table [{table}]; a target holds {', '.join(f'[{name}]' for name in FIELDS)}, "
                            f"and the sizer picks the detector current, CT and every device size")
    for table, keys in FIELDS.items():
        if not isinstance(target.get(table), dict):
            raise SizeError(f"{path}: missing table [{table}]")
        for key in target[table]:
            if key not in keys:
                raise SizeError(f"{path}: unknown field {table}.{key}; [{table}] holds {', '.join(keys)}")
        for key in keys:
            value = target[table].get(key)
            if key == "process":
                if value not in kit.PROCESSES:
                    raise SizeError(f"{path}: corner.process must be one of {', '.join(kit.PROCESSES)}, not {value!r}")
            elif not isinstance(value, (int, float)) or isinstance(value, bool):
                raise SizeError(f"{path}: {table}.{key} must be a number, not {value!r}")
    levels = target["levels"]
    for key, (low, high) in RANGES.items():
        if not low - 1e-9 <= levels[key] <= high + 1e-9:
            raise SizeError(f"{path}: levels.{key} = {levels[key]:g} V lies outside the range that padtripsizer "
                            f"sizes, {low:.2f} to {high:.2f} V")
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


FITS = Path(__file__).resolve().parents[1] / "fits" / "porbod.json"
TEMPS = (-40, 50, 125)
VREF_ENDS = (0.98, 1.02)
WINDOWS = {"por_release": (2.55, 2.95), "bod00": (2.20, 2.60), "bod10": (1.95, 2.35), "bod11": (1.70, 2.10)}
HALF_WINDOW = 0.2
MARGIN = 0.05
ON_TARGET = 0.03
SLOPE = 0.05
TURN_ON = 0.1
TURN_ON_CURRENT = 20e-9
SWITCHED_LENGTHS = (4.0, 6.0, 8.0, 10.0, 15.0, 20.0)
FIT_KEYS = ("k_prime", "vth", "n", "theta", "gamma")
LEVELS = ("por_rise", "por_fall", "bod_rise", "hold", "trip00", "trip10", "trip11",
          "release", "bod00", "bod10", "bod11", "turn_on")
TRIALS = 12
SEED = 7
LEAST_WIDTH = 0.42
PULLUPS = {"00": "abc", "10": "ab", "11": "a"}
SUPPLY_VDD = 3.6
SUPPLY_WEIGHT = 0.05


def corner_fits(fits, kind, process, temp):
    try:
        return fits["mos"][kind][process][str(int(temp)) if float(temp).is_integer() else str(temp)]
    except KeyError:
        listed = ", ".join(fits.get("mos", {}).get(kind, {}).get(process, {})) or "none"
        raise SizeError(f"no {kind} fit at {process}, {temp} C in the fits (temperatures: {listed})") from None


def geometry_fit(table, w, l):
    """The fit at W and L, interpolated in log W between the listed widths of a listed length and
    in log L between the listed lengths around l; outside the listed sizes the nearest holds."""
    listed = {}
    for key, value in table.items():
        width, length = (float(part) for part in key.split("x"))
        listed.setdefault(length, []).append((width, value))

    def at_length(length):
        row = sorted(listed[length], key=lambda item: item[0])
        return interpolate([(math.log(width), value) for width, value in row], math.log(w))

    lengths = sorted(listed)
    return interpolate([(math.log(length), at_length(length)) for length in lengths], math.log(l))


def interpolate(points, x):
    if x <= points[0][0]:
        return points[0][1]
    if x >= points[-1][0]:
        return points[-1][1]
    for (x0, f0), (x1, f1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            t = (x - x0) / (x1 - x0) if x1 > x0 else 0.0
            return {key: f0[key] + t * (f1[key] - f0[key]) for key in FIT_KEYS}


class Model:
    """porbod at one corner over weak and strong inversion: the detector from equations 1.1 and
    1.2 with Kirchhoff's law, the triggers from 1.3 to 1.5, and the power-up hold, which resets
    the latch while VH is under the threshold of its inverter."""

    def __init__(self, sizes, fits, process, temp, vref, res="typ", m2_shift=0.0, shifts=(0.0, 0.0)):
        self.ut = equations.thermal_voltage(temp)
        self.vref = vref
        self.sizes = sizes
        nfits, pfits = corner_fits(fits, "nmos", process, temp), corner_fits(fits, "pmos", process, temp)

        # shifts moves the threshold of every nmos and every pmos, for the coefficients of the report
        def device(table, shift):
            def make(w, l, count=1):
                found = geometry_fit(table, w, l)
                return (dict(found, vth=found["vth"] + shift) if shift else found), w / (l * count)
            return make
        self.nmos, self.pmos = device(nfits, shifts[0]), device(pfits, shifts[1])
        try:
            passive = fits["res"][res][str(int(temp))]
        except KeyError:
            raise SizeError(f"no resistor fit for corner {res} at {temp} C in the fits") from None
        det = sizes["detector"]
        ohms = lambda length: 2.0 * passive["head"] + passive["sheet"] * length / det["r_w"]
        self.r0, self.r1b = ohms(det["r0_l"]), ohms(det["r1b_l"])
        self.r1 = ohms(det["r1a_l"]) + self.r1b
        self.m1 = self.pmos(det["w1"], det["l1"])
        m2_fit, m2_ratio = self.nmos(det["w2"], det["l2"])
        self.m2 = (dict(m2_fit, vth=m2_fit["vth"] + m2_shift), m2_ratio)
        self.found, self.slopes = {}, {}

        # the detector's solution and every trip level depend only on the devices that they
        # hold, so models of other sizes with the same detector or trigger share them
        self.detector = repr((self.m1, self.m2, self.r0, self.r1, self.r1b, self.vref, self.ut))
        if len(DETECTORS) > CACHE_LIMIT:
            DETECTORS.clear()
        self.solved = DETECTORS.setdefault(self.detector, {})

    def vm_of(self, current):
        return max(equations.ekv_vgs(*self.m2, self.ut, max(current, 1e-18)), 0.0)

    def m1_current(self, vdd, current):
        vs = vdd - current * self.r0
        vh = self.vm_of(current) + current * self.r1
        return equations.ekv_current(*self.m1, self.ut, vs - self.vref, 0.0, max(vs - vh, 0.0))

    def nodes(self, vdd):
        """Detector current, VH and VL at one VDD."""
        if vdd not in self.solved:
            top = max(vdd - self.vref, 1e-3) / self.r0
            balance = lambda current: self.m1_current(vdd, current) - current
            current = 0.0 if balance(1e-16) <= 0 else equations.brentq(balance, 1e-16, top, xtol=1e-15)
            vm = self.vm_of(current)
            self.solved[vdd] = (current, vm + current * self.r1, vm + current * self.r1b)
        return self.solved[vdd]

    def trigger(self, part, pullups):
        return {"n1": self.nmos(part["w1"], part["l1"]), "n2": self.nmos(part["w2"], part["l2"]),
                "n3": self.nmos(part["w3"], part["l3"], part.get("n3", 1)),
                "p5": self.pmos(part["w5"], part["l5"]), "p6": self.pmos(part["w6"], part["l6"], part.get("n6", 1)),
                "pullups": pullups}

    def composites(self, tags):
        out = []
        for tag in tags:
            part = self.sizes["bod"][f"composite_{tag}"]
            out.append((self.pmos(part["w1"], part["l1"])[0], equations.composite_ratio(part["w1"] / part["l1"], part["w2"] / part["l2"])))
        return out

    def hold_trip(self, vdd):
        hold = self.sizes["logic"]["hold"]
        up, down = self.pmos(hold["wp"], hold["lp"]), self.nmos(hold["wn"], hold["ln"])
        balance = lambda vh: (equations.ekv_current(*down, self.ut, vh, 0.0, vdd)
                              - equations.ekv_current(*up, self.ut, vdd - vh, 0.0, vdd))
        return equations.brentq(balance, 0.0, vdd, xtol=1e-6)

    def level(self, node, trip, rising, low=0.8, high=3.6, step=0.12):
        """VDD at which node crosses trip in the sense of the ramp, and the slope of node - trip there."""
        gap = lambda vdd: self.nodes(vdd)[node] - trip(vdd)
        grid = [round(low + k * step, 6) for k in range(int(round((high - low) / step)) + 1)]
        before = None
        for vdd in (grid if rising else grid[::-1]):
            try:
                now = (vdd, gap(vdd))
            except equations.EquationError:
                continue
            if before is not None and (before[1] < 0 <= now[1] if rising else before[1] >= 0 > now[1]):
                found = equations.brentq(gap, min(before[0], vdd), max(before[0], vdd), xtol=1e-5)
                return found, (now[1] - before[1]) / (now[0] - before[0])
            before = now
        return None, None

    def turn_on(self):
        """VDD at which M1 carries TURN_ON_CURRENT."""
        return equations.brentq(lambda vdd: self.nodes(vdd)[0] - TURN_ON_CURRENT, self.vref, 3.6, xtol=1e-5)

    def get(self, name):
        """One level in VDD (or None), computed once."""
        if name not in self.found:
            self.found[name], self.slopes[name] = self._level(name)
        return self.found[name]

    def shared(self, key, compute):
        """compute() once for every model with the same detector and devices."""
        key = (self.detector, key)
        if key not in LEVELS_FOUND:
            if len(LEVELS_FOUND) > CACHE_LIMIT:
                LEVELS_FOUND.clear()
            LEVELS_FOUND[key] = compute()
        return LEVELS_FOUND[key]

    def _level(self, name):
        por, bod = self.sizes["por"], self.sizes["bod"]
        sensed = 1 if por.get("senses", "vh") == "vh" else 2
        if name in ("por_rise", "por_fall"):
            devices = self.trigger(por, [self.pmos(por["w4"], por["l4"])])
            rising = name == "por_rise"
            return self.shared((name, sensed, repr(devices)), lambda: self.level(
                sensed, lambda v: equations.trigger_trip(v, self.ut, devices, rising), rising))
        if name == "bod_rise":
            devices = self.trigger(bod, self.composites("abc"))
            return self.shared((name, repr(devices)), lambda: self.level(
                2, lambda v: equations.trigger_trip(v, self.ut, devices, True), True))
        if name == "hold":
            hold = self.sizes["logic"]["hold"]
            return self.shared((name, repr((self.pmos(hold["wp"], hold["lp"]), self.nmos(hold["wn"], hold["ln"])))),
                               lambda: self.level(1, self.hold_trip, True))
        if name.startswith("trip"):
            devices = self.trigger(bod, self.composites(PULLUPS[name[4:]]))
            return self.shared((name, repr(devices)), lambda: self.level(
                2, lambda v: equations.trigger_trip(v, self.ut, devices, False), False))
        if name == "release":
            rises = [self.get(key) for key in ("por_rise", "bod_rise", "hold")]
            return (None if None in rises else max(rises)), None
        if name in ("bod00", "bod10", "bod11"):
            trip = self.get("trip" + name[3:])
            return (None if trip is None else max(trip, self.get("hold") or 0.0)), None
        if name == "turn_on":
            return self.shared((name,), self.turn_on), None
        raise SizeError(f"no level named {name}")

    def levels(self):
        for name in LEVELS:
            self.get(name)
        return dict(self.found), dict(self.slopes)

    def supply_current(self, vdd, code):
        """Static supply current at one VDD once released with PD low: the detector, both triggers
        with their outputs low, and the weak pmos of the hold and of the set gate, whose gates
        are VH and whose drains are held low."""
        current, vh, vl = self.nodes(vdd)
        por, bod, logic = self.sizes["por"], self.sizes["bod"], self.sizes["logic"]
        sensed = vh if por.get("senses", "vh") == "vh" else self.vm_of(current)
        por_devices = self.trigger(por, [self.pmos(por["w4"], por["l4"])])
        bod_devices = self.trigger(bod, self.composites(PULLUPS[code]))
        triggers = (equations.trigger_supply_current(vdd, sensed, self.ut, por_devices)
                    + equations.trigger_supply_current(vdd, vl, self.ut, bod_devices))

        # xhs above xhp has blk low on its gate, so xhp is taken from VDD
        hold, weak = logic["hold"], logic["set_pullup"]
        crowbar = sum(equations.ekv_current(*self.pmos(w, l), self.ut, vdd - vh, 0.0, vdd)
                      for w, l in ((hold["wp"], hold["lp"]), (weak["w"], weak["l"])))
        return current + triggers + crowbar


MODELS = {}
DETECTORS = {}
LEVELS_FOUND = {}
TRIMS_RUN = {}
CACHE_LIMIT = 100_000


def corner_model(sizes, fits, process, temp, vref, res="typ"):
    """The Model of these sizes at one corner, kept, so that the corner table, the measured margins and
    the supply current of the same sizes solve each corner once. The models hold their own copy of
    the sizes, so a caller that changes its sizes afterwards gets a new model."""
    key = (json.dumps(sizes, sort_keys=True), id(fits), process, temp, vref, res)
    if key not in MODELS:
        if len(MODELS) > 4 * len(CORNERS):
            MODELS.clear()
        MODELS[key] = (fits, Model(copy.deepcopy(sizes), fits, process, temp, vref, res))
    return MODELS[key][1]


def predict(sizes, fits, process, temp, vref, res="typ"):
    """Levels in VDD by the equations at one corner."""
    return dict(corner_model(sizes, fits, process, temp, vref, res).levels()[0])


CORNERS = [(process, temp, vref, res) for process in kit.PROCESSES for temp in TEMPS
           for vref in VREF_ENDS for res in ("low", "high")]


def corner_table(sizes, fits):
    """Predicted levels at every process, temperature, VREF end and resistor extreme."""
    return list(zip(CORNERS, parallel(predict, [(sizes, fits, *corner) for corner in CORNERS], ProcessPoolExecutor)))


def worst_supply(sizes, fits):
    """Highest predicted static current at SUPPLY_VDD over the codes and the corners of the
    corner table, with its corner as (process, temp, vref, res, code)."""
    found = []
    for corner in CORNERS:
        model = corner_model(sizes, fits, *corner)
        found += [(model.supply_current(SUPPLY_VDD, code), (*corner, code)) for code in CODES]
    return max(found)


FAST_RAMP = 23e3

# the short trim decks: the release ramp starts slow at RISE_FROM, an assert ramp runs slow
# within SLOW_SPAN of its goal
RISE_FROM = 2.0
SLOW_SPAN = 0.35
TOP_HOLD = 1e-4
FALL_TO = 1.2
CAPS = ("low", "high")
RISING = {"por_release": True, "bod00": False, "bod10": False, "bod11": False}
AIM_TOLERANCE = 0.005
AIM_SHARES = (1.0, 0.5)
AIM_STEP = 0.06


def level_name(key):
    return "release" if key == "por_release" else key


def ct_farads(sizes, fits, cap, temp):
    det = sizes["detector"]
    try:
        mim = fits["mim"][cap][str(int(temp))]
    except KeyError:
        raise SizeError(f"no MiM fit for corner {cap} at {temp} C in the fits") from None
    return mim["area"] * det["ct_w"] * det["ct_l"] + mim["perimeter"] * 2.0 * (det["ct_w"] + det["ct_l"])


def time_constant(model, vdd, farads):
    """CT times the resistance from VH down to VSS at one VDD: R1 in series with the small-signal
    resistance of the diode M2. M1 is a current source to VH, so it adds nothing."""
    current = max(model.nodes(vdd)[0], 1e-12)
    step = 0.01 * current
    diode = (model.vm_of(current + step) - model.vm_of(current - step)) / (2.0 * step)
    return farads * (model.r1 + diode)


def measured_table(sizes, fits):
    """Each level as the fast ramp will measure it: the DC level at every corner of CORNERS moved by
    the lag of VH at 23 V/ms, for the low and the high MiM corner, up for a rising level and down for
    a falling one. Rows are ((process, temp, vref, res, cap), {key: level}, {key: lag})."""
    rows = []
    for found in parallel(corner_rows, [(sizes, fits, corner) for corner in CORNERS], ProcessPoolExecutor):
        rows += found
    return rows


def corner_rows(sizes, fits, corner):
    """The rows of measured_table at one corner."""
    model = corner_model(sizes, fits, *corner)
    found = model.levels()[0]
    rows = []
    for cap in CAPS:
        farads = ct_farads(sizes, fits, cap, corner[1])
        moved, lags = {}, {}
        for key, rising in RISING.items():
            value = found[level_name(key)]
            if value is None:
                moved[key] = lags[key] = None
                continue
            lags[key] = FAST_RAMP * time_constant(model, value, farads)
            moved[key] = value + lags[key] if rising else value - lags[key]
        rows.append(((*corner, cap), moved, lags))
    return rows


def windows_of(levels):
    """Each level's window, its target +-200 mV, which gives the specification's windows at the
    default target."""
    return {key: (round(levels[key] - HALF_WINDOW, 4), round(levels[key] + HALF_WINDOW, 4)) for key in WINDOWS}


def worst_margins(rows, offsets=None, windows=WINDOWS):
    """Per level: (worst margin to its window, its value, its corner), the lowest and the highest
    value, each value moved by the level's offset where offsets gives one; a level that the
    equations do not find counts as an infinitely bad margin."""
    out = {}
    for key, (low, high) in windows.items():
        worst, values = None, []
        for corner, moved, _ in rows:
            value = moved[key]
            if value is not None and offsets:
                value += offsets.get(key, 0.0)
            margin = -math.inf if value is None else min(value - low, high - value)
            if worst is None or margin < worst[0]:
                worst = (margin, value, corner)
            if value is not None:
                values.append(value)
        out[key] = {"worst": worst, "lowest": min(values, default=None), "highest": max(values, default=None)}
    return out


def centred_aims(aims, margins, windows=WINDOWS):
    """Aims moved so that the measured spread of each level sits in the middle of its window, a
    brown-out level by ON_TARGET at most, then pulled apart where two neighbouring levels come
    closer than AIM_STEP."""
    # the equations miss the cold trips of the BOD trigger (tests/misses.md), so their spread
    # moves a brown-out level no further from its target than the sizing allows anyway; the
    # release comes from the POR trigger, whose spread follows VSG of M1, and goes where its
    # spread puts it
    def held(key, value):
        if key == "por_release":
            return value
        return min(max(value, aims[key] - ON_TARGET), aims[key] + ON_TARGET)

    moved = dict(aims)
    for key, (low, high) in windows.items():
        lowest, highest = margins[key]["lowest"], margins[key]["highest"]
        if lowest is None:
            continue
        moved[key] = held(key, aims[key] + ((high - highest) - (lowest - low)) / 2.0)
    order = ("por_release", "bod00", "bod10", "bod11")
    for upper, lower in zip(order, order[1:]):
        short = AIM_STEP - (moved[upper] - moved[lower])
        if short > 0:
            moved[upper] = held(upper, moved[upper] + short / 2.0)
            moved[lower] = held(lower, moved[lower] - short / 2.0)
    return {key: round(value, 4) for key, value in moved.items()}


def shifted_levels(sizes, fits, process, temp, vref, m2_shift, shifts):
    return Model(sizes, fits, process, temp, vref, m2_shift=m2_shift, shifts=shifts).levels()[0]


def coefficients(sizes, fits, process="tt", temp=50, vref=1.0):
    """Per level, from the equations at one corner: G.a from the gain of VREF, 1/(1 - G.a); c_n, the
    shift of the level per volt of the threshold of M2 alone; nmos and pmos, its shift per volt of
    the threshold of every nmos or every pmos; and the temperature slope from -40 to 125 C."""
    delta, shift = 0.02, 0.01
    points = [(temp, vref + delta, 0.0, (0.0, 0.0)), (temp, vref - delta, 0.0, (0.0, 0.0)),
              (temp, vref, shift, (0.0, 0.0)), (temp, vref, -shift, (0.0, 0.0)),
              (temp, vref, 0.0, (shift, 0.0)), (temp, vref, 0.0, (-shift, 0.0)),
              (temp, vref, 0.0, (0.0, shift)), (temp, vref, 0.0, (0.0, -shift)),
              (TEMPS[-1], vref, 0.0, (0.0, 0.0)), (TEMPS[0], vref, 0.0, (0.0, 0.0))]
    runs = parallel(shifted_levels, [(sizes, fits, process, *point) for point in points], ProcessPoolExecutor)
    out = {}
    for key in WINDOWS:
        values = [run[level_name(key)] for run in runs]
        if None in values:
            out[key] = None
            continue
        gain = (values[0] - values[1]) / (2 * delta)
        out[key] = {"ga": 1.0 - 1.0 / gain if gain else math.nan,
                    "c_n": (values[2] - values[3]) / (2 * shift),
                    "nmos": (values[4] - values[5]) / (2 * shift),
                    "pmos": (values[6] - values[7]) / (2 * shift),
                    "slope": (values[8] - values[9]) / (TEMPS[-1] - TEMPS[0])}
    return out


def supply_corner(where):
    process, temp, vref, res, code = where
    return f"{process}, {temp} C, VREF {vref} V, R {res}, code {code}"


def violations(sizes, fits, target, on_target=True, windows=None):
    """The constraints of the sizing at the target's corner, each as (name, amount in V), and the
    supply current over every corner, weighed as volts; an amount above zero breaks the constraint."""
    corner, levels = target["corner"], target["levels"]
    model = Model(sizes, fits, corner["process"], corner["temp"], corner["vref"])
    found, slopes = model.levels()
    out = []
    for key, (low, high) in (windows or windows_of(levels)).items():
        name = level_name(key)
        value = found[name]
        if value is None:
            out.append((f"{key} window: no crossing", math.inf))
            continue
        out.append((f"{key} window", max(low + MARGIN - value, value - high + MARGIN)))
        # a size held at the edge of its bracket leaves its level off the target
        if on_target:
            out.append((f"{key} on target", abs(value - levels[key]) - ON_TARGET))
    order = [found[key] for key in ("release", "bod00", "bod10", "bod11")]
    if None not in order:
        for (upper, lower), (a, b) in zip(zip(order, order[1:]), zip(("release", "bod00", "bod10"), ("bod00", "bod10", "bod11"))):
            out.append((f"50 mV step {a} to {b}", 0.05 - (upper - lower)))
    for key in ("trip00", "trip10", "trip11", "por_rise", "bod_rise"):
        if slopes.get(key) is not None:
            # the node must leave the trip behind as VDD moves on: rising past a rising trip, and
            # staying above a falling trip
            out.append((f"slope at {key}", SLOPE - slopes[key]))
    if found["bod_rise"] is not None and found["release"] is not None:
        out.append(("bod rising trip under the POR release", found["bod_rise"] - found["por_rise"]))
    for vref in (corner["vref"] * VREF_ENDS[0], corner["vref"] * VREF_ENDS[1]):
        tilted = Model(sizes, fits, corner["process"], corner["temp"], vref).levels()[0]
        if tilted["bod11"] is not None:
            out.append((f"M1 turn-on under bod11 at VREF {vref:.3f} V", tilted["turn_on"] + TURN_ON - tilted["bod11"]))

    # no margin is taken off the budget, because the model reads 2 to 6 % over ngspice at every
    # point checked, more than extraction adds; 1 uA over weighs as 50 mV of level
    supply, where = worst_supply(sizes, fits)
    limit = target["budget"]["supply_ua"]
    out.append((f"supply current at {supply_corner(where)}, {supply * 1e6:.2f} uA against {limit:g} uA",
                (supply * 1e6 - limit) * SUPPLY_WEIGHT))
    return out, found


def solve_width(sizes, setter, fits, target, key, bracket, steps=10):
    """The size that puts one predicted level on its target (scipy), or the listed size nearest to it
    when the bracket holds no crossing. A size at which the equations find no level is passed over."""
    corner = target["corner"]
    goal = target["levels"][key]
    name = level_name(key)

    def miss(log_width):
        setter(sizes, round(math.exp(log_width), 3))
        value = Model(sizes, fits, corner["process"], corner["temp"], corner["vref"]).get(name)
        return None if value is None else value - goal

    low, high = math.log(bracket[0]), math.log(bracket[1])
    grid = [low + (high - low) * k / steps for k in range(steps + 1)]
    found = [(x, miss(x)) for x in grid]
    found = [(x, value) for x, value in found if value is not None]
    if not found:
        raise SizeError(f"{key}: the equations find no level over {bracket[0]} to {bracket[1]} um")
    width = math.exp(min(found, key=lambda item: abs(item[1]))[0])
    for (x0, m0), (x1, m1) in zip(found, found[1:]):
        if m0 * m1 <= 0:
            width = math.exp(brentq(lambda x: miss(x) or 0.0, x0, x1, xtol=1e-3))
            break
    setter(sizes, round(width, 2))
    return round(width, 2)


def equation_sizes(sizes, fits, target, length):
    """Widths of the switched composites and the POR input pair from the equations, at one switched length."""
    trial = copy.deepcopy(sizes)
    setter_b, setter_c = set_composite("b", length), set_composite("c", length)
    solve_width(trial, setter_b, fits, target, "bod10", bracket("b", length))
    solve_width(trial, setter_c, fits, target, "bod00", bracket("c", length))
    solve_width(trial, set_hold, fits, target, "bod11", BRACKETS["hold"])
    solve_width(trial, set_por, fits, target, "por_release", BRACKETS["por"])
    return trial


def length_point(sizes, fits, target, length):
    """(predicted area, worst constraint, sizes) at one switched length."""
    sized = equation_sizes(sizes, fits, target, length)
    broken, _ = violations(sized, fits, target)
    return block.area(sized), max(broken, key=lambda item: item[1]), sized


def choose_length(sizes, fits, target, every=False):
    """The switched composites' length at least drawn area under the constraints (optuna over
    the listed lengths, a seeded sampler and a fixed trial count), or with every, each length
    that meets them in the order of its area."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    found, sampled = {}, set()
    if JOBS > 1:
        results = parallel(length_point, [(sizes, fits, target, length) for length in SWITCHED_LENGTHS],
                           ProcessPoolExecutor)
        found.update(zip(SWITCHED_LENGTHS, results))

    def objective(trial):
        length = trial.suggest_categorical("length", SWITCHED_LENGTHS)
        sampled.add(length)
        if length not in found:
            found[length] = length_point(sizes, fits, target, length)
        area, worst, _ = found[length]
        return area if worst[1] <= 0 else area + 1e6 * (1.0 + min(worst[1], 10.0))

    study = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=SEED))
    study.optimize(objective, n_trials=TRIALS)

    # lengths that were solved ahead on other cores but never sampled stay out, so that the
    # choice does not depend on the number of jobs
    found = {length: item for length, item in found.items() if length in sampled}
    feasible = {length: item for length, item in found.items() if item[1][1] <= 0}
    if not feasible:
        length, (area, worst, _) = min(found.items(), key=lambda item: item[1][1][1])
        by = f"{worst[1] / SUPPLY_WEIGHT:.2f} uA" if worst[0].startswith("supply") else f"{worst[1] * 1e3:.0f} mV"
        raise SizeError(f"no switched length meets the constraints; binding: {worst[0]} by {by} "
                        f"at the best point (length {length} um, {area:.0f} um2)")
    ranked = sorted(feasible, key=lambda key: (feasible[key][0], key))
    if every:
        return [(length, feasible[length][0], feasible[length][2]) for length in ranked]
    return ranked[0], feasible[ranked[0]][0], feasible[ranked[0]][2]


def supply_points(top, figure=None, goal=None):
    """PWL points of VDD. The whole cycle rises and falls at the trim ramp; a trim of the release
    ends at the top, and a trim of an assert level rises and falls at the fast ramp except
    within SLOW_SPAN of its goal. A level met outside the slow span is still measured on the
    right side of the goal, which is all that the bisection needs."""
    slow, fast = TRIM_RAMP * 1e3, FAST_RAMP
    if figure == "release":
        start = min(RISE_FROM, top)
        points = [(0.0, 0.0), (start / fast, start)]
        points.append((points[-1][0] + (top - start) / slow, top))
        return points
    points = [(0.0, 0.0)]
    points.append((top / (fast if figure == "assert" else slow), top))
    points.append((points[-1][0] + TOP_HOLD, top))
    if figure == "assert":
        upper = min(goal + SLOW_SPAN, top)
        lower = max(goal - SLOW_SPAN, FALL_TO)
        points.append((points[-1][0] + (top - upper) / fast, upper))
        points.append((points[-1][0] + (upper - lower) / slow, lower))
    else:
        points.append((points[-1][0] + (top - FALL_TO) / slow, FALL_TO))
    return points


def sweep_deck(sizes, target, code, figure=None, goal=None):
    corner = target["corner"]
    top = corner["vdd"]
    points = supply_points(top, figure, goal)
    pwl = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    stop = points[-1][0]
    bits = {"1": "v(vdd)", "0": "0"}
    return f"""porbod trim at {corner['process']} {corner['temp']} C, code {code}
{chr(10).join(kit.model_lines(corner['process']))}
.temp {corner['temp']}
{circuit.spice(sizes)}
vsup vdd 0 pwl({pwl})
vref vref 0 {corner['vref']}
vpd pd 0 0
bcode1 code1 0 v = {bits[code[0]]}
bcode0 code0 0 v = {bits[code[1]]}
xdut vdd 0 vref code1 code0 pd rst_n porbod
cload rst_n 0 1p
bhalf half 0 v = v(vdd) / 2
.option method=gear reltol=1e-4 trtol=1
.control
tran 0.5u {stop:.6g} 0 1u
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


def simulate(sizes, target, code, folder, figure=None, goal=None):
    """Release, POR falling trip and assert level on slow ramps; None for an edge that never comes.
    Any other ngspice fault raises. A deck that this process has run before is not run again."""
    deck = sweep_deck(sizes, target, code, figure, goal)
    key = hashlib.sha256(deck.encode()).hexdigest()
    if key not in TRIMS_RUN:
        found = spice.run(deck, folder, name=f"trim_{code}", may_fail=EDGES)
        if len(TRIMS_RUN) > CACHE_LIMIT:
            TRIMS_RUN.clear()
        TRIMS_RUN[key] = {name: found.get(name) for name in ("release", "por_fall", "assert")}
    return dict(TRIMS_RUN[key])


def simulate_codes(sizes, target, folder):
    """simulate on the whole slow cycle for every code."""
    calls = [(sizes, target, code, Path(folder) / f"code{code}") for code in CODES]
    return dict(zip(CODES, parallel(simulate, calls)))


def trim(sizes, target, folder, setter, bracket, code, figure, goal, rising, start=None, spread=None, steps=TRIM_STEPS):
    """Bisect one width on a log scale so that a simulated figure meets its goal, within spread of
    start where one is given, and over the whole bracket when the width runs to an end of that."""
    low, high = bracket
    if start is not None:
        start = min(max(start, low), high)
        low, high = max(low, start / spread), min(high, start * spread)
    # with several jobs, a round runs every width that the next few bisection steps could
    # try and then walks them, so the result is that of plain bisection
    depth = max(1, int(math.log2(JOBS + 1)))
    moves = set()
    done = 0
    while done < steps:
        rounds = min(depth, steps - done)
        brackets, widths = [(low, high)], []
        for _ in range(rounds):
            following = []
            for a, b in brackets:
                middle = round((a * b) ** 0.5, 2)
                widths.append(middle)
                following += [(middle, b), (a, middle)]
            brackets = following
        widths = sorted(set(widths))
        calls = []
        for k, width in enumerate(widths):
            trial = copy.deepcopy(sizes)
            setter(trial, width)
            calls.append((trial, target, code, Path(folder) / f"w{k}", figure, goal))
        values = dict(zip(widths, (found[figure] for found in parallel(simulate, calls))))
        for _ in range(rounds):
            middle = round((low * high) ** 0.5, 2)
            value = values[middle]
            # a missing assert lies below the falling ramp, a missing release above the rising one
            up = (figure == "assert" if value is None else value < goal) == rising
            if up:
                low = middle
            else:
                high = middle
            moves.add(up)
        done += rounds
    # every step went the same way, so the width lies beyond the narrowed bracket
    if start is not None and len(moves) == 1 and (high < bracket[1] if True in moves else low > bracket[0]):
        return trim(sizes, target, folder, setter, bracket, code, figure, goal, rising)
    width = round((low * high) ** 0.5, 2)
    setter(sizes, width)
    return width


def parallel(function, calls, executor=ThreadPoolExecutor):
    """function(*call) for every call, in order, over JOBS workers: threads for ngspice runs, each
    a process of its own, and processes for the equations."""
    if JOBS <= 1 or len(calls) <= 1:
        return [function(*call) for call in calls]
    with executor(min(JOBS, len(calls))) as pool:
        return list(pool.map(function, *zip(*calls)))


def set_por(sizes, width):
    """The POR input pair at an equivalent width for its drawn length; under the least width the
    pair is drawn at the least width and made longer instead, for the highest releases."""
    por = sizes["por"]
    if width >= LEAST_WIDTH:
        por["w1"] = por["w2"] = width
        por["l1"] = por["l2"] = POR_LENGTH
    else:
        por["w1"] = por["w2"] = LEAST_WIDTH
        por["l1"] = por["l2"] = round(POR_LENGTH * LEAST_WIDTH / width, 2)


def set_hold(sizes, length):
    sizes["logic"]["hold"]["ln"] = length


def set_base(sizes, length):
    sizes["bod"]["composite_a"] = {"w1": BASE_WIDTH, "l1": length, "w2": BASE_WIDTH, "l2": length}


def set_composite(tag, length):
    def setter(sizes, width):
        sizes["bod"][f"composite_{tag}"] = {"w1": width, "l1": length, "w2": width, "l2": length}
    return setter


def bracket(tag, length):
    """Trim bracket of a switched composite's width at one length: the listed one scaled by the length."""
    low, high = BRACKETS[tag]
    return low, max(round(high * length / SWITCHED_LENGTH * 1.5, 2), 1.0)


def size(target, folder, fits=None):
    fits = fits or fit.load(FITS)
    corner, levels = target["corner"], target["levels"]
    windows = windows_of(levels)
    devices = Devices(corner["process"], corner["temp"])
    sizes = copy.deepcopy(DEVICES)
    det = sizes["detector"]

    # detector: R0 sets the current at 3.6 V, R1 puts VH that far under VS
    current = DETECTOR_CURRENT
    vs = corner["vref"] + devices.vtp + (2.0 * current / (devices.kp * det["w1"] / det["l1"])) ** 0.5
    vgs2 = equations.saturation_vgs(devices.kn, det["w2"] / det["l2"], current, devices.vtn)
    det["r0_l"] = resistor_length((3.6 - vs) / current, det["r_w"])
    r1_l = resistor_length((vs - HEADROOM - vgs2) / current, det["r_w"])
    det["r1a_l"] = round(r1_l * (1 - VL_TAP), 2)
    det["r1b_l"] = round(r1_l - det["r1a_l"], 2)
    det["ct_w"] = det["ct_l"] = CT_SIDE

    # starting sizes, then the switched length and the widths that the equations give
    set_por(sizes, 0.6)
    set_base(sizes, BASE_LENGTH)
    for tag, width in (("b", 0.42), ("c", 1.5)):
        set_composite(tag, SWITCHED_LENGTH)(sizes, width)
    # the drawn area moves in steps with the widths, because they decide the floorplan, so a
    # length whose trimmed widths draw over the limit gives way to the next, AREA_TRIES lengths
    # at most; the least drawn area is kept, and the report says when it is over the limit
    drawn = []
    for length, area, trial in choose_length(sizes, fits, target, every=True)[:AREA_TRIES]:
        trim_all(trial, target, folder, length, levels, *FIRST_TRIM)
        drawn.append((block.area(trial), length, area, trial))
        if drawn[-1][0] <= AREA_LIMIT:
            break
    _, length, area, sizes = min(drawn, key=lambda item: item[:2])

    # the equations run low or high against ngspice by an amount of their own for each
    # level, so the measured spread is taken with that offset at the target's corner; the
    # aims centre it in the window, and the trims run again where an aim moved
    simulated = simulate_codes(sizes, target, folder)
    offsets = equation_offsets(sizes, fits, target, simulated)
    centred = centred_aims(levels, worst_margins(measured_table(sizes, fits), offsets, windows), windows)

    # where the centred sizes break a constraint, the brown-out aims go part of the way back to
    # their targets; they hold the supply current and the steps, which the release does not enter
    aims = dict(levels)
    for share in AIM_SHARES:
        trial = {key: round(levels[key] + (1.0 if key == "por_release" else share) * (centred[key] - levels[key]), 4)
                 for key in levels}
        if max(abs(trial[key] - levels[key]) for key in levels) <= AIM_TOLERANCE:
            break
        aimed = copy.deepcopy(sizes)
        trim_all(aimed, target, folder, length, trial, *AIM_TRIM)
        broken, _ = violations(aimed, fits, dict(target, levels=trial), on_target=False, windows=windows)
        if max(amount for _, amount in broken) <= 0 and block.area(aimed) <= max(AREA_LIMIT, block.area(sizes)):
            sizes, aims = aimed, trial
            simulated = simulate_codes(sizes, target, folder)
            offsets = equation_offsets(sizes, fits, target, simulated)
            break

    predicted = predict(sizes, fits, corner["process"], corner["temp"], corner["vref"])
    predicted["area"] = area
    predicted["length"] = length
    predicted["aims"] = aims
    predicted["offsets"] = offsets
    predicted["supply"], predicted["supply_corner"] = worst_supply(sizes, fits)
    return sizes, simulated, predicted, devices


def trim_all(sizes, target, folder, length, aims, spread, steps):
    """The trims in ngspice at the target's corner towards the aims, each within spread of the
    size it starts from. The release first, so that every trim run releases; the switched
    composites set codes 10 and 00, and the release is trimmed again last, because the bod
    trigger's rising trip can hold it back."""
    def por_width(sizes):
        return sizes["por"]["w1"] * POR_LENGTH / sizes["por"]["l1"]

    narrow = {"spread": spread, "steps": steps}
    trim(sizes, target, folder, set_por, BRACKETS["por"], "00", "release", aims["por_release"], False,
         por_width(sizes), **narrow)
    trim(sizes, target, folder, set_composite("b", length), bracket("b", length), "10", "assert", aims["bod10"], True,
         sizes["bod"]["composite_b"]["w1"], **narrow)
    trim(sizes, target, folder, set_composite("c", length), bracket("c", length), "00", "assert", aims["bod00"], True,
         sizes["bod"]["composite_c"]["w1"], **narrow)
    trim(sizes, target, folder, set_hold, BRACKETS["hold"], "11", "assert", aims["bod11"], True,
         sizes["logic"]["hold"]["ln"], **narrow)
    trim(sizes, target, folder, set_por, BRACKETS["por"], "00", "release", aims["por_release"], False,
         por_width(sizes), **narrow)


def equation_offsets(sizes, fits, target, simulated):
    """ngspice minus the equations for each level at the target's corner; a level that either misses is 0."""
    corner = target["corner"]
    predicted = predict(sizes, fits, corner["process"], corner["temp"], corner["vref"])
    measured = {"por_release": simulated["00"]["release"]}
    measured.update({f"bod{code}": simulated[code]["assert"] for code in CODES})
    return {key: (0.0 if None in (measured[key], predicted[level_name(key)]) else measured[key] - predicted[level_name(key)])
            for key in WINDOWS}


def corner_summary(sizes, fits, windows=WINDOWS):
    """Spread of the predicted levels over every corner, and the corners outside the windows."""
    rows = corner_table(sizes, fits)
    lines = ["| Level | Window | Lowest | Highest | Outside | Worst corner |", "|---|---|---|---|---|---|"]
    for key, (low, high) in windows.items():
        name = level_name(key)
        found = [(values[name], where) for where, values in rows]
        missing = [where for value, where in found if value is None]
        present = [(value, where) for value, where in found if value is not None]
        outside = [(value, where) for value, where in present if not low <= value <= high]
        worst = max(outside, key=lambda item: max(low - item[0], item[0] - high), default=None)
        label = "none" if worst is None else f"{worst[0]:.3f} V at {worst[1][0]} {worst[1][1]} C, VREF {worst[1][2]}, R {worst[1][3]}"
        lowest = f"{min(present)[0]:.3f}" if present else "none"
        highest = f"{max(present)[0]:.3f}" if present else "none"
        lines.append(f"| {key} | {low:.2f} to {high:.2f} | {lowest} | {highest} | "
                     f"{len(outside) + len(missing)} of {len(rows)} | {label} |")
    return lines


def report(target_path, sizes, simulated, predicted, devices, target, fits=None, seconds=None):
    corner = target["corner"]
    rows = [("POR release", "por_release", predicted["release"], simulated["00"]["release"]),
            ("POR falling trip", None, predicted["por_fall"], simulated["00"]["por_fall"])]
    for code in CODES:
        rows.append((f"BOD assert, code {code}", f"bod{code}", predicted[f"bod{code}"], simulated[code]["assert"]))
    lines = [f"# porbod sizing at {corner['process']}, {corner['temp']} C, VREF {corner['vref']} V", "",
             f"Made by `padtripsizer size {target_path}`. The levels are in volts of VDD. The equations take the "
             f"devices from fits/porbod.json over weak and strong inversion; the simulated levels come "
             f"from {TRIM_RAMP:g} V/ms ramps of the schematic in ngspice, which trim the widths."
             + ("" if seconds is None else f" The sizing took {seconds:.0f} s with {JOBS} jobs."), "",
             f"Square-law figures of the detector sizing: K'n {devices.kn * 1e6:.1f} uA/V2, Vtn {devices.vtn:.3f} V, "
             f"K'p {devices.kp * 1e6:.1f} uA/V2, |Vtp| {devices.vtp:.3f} V.", "",
             "The aim is the level at the target's corner that centres the measured spread of the level in "
             f"its window (the table of measured margins below), a brown-out level within {ON_TARGET * 1000:.0f} mV of "
             "its target, and the trims aim at it. Where the centred sizes would break a constraint, the brown-out aims go halfway back, and then "
             "every target stays its aim.", "",
             "| Level | Target | Aim | Equations | ngspice |", "|---|---|---|---|---|"]
    def show(value):
        return "none" if value is None else f"{value:.3f}"
    aims = predicted.get("aims", target["levels"])
    for label, key, eq, sim in rows:
        goal = f"{target['levels'][key]:.3f}" if key else ""
        aimed = f"{aims[key]:.3f}" if key else ""
        lines.append(f"| {label} | {goal} | {aimed} | {show(eq)} | {show(sim)} |")
    lines += ["", f"By the equations the power-up hold resets the latch below {show(predicted['hold'])} V, and the "
              f"BOD trigger alone would assert code 11 at {show(predicted['trip11'])} V. M1 carries "
              f"{TURN_ON_CURRENT * 1e9:.0f} nA at {show(predicted['turn_on'])} V.", "",
              f"The switched composites are {predicted['length']:g} um long, the length of least drawn area "
              f"({SWITCHED_LENGTHS} tried by optuna, {TRIALS} trials, seed {SEED}). Area predicted from the "
              f"equation widths: {predicted['area']:.1f} um2; drawn with the trimmed widths: {block.area(sizes):.1f} um2 "
              f"({(block.area(sizes) / predicted['area'] - 1) * 100:+.1f} %)"
              + (f", over the specification's {AREA_LIMIT:g} um2 at the {AREA_TRIES} least lengths tried."
                 if block.area(sizes) > AREA_LIMIT else "."), "",
              f"The static supply current at {SUPPLY_VDD:g} V is predicted at {predicted['supply'] * 1e6:.2f} uA "
              f"at most, at {supply_corner(predicted['supply_corner'])}, against a budget of "
              f"{target['budget']['supply_ua']:g} uA."]
    if fits is not None:
        lines += ["", "Predicted levels over the five processes, -40, 50 and 125 C, VREF 0.98 and 1.02 V and the "
                  "low and high resistor corners, against the windows of the target (each level within 200 mV of its "
                  "target, which are the specification's windows at the default target):", ""]
        lines += corner_summary(sizes, fits, windows_of(target["levels"]))
        lines += ["", f"Measured margins by the equations: each level at the same 60 corners, moved by the lag of VH "
                  f"on the {FAST_RAMP / 1e3:g} V/ms ramp (CT at its low and high corner, R1 and the diode M2), up "
                  f"for the release and down for the brown-out levels, 120 values a level. G.a comes from the gain "
                  f"of VREF into the level, 1/(1 - G.a). The M2 term is the shift of the level per volt of the "
                  f"threshold of M2 (c_N with that gain), and the NMOS and PMOS terms the shift per volt of the "
                  f"threshold of every device of that kind, triggers included, all at tt, 50 C, VREF 1.0 V; the slope runs from -40 to 125 C at tt. VL is "
                  f"the tap of R1, so there is no divider term. Every value carries the level's offset, ngspice less "
                  f"the equations at the target's corner ({offset_text(predicted.get('offsets'))}).", ""]
        lines += margin_summary(sizes, fits, predicted.get("offsets"), windows_of(target["levels"]))
    return "\n".join(lines) + "\n"


def offset_text(offsets):
    if not offsets:
        return "none taken"
    return ", ".join(f"{key} {value * 1e3:+.0f} mV" for key, value in offsets.items())


def margin_summary(sizes, fits, offsets=None, windows=WINDOWS):
    margins = worst_margins(measured_table(sizes, fits), offsets, windows)
    found = coefficients(sizes, fits)
    lines = ["| Level | Lowest | Highest | Worst margin | Worst corner | G.a | M2 term | NMOS term | PMOS term | Slope (mV/K) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for key in WINDOWS:
        item, terms = margins[key], found[key]
        margin, value, where = item["worst"]
        label = "no level" if value is None else f"{margin * 1e3:+.0f} mV"
        corner = f"{where[0]} {where[1]} C, VREF {where[2]}, R {where[3]}, C {where[4]}"
        spread = [("none" if item[side] is None else f"{item[side]:.3f}") for side in ("lowest", "highest")]
        coefficients_text = ["none"] * 5 if terms is None else [
            f"{terms['ga']:.2f}", f"{terms['c_n']:+.2f}", f"{terms['nmos']:+.2f}", f"{terms['pmos']:+.2f}",
            f"{terms['slope'] * 1e3:+.2f}"]
        lines.append(f"| {key} | {spread[0]} | {spread[1]} | {label} | {corner} | " + " | ".join(coefficients_text) + " |")
    return lines


def block_of(path):
    try:
        return tomllib.loads(Path(path).read_text()).get("block", "porbod")
    except (OSError, ValueError):
        return "porbod"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    targets = [argument for argument in arguments if argument.endswith(".toml")]
    if targets and block_of(targets[0]) == "ldo":
        from padtripsizer import ldo
        return ldo.main(arguments)
    parser = argparse.ArgumentParser(prog="padtripsizer size", description="Size porbod from a target file.")
    parser.add_argument("target", help="target TOML, such as designs/porbod/target.toml")
    parser.add_argument("--out", help="sizes JSON (default: sizes.json beside the target)")
    parser.add_argument("--fits", default=str(FITS), help="device fits (default: fits/porbod.json)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="processes and ngspice runs at once (default: every core)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    global JOBS
    JOBS = args.jobs
    try:
        target = read_target(args.target)
        fits = fit.load(args.fits)
        started = time.monotonic()
        with tempfile.TemporaryDirectory(prefix="size-") as folder:
            sizes, simulated, predicted, devices = size(target, folder, fits)
        seconds = time.monotonic() - started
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
    text = report(args.target, sizes, simulated, predicted, devices, target, fits, seconds)
    out.with_name("size-report.md").write_text(text)
    print(text, end="")
    return 0
