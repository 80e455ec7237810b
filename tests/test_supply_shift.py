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


def edge_table(rail, shifts, dip=0.0):
    """Square chain outputs on a flat rail, each edge of node and direction moved by shifts in
    seconds at the high supply, and a rail dipped by dip for 10 ns after each drive edge."""
    period = supply_shift.PERIOD
    stop = supply_shift.DRIVE_RISE + (supply_shift.SETTLING + 1.5) * period
    time = np.linspace(0, stop, 400001)
    table = {"time": time}
    starts = {"drv_o": 0.0, "drvb_o": 0.5, "ref_o": -0.0625, "refb_o": 0.4375}
    for supply in supply_shift.SUPPLIES:
        name = supply_shift.label(supply, 0)
        phase = ((time - supply_shift.DRIVE_RISE) / period) % 1
        levels = {}
        for node, start in starts.items():
            rise = start + (shifts.get((node, "rise"), 0.0) / period if supply == HIGH else 0.0)
            fall = start + 0.5 + (shifts.get((node, "fall"), 0.0) / period if supply == HIGH else 0.0)
            # 100 ps ramps, centred on each edge
            ramp = 100e-12 / period
            position = ((phase - rise + 0.25) % 1) - 0.25
            high = np.clip(position / ramp + 0.5, 0, 1) - np.clip((position - (fall - rise)) / ramp + 0.5, 0, 1)
            levels[node] = rail * high
            table[f"v(xpath_{name}.{node})"] = levels[node]
        after_edge = (phase % 0.5) < 10e-9 / period
        table[f"v(xpath_{name}.vdrv)"] = rail - dip * after_edge
    return table


def test_edge_moves_of_known_shifts_in_ps():
    shifts = {("drv_o", "fall"): -80e-12, ("drvb_o", "rise"): -20e-12, ("ref_o", "fall"): -40e-12}
    figures = supply_shift.edge_figures(edge_table(1.3, shifts))
    assert figures["edge_move_drv_o_fall_ps"] == pytest.approx(-80, abs=2)
    assert figures["edge_move_drvb_o_rise_ps"] == pytest.approx(-20, abs=2)
    assert figures["edge_move_drv_o_rise_ps"] == pytest.approx(0, abs=2)
    assert figures["drive_crossing_move_ps"] == pytest.approx(-25, abs=2)
    assert figures["chopper_crossing_move_ps"] == pytest.approx(-10, abs=2)
    assert figures["skew_move_ps"] == pytest.approx(-15, abs=2)


def test_skew_move_takes_its_sign_from_the_later_path():
    late_drive = supply_shift.edge_figures(edge_table(1.3, {("drv_o", "rise"): 40e-12}))
    late_chopper = supply_shift.edge_figures(edge_table(1.3, {("ref_o", "rise"): 40e-12}))
    assert late_drive["skew_move_ps"] == pytest.approx(10, abs=2)
    assert late_chopper["skew_move_ps"] == pytest.approx(-10, abs=2)


def test_rail_level_and_dip():
    figures = supply_shift.edge_figures(edge_table(1.3, {}, dip=0.05))
    assert figures[f"vdrv_dip_{supply_shift.label(LOW)}_mv"] == pytest.approx(50 * (1 - 20e-9 / supply_shift.PERIOD), abs=1)
    assert figures[f"vdrv_{supply_shift.label(HIGH)}_v"] == pytest.approx(1.3 - 0.05 * 20e-9 / supply_shift.PERIOD, abs=1e-3)


def test_a_missing_edge_fails():
    table = edge_table(1.3, {})
    table[f"v(xpath_{supply_shift.label(LOW, 0)}.ref_o)"] = np.zeros_like(table["time"])
    with pytest.raises(RuntimeError, match="ref_o at 1.62 V rises 0 times"):
        supply_shift.edge_figures(table)


def test_edge_saves_name_both_supplies():
    saves = supply_shift.edge_saves()
    assert f"v(xpath_{supply_shift.label(HIGH, 0)}.refb_o)" in saves
    assert len(saves) == 10


def test_worst_chopper_in_both_orders():
    assert supply_shift.worst_chopper({LOW: (61.6, 19.7), HIGH: (59.4, 18.7)}) == 61.6
    assert supply_shift.worst_chopper({LOW: (59.4, 19.7), HIGH: (61.6, 18.7)}) == 61.6


def test_worst_chopper_needs_both_supplies():
    with pytest.raises(KeyError):
        supply_shift.worst_chopper({LOW: (61.6, 19.7)})
