import dataclasses
import math

import numpy as np
import pytest

from nosphase import bridge, decode, model, params


def predicted_phase(parameters, branch_ohm=0.0, delay=0.0):
    """Balance phase of the bridge in nosphase.bridge's own terms, with a resistance in series
    with each Cp and the references delayed from the drive by delay."""
    order = np.arange(1, bridge.HARMONICS + 1, 2)
    w = 2 * math.pi * bridge.DRIVE_HZ * order
    total = np.zeros(order.size, dtype=complex)
    for series, cs, parallel, cp in parameters.halves:
        a, b, _, _ = bridge.ladder(*series, w)
        b = a / (1j * w * cs) + b
        _, parallel_b, _, parallel_d = bridge.ladder(*parallel, w)
        branch = 1 / (1 / (1j * w * cp) + branch_ohm)
        total += branch / (a + b * (branch + parallel_d / parallel_b))
    shift = 360 * bridge.DRIVE_HZ * delay
    q0 = bridge.demodulate(total, -bridge.REF_OFFSET_DEG + shift)
    q1 = bridge.demodulate(total, bridge.REF_OFFSET_DEG + shift)
    return bridge.phase_from_mu(q0 / (q0 - q1))


def corrected(parameters, directory, **options):
    bits, samples = model.run(parameters, directory, **options)
    return decode.corrected_phase(bits, samples)


@pytest.mark.parametrize("x", [0.75, 1.0, 1.35])
def test_ideal_model_decodes_the_bridge_phase(x, tmp_path):
    parameters = model.ideal_parameters(x)
    bits, samples = model.run(parameters, tmp_path)
    assert bits.shape == (128,) and samples.shape == (129,)
    assert decode.corrected_phase(bits, samples) == pytest.approx(
        bridge.segmented_halves_phase_deg(parameters.halves), abs=0.01)


def test_bit_average_rises_with_x(tmp_path):
    averages = [model.run(model.ideal_parameters(x), tmp_path)[0].mean() for x in (0.75, 1.35)]
    assert averages[0] == pytest.approx(bridge.mu_from_x(0.75), abs=0.02)
    assert averages[1] == pytest.approx(bridge.mu_from_x(1.35), abs=0.02)


def test_resistance_at_the_virtual_ground_lags_the_phase(tmp_path):
    parameters = model.ideal_parameters(1.0)
    base = corrected(parameters, tmp_path)
    moved = corrected(dataclasses.replace(parameters, chopper_ohm=1000.0), tmp_path) - base
    expected = predicted_phase(parameters, branch_ohm=1000.0) - predicted_phase(parameters)
    assert -0.8 < moved < -0.6
    assert moved == pytest.approx(expected, rel=0.02)

    # the same resistance as input impedance
    moved = corrected(dataclasses.replace(parameters, input_impedance=(1000 + 0j,)), tmp_path) - base
    assert moved == pytest.approx(expected, rel=0.02)


def test_reference_delay_against_drive_delay(tmp_path):
    parameters = model.ideal_parameters(1.0)
    base = corrected(parameters, tmp_path)
    later = corrected(dataclasses.replace(parameters, reference_delay=10e-9), tmp_path) - base
    assert later == pytest.approx(predicted_phase(parameters, delay=10e-9) - predicted_phase(parameters), rel=0.02)
    assert later > 1.0

    # a drive delay undoes the same reference delay
    both = dataclasses.replace(parameters, reference_delay=10e-9, drive_delay=10e-9)
    assert corrected(both, tmp_path) == pytest.approx(base, abs=1e-6)


def test_drive_lag_delays_the_drive_as_the_front_end_predicts(tmp_path):
    parameters = dataclasses.replace(model.ideal_parameters(1.0), drive_ohm=20.0, chopper_ohm=30.0)
    base = corrected(parameters, tmp_path)
    lagged = corrected(dataclasses.replace(parameters, drive_lag=5e-9), tmp_path) - base
    predicted = (bridge.phase_from_mu(params.front_end_share(parameters, lag=5e-9))
                 - bridge.phase_from_mu(params.front_end_share(parameters)))
    assert lagged == pytest.approx(predicted, rel=0.02)
    assert lagged < -0.5

    # a lag that undoes the drive delay leaves the drive at the logic's edge
    delayed = dataclasses.replace(parameters, drive_delay=5e-9)
    assert corrected(dataclasses.replace(delayed, drive_lag=-5e-9), tmp_path) == pytest.approx(base, abs=1e-6)


def test_drive_lag_may_not_put_the_drive_before_the_logic():
    parameters = dataclasses.replace(model.ideal_parameters(1.0), drive_delay=0.2e-9, drive_lag=-0.3e-9)
    with pytest.raises(ValueError, match="drive_lag"):
        model.parameter_lines(parameters)
    with pytest.raises(ValueError, match="drive_lag is not a finite number"):
        model.parameter_lines(dataclasses.replace(parameters, drive_lag=float("nan")))


def test_two_start_states_agree(tmp_path):
    parameters = model.ideal_parameters(1.1)
    first_bits, first_samples = model.run(parameters, tmp_path)
    second_bits, second_samples = model.run(parameters, tmp_path, start=(0.25, -0.15))
    assert not np.array_equal(first_samples, second_samples)
    assert decode.corrected_phase(second_bits, second_samples) == pytest.approx(
        decode.corrected_phase(first_bits, first_samples), abs=0.01)


def offset_shift(parameters, offset):
    """Phase moved by ota1's offset in steady state: the chopped square wave of +-offset/2 on
    each Cp arm draws a mean current out of the virtual grounds through each arm's admittance,
    and each input resistor a steady one."""
    order = np.arange(1, bridge.HARMONICS + 1, 2)
    w = 2 * math.pi * bridge.DRIVE_HZ * order
    total = np.zeros(order.size, dtype=complex)
    mean = 0.0
    for series, cs, parallel, cp in parameters.halves:
        a, b, _, _ = bridge.ladder(*series, w)
        b = a / (1j * w * cs) + b
        _, parallel_b, _, parallel_d = bridge.ladder(*parallel, w)
        total += 1j * w * cp / (a + b * (1j * w * cp + parallel_d / parallel_b))
        admittance = 1 / (1 / (1j * w * cp) + 1 / (a / b + parallel_d / parallel_b))
        mean += np.sum(0.5 * (4 / (math.pi * order)) ** 2 * offset / 2 * admittance.real)
    mean += offset / parameters.input_resistance
    q0 = bridge.demodulate(total, -bridge.REF_OFFSET_DEG) * parameters.vdd / 2
    q1 = bridge.demodulate(total, bridge.REF_OFFSET_DEG) * parameters.vdd / 2
    return bridge.phase_from_mu((q0 - mean) / (q0 - q1)) - bridge.phase_from_mu(q0 / (q0 - q1))


def test_ota1_offset_moves_the_phase_by_its_sign(tmp_path):
    # vg_p 2 mV below vg_n, as in the transistor run of runs/offset_2mv.txt, which moved it by
    # -0.151 deg
    parameters = model.ideal_parameters(1.0)
    base = corrected(parameters, tmp_path)
    lower = corrected(dataclasses.replace(parameters, ota1_offset=-2e-3), tmp_path) - base
    higher = corrected(dataclasses.replace(parameters, ota1_offset=2e-3), tmp_path) - base
    assert lower == pytest.approx(offset_shift(parameters, -2e-3), rel=0.03)
    assert higher == pytest.approx(offset_shift(parameters, 2e-3), rel=0.03)
    assert -0.15 < lower < -0.1


def test_missing_parameter_fails(tmp_path, monkeypatch):
    lines = model.parameter_lines

    def without_cint(parameters):
        return [line for line in lines(parameters) if not line.startswith("cint ")]

    monkeypatch.setattr(model, "parameter_lines", without_cint)
    with pytest.raises(RuntimeError, match="cint is missing"):
        model.run(model.ideal_parameters(1.0), tmp_path)


def test_unknown_parameter_fails(tmp_path, monkeypatch):
    lines = model.parameter_lines
    monkeypatch.setattr(model, "parameter_lines", lambda parameters: lines(parameters) + ["cint2 1e-12"])
    with pytest.raises(RuntimeError, match="unknown parameter cint2"):
        model.run(model.ideal_parameters(1.0), tmp_path)


def test_bad_parameters_fail_before_the_run(tmp_path):
    parameters = model.ideal_parameters(1.0)
    with pytest.raises(ValueError, match="cint must be positive"):
        model.run(dataclasses.replace(parameters, cint=0.0), tmp_path)
    with pytest.raises(ValueError, match="not a finite number"):
        model.run(dataclasses.replace(parameters, vdd=float("nan")), tmp_path)
    with pytest.raises(ValueError, match="input_impedance needs"):
        model.run(dataclasses.replace(parameters, input_impedance=()), tmp_path)
    half = parameters.halves[0]
    short = ((half[0][0], half[0][1][:-1]), half[1], half[2], half[3])
    with pytest.raises(ValueError, match="needs 9 node capacitances"):
        model.run(dataclasses.replace(parameters, halves=(short, half)), tmp_path)
    with pytest.raises(ValueError, match="not a folder"):
        model.run(parameters, tmp_path / "absent")


def test_log_parsing():
    text = "strobe 1.0 0.5\nbit 2.0 1\nstrobe 3.0 -0.5\nbit 4.0 0\nstrobe 5.0 0.25\ndone 2\n"
    strobes, bits = model.parse_log(text)
    picked, samples = model.window(strobes, bits, 1, 1)
    assert list(picked) == [0]
    assert list(samples) == [-0.5, 0.25]
    picked, samples = model.window(strobes, bits, 0, 2)
    assert list(picked) == [1, 0] and list(samples) == [0.5, -0.5, 0.25]
    with pytest.raises(ValueError, match="only 2 bits"):
        model.window(strobes, bits, 2, 1)
    with pytest.raises(ValueError, match="not understood"):
        model.parse_log(text + "bit 6.0 x\n")
    with pytest.raises(ValueError, match="not understood"):
        model.parse_log(text + "warning: something\n")
    with pytest.raises(ValueError, match="did not finish"):
        model.parse_log(text.replace("done 2\n", ""))
    with pytest.raises(ValueError, match="closes the window"):
        model.window(strobes[:2], bits, 0, 2)
