import math

import numpy as np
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
    ref = math.radians(22.5)
    for x in (0.8, 1.0, 1.3):
        for parasitics in (bridge.IDEAL, bridge.DESIGN):
            phi = math.radians(bridge.designed_phase(x, parasitics))
            expected = math.sin(ref - phi) / (math.sin(ref - phi) + math.sin(ref + phi))
            assert bridge.mu_from_x(x, harmonics=1, parasitics=parasitics) == pytest.approx(expected, abs=1e-9)


def test_mu_range_and_direction():
    # the ideal bridge's values, held out from an independent model, at multiples of the
    # nominal x0 of 64 kohm and 5 pF
    x0 = 2 * math.pi * bridge.DRIVE_HZ * 64e3 * 5e-12
    assert bridge.mu_from_x(0.72 * x0, parasitics=bridge.IDEAL) == pytest.approx(0.3086, abs=2e-4)
    assert bridge.mu_from_x(x0, parasitics=bridge.IDEAL) == pytest.approx(0.4718, abs=2e-4)
    assert bridge.mu_from_x(1.41 * x0, parasitics=bridge.IDEAL) == pytest.approx(0.6904, abs=2e-4)
    # the substrate capacitance delays the Cp current and so raises mu
    assert bridge.mu_from_x(0.72) > bridge.mu_from_x(0.72, parasitics=bridge.IDEAL) + 0.01
    assert bridge.mu_from_x(0.9) < bridge.mu_from_x(1.1)


def test_inverse_round_trip():
    for x in (0.72, 0.95, 1.0, 1.2, 1.41):
        assert bridge.x_from_mu(bridge.mu_from_x(x)) == pytest.approx(x, abs=1e-9)
    assert bridge.phase_from_mu(bridge.mu_from_x(1.2)) == pytest.approx(bridge.designed_phase(1.2), abs=1e-6)
    ideal = bridge.mu_from_x(1.2, parasitics=bridge.IDEAL)
    assert bridge.phase_from_mu(ideal, parasitics=bridge.IDEAL) == pytest.approx(float(bridge.phase_from_x(1.2)), abs=1e-6)


def test_inverse_refuses_bad_input():
    with pytest.raises(ValueError, match="outside"):
        bridge.x_from_mu(1.2)
    with pytest.raises(ValueError, match="outside"):
        bridge.x_from_mu(0.99, parasitics=bridge.IDEAL)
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
    assert bridge.phase_from_charges(q0, q1) == pytest.approx(bridge.designed_phase(1.2), abs=1e-6)
    assert bridge.phase_from_charges(-3e-12 * q0, -3e-12 * q1) == pytest.approx(bridge.designed_phase(1.2), abs=1e-6)
    assert bridge.share_from_charges(3.0, -1.0) == pytest.approx(0.75)
    assert bridge.share_from_charges(-1.0, 3.0) == pytest.approx(0.25)


def test_charges_need_opposite_signs():
    with pytest.raises(ValueError, match="opposite"):
        bridge.share_from_charges(1.0, 2.0)
    with pytest.raises(ValueError, match="opposite"):
        bridge.share_from_charges(0.0, -1.0)
    with pytest.raises(ValueError, match="opposite"):
        bridge.share_from_charges(float("nan"), -1.0)


def bare(rs, cs, rp, cp):
    return ([rs], [0.0, 0.0]), cs, ([rp], [0.0, 0.0]), cp


def test_one_bare_segment_is_the_lumped_half():
    r, c = 64e3, 5e-12
    slow = (1.02 * r, c, 0.99 * r, 1.01 * c)
    plain = (r, c, r, c)
    expected = bridge.halves_phase_deg([slow, plain])
    assert bridge.segmented_halves_phase_deg([bare(*slow), bare(*plain)]) == pytest.approx(expected, abs=1e-9)
    assert bridge.segmented_halves_phase_deg([bare(*plain), bare(*slow)]) == pytest.approx(expected, abs=1e-9)


def test_ladder_approaches_the_distributed_line():
    resistance, capacitance = 64e3, 0.27e-12
    for k in (1, 51, 199):
        w = 2 * math.pi * bridge.DRIVE_HZ * k
        fine = bridge.ladder(*bridge.line_segments(resistance, capacitance, 2000), w)
        line = bridge.distributed_line(resistance, capacitance, w)
        for got, want in zip(fine, line):
            assert complex(got) == pytest.approx(complex(want), rel=1e-5, abs=1e-18)
    # a short line to first order in j w R C: A = 1 + j w R C / 2, B = R (1 + j w R C / 6)
    # and C = j w C (1 + j w R C / 6)
    w = 2 * math.pi * 1e3
    theta = 1j * w * resistance * capacitance
    a, b, c, d = bridge.distributed_line(resistance, capacitance, w)
    assert complex(a) == pytest.approx(1 + theta / 2, abs=1e-9)
    assert complex(b) == pytest.approx(resistance * (1 + theta / 6), rel=1e-9)
    assert complex(c) == pytest.approx(1j * w * capacitance * (1 + theta / 6), rel=1e-9)
    assert complex(d) == complex(a)


def nodal_cp_current(w, series, cs, parallel, cp):
    """Cp current of one half by nodal analysis: drive at 1 V, VCMI and the virtual ground at 0."""
    (series_r, series_c), (parallel_r, parallel_c) = series, parallel
    # nodes: series ladder after the drive (its last is S), then the parallel ladder (its first is X)
    count = len(series_r) + len(parallel_r)
    matrix = np.zeros((count, count), dtype=complex)
    source = np.zeros(count, dtype=complex)

    def join(first, second, admittance):
        for node in (first, second):
            if node is not None:
                matrix[node, node] += admittance
        if first is not None and second is not None:
            matrix[first, second] -= admittance
            matrix[second, first] -= admittance

    for index, resistance in enumerate(series_r):
        first = index - 1 if index else None
        join(first, index, 1 / resistance)
        if first is None:
            source[index] += 1 / resistance
        matrix[index, index] += 1j * w * series_c[index + 1]
    s_node, x_node = len(series_r) - 1, len(series_r)
    join(s_node, x_node, 1j * w * cs)
    for index, resistance in enumerate(parallel_r):
        node = x_node + index
        following = node + 1 if index + 1 < len(parallel_r) else None
        join(node, following, 1 / resistance)
        matrix[node, node] += 1j * w * parallel_c[index]
    matrix[x_node, x_node] += 1j * w * cp
    voltages = np.linalg.solve(matrix, source)
    return 1j * w * cp * voltages[x_node]


def test_segmented_half_against_nodal_analysis():
    generator = np.random.default_rng(5)
    series = ([21e3, 22e3, 20e3], list(generator.uniform(10e-15, 90e-15, 4)))
    parallel = ([30e3, 34e3], list(generator.uniform(10e-15, 90e-15, 3)))
    for k in (1, 7, 199):
        w = 2 * math.pi * bridge.DRIVE_HZ * k
        expected = nodal_cp_current(w, series, 5.1e-12, parallel, 4.9e-12)
        got = complex(bridge.segmented_cp_current(k, series, 5.1e-12, parallel, 4.9e-12))
        assert got == pytest.approx(expected, rel=1e-9)


def test_design_model_against_a_fine_ladder():
    x = 1.1
    shares = bridge.DESIGN
    series_r, series_c = bridge.line_segments(1.0, shares.line * x, 800)
    parallel_r, parallel_c = bridge.line_segments(1.0, shares.line * x, 800)
    series = (series_r, series_c[:-1] + [series_c[-1] + shares.node_s * x])
    parallel = (parallel_r, [parallel_c[0] + shares.node_x * x] + parallel_c[1:])
    for k in (1, 3, 199):
        fine = complex(bridge.segmented_cp_current(k, series, x, parallel, x, freq=1 / (2 * math.pi)))
        assert complex(bridge.designed_current(x, k)) == pytest.approx(fine, rel=1e-5)


def test_design_model_without_parasitics_is_ideal():
    k = np.arange(1, 200, 2)
    ideal = bridge.cp_current(k, 1.0, 1.2, 1.0, 1.2, freq=1 / (2 * math.pi))
    assert bridge.designed_current(1.2, k, bridge.IDEAL) == pytest.approx(ideal, rel=1e-12)
    assert bridge.designed_phase(1.2, bridge.IDEAL) == pytest.approx(float(bridge.phase_from_x(1.2)), abs=1e-9)


def test_substrate_capacitance_delays_the_bridge():
    # the resistors' 0.27 pF alone moves the phase of the nominal bridge by about -1.5 deg
    r, c = 64e3, 5e-12
    lined = (bridge.line_segments(r, 0.2717e-12, 16), c, bridge.line_segments(r, 0.2717e-12, 16), c)
    moved = bridge.segmented_halves_phase_deg([lined, lined]) - bridge.halves_phase_deg([(r, c, r, c)] * 2)
    assert -1.6 < moved < -1.5
    assert bridge.designed_phase(1.0) < bridge.designed_phase(1.0, bridge.IDEAL) - 1.5


def test_segmented_halves_refuse_bad_values():
    good = bare(64e3, 5e-12, 64e3, 5e-12)
    with pytest.raises(ValueError):
        bridge.segmented_halves_phase_deg([])
    with pytest.raises(ValueError, match="negative"):
        bridge.segmented_halves_phase_deg([(([64e3], [0.0, -1e-15]), 5e-12, ([64e3], [0.0, 0.0]), 5e-12)])
    with pytest.raises(ValueError, match="not positive"):
        bridge.segmented_halves_phase_deg([good, bare(64e3, 0.0, 64e3, 5e-12)])
    with pytest.raises(ValueError, match="node capacitances"):
        bridge.segmented_halves_phase_deg([(([64e3], [0.0]), 5e-12, ([64e3], [0.0, 0.0]), 5e-12)])
    with pytest.raises(ValueError, match="at least one segment"):
        bridge.line_segments(64e3, 0.27e-12, 0)
