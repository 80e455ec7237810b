import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import conversion  # noqa: E402

VDD = 1.8
CLOCK = conversion.CLOCK_PERIOD
PERIODS = conversion.SETTLING + conversion.COUNTED + 3


def logic_table(bits, strobe_samples):
    """BS, BS_VALID, CMP_CLK and the integrator as the logic and the loop would leave them.

    Bit n is decided at the strobe of period n (k = 12) and registered with BS_VALID at
    k = 14, where BS takes its new value.
    """
    points = {}

    def edge(name, at, before, after):
        points.setdefault(name, []).extend([(at - 0.1e-9, before), (at + 0.1e-9, after)])

    previous = 0
    for period in range(PERIODS):
        origin = 1e-6 + period * conversion.PERIOD
        edge("v(cmp_clk)", origin + 12 * CLOCK, 0, VDD)
        edge("v(cmp_clk)", origin + 14 * CLOCK, VDD, 0)
        edge("v(bs_valid)", origin + 14 * CLOCK, 0, VDD)
        edge("v(bs_valid)", origin + 15 * CLOCK, VDD, 0)
        edge("v(bs)", origin + 14 * CLOCK, previous * VDD, bits[period] * VDD)
        previous = bits[period]
    time = np.unique(np.concatenate([[0.0, (PERIODS + 1) * conversion.PERIOD]] +
                                    [np.array(p)[:, 0] for p in points.values()]))
    table = {"time": time}
    for name, pairs in points.items():
        pairs = np.array(sorted(pairs))
        table[name] = np.interp(time, pairs[:, 0], pairs[:, 1], left=pairs[0, 1], right=pairs[-1, 1])
    strobes = 1e-6 + np.arange(PERIODS) * conversion.PERIOD + 12 * CLOCK
    table["v(xmod.int_p)"] = 0.7 + 0.5 * np.interp(time, strobes, strobe_samples)
    table["v(xmod.int_n)"] = 0.7 - 0.5 * np.interp(time, strobes, strobe_samples)
    return table


def test_window_takes_the_new_bit_and_the_strobe_before_it():
    generator = np.random.default_rng(3)
    bits = generator.integers(0, 2, PERIODS)
    samples = np.cumsum(generator.normal(size=PERIODS))
    table = logic_table(bits, samples)
    got_bits, got_samples, (first, last) = conversion.conversion_window(table, VDD, 0.0)
    first_bit = conversion.SETTLING
    assert list(got_bits) == list(bits[first_bit:first_bit + conversion.COUNTED])
    assert got_samples == pytest.approx(samples[first_bit:first_bit + conversion.COUNTED + 1], abs=1e-3)
    assert first == pytest.approx(1e-6 + first_bit * conversion.PERIOD + 12 * CLOCK, abs=1e-9)
    assert last - first == pytest.approx(conversion.COUNTED * conversion.PERIOD, abs=1e-9)


def test_window_needs_enough_bits():
    bits = np.zeros(PERIODS, dtype=int)
    table = logic_table(bits, np.zeros(PERIODS))
    with pytest.raises(RuntimeError, match="only"):
        conversion.conversion_window(table, VDD, 40 * conversion.PERIOD)


def segment_names():
    return [name for half in conversion.HALVES for name, _, _ in conversion.bridge_nodes(half)]


def bridge_log(resistances, left=1e-9):
    """ngspice log lines of a bridge: each segment's fit and every capacitor's value."""
    lines = [f"segment {name} {resistance:.6g} {left:.6g}" for name, resistance in zip(segment_names(), resistances)]
    for half in conversion.HALVES:
        for kind in ("s", "p"):
            for unit in range(conversion.CAP_UNITS):
                value = 1.3e-12 if (half, kind, unit) == ("n", "p", 2) else 1.25e-12
                lines.append(f"{conversion.capacitor(f'c{kind}_{half}', unit)} = {value:.6e}")
        for kind in ("rs", "rp"):
            for node in conversion.node_capacitors(kind, half):
                for name in node:
                    value = {"cbottom": 100.8e-15, "cw_s": 20e-15, "cw_x": 30e-15}.get(name[:-2], 34e-15)
                    lines.append(f"{conversion.ground_capacitor(name)} = {value:.6e}")
    return "\n".join(lines)


def test_element_values_of_a_known_bridge():
    count = conversion.SEGMENTS
    resistances = list(np.linspace(7.9e3, 8.1e3, 4 * count))
    # a fit of the opposite sign is the same resistor with its current taken the other way
    resistances[3] = -resistances[3]
    halves = conversion.element_values(bridge_log(resistances))
    assert len(halves) == 2
    (series, cs, parallel, cp), (_, _, _, cp_n) = halves
    assert series[0] == pytest.approx(np.abs(resistances[:count]), rel=1e-5)
    assert parallel[0] == pytest.approx(resistances[count:2 * count], rel=1e-5)
    assert len(series[1]) == len(parallel[1]) == count + 1
    # S adds its wiring to the line's last node, X its bottom plates and wiring to the first
    assert series[1][-1] == pytest.approx(34e-15 + 20e-15)
    assert parallel[1][0] == pytest.approx(34e-15 + 100.8e-15 + 30e-15)
    assert series[1][1] == pytest.approx(34e-15)
    assert cs == pytest.approx(5.0e-12)
    assert cp_n == pytest.approx(5.05e-12)


def test_element_values_refuse_a_nonlinear_or_missing_element():
    count = 4 * conversion.SEGMENTS
    with pytest.raises(RuntimeError, match="not a linear resistor"):
        conversion.element_values(bridge_log([8e3] * count, left=0.01))
    log = bridge_log([8e3] * count)
    with pytest.raises(RuntimeError, match="no fit of segment rs_p0"):
        conversion.element_values("\n".join(log.splitlines()[1:]))
    with pytest.raises(RuntimeError, match="no current"):
        conversion.element_values(log.replace("segment rp_n7 8000", "segment rp_n7 nan"))
    with pytest.raises(RuntimeError, match="missing"):
        conversion.element_values("\n".join(line for line in log.splitlines() if "cbottom_n" not in line))


def test_deck_fits_every_segment(tmp_path):
    conversion.write_deck(tmp_path, "header.spice", "cells.spice", 1.8, restart=False)
    deck = (tmp_path / "conversion.sp").read_text()
    for name in segment_names():
        assert f'echo "segment {name} ' in deck
    assert deck.count("let fit_r =") == 4 * conversion.SEGMENTS
    assert "print @c.xmod.xbridge.cbottom_p[capacitance]" in deck


def power_table(time, current, vdd=VDD, bias_voltage=0.7):
    time = np.asarray(time, dtype=float)
    return {"time": time, "i(vsupply)": -np.asarray(current, dtype=float),
            "v(vdd)": np.full(time.size, vdd), "v(ibias)": np.full(time.size, bias_voltage)}


def test_power_of_a_known_draw_on_uneven_steps():
    # 100 uA for the first microsecond and 300 uA for the next, on steps of unequal length
    time = np.concatenate([np.linspace(0, 1e-6, 5), np.linspace(1.001e-6, 2e-6, 50)])
    current = np.where(time <= 1e-6, 100e-6, 300e-6)
    expected = VDD * 200e-6 + 0.7 * conversion.IBIAS
    assert conversion.average_power(power_table(time, current), 0, 2e-6) == pytest.approx(expected, rel=2e-3)
    low = conversion.average_power(power_table(time, current), 0, 0.9e-6)
    assert low == pytest.approx(VDD * 100e-6 + 0.7 * conversion.IBIAS, rel=1e-9)


@pytest.mark.parametrize("first, last", [(1e-6, 0.5e-6), (1e-6, 1e-6), (-1e-6, 1e-6), (0, 3e-6)])
def test_power_window_must_lie_in_the_run(first, last):
    table = power_table(np.linspace(0, 2e-6, 21), np.full(21, 1e-4))
    with pytest.raises(RuntimeError):
        conversion.average_power(table, first, last)


def test_idle_window_of_a_restart():
    wave = conversion.enable_wave(restart=True)
    first, last = conversion.idle_window(wave)
    fall = conversion.ENABLE + 40 * conversion.PERIOD
    assert first == pytest.approx(fall + 1e-9 + 2 * conversion.PERIOD)
    assert last == pytest.approx(fall + 1e-9 + 10 * conversion.PERIOD)


def test_idle_window_needs_en_to_fall_and_rise():
    with pytest.raises(RuntimeError):
        conversion.idle_window(conversion.enable_wave(restart=False))
    with pytest.raises(RuntimeError):
        conversion.idle_window([(0, 0), (1e-6, 1), (2e-6, 0)])
