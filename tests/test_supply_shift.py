import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import supply_shift  # noqa: E402
from nosphase import bridge  # noqa: E402

LOW, HIGH = supply_shift.SUPPLIES


def charge_table(charges):
    """Virtual-ground currents that carry the given charge in every drive period.

    charges maps each copy's label to its charge a period; half of it goes in as a
    current into the p ground and half out of the n ground, in a pulse inside the period.
    """
    period = supply_shift.PERIOD
    stop = supply_shift.DRIVE_RISE + (supply_shift.SETTLING + 1.5) * period
    time = np.linspace(0, stop, 60001)
    phase = ((time - supply_shift.DRIVE_RISE) / period) % 1
    pulse = ((phase > 0.4) & (phase < 0.6)) / (0.2 * period)
    table = {"time": time}
    for name, charge in charges.items():
        table[f"i(vmeter_p_{name})"] = 0.5 * charge * pulse
        table[f"i(vmeter_n_{name})"] = -0.5 * charge * pulse
    return table


def test_period_charge_of_a_known_current():
    name = supply_shift.label(LOW, 0)
    table = charge_table({name: 4e-12})
    charges = supply_shift.period_charges(table, name, (1, supply_shift.SETTLING))
    assert charges == pytest.approx([4e-12, 4e-12], rel=1e-3)


def test_phases_and_shift_of_known_charges():
    low = (bridge.demodulated(1.0, -22.5), bridge.demodulated(1.0, 22.5))
    high = (bridge.demodulated(1.1, -22.5), bridge.demodulated(1.1, 22.5))
    charges = {}
    for supply, pair in ((LOW, low), (HIGH, high)):
        for phase in supply_shift.PHASES:
            charges[supply_shift.label(supply, phase)] = 1e-11 * pair[phase]
    phases = supply_shift.supply_phases(charge_table(charges))
    assert phases[LOW][-1] == pytest.approx(bridge.designed_phase(1.0), abs=1e-3)
    assert phases[HIGH][-1] == pytest.approx(bridge.designed_phase(1.1), abs=1e-3)
    expected = abs(bridge.designed_phase(1.1) - bridge.designed_phase(1.0))
    assert supply_shift.settled_shift(phases) == pytest.approx(expected, abs=1e-3)


def test_shift_is_a_magnitude_in_either_direction():
    up = {LOW: [1.000, 1.000], HIGH: [1.004, 1.004]}
    down = {LOW: [1.004, 1.004], HIGH: [1.000, 1.000]}
    assert supply_shift.settled_shift(up) == pytest.approx(0.004)
    assert supply_shift.settled_shift(down) == pytest.approx(0.004)


def test_shift_that_still_moves_fails():
    with pytest.raises(RuntimeError, match="still changes"):
        supply_shift.settled_shift({LOW: [1.0, 1.0], HIGH: [1.003, 1.004]})


def test_static_resistances_from_the_log():
    log = "\n".join([
        "Doing analysis at TEMP = 125.000000",
        f"static {supply_shift.label(LOW)} 1.791e+01 2.088e+01",
        f"static {supply_shift.label(HIGH)} 1.271e+01 1.735e+01",
    ])
    found = supply_shift.static_resistances(log)
    assert found[LOW] == pytest.approx((17.91, 20.88))
    assert found[HIGH] == pytest.approx((12.71, 17.35))
    with pytest.raises(RuntimeError, match="no static resistances"):
        supply_shift.static_resistances(log.splitlines()[1])
