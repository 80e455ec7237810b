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
    return [entry for half in conversion.HALVES for entry in conversion.bridge_nodes(half)]


def bridge_files(tmp_path, resistances, current_shape=np.sin):
    """bridge.dat with each segment's terminals and current, and the log's capacitor lines."""
    time = np.linspace(0, 4e-6, 200)
    columns = {"time": time}
    drive = 1e-5 * np.sin(2 * np.pi * 5e5 * time)
    # from the far end of each resistor, so that a segment's minus terminal is set before its plus
    for (name, plus, minus), resistance in reversed(list(zip(segment_names(), resistances))):
        columns[conversion.resistor(name)] = 1e-5 * current_shape(2 * np.pi * 5e5 * time)
        columns.setdefault(minus, np.full(time.size, 0.5))
        columns[plus] = columns[minus] + resistance * drive
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(tmp_path / "bridge.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")
    lines = []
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


def test_element_values_of_a_known_bridge(tmp_path):
    count = conversion.SEGMENTS
    resistances = list(np.linspace(7.9e3, 8.1e3, 4 * count))
    log = bridge_files(tmp_path, resistances)
    halves = conversion.element_values(tmp_path, log)
    assert len(halves) == 2
    (series, cs, parallel, cp), (_, _, _, cp_n) = halves
    assert series[0] == pytest.approx(resistances[:count], rel=1e-6)
    assert parallel[0] == pytest.approx(resistances[count:2 * count], rel=1e-6)
    assert len(series[1]) == len(parallel[1]) == count + 1
    # S adds its wiring to the line's last node, X its bottom plates and wiring to the first
    assert series[1][-1] == pytest.approx(34e-15 + 20e-15)
    assert parallel[1][0] == pytest.approx(34e-15 + 100.8e-15 + 30e-15)
    assert series[1][1] == pytest.approx(34e-15)
    assert cs == pytest.approx(5.0e-12)
    assert cp_n == pytest.approx(5.05e-12)


def test_element_values_refuse_a_nonlinear_or_missing_element(tmp_path):
    count = 4 * conversion.SEGMENTS
    log = bridge_files(tmp_path, [8e3] * count, current_shape=lambda phase: np.sin(phase) ** 3)
    with pytest.raises(RuntimeError, match="not a linear resistor"):
        conversion.element_values(tmp_path, log)
    log = bridge_files(tmp_path, [8e3] * count)
    with pytest.raises(RuntimeError, match="missing"):
        conversion.element_values(tmp_path, "\n".join(log.splitlines()[1:]))
    with pytest.raises(RuntimeError, match="missing"):
        conversion.element_values(tmp_path, "\n".join(line for line in log.splitlines() if "cbottom_n" not in line))
