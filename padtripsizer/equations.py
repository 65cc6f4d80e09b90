"""Design equations 1.1 to 1.5 of "On-chip power supply voltage level monitoring circuit" and the levels in VDD that follow."""

import math

from scipy.optimize import brentq


class EquationError(ValueError):
    pass


# equation 1.1: diode-connected nmos m2 in saturation
def saturation_current(k_prime, ratio, vgs, vth):
    overdrive = max(vgs - vth, 0.0)
    return 0.5 * k_prime * ratio * overdrive ** 2


def saturation_vgs(k_prime, ratio, current, vth):
    if current < 0 or k_prime <= 0 or ratio <= 0:
        raise EquationError("saturation_vgs needs a positive k', W/L and a current of 0 or more")
    return vth + math.sqrt(2.0 * current / (k_prime * ratio))


# equation 1.2: pmos m1 in triode
def triode_current(k_prime, ratio, vsg, vth, vsd):
    overdrive = vsg - abs(vth)
    if overdrive <= 0:
        return 0.0
    vsd = min(vsd, overdrive)
    return k_prime * ratio * (overdrive * vsd - 0.5 * vsd ** 2)


def _ratio(k_ratio):
    if k_ratio <= 0:
        raise EquationError(f"a trigger ratio must be positive, not {k_ratio}")
    return math.sqrt(k_ratio)


# equation 1.3: rising trip of the trigger, k1/k3 = ((VDD - VHi) / (VHi - VTN))^2
def rising_trip(vdd, k1_over_k3, vtn):
    root = _ratio(k1_over_k3)
    return (vdd + root * vtn) / (1.0 + root)


def rising_ratio(vdd, trip, vtn):
    if not vtn < trip < vdd:
        raise EquationError(f"a rising trip of {trip:.3f} V must lie between VTN {vtn:.3f} V and VDD {vdd:.3f} V")
    return ((vdd - trip) / (trip - vtn)) ** 2


# equation 1.4: falling trip, k4/k6 = (VLi / (VDD - VLi - |VTP|))^2
def falling_trip(vdd, k4_over_k6, vtp):
    root = _ratio(k4_over_k6)
    return root * (vdd - abs(vtp)) / (1.0 + root)


def falling_ratio(vdd, trip, vtp):
    if not 0 < trip < vdd - abs(vtp):
        raise EquationError(f"a falling trip of {trip:.3f} V must lie between 0 and VDD - |VTP| = {vdd - abs(vtp):.3f} V")
    return (trip / (vdd - trip - abs(vtp))) ** 2


# equation 1.5: self-cascode composite, (W/L)eq = m/(m+1) (W/L)1 = 1/(m+1) (W/L)2 with m = (W/L)2/(W/L)1
def composite_ratio(top, bottom):
    if top <= 0 or bottom <= 0:
        raise EquationError("composite devices need positive W/L")
    m = bottom / top
    return m / (m + 1.0) * top


def crossing(function, low, high, what):
    """The VDD in [low, high] where function changes sign, or a clear error."""
    try:
        a, b = function(low), function(high)
    except EquationError as error:
        raise EquationError(f"{what}: {error}") from None
    if a * b > 0:
        raise EquationError(f"{what}: no crossing between {low:.2f} and {high:.2f} V")
    return brentq(function, low, high, xtol=1e-5)


# the same devices over weak and strong inversion: the EKV interpolation taken from the
# source, with the body effect in the threshold
PHI = 0.8


def thermal_voltage(temp):
    return 8.617333e-5 * (temp + 273.15)


def ekv_branch(v):
    """ln^2(1 + e^(v/2)), the forward or reverse term of the drain current."""
    if v > 60:
        return (0.5 * v) ** 2
    return math.log1p(math.exp(0.5 * v)) ** 2


def ekv_current(fit, ratio, ut, vg, vs, vd):
    """Drain current of one device; fit holds k_prime, vth, n, theta and gamma, the voltages are
    taken from the bulk, and a pmos takes them measured down from its bulk."""
    if ratio <= 0:
        raise EquationError("an EKV device needs a positive W/L")
    n = fit["n"]
    vth = fit["vth"] + fit.get("gamma", 0.0) * (math.sqrt(PHI + max(vs, 0.0)) - math.sqrt(PHI))
    overdrive = vg - vs - vth
    scale = 2.0 * n * fit["k_prime"] * ratio * ut ** 2
    forward = ekv_branch(overdrive / (n * ut))
    # the mobility falls with the smoothed overdrive 2 n Ut ln(1 + e^(x/2))
    mobility = 1.0 + fit.get("theta", 0.0) * 2.0 * n * ut * math.sqrt(forward)
    return scale * (forward - ekv_branch((overdrive - n * (vd - vs)) / (n * ut))) / mobility


def ekv_vgs(fit, ratio, ut, current):
    """Gate voltage of a saturated device from its bulk-tied source at current (equation 1.1 in weak and strong inversion)."""
    if current < 0 or ratio <= 0:
        raise EquationError("ekv_vgs needs a positive W/L and a current of 0 or more")
    if current == 0:
        return -math.inf
    saturated = lambda vgs: ekv_current(fit, ratio, ut, vgs, 0.0, vgs + 50 * ut) - current
    low, high = fit["vth"] - 1.0, fit["vth"] + 1.0
    while saturated(low) > 0:
        low -= 1.0
    while saturated(high) < 0:
        high += 1.0
    return brentq(saturated, low, high, xtol=1e-9)


def trigger_trip(vdd, ut, devices, rising):
    """Input of a Filanovsky-Baltes trigger at which its output crosses VDD/2 (equations 1.3
    and 1.4 over weak and strong inversion, with the input pair and the pull-up taken in full).
    devices maps n1, n2, n3, p5, p6 to (fit, W/L) and pullups to a list of them; the gates of
    the feedback devices n3 and p6 stay where the output held them before the trip. A pmos
    takes its voltages measured down from VDD."""
    out = 0.5 * vdd
    n1, n2, n3, p5, p6 = (devices[name] for name in ("n1", "n2", "n3", "p5", "p6"))
    pullups = devices["pullups"]
    gate3 = vdd if rising else 0.0
    gate6 = 0.0 if rising else vdd

    def node_of(kcl, top):
        low, high = kcl(0.0), kcl(top)
        if low >= 0:
            return 0.0
        if high <= 0:
            return top
        return brentq(kcl, 0.0, top, xtol=1e-7)

    def pulled_down(vin):
        if not rising:
            # n3 is off, and n1 and n2 in series act as one device of the summed length
            return ekv_current(n1[0], composite_ratio(n1[1], n2[1]), ut, vin, 0.0, out)

        def kcl(node):
            return (ekv_current(*n1, ut, vin, 0.0, node) - ekv_current(*n2, ut, vin, node, out)
                    - ekv_current(*n3, ut, gate3, node, vdd))
        return ekv_current(*n2, ut, vin, node_of(kcl, out), out)

    def pulled_up(vin):
        gate, drain = vdd - vin, vdd - out
        if rising:
            # p6 is off, and the pull-ups in series with p5 act as one device
            pull = sum(ratio for _, ratio in pullups)
            return ekv_current(pullups[0][0], composite_ratio(pull, p5[1]), ut, gate, 0.0, drain)

        def kcl(node):
            return (sum(ekv_current(fit, ratio, ut, gate, 0.0, node) for fit, ratio in pullups)
                    - ekv_current(*p5, ut, gate, node, drain) - ekv_current(*p6, ut, gate6, node, vdd))
        return ekv_current(*p5, ut, gate, node_of(kcl, drain), drain)

    def balance(vin):
        return pulled_down(vin) - pulled_up(vin)

    if balance(0.0) > 0 or balance(vdd) < 0:
        raise EquationError(f"the trigger does not switch between 0 and {vdd:.2f} V")
    return brentq(balance, 0.0, vdd, xtol=1e-6)


def trigger_supply_current(vdd, vin, ut, devices):
    """Static supply current of a trigger with its input high and its output low. The pull-ups
    feed the p-side node, which p5 drains into the output and p6 (gate at the output, so on)
    drains to VSS; the n-side draws nothing, because n3 is off. devices is as for trigger_trip,
    a pmos takes its voltages measured down from VDD, and the output is taken at VSS."""
    p5, p6, pullups = devices["p5"], devices["p6"], devices["pullups"]
    gate = vdd - vin

    def kcl(node):
        return (sum(ekv_current(fit, ratio, ut, gate, 0.0, node) for fit, ratio in pullups)
                - ekv_current(*p5, ut, gate, node, vdd) - ekv_current(*p6, ut, vdd, node, vdd))

    node = vdd if kcl(vdd) <= 0 else brentq(kcl, 0.0, vdd, xtol=1e-9)

    # the fits come from diode-connected sweeps and read a pull-up in deep triode at up to twice
    # the kit's current, so the pull-ups and p5, which share the gate, are taken as one
    # composite in saturation, and the node only sets the share of p6
    share = p5[1] / (sum(ratio for _, ratio in pullups) + p5[1])
    path = sum(ekv_current(fit, ratio * share, ut, gate, 0.0, vdd) for fit, ratio in pullups)
    return path + ekv_current(*p6, ut, vdd, node, vdd)
