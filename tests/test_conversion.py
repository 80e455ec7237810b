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


def bridge_files(tmp_path, resistances, current_shape=np.sin):
    time = np.linspace(0, 4e-6, 200)
    columns = {"time": time}
    for (name, plus, minus), resistance in zip(
            [entry for half in conversion.HALVES for entry in conversion.bridge_nodes(half)], resistances):
        current = 1e-5 * current_shape(2 * np.pi * 5e5 * time)
        columns[conversion.resistor(name)] = current
        columns[minus] = columns.get(minus, np.full(time.size, 0.5))
        columns[plus] = columns[minus] + resistance * 1e-5 * np.sin(2 * np.pi * 5e5 * time)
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
    return "\n".join(lines)


def test_element_values_of_a_known_bridge(tmp_path):
    resistances = [64e3, 65e3, 63e3, 64.5e3]
    log = bridge_files(tmp_path, resistances)
    values = conversion.element_values(tmp_path, log)
    assert [values[name] for name in ("rs_p", "rp_p", "rs_n", "rp_n")] == pytest.approx(resistances, rel=1e-6)
    assert values["cs_p"] == pytest.approx(5.0e-12)
    assert values["cp_n"] == pytest.approx(5.05e-12)


def test_element_values_refuse_a_nonlinear_or_missing_element(tmp_path):
    log = bridge_files(tmp_path, [64e3] * 4, current_shape=lambda phase: np.sin(phase) ** 3)
    with pytest.raises(RuntimeError, match="not a linear resistor"):
        conversion.element_values(tmp_path, log)
    log = bridge_files(tmp_path, [64e3] * 4)
    with pytest.raises(RuntimeError, match="missing"):
        conversion.element_values(tmp_path, "\n".join(log.splitlines()[1:]))
