import math

import pytest

from padtripsizer import equations as eq


def test_saturation_current_by_hand():
    # 0.5 * 90 uA/V2 * 10 * (1.0 - 0.74)^2
    assert eq.saturation_current(90e-6, 10, 1.0, 0.74) == pytest.approx(3.042e-5, rel=1e-6)
    assert eq.saturation_current(90e-6, 10, 0.5, 0.74) == 0.0


def test_saturation_vgs_inverts_equation_1_1():
    current = eq.saturation_current(90e-6, 10, 1.2, 0.74)
    assert eq.saturation_vgs(90e-6, 10, current, 0.74) == pytest.approx(1.2, abs=1e-9)
    with pytest.raises(eq.EquationError):
        eq.saturation_vgs(90e-6, 10, -1e-6, 0.74)


def test_triode_current_by_hand():
    # 36.8 uA/V2 * 20 * (0.27 * 0.1 - 0.005)
    assert eq.triode_current(36.8e-6, 20, 1.2, -0.93, 0.1) == pytest.approx(1.6192e-5, rel=1e-6)
    # past the edge of saturation the current stays at its saturated value
    edge = eq.triode_current(36.8e-6, 20, 1.2, 0.93, 0.27)
    assert eq.triode_current(36.8e-6, 20, 1.2, 0.93, 1.0) == pytest.approx(edge)
    assert eq.triode_current(36.8e-6, 20, 0.9, 0.93, 0.1) == 0.0


def test_rising_trip_by_hand_and_order_of_k():
    # sqrt(k1/k3) = 2: (3.3 + 2 * 0.7) / 3
    assert eq.rising_trip(3.3, 4.0, 0.7) == pytest.approx(1.566667, abs=1e-6)
    # swapping k1 and k3 gives (3.3 + 0.5 * 0.7) / 1.5
    assert eq.rising_trip(3.3, 0.25, 0.7) == pytest.approx(2.433333, abs=1e-6)
    assert eq.rising_ratio(3.3, 1.566667, 0.7) == pytest.approx(4.0, rel=1e-5)


def test_falling_trip_by_hand_and_sign_of_vtp():
    # sqrt(k4/k6) = 2: 2 * (3.3 - 0.9) / 3
    assert eq.falling_trip(3.3, 4.0, 0.9) == pytest.approx(1.6, abs=1e-9)
    assert eq.falling_trip(3.3, 4.0, -0.9) == pytest.approx(1.6, abs=1e-9)
    assert eq.falling_trip(3.3, 0.25, 0.9) == pytest.approx(0.8, abs=1e-9)
    assert eq.falling_ratio(3.3, 1.6, 0.9) == pytest.approx(4.0, rel=1e-9)


def test_stronger_pull_up_raises_the_falling_trip():
    assert eq.falling_trip(2.4, 0.5, 0.9) > eq.falling_trip(2.4, 0.2, 0.9)


def test_composite_by_hand_in_both_orders():
    # m = 3: 3/4 of the top device, or 1/4 of the bottom one
    assert eq.composite_ratio(1.0, 3.0) == pytest.approx(0.75)
    assert eq.composite_ratio(3.0, 1.0) == pytest.approx(0.75)
    assert eq.composite_ratio(0.042, 0.042) == pytest.approx(0.021)
    with pytest.raises(eq.EquationError):
        eq.composite_ratio(0.0, 1.0)


@pytest.mark.parametrize("call", [
    lambda: eq.rising_ratio(3.3, 0.6, 0.7),
    lambda: eq.rising_ratio(3.3, 3.4, 0.7),
    lambda: eq.falling_ratio(3.3, 2.41, 0.9),
    lambda: eq.falling_ratio(3.3, 0.0, 0.9),
    lambda: eq.rising_trip(3.3, 0.0, 0.7),
    lambda: eq.falling_trip(3.3, -1.0, 0.9),
])
def test_out_of_range_fails(call):
    with pytest.raises(eq.EquationError):
        call()


def test_crossing_finds_the_root_and_refuses_no_root():
    assert eq.crossing(lambda v: v - 2.5, 1.0, 3.6, "line") == pytest.approx(2.5, abs=1e-4)
    with pytest.raises(eq.EquationError, match="no crossing"):
        eq.crossing(lambda v: v + 1.0, 1.0, 3.6, "line")


NMOS = {"k_prime": 100e-6, "vth": 0.7, "n": 1.5, "gamma": 0.0}
UT = 0.0278


def test_ekv_current_in_strong_inversion_is_the_square_law():
    # k' (W/L) (Vgs - Vth)^2 / 2n = 100 uA/V2 * 10 * 1.3^2 / 3
    assert eq.ekv_current(NMOS, 10, UT, 2.0, 0.0, 3.0) == pytest.approx(563.33e-6, rel=1e-4)


def test_ekv_current_gains_a_decade_per_n_ut_ln10_in_weak_inversion():
    step = 1.5 * UT * math.log(10)
    low = eq.ekv_current(NMOS, 10, UT, 0.3, 0.0, 3.0)
    assert eq.ekv_current(NMOS, 10, UT, 0.3 + step, 0.0, 3.0) / low == pytest.approx(10, rel=0.02)


def test_ekv_body_effect_raises_the_threshold():
    body = dict(NMOS, gamma=0.5)
    # a source 0.5 V over the bulk moves the threshold by 0.5 (sqrt(1.3) - sqrt(0.8))
    shift = 0.5 * (math.sqrt(1.3) - math.sqrt(0.8))
    assert eq.ekv_current(body, 10, UT, 2.5, 0.5, 3.0) == pytest.approx(
        eq.ekv_current(NMOS, 10, UT, 2.0 - shift, 0.0, 2.5), rel=1e-6)


def test_ekv_vgs_inverts_the_current():
    for vgs in (0.4, 0.7, 1.5):
        current = eq.ekv_current(NMOS, 4, UT, vgs, 0.0, vgs)
        assert eq.ekv_vgs(NMOS, 4, UT, current) == pytest.approx(vgs, abs=1e-4)


# with n = 1 and no body effect two devices in series are exactly one of the summed length,
# so the shortcut that the trip takes on the side whose feedback device is off stays exact
SERIES = dict(NMOS, n=1.0)


def mirror_devices(pull=1.0):
    return {"n1": (SERIES, 2.0), "n2": (SERIES, 2.0), "n3": (SERIES, 0.05), "p5": (SERIES, 2.0),
            "p6": (SERIES, 0.05), "pullups": [(SERIES, 2.0 * pull)]}


def test_trigger_trips_of_a_mirrored_trigger_add_up_to_vdd():
    rising = eq.trigger_trip(3.3, UT, mirror_devices(), True)
    falling = eq.trigger_trip(3.3, UT, mirror_devices(), False)
    assert rising > 1.65 > falling
    assert rising + falling == pytest.approx(3.3, abs=1e-4)


def test_a_stronger_pull_up_raises_the_falling_trip():
    # equation 1.4: a larger k4 moves the falling trip up
    weak = eq.trigger_trip(3.3, UT, mirror_devices(0.5), False)
    strong = eq.trigger_trip(3.3, UT, mirror_devices(2.0), False)
    assert strong > weak + 0.02


def test_trigger_supply_current_by_hand():
    # the pull-up and p5 in series are one device of W/L 1 at VSG 2.3 V: 100 uA/V2 * 1.6^2 / 2 = 128 uA;
    # the node sits 0.4686 V under VDD, where (3.2 x - x^2) = (1.6 - x)^2, so p6 adds
    # 100 uA/V2 * 0.005 * (3.3 - 0.4686 - 0.7)^2 / 2 = 1.136 uA
    devices = {"p5": (SERIES, 2.0), "p6": (SERIES, 0.005), "pullups": [(SERIES, 2.0)]}
    assert eq.trigger_supply_current(3.3, 1.0, UT, devices) == pytest.approx(129.14e-6, rel=1e-3)


def test_trigger_supply_current_halves_with_the_pull_up():
    # with a pull-up as strong as p5 the path is half of p5 alone
    strong = {"p5": (SERIES, 2.0), "p6": (SERIES, 1e-6), "pullups": [(SERIES, 2000.0)]}
    equal = dict(strong, pullups=[(SERIES, 2.0)])
    ratio = eq.trigger_supply_current(3.3, 1.0, UT, equal) / eq.trigger_supply_current(3.3, 1.0, UT, strong)
    assert ratio == pytest.approx(0.5, rel=2e-3)
