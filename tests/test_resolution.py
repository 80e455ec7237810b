import dataclasses
import math

import numpy as np
import pytest

from nosphase import model, resolution

FLAT = (np.array([1.0, 1e6]), np.array([10e-9, 10e-9]))


def parameters():
    return dataclasses.replace(model.ideal_parameters(1.0), chopper_ohm=10.0, drive_ohm=15.0)


# sinc2 of 5000 periods

def test_noise_bandwidth_of_sinc2():
    # two boxcars of 2500 periods of 2 us: 1 / (3 * 2500 * 2 us)
    assert resolution.sinc2_noise_bandwidth() == pytest.approx(1 / (3 * 2500 * 2e-6), rel=1e-6)
    assert resolution.sinc2_noise_bandwidth(periods=2500) == pytest.approx(2 * 66.6667, rel=1e-5)


def test_white_noise_gives_its_known_rms():
    variance = resolution.baseband_variance(*FLAT)
    assert math.sqrt(variance) == pytest.approx(10e-9 * math.sqrt(66.6667), rel=1e-3)
    doubled = resolution.baseband_variance(FLAT[0], 2 * FLAT[1])
    assert math.sqrt(doubled) == pytest.approx(2 * math.sqrt(variance), rel=1e-9)


def test_flicker_noise_stays_finite_and_grows_with_its_corner():
    frequency = np.logspace(-1, 5, 61)
    low = np.sqrt(1e-14 / frequency + 1e-16)
    high = np.sqrt(1e-12 / frequency + 1e-16)
    white = resolution.baseband_variance(frequency, np.full(frequency.size, 1e-8))
    assert white < resolution.baseband_variance(frequency, low) < resolution.baseband_variance(frequency, high)
    assert math.isfinite(resolution.baseband_variance(frequency, high))


@pytest.mark.parametrize("frequency, density, match", [
    ([], [], "at least two"),
    ([1.0, 10.0], [1e-9], "one length"),
    ([1.0, 10.0], [1e-9, float("nan")], "not a number"),
    ([10.0, 1.0], [1e-9, 1e-9], "rising"),
    ([1.0, 10.0], [1e-9, -1e-9], "positive"),
])
def test_bad_spectrum_fails(frequency, density, match):
    with pytest.raises(ValueError, match=match):
        resolution.baseband_variance(np.array(frequency), np.array(density))


# switched admittance

def test_switched_conductance_of_a_resistor_is_its_conductance():
    k = np.arange(1, 2000, 2)
    assert resolution.switched_conductance(np.full(k.size, 1e-6 + 0j), k) == pytest.approx(1e-6, rel=1e-3)
    # a capacitor alone takes no charge over a period
    assert resolution.switched_conductance(1j * k * 1e-5, k) == 0.0
    with pytest.raises(ValueError, match="odd"):
        resolution.switched_conductance([1.0, 1.0], [1, 2])


def test_folding_gain_at_dc_is_the_switched_conductance_and_odd_harmonics_give_none():
    k = np.arange(1, 200, 2)
    admittance = resolution.half_admittance(parameters().halves[0], k, 10.0, 15.0)
    assert resolution.folding_gain(admittance, 0).real == pytest.approx(
        resolution.switched_conductance(admittance, k), rel=1e-9)
    for n in (1, 3, -5):
        assert resolution.folding_gain(admittance, n) == 0
    assert abs(resolution.folding_gain(admittance, 2)) > 0


def test_half_admittance_of_lumped_elements():
    rs, cs, rp, cp = 64e3, 5e-12, 60e3, 4e-12
    half = (([rs], [0.0, 0.0]), cs, ([rp], [0.0, 0.0]), cp)
    for k in (1, 3, 7):
        w = 2 * math.pi * 500e3 * k
        arm = 1 / (rs + 1 / (1j * w * cs)) + 1 / rp
        expected = 1 / (12.0 + 1 / (1j * w * cp) + 1 / arm)
        assert resolution.half_admittance(half, [k], chopper_ohm=12.0)[0] == pytest.approx(expected, rel=1e-12)
    # a drive resistance adds to Rs
    w = 2 * math.pi * 500e3
    arm = 1 / (rs + 100 + 1 / (1j * w * cs)) + 1 / rp
    expected = 1 / (1 / (1j * w * cp) + 1 / arm)
    assert resolution.half_admittance(half, [1], drive_ohm=100.0)[0] == pytest.approx(expected, rel=1e-12)


def test_phase_per_current_halves_with_twice_the_supply():
    base = resolution.phase_per_current(parameters())
    doubled = resolution.phase_per_current(dataclasses.replace(parameters(), vdd=3.6))
    assert doubled == pytest.approx(base / 2, rel=1e-9)
    # a 2 mV offset through about 9 uS moves the phase by about 0.15 deg, as the offset run found
    assert 0.1 < base * 2e-3 * 9e-6 < 0.2


# the estimate

def test_estimate_terms_scale_as_their_sources():
    frequency, density = FLAT
    first = resolution.estimate(parameters(), 27, frequency, density)
    second = resolution.estimate(parameters(), 27, frequency, 2 * density)
    assert second["ota1_baseband"] == pytest.approx(2 * first["ota1_baseband"], rel=1e-9)
    assert second["ota1_harmonics"] == pytest.approx(2 * first["ota1_harmonics"], rel=1e-9)
    assert second["resistors"] == pytest.approx(first["resistors"], rel=1e-12)
    total = math.sqrt(sum(first[name] ** 2 for name in ("ota1_baseband", "ota1_harmonics", "resistors")))
    assert first["total"] == pytest.approx(total, rel=1e-12)


def test_resistor_term_is_nyquist_noise_through_the_switched_conductance():
    frequency, density = FLAT
    found = resolution.estimate(parameters(), 27, frequency, density)
    conductance = found["conductance_us"] * 1e-6
    current = math.sqrt(8 * 1.380649e-23 * 300.15 * conductance * 66.6667)
    expected = current * resolution.phase_per_current(parameters()) * 1e3
    assert found["resistors"] == pytest.approx(expected, rel=1e-4)
    hot = resolution.estimate(parameters(), 327, frequency, density)
    assert hot["resistors"] == pytest.approx(found["resistors"] * math.sqrt(600.15 / 300.15), rel=1e-9)


def test_ota1_term_follows_a_known_density():
    frequency, density = FLAT
    found = resolution.estimate(parameters(), 27, frequency, density)
    current = found["conductance_us"] * 1e-6 * 10e-9 * math.sqrt(66.6667)
    expected = current * resolution.phase_per_current(parameters()) * 1e3
    assert found["ota1_baseband"] == pytest.approx(expected, rel=2e-3)


def test_estimate_fails_on_missing_input():
    frequency, density = FLAT
    with pytest.raises(ValueError):
        resolution.estimate(dataclasses.replace(parameters(), input_resistance=0.0), 27, frequency, density)
    with pytest.raises(ValueError):
        resolution.estimate(parameters(), 27, frequency[:1], density[:1])
    with pytest.raises(ValueError):
        resolution.estimate(parameters(), -300, frequency, density)


def test_slope_at_a_temperature():
    temperatures = [-40, 0, 27, 65, 125]
    phases = [0.5 - 0.034 * t for t in temperatures]
    assert resolution.slope_deg_per_k(temperatures, phases, 27) == pytest.approx(-0.034)
    with pytest.raises(ValueError, match="no phase"):
        resolution.slope_deg_per_k(temperatures, phases, 25)
    with pytest.raises(ValueError, match="rise"):
        resolution.slope_deg_per_k(temperatures[::-1], phases, 27)
