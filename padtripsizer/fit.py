"""Fits of the kit's 5 V transistors and passives from ngspice sweeps."""

import argparse
import json
import math
import os
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import equations, kit, spice

ROOT = Path(__file__).resolve().parents[1]
OUT = Path("fits/porbod.json")
WORK = Path("build/fit")
GENERATED = "padtripsizer fit"

DEVICES = {"nmos": kit.NMOS, "pmos": kit.PMOS}
TEMPS = (-40, 50, 125)
GEOMETRIES = {
    "nmos": ((0.75, 0.5), (0.55, 2.0), (80.0, 2.0), (0.42, 20.0), (0.42, 4.0), (0.42, 0.5),
             # the hold's pull-down, over the lengths of its trim
             (0.42, 1.0), (0.42, 2.0), (0.42, 8.0),
             # the BOD input pair: its threshold is 32 mV over that of the 0.42 um device at tt,
             # 50 C, which would otherwise stand in for it
             (1.5, 1.0)),
    "pmos": ((40.0, 0.5), (4.0, 0.5), (0.42, 20.0), (0.84, 20.0), (0.42, 1.0), (0.84, 0.5), (1.0, 0.5),
             # the switched composites, over the lengths that size may pick
             *((width, length) for length in (4.0, 6.0, 8.0, 10.0, 15.0, 20.0) for width in (0.42, 1.0, 2.5, 6.0)
               if (width, length) != (0.42, 20.0))),
}

BODY_BIAS = 1.0
SWEEP = (0.1, 2.5, 0.01)
BOLTZMANN = 8.617333262e-5

# inversion coefficients (Id over the EKV specific current) that bound the
# ranges; points under FIT_BOTTOM are left out of the EKV and body fits
FIT_BOTTOM = 1e-4
WEAK_BOTTOM = 1e-3
WEAK = 0.1
STRONG = 10.0
# the square law is fitted over this overdrive above the EKV threshold (V)
SQUARE_OVERDRIVE = (0.5, 0.9)

# gmin is lowered so that its drain leakage (about 10 fA) stays far below the
# floor, and points under the floor are left out of every fit
GMIN = 1e-15
FLOOR = 1e-12

RESISTOR_WIDTH = 0.35
RESISTOR_LENGTHS = (2.0, 20.0, 200.0)
RESISTOR_BIAS = 0.1
PLATES = ((5.0, 5.0), (10.0, 10.0), (30.0, 30.0), (10.0, 40.0))
FREQUENCY = 1e6

# largest accepted errors, weak in decades of Id and the rest relative; the EKV
# model has no mobility reduction, so L = 0.5 devices near 2.5 V miss by up to
# about 65 % and the strong bounds are set loose to pass them
BOUNDS = {
    "main": {"weak": 0.2, "strong": 0.8},
    "body": {"weak": 0.25, "strong": 0.8},
    "square": {"strong": 0.3},
    "subthreshold": {"weak": 0.1},
    "res": {"relative": 0.005},
    "mim": {"relative": 0.005},
}


class FitError(RuntimeError):
    pass


def square_law(kind, w, l, process="tt", temp=50, vgs=(0.9, 1.2), folder=None):
    """K' in A/V^2 and Vth in V (a magnitude for both kinds) from two diode-connected points."""
    if kind not in DEVICES:
        raise FitError(f"unknown device kind {kind!r}")
    sign = 1 if kind == "nmos" else -1
    steps = "\n".join(f"alter vg dc = {sign * value:g}\nop\nlet id_{n} = abs(i(vg))\nprint id_{n}"
                      for n, value in enumerate(vgs))
    deck = f"""square-law points of {DEVICES[kind]}
{chr(10).join(kit.model_lines(process))}
.temp {temp}
vg g 0 0
xm g g 0 0 {DEVICES[kind]} W={w:g} L={l:g} nf=1
.control
{steps}
.endc
.end
"""
    names = [f"id_{n}" for n in range(len(vgs))]
    with tempfile.TemporaryDirectory() as scratch:
        found = spice.run(deck, folder or scratch, expect=names, name=f"fit_{kind}")
    roots = [math.sqrt(found[name]) for name in names]

    # sqrt(Id) = sqrt(K' W / 2L) (Vgs - Vth) through the two points
    slope = (roots[1] - roots[0]) / (vgs[1] - vgs[0])
    if slope <= 0:
        raise FitError(f"{kind} W={w} L={l}: current does not grow with Vgs")
    vth = vgs[0] - roots[0] / slope
    k_prime = 2.0 * slope ** 2 * l / w
    return k_prime, vth


def geometry_key(w, l):
    return f"{w:g}x{l:g}"


# the same model as equations.ekv_current in saturation, kept here over arrays in the log domain and with
# k/q to ten digits, because the sizer's copy moves a dozen committed fits in their fifth digit (test_fit
# holds the two together)
def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15)


def _log_softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x < -30.0, x, np.log(np.logaddexp(0.0, np.maximum(x, -30.0))))


def _log_ekv(k_prime, vth, n, ratio, vgs, ut, theta=0.0):
    # the mobility falls with the overdrive, taken smoothly as 2 n Ut ln(1 + e^((Vgs - Vth) / 2 n Ut))
    softplus = _log_softplus((vgs - vth) / (2.0 * n * ut))
    overdrive = 2.0 * n * ut * np.exp(softplus)
    return math.log(2.0 * n * k_prime * ratio * ut * ut) + 2.0 * softplus - np.log1p(theta * overdrive)


def ekv_current(fit, w, l, vgs, vsb=0.0, temp=50):
    """Saturation current in A of one fitted device, Vgs and Vsb as magnitudes for either kind."""
    vsb = np.asarray(vsb, dtype=float)
    vth = fit["vth"] + fit["gamma"] * (np.sqrt(equations.PHI + vsb) - math.sqrt(equations.PHI))
    current = np.exp(_log_ekv(fit["k_prime"], vth, fit["n"], w / l, np.asarray(vgs, dtype=float),
                              thermal_voltage(temp), fit.get("theta", 0.0)))
    return float(current) if current.ndim == 0 else current


def sweep_points():
    start, stop, step = SWEEP
    return start + step * np.arange(round((stop - start) / step) + 1)


def devices():
    """Every transistor of a deck as (kind, geometry, body bias), in column order."""
    return [(kind, geometry, body)
            for kind, geometries in GEOMETRIES.items()
            for geometry in geometries
            for body in (0.0, BODY_BIAS)]


def mos_deck(process, temp):
    start, stop, step = SWEEP
    lines = [f"diode-connected sweeps of the 5 V devices at {process} {temp} C",
             *kit.model_lines(process),
             f".option gmin={GMIN:g}",
             f".temp {temp}",
             "vg gn 0 0",
             "eg gp 0 gn 0 -1",
             f"vbn bn 0 {-BODY_BIAS:g}",
             f"vbp bp 0 {BODY_BIAS:g}"]
    columns = []
    for index, (kind, (w, l), body) in enumerate(devices()):
        gate = "gn" if kind == "nmos" else "gp"
        bulk = "0" if not body else ("bn" if kind == "nmos" else "bp")
        lines += [f"va{index} {gate} d{index} 0",
                  f"xm{index} d{index} {gate} 0 {bulk} {DEVICES[kind]} W={w:g} L={l:g} nf=1"]
        columns.append(f"i(va{index})")
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vg {start:g} {stop:g} {step:g}",
              f"wrdata sweep.txt {' '.join(columns)}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), columns


def read_sweep(path, columns):
    if not path.exists():
        raise FitError(f"{path}: ngspice wrote no sweep data")
    text = path.read_text().splitlines()
    if not text:
        raise FitError(f"{path}: the sweep data is empty")
    header = text[0].split()
    if header[1:] != columns:
        raise FitError(f"{path}: header {' '.join(header[:4])} ... does not name the {len(columns)} expected currents")
    rows = []
    for number, line in enumerate(text[1:], start=2):
        try:
            row = [float(value) for value in line.split()]
        except ValueError:
            row = []
        if len(row) != len(columns) + 1:
            raise FitError(f"{path}: line {number} is garbled, it must hold {len(columns) + 1} numbers")
        rows.append(row)
    data = np.array(rows)
    points = sweep_points()
    if len(rows) != len(points):
        raise FitError(f"{path}: expected {len(points)} sweep points, found {len(rows)}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: the sweep data holds a value that is not finite")
    if not np.allclose(data[:, 0], points, atol=1e-6):
        raise FitError(f"{path}: the sweep voltages do not run from {SWEEP[0]} to {SWEEP[1]} V")
    return data[:, 0], np.abs(data[:, 1:])


def run_mos(process, temp, work):
    deck, columns = mos_deck(process, temp)
    folder = Path(work) / f"mos_{process}_{temp}"
    (folder / "sweep.txt").unlink(missing_ok=True)
    spice.run(deck, folder, name="sweep")
    return read_sweep(folder / "sweep.txt", columns)


def passive_deck(corner, temp):
    lines = [f"resistors and MiM plates at {corner} {temp} C",
             *kit.model_lines("tt", res=corner, cap=corner),
             f".temp {temp}"]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines += [f"vr{index} r{index} 0 {RESISTOR_BIAS:g}",
                  f"xr{index} r{index} 0 0 {kit.resistor(RESISTOR_WIDTH)} l={length:g}"]
    for index, (w, l) in enumerate(PLATES):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1",
                  f"xc{index} c{index} 0 {kit.CAPACITOR} w={w:g} l={l:g}"]
    lines += [".control", "op"]
    for index in range(len(RESISTOR_LENGTHS)):
        lines += [f"let res_{index} = {RESISTOR_BIAS:g} / abs(i(vr{index}))", f"print res_{index}"]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(len(PLATES)):
        lines += [f"let cap_{index} = abs(imag(i(vc{index}))) / (2 * pi * {FREQUENCY:g})", f"print cap_{index}"]
    lines += [".endc", ".end", ""]
    names = [f"res_{index}" for index in range(len(RESISTOR_LENGTHS))]
    names += [f"cap_{index}" for index in range(len(PLATES))]
    return "\n".join(lines), names


def run_passive(corner, temp, work):
    deck, names = passive_deck(corner, temp)
    found = spice.run(deck, Path(work) / f"passive_{corner}_{temp}", expect=names, name="passive")
    for name in names:
        if found[name] <= 0:
            raise FitError(f"passive deck at {corner} {temp} C: {name} = {found[name]} is not positive")
    resistances = np.array([found[f"res_{index}"] for index in range(len(RESISTOR_LENGTHS))])
    capacitances = np.array([found[f"cap_{index}"] for index in range(len(PLATES))])
    return resistances, capacitances


def _weights(coefficient):
    # weak, moderate and strong inversion carry the same total weight, however many points each has
    kept = coefficient >= FIT_BOTTOM
    region = np.digitize(coefficient, [WEAK, STRONG])
    weights = np.zeros_like(coefficient)
    for index in range(3):
        members = kept & (region == index)
        if members.any():
            weights[members] = 1.0 / math.sqrt(members.sum())
    return weights


def _solve(residual, start, weights, scale, lower, upper, label):
    try:
        result = least_squares(residual, start, args=(weights,), x_scale=scale, bounds=(lower, upper))
    except ValueError as error:
        raise FitError(f"{label}: the fit failed ({error})") from None
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"{label}: the fit did not converge ({result.message})")
    return result.x


def _ranges(current, i_spec):
    coefficient = current / i_spec
    weak = (current >= FLOOR) & (coefficient >= WEAK_BOTTOM) & (coefficient <= WEAK)
    return weak, coefficient >= STRONG


def _errors(model, current, weak, strong):
    log_error = float(np.max(np.abs(np.log10(model[weak] / current[weak])))) if weak.any() else math.nan
    relative = float(np.max(np.abs(model[strong] / current[strong] - 1.0))) if strong.any() else math.nan
    return {"weak": log_error, "strong": relative}


def _enough(mask, what, label, least=5):
    if mask.sum() < least:
        raise FitError(f"{label}: only {mask.sum()} points in the {what} range")


def fit_mos(vgs, current, body_current, w, l, temp, label):
    """EKV, square-law and subthreshold fits of one diode-connected device, with their errors."""
    ut = thermal_voltage(temp)
    ratio = w / l

    used = current >= FLOOR
    _enough(used, "fitted", label)
    volts, logs = vgs[used], np.log(current[used])

    def residual(guess, weights):
        return weights * (_log_ekv(math.exp(guess[0]), guess[1], guess[2], ratio, volts, ut, guess[3]) - logs)

    start = np.array([math.log(1e-4), 0.8, 1.5, 0.2])
    lower, upper = [math.log(1e-7), -0.5, 1.0, 0.0], [math.log(1e-2), 2.5, 4.0, 5.0]
    scale = [1.0, 0.1, 0.1, 0.1]
    solution = _solve(residual, start, np.ones_like(volts), scale, lower, upper, label)
    for _ in range(3):
        i_spec = 2.0 * solution[2] * math.exp(solution[0]) * ratio * ut * ut
        solution = _solve(residual, solution, _weights(np.exp(logs) / i_spec), scale, lower, upper, label)
    k_prime, vth, n, theta = math.exp(solution[0]), solution[1], solution[2], solution[3]
    i_spec = 2.0 * n * k_prime * ratio * ut * ut

    errors = {}
    weak, strong = _ranges(current, i_spec)
    _enough(weak, "weak", label)
    _enough(strong, "strong", label)
    errors["main"] = _errors(np.exp(_log_ekv(k_prime, vth, n, ratio, vgs, ut, theta)), current, weak, strong)

    # square law over the lower part of strong inversion
    window = (vgs - vth >= SQUARE_OVERDRIVE[0]) & (vgs - vth <= SQUARE_OVERDRIVE[1])
    _enough(window, "square-law", label)
    slope, offset = np.polyfit(vgs[window], np.sqrt(current[window]), 1)
    if slope <= 0:
        raise FitError(f"{label}: the current does not grow with Vgs in strong inversion")
    square = {"k_prime": 2.0 * slope * slope / ratio, "vth": -offset / slope}
    model = 0.5 * square["k_prime"] * ratio * np.maximum(vgs - square["vth"], 0.0) ** 2
    errors["square"] = {"strong": float(np.max(np.abs(model[window] / current[window] - 1.0)))}

    # subthreshold exponential, its current taken at the EKV threshold
    slope, offset = np.polyfit(vgs[weak] - vth, np.log(current[weak]), 1)
    if slope <= 0:
        raise FitError(f"{label}: the current does not grow with Vgs in weak inversion")
    subthreshold = {"n": 1.0 / (slope * ut), "i_spec": math.exp(offset)}
    model = subthreshold["i_spec"] * np.exp((vgs - vth) * slope)
    errors["subthreshold"] = {"weak": float(np.max(np.abs(np.log10(model[weak] / current[weak]))))}

    # body effect, with k_prime and n held
    used = body_current >= FLOOR
    _enough(used, "body-biased", label)
    volts, logs = vgs[used], np.log(body_current[used])

    def body_residual(guess, weights):
        return weights * (_log_ekv(k_prime, guess[0], n, ratio, volts, ut, theta) - logs)

    limits = [vth - 0.5], [vth + 2.0]
    shifted = _solve(body_residual, [vth + 0.2], np.ones_like(volts), [0.1], *limits, label)
    for _ in range(3):
        shifted = _solve(body_residual, shifted, _weights(np.exp(logs) / i_spec), [0.1], *limits, label)
    gamma = (shifted[0] - vth) / (math.sqrt(equations.PHI + BODY_BIAS) - math.sqrt(equations.PHI))
    weak, strong = _ranges(body_current, i_spec)
    model = np.exp(_log_ekv(k_prime, shifted[0], n, ratio, vgs, ut, theta))
    errors["body"] = _errors(model, body_current, weak, strong)

    figures = {"k_prime": k_prime, "vth": vth, "n": n, "theta": theta, "gamma": gamma,
               "strong": square, "weak": subthreshold}
    return figures, errors


def fit_resistor(resistances, label):
    lengths = np.array(RESISTOR_LENGTHS)
    slope, offset = np.polyfit(lengths, resistances, 1)
    figures = {"width": RESISTOR_WIDTH, "sheet": slope * RESISTOR_WIDTH, "head": offset / 2.0}
    if figures["sheet"] <= 0:
        raise FitError(f"{label}: the resistance does not grow with length")
    model = 2.0 * figures["head"] + figures["sheet"] * lengths / RESISTOR_WIDTH
    return figures, {"res": {"relative": float(np.max(np.abs(model / resistances - 1.0)))}}


def fit_mim(capacitances, label):
    plates = np.array(PLATES)
    terms = np.column_stack([plates[:, 0] * plates[:, 1], 2.0 * (plates[:, 0] + plates[:, 1])])
    (area, perimeter), *_ = np.linalg.lstsq(terms, capacitances, rcond=None)
    if area <= 0:
        raise FitError(f"{label}: the capacitance does not grow with plate area")
    model = terms @ np.array([area, perimeter])
    error = float(np.max(np.abs(model / capacitances - 1.0)))
    return {"area": area, "perimeter": perimeter}, {"mim": {"relative": error}}


def _rounded(value):
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    return float(f"{value:.5g}")


def fit_all(work, workers=None):
    """Every fit and its errors, from decks run in parallel with one ngspice thread each."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        for process in kit.PROCESSES:
            for temp in TEMPS:
                jobs[("mos", process, temp)] = pool.submit(run_mos, process, temp, work)
        for corner in kit.PASSIVE_CORNERS:
            for temp in TEMPS:
                jobs[("passive", corner, temp)] = pool.submit(run_passive, corner, temp, work)
        results = {key: job.result() for key, job in jobs.items()}

    fits = {"generated": GENERATED, "phi": equations.PHI,
            "mos": {kind: {} for kind in GEOMETRIES}, "res": {}, "mim": {}}
    errors = []
    columns = devices()
    for process in kit.PROCESSES:
        for temp in TEMPS:
            vgs, currents = results[("mos", process, temp)]
            for index in range(0, len(columns), 2):
                kind, (w, l), _ = columns[index]
                label = f"{kind} {geometry_key(w, l)} {process} {temp} C"
                figures, found = fit_mos(vgs, currents[:, index], currents[:, index + 1], w, l, temp, label)
                entry = fits["mos"][kind].setdefault(process, {}).setdefault(str(temp), {})
                entry[geometry_key(w, l)] = _rounded(figures)
                errors.append((label, found))
    for corner in kit.PASSIVE_CORNERS:
        for temp in TEMPS:
            resistances, capacitances = results[("passive", corner, temp)]
            label = f"{corner} {temp} C"
            res, found_res = fit_resistor(resistances, f"resistor {label}")
            mim, found_mim = fit_mim(capacitances, f"mim {label}")
            fits["res"].setdefault(corner, {})[str(temp)] = _rounded(res)
            fits["mim"].setdefault(corner, {})[str(temp)] = _rounded(mim)
            errors.append((f"resistor {label}", found_res))
            errors.append((f"mim {label}", found_mim))
    return fits, errors


def check(errors):
    """Worst value and label by (fit, range), and a message for every bound that is broken."""
    worst = {}
    for label, found in errors:
        for name, ranges in found.items():
            for where, value in ranges.items():
                if math.isnan(value):
                    continue
                key = (name, where)
                if key not in worst or value > worst[key][0]:
                    worst[key] = (value, label)
    broken = [f"{name} fit, {where} range: {value:.3g} at {label} is above the bound {BOUNDS[name][where]:g}"
              for (name, where), (value, label) in worst.items() if value > BOUNDS[name][where]]
    return worst, broken


def _show(where, value):
    if math.isnan(value):
        return "-"
    return f"{value:.3f} dec" if where == "weak" else f"{100 * value:.1f} %"


def report(errors, worst):
    lines = []
    for label, found in errors:
        parts = [f"{name} {where} {_show(where, value)}"
                 for name, ranges in found.items() for where, value in ranges.items()]
        lines.append(f"{label}: {', '.join(parts)}")
    lines.append("")
    lines.append("worst fit errors (weak range in decades of Id, the others relative):")
    for (name, where), (value, label) in worst.items():
        bound = _show(where, BOUNDS[name][where])
        lines.append(f"  {name} {where}: {_show(where, value)} at {label} (bound {bound})")
    return "\n".join(lines) + "\n"


def load(path=None):
    """Fits written by this command, with every process, temperature, geometry and passive corner present."""
    path = Path(path) if path else ROOT / OUT
    try:
        fits = json.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path} is missing, run padtripsizer fit to write it") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path} is not valid JSON ({error})") from None
    if not isinstance(fits, dict):
        raise FitError(f"{path} does not hold a JSON object")

    def number(*keys):
        table, where = fits, "the file"
        for depth, key in enumerate(keys, start=1):
            if not isinstance(table, dict) or key not in table:
                raise FitError(f"{path}: {where} has no key {key!r}")
            table = table[key]
            where = ".".join(keys[:depth])
        if not isinstance(table, (int, float)) or isinstance(table, bool):
            raise FitError(f"{path}: {where} is not a number")

    number("phi")
    for kind, geometries in GEOMETRIES.items():
        for process in kit.PROCESSES:
            for temp in TEMPS:
                for w, l in geometries:
                    device = ("mos", kind, process, str(temp), geometry_key(w, l))
                    for name in ("k_prime", "vth", "n", "theta", "gamma"):
                        number(*device, name)
                    for part, name in (("strong", "k_prime"), ("strong", "vth"), ("weak", "n"), ("weak", "i_spec")):
                        number(*device, part, name)
    for corner in kit.PASSIVE_CORNERS:
        for temp in TEMPS:
            for name in ("width", "sheet", "head"):
                number("res", corner, str(temp), name)
            for name in ("area", "perimeter"):
                number("mim", corner, str(temp), name)
    return fits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="padtripsizer fit",
                                     description="Fit the 5 V transistors and the passives of the kit from ngspice sweeps.")
    parser.add_argument("--out", default=str(OUT), help="fits JSON (default: %(default)s)")
    parser.add_argument("--work", default=str(WORK), help="folder of the ngspice runs (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs (default: %(default)s)")
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        fits, errors = fit_all(args.work, args.jobs)
    except (FitError, kit.KitError, spice.SimulationError) as error:
        print(f"padtripsizer fit: {error}", file=sys.stderr)
        return 1
    worst, broken = check(errors)
    print(report(errors, worst), end="")
    if broken:
        print("padtripsizer fit: nothing written, a fit is worse than its bound:\n  " + "\n  ".join(broken),
              file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(fits, indent=1) + "\n")
    print(f"wrote {out} in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
