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
