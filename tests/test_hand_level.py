import json

import pytest
from scipy.optimize import brentq

from padtripsizer import equations, fit, size

CASE = "case01"


def table_release(root):
    """The POR release by the equations for CASE in the committed accuracy table."""
    for line in (root / "tests/cases/check.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == CASE:
            return float(cells[1])
    raise AssertionError(f"tests/cases/check.md has no row {CASE}")


def hand_release(sizes, fits, rising=True, r1_scale=1.0, temp=50, vref=1.0):
    """VDD at which VH crosses the POR trigger's trip, composed here from equations 1.1 to 1.3
    over weak and strong inversion and the fits at tt."""
    det, por = sizes["detector"], sizes["por"]
    nmos, pmos = size.corner_fits(fits, "nmos", "tt", temp), size.corner_fits(fits, "pmos", "tt", temp)
    ut = equations.thermal_voltage(temp)
    res = fits["res"]["typ"][str(temp)]

    def ohms(length):
        return 2.0 * res["head"] + res["sheet"] * length / det["r_w"]

    def device(table, w, l, count=1):
        return size.geometry_fit(table, w, l), w / (l * count)

    r0, r1 = ohms(det["r0_l"]), (ohms(det["r1a_l"]) + ohms(det["r1b_l"])) * r1_scale
    m1, m2 = device(pmos, det["w1"], det["l1"]), device(nmos, det["w2"], det["l2"])

    # M2 as a diode (1.1) under R1, fed by M1 from VREF and R0 (1.2): the current that both pass
    def vh(vdd):
        def excess(current):
            source = vdd - current * r0
            drain = equations.ekv_vgs(*m2, ut, current) + current * r1
            return equations.ekv_current(*m1, ut, source - vref, 0.0, max(source - drain, 0.0)) - current
        if excess(1e-16) <= 0:
            return 0.0
        current = brentq(excess, 1e-16, vdd / r0, xtol=1e-15)
        return equations.ekv_vgs(*m2, ut, current) + current * r1

    # the POR trigger (1.3), its pull-up p4 in series with p5
    devices = {"n1": device(nmos, por["w1"], por["l1"]), "n2": device(nmos, por["w2"], por["l2"]),
               "n3": device(nmos, por["w3"], por["l3"], por["n3"]),
               "p5": device(pmos, por["w5"], por["l5"]), "p6": device(pmos, por["w6"], por["l6"], por["n6"]),
               "pullups": [device(pmos, por["w4"], por["l4"])]}
    return brentq(lambda vdd: vh(vdd) - equations.trigger_trip(vdd, ut, devices, rising), 2.0, 3.6, xtol=1e-5)


@pytest.fixture
def case(root):
    path = root / f"tests/cases/{CASE}-sizes.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; make check writes it")
    sizes = json.loads(path.read_text())
    assert sizes["por"]["senses"] == "vh"
    return sizes, fit.load(root / "fits/porbod.json"), table_release(root)


def test_release_of_one_case_matches_the_hand_composition(case):
    sizes, fits, table = case
    assert hand_release(sizes, fits) == pytest.approx(table, abs=0.005)


def test_the_composition_tells_a_swapped_trip_or_a_doubled_r1(case):
    sizes, fits, table = case
    assert abs(hand_release(sizes, fits, rising=False) - table) > 0.02
    assert abs(hand_release(sizes, fits, r1_scale=2.0) - table) > 0.1
