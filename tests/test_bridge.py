import math

import pytest

from nosphase import bridge


def test_phase_of_equal_elements():
    assert bridge.phase_from_x(1.0) == pytest.approx(0.0, abs=1e-12)
    # -atan((x - 1/x) / 3) at x = 2
    assert bridge.phase_from_x(2.0) == pytest.approx(-math.degrees(math.atan(0.5)), abs=1e-9)
    assert bridge.phase_from_x(0.5) == pytest.approx(math.degrees(math.atan(0.5)), abs=1e-9)


def test_phase_from_elements_matches_x():
    r, c = 64e3, 5e-12
    x = 2 * math.pi * bridge.DRIVE_HZ * r * c
    assert bridge.phase_deg(r, c, r, c) == pytest.approx(float(bridge.phase_from_x(x)), abs=1e-9)


def test_fundamental_only_follows_the_sine_law():
    # one harmonic: mu = sin(22.5 - phi) / (sin(22.5 - phi) + sin(22.5 + phi))
    for x in (0.8, 1.0, 1.3):
        phi = math.radians(float(bridge.phase_from_x(x)))
        ref = math.radians(22.5)
        expected = math.sin(ref - phi) / (math.sin(ref - phi) + math.sin(ref + phi))
        assert bridge.mu_from_x(x, harmonics=1) == pytest.approx(expected, abs=1e-9)


def test_mu_range_and_direction():
    assert bridge.mu_from_x(0.72) == pytest.approx(0.306, abs=0.002)
    assert bridge.mu_from_x(1.41) == pytest.approx(0.687, abs=0.002)
    assert bridge.mu_from_x(0.9) < bridge.mu_from_x(1.1)


def test_inverse_round_trip():
    for x in (0.72, 0.95, 1.0, 1.2, 1.41):
        assert bridge.x_from_mu(bridge.mu_from_x(x)) == pytest.approx(x, abs=1e-9)
    assert bridge.phase_from_mu(bridge.mu_from_x(1.2)) == pytest.approx(float(bridge.phase_from_x(1.2)), abs=1e-6)


def test_inverse_refuses_bad_input():
    with pytest.raises(ValueError, match="outside"):
        bridge.x_from_mu(0.99)
    with pytest.raises(ValueError, match="not a number"):
        bridge.x_from_mu(float("nan"))


def test_halves_phase():
    r, c = 64e3, 5e-12
    same = bridge.halves_phase_deg([(r, c, r, c), (r, c, r, c)])
    assert same == pytest.approx(bridge.phase_deg(r, c, r, c), abs=1e-9)
    # a larger series resistor delays its half; the pair lies between the two
    slow = (1.02 * r, c, r, c)
    pair = bridge.halves_phase_deg([slow, (r, c, r, c)])
    assert bridge.phase_deg(*slow) < pair < same
    assert bridge.halves_phase_deg([(r, c, r, c), slow]) == pytest.approx(pair, abs=1e-12)


def test_halves_phase_refuses_bad_values():
    with pytest.raises(ValueError):
        bridge.halves_phase_deg([])
    with pytest.raises(ValueError):
        bridge.halves_phase_deg([(64e3, 5e-12, -1.0, 5e-12)])
    with pytest.raises(ValueError):
        bridge.halves_phase_deg([(64e3, 5e-12, 64e3)])


def test_phase_from_charges():
    # charges of an ideal bridge at x = 1.2 decode to its phase, whatever their scale
    q0 = bridge.demodulated(1.2, -bridge.REF_OFFSET_DEG)
    q1 = bridge.demodulated(1.2, bridge.REF_OFFSET_DEG)
    assert bridge.phase_from_charges(q0, q1) == pytest.approx(float(bridge.phase_from_x(1.2)), abs=1e-6)
    assert bridge.phase_from_charges(-3e-12 * q0, -3e-12 * q1) == pytest.approx(float(bridge.phase_from_x(1.2)), abs=1e-6)
    assert bridge.share_from_charges(3.0, -1.0) == pytest.approx(0.75)
    assert bridge.share_from_charges(-1.0, 3.0) == pytest.approx(0.25)


def test_charges_need_opposite_signs():
    with pytest.raises(ValueError, match="opposite"):
        bridge.share_from_charges(1.0, 2.0)
    with pytest.raises(ValueError, match="opposite"):
        bridge.share_from_charges(0.0, -1.0)
    with pytest.raises(ValueError, match="opposite"):
        bridge.share_from_charges(float("nan"), -1.0)
