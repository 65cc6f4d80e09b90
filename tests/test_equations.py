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
