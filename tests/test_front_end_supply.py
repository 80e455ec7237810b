import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import front_end_supply as bench  # noqa: E402
from nosphase import bridge, inplace  # noqa: E402

LOW, HIGH = bench.SUPPLIES


def charge_table(charges):
    """Virtual-ground currents that carry the given charge in every drive period, half into
    the p ground and half out of the n ground, in a pulse inside the period."""
    period = bench.PERIOD
    stop = bench.DRIVE_RISE + (bench.SETTLING + 1.5) * period
    time = np.linspace(0, stop, 60001)
    phase = ((time - bench.DRIVE_RISE) / period) % 1
    pulse = ((phase > 0.4) & (phase < 0.6)) / (0.2 * period)
    table = {"time": time}
    for name, charge in charges.items():
        table[f"i(vmeter_p_{name})"] = 0.5 * charge * pulse
        table[f"i(vmeter_n_{name})"] = -0.5 * charge * pulse
    return table


def errors(low=-0.100, high=-0.098, cut=-0.111, raised=-0.091):
    return {LOW: {1.0: low, bench.SCALES[0]: cut, bench.SCALES[1]: raised}, HIGH: {1.0: high}}


# drive part

def test_phases_and_signed_shift_of_known_charges():
    charges = {}
    for supply, x in ((LOW, 1.0), (HIGH, 1.1)):
        for phase in bench.PHASES:
            charges[bench.label(supply, phase)] = 1e-11 * bridge.demodulated(x, 22.5 if phase else -22.5)
    phases = bench.supply_phases(charge_table(charges))
    assert phases[LOW][-1] == pytest.approx(bridge.designed_phase(1.0), abs=1e-3)
    assert phases[HIGH][-1] == pytest.approx(bridge.designed_phase(1.1), abs=1e-3)
    # the shift keeps its sign, high supply less low, so that it adds to the impedance's
    expected = bridge.designed_phase(1.1) - bridge.designed_phase(1.0)
    assert expected < 0
    assert bench.settled_shift(phases) == pytest.approx(expected, abs=1e-3)


def test_an_unsettled_drive_fails():
    with pytest.raises(RuntimeError, match="still changes"):
        bench.settled_shift({LOW: [1.0, 1.0], HIGH: [1.0, 1.0005]})


def test_a_missing_copy_fails():
    table = charge_table({bench.label(LOW, 0): 1e-12})
    with pytest.raises(KeyError):
        bench.supply_phases(table)


def ibias_charges(cut_x, raised_x):
    charges = {}
    for scale, x in zip(bench.SCALES, (cut_x, raised_x)):
        for phase in bench.PHASES:
            charges[bench.scaled_label(scale, phase)] = 1e-11 * bridge.demodulated(x, 22.5 if phase else -22.5)
    return charges


def test_drive_ibias_step_of_known_charges_in_both_orders():
    step = bridge.designed_phase(1.1) - bridge.designed_phase(1.0)
    assert bench.drive_ibias_step(charge_table(ibias_charges(1.0, 1.1))) == pytest.approx(step, abs=1e-3)
    assert bench.drive_ibias_step(charge_table(ibias_charges(1.1, 1.0))) == pytest.approx(-step, abs=1e-3)


def test_drive_ibias_step_needs_its_copies():
    with pytest.raises(KeyError):
        bench.drive_ibias_step(charge_table({bench.label(LOW, 0): 1e-12, bench.label(LOW, 1): 1e-12}))


def test_every_copy_is_named_once_with_its_bias():
    copies = bench.drive_copies()
    assert len({name for name, _, _, _ in copies}) == len(copies) == 8
    scaled = {name: (supply, ibias) for name, supply, ibias, _ in copies if "_i" in name}
    assert scaled[bench.scaled_label(0.9, 1)] == (LOW, pytest.approx(4.5e-6))
    assert scaled[bench.scaled_label(1.1, 0)] == (LOW, pytest.approx(5.5e-6))
    deck = bench.drive_deck("header.spice", "cells.spice")
    assert f"ibias_{bench.scaled_label(1.1, 0)} vdd_{bench.scaled_label(1.1, 0)} ibias_{bench.scaled_label(1.1, 0)} 5.5e-06" in deck


# figures

def test_whole_shift_adds_the_drive_to_the_impedance():
    values = bench.figures(0.0010, errors(), 0.0)
    assert values["impedance_shift_deg"] == pytest.approx(0.002)
    assert values["front_end_signed_deg"] == pytest.approx(0.003)
    assert values["front_end_supply_deg"] == pytest.approx(0.003)


def test_opposite_parts_cancel_and_the_row_takes_the_magnitude():
    values = bench.figures(-0.0050, errors(), 0.0)
    assert values["front_end_signed_deg"] == pytest.approx(-0.003)
    assert values["front_end_supply_deg"] == pytest.approx(0.003)
    swapped = bench.figures(0.0, errors(low=-0.098, high=-0.100), 0.0)
    assert swapped["front_end_supply_deg"] == pytest.approx(0.002)


def test_ibias_sensitivity_per_percent():
    # 20 % of IBIAS between the steps moves the error by 0.020 deg
    assert bench.figures(0.0, errors(), 0.0)["ibias_deg_per_pct"] == pytest.approx(0.001)
    assert bench.figures(0.0, errors(cut=-0.091, raised=-0.111), 0.0)["ibias_deg_per_pct"] == pytest.approx(-0.001)


def test_ibias_sensitivity_adds_the_drive_part():
    values = bench.figures(0.0, errors(), 0.006)
    assert values["ibias_impedance_deg_per_pct"] == pytest.approx(0.001)
    assert values["ibias_drive_deg_per_pct"] == pytest.approx(0.0003)
    assert values["ibias_deg_per_pct"] == pytest.approx(0.0013)
    opposed = bench.figures(0.0, errors(), -0.006)
    assert opposed["ibias_deg_per_pct"] == pytest.approx(0.0007)


def test_a_missing_step_fails():
    incomplete = errors()
    del incomplete[LOW][bench.SCALES[1]]
    with pytest.raises(ValueError, match="no impedance error"):
        bench.figures(0.0, incomplete, 0.0)


# impedance deck

def test_steps_name_their_supply_and_scale():
    low = bench.impedance_steps(LOW, -40)
    high = bench.impedance_steps(HIGH, -40)
    assert [scale for scale, _ in low] == [1.0, *bench.SCALES]
    assert [scale for scale, _ in high] == [1.0]
    assert len({step.name for _, step in low + high}) == 4
    assert "alter ibias = 4.5e-06" in low[1][1].before


def test_deck_shorts_the_bridge_through_its_own_chopper():
    steps = bench.impedance_steps(LOW, 125)
    netlist = pathlib.Path(__file__).parent / "cases" / "inplace_integ1.spice"
    deck = bench.impedance_deck("header.spice", str(netlist), LOW, steps)
    assert "xchopper_short vdd 0 bridge_short_p bridge_short_n short_p short_n ref ref_b chopper" in deck
    assert "vref ref drive_rail 0" in deck
    assert deck.count("option temp=125") == 3
    assert "v(xdut.xcmfb_low_ref)" in deck


def test_impedance_errors_need_every_table(tmp_path):
    steps = bench.impedance_steps(HIGH, 27)
    with pytest.raises(OSError):
        bench.impedance_errors(tmp_path, steps)


def test_impedance_error_of_an_unloaded_bridge_is_zero(tmp_path):
    steps = bench.impedance_steps(HIGH, 27)
    currents = bridge.designed_current(1.0, np.arange(1, 2 * inplace.HARMONICS, 2))
    names = "ip_re ip_im is_re is_im".split()
    rows = np.column_stack([np.arange(currents.size), currents.real, currents.imag, currents.real, currents.imag])
    np.savetxt(tmp_path / f"ac_{steps[0][1].label}.dat", rows, header=" ".join(["frequency"] + names), comments="")
    assert bench.impedance_errors(tmp_path, steps)[1.0] == pytest.approx(0.0, abs=1e-9)
