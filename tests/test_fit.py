import json
import math

import pytest

from padtripsizer import equations, fit, kit, spice
from padtripsizer.fit import FitError

PROCESS = "tt"
TEMP = 50
NMOS = (80.0, 2.0)
PMOS = (0.42, 20.0)
HAND_POINTS = (1.3, 1.6)
THIRD_LENGTH = 50.0


@pytest.fixture(scope="module")
def fits():
    return fit.load(fit.ROOT / fit.OUT)


def entry(fits, kind, geometry):
    return fits["mos"][kind][PROCESS][str(TEMP)][fit.geometry_key(*geometry)]


def bias_points(fits):
    """Diode-connected points by source name as (kind, geometry, |Vgs|)."""
    points = {f"vh{index}": ("nmos", NMOS, vgs) for index, vgs in enumerate(HAND_POINTS)}
    for kind, geometry in (("nmos", NMOS), ("pmos", PMOS)):
        vth = entry(fits, kind, geometry)["vth"]
        points[f"v{kind[0]}weak"] = (kind, geometry, round(vth - 0.2, 3))
        points[f"v{kind[0]}strong"] = (kind, geometry, round(vth + 0.6, 3))
    return points


@pytest.fixture(scope="module")
def simulated(fits, tmp_path_factory):
    points = bias_points(fits)
    lines = ["diode-connected points and a resistor", *kit.model_lines(PROCESS), f".temp {TEMP}"]
    for index, (name, (kind, (w, l), vgs)) in enumerate(points.items()):
        sign = 1 if kind == "nmos" else -1
        lines += [f"{name} g{index} 0 {sign * vgs:g}",
                  f"xm{index} g{index} g{index} 0 0 {fit.DEVICES[kind]} W={w:g} L={l:g} nf=1"]
    lines += ["vr r 0 0.1", f"xr r 0 0 {kit.resistor(fit.RESISTOR_WIDTH)} l={THIRD_LENGTH:g}"]
    lines += [".control", "op"]
    for name in [*points, "vr"]:
        lines += [f"let i_{name} = abs(i({name}))", f"print i_{name}"]
    lines += [".endc", ".end", ""]
    found = spice.run("\n".join(lines), tmp_path_factory.mktemp("fit"), expect=[f"i_{name}" for name in [*points, "vr"]])
    return points, found


def test_strong_fit_matches_a_hand_fit(fits, simulated):
    _, found = simulated
    roots = [math.sqrt(found[f"i_vh{index}"]) for index in range(len(HAND_POINTS))]
    slope = (roots[1] - roots[0]) / (HAND_POINTS[1] - HAND_POINTS[0])
    vth = HAND_POINTS[0] - roots[0] / slope
    k_prime = 2.0 * slope ** 2 * NMOS[1] / NMOS[0]

    strong = entry(fits, "nmos", NMOS)["strong"]
    assert strong["k_prime"] == pytest.approx(k_prime, rel=0.3)
    assert strong["vth"] == pytest.approx(vth, abs=0.03)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_ekv_current_in_weak_and_strong_inversion(fits, simulated, kind):
    points, found = simulated
    for region, limit in (("weak", 1.5), ("strong", 1.1)):
        name = f"v{kind[0]}{region}"
        _, (w, l), vgs = points[name]
        ratio = fit.ekv_current(entry(fits, kind, (w, l)), w, l, vgs, 0.0, TEMP) / found[f"i_{name}"]
        assert 1 / limit < ratio < limit, f"{kind} {region} at {vgs} V: model over simulation is {ratio:.3f}"


@pytest.mark.parametrize("vgs, vsb, temp", [(0.4, 0.0, -40), (0.9, 0.0, 50), (2.2, 1.0, 125), (1.5, 0.5, 50)])
def test_ekv_current_agrees_with_the_sizer_in_saturation(vgs, vsb, temp):
    device = {"k_prime": 1.2e-4, "vth": 0.75, "n": 1.4, "theta": 0.3, "gamma": 0.6}
    ut = equations.thermal_voltage(temp)
    sizer = equations.ekv_current(device, 4.0, ut, vgs + vsb, vsb, math.inf)
    assert fit.ekv_current(device, 2.0, 0.5, vgs, vsb, temp) == pytest.approx(sizer, rel=1e-6)


def test_resistor_fit_at_a_third_length(fits, simulated):
    _, found = simulated
    res = fits["res"]["typ"][str(TEMP)]
    ohms = 2 * res["head"] + res["sheet"] * THIRD_LENGTH / res["width"]
    assert ohms == pytest.approx(0.1 / found["i_vr"], rel=0.02)


def test_load_missing_file_raises(tmp_path):
    with pytest.raises(FitError, match="missing"):
        fit.load(tmp_path / "porbod.json")


def test_load_garbled_json_raises(tmp_path, root):
    path = tmp_path / "porbod.json"
    path.write_text((root / fit.OUT).read_text()[:-200])
    with pytest.raises(FitError, match="not valid JSON"):
        fit.load(path)


def test_load_without_a_corner_raises(tmp_path, fits):
    cut = json.loads(json.dumps(fits))
    del cut["mos"]["pmos"]["sf"]["-40"]
    path = tmp_path / "porbod.json"
    path.write_text(json.dumps(cut))
    with pytest.raises(FitError, match="no key '-40'"):
        fit.load(path)


def test_garbled_sweep_line_raises(tmp_path):
    _, columns = fit.mos_deck(PROCESS, TEMP)
    points = fit.sweep_points()
    rows = [" ".join(["v-sweep", *columns])]
    rows += [" ".join([f"{vgs:.8e}"] + ["1.0e-06"] * len(columns)) for vgs in points]
    rows[5] = rows[5].replace("1.0e-06", "1.0e-0x", 1)
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(FitError, match="garbled"):
        fit.read_sweep(path, columns)
