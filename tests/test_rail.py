import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import rail  # noqa: E402
from nosphase import bridge  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def charge_table(phases, rail_volts=1.3):
    """Virtual-ground currents whose period charges decode to the given phase of each case."""
    period = rail.PERIOD
    stop = rail.DRIVE_RISE + (rail.SETTLING + 1.5) * period
    time = np.linspace(0, stop, 60001)
    position = ((time - rail.DRIVE_RISE) / period) % 1
    pulse = ((position > 0.4) & (position < 0.6)) / (0.2 * period)
    table = {"time": time}
    for case, phase in phases.items():
        x = x_for_phase(phase)
        for reference, offset in zip(rail.PHASES, (-bridge.REF_OFFSET_DEG, bridge.REF_OFFSET_DEG)):
            charge = 1e-11 * bridge.demodulated(x, offset)
            name = rail.label(case, reference)
            table[f"i(vmeter_p_{name})"] = 0.5 * charge * pulse
            table[f"i(vmeter_n_{name})"] = -0.5 * charge * pulse
    for reference in rail.PHASES:
        table[f"v(xpath_{rail.label('quiet', reference)}.vdrv_rail)"] = rail_volts + 0.01 * np.sin(2e6 * math.pi * time)
    return table


def x_for_phase(phase):
    low, high = 0.5, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if bridge.designed_phase(middle) > phase:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_worst_ripple_phase_is_the_amplitude_of_both_quadratures():
    phases = {"quiet": 0.0}
    moves = {1: (0.003, -0.004), 2: (-0.001, 0.0), 4: (0.0, 0.0005), 8: (0.0002, 0.0002)}
    for mhz, (in_phase, quadrature) in moves.items():
        phases[f"r{mhz}m0"] = in_phase
        phases[f"r{mhz}m90"] = quadrature
    found = rail.ripple_sensitivity(charge_table(phases), 5.0)
    assert found[1] == pytest.approx(0.005 / 5, rel=2e-2)
    assert found[2] == pytest.approx(0.001 / 5, rel=2e-2)
    assert found[4] == pytest.approx(0.0005 / 5, rel=5e-2)
    assert max(found.values()) == found[1]


def test_sensitivity_per_mv_scales_with_the_amplitude():
    small = {"quiet": 0.0, **{f"r{m}m{q}": 0.001 for m in rail.RIPPLE_MHZ for q in rail.QUADRATURES}}
    large = {"quiet": 0.0, **{f"r{m}m{q}": 0.002 for m in rail.RIPPLE_MHZ for q in rail.QUADRATURES}}
    per_mv_small = rail.ripple_sensitivity(charge_table(small), 2.5)[1]
    per_mv_large = rail.ripple_sensitivity(charge_table(large), 5.0)[1]
    assert per_mv_small == pytest.approx(per_mv_large, rel=2e-2)
    assert per_mv_small == pytest.approx(math.sqrt(2) * 0.001 / 2.5, rel=2e-2)


def test_bad_amplitude_fails():
    moves = {case: 0.001 for case, _, _ in rail.ripple_cases()}
    for amplitude in (0.0, -5.0, float("nan")):
        with pytest.raises(ValueError, match="not positive"):
            rail.sensitivity_from_moves(moves, amplitude)


def test_rail_level_is_the_period_mean():
    assert rail.rail_level(charge_table({"quiet": 0.0}, rail_volts=1.25)) == pytest.approx(1.25, abs=1e-4)


def test_move_in_either_direction_and_one_that_still_drifts():
    assert rail.settled_move([0.010, 0.012], [0.000, 0.002], "load") == pytest.approx(0.010)
    assert rail.settled_move([0.000, 0.002], [0.010, 0.012], "load") == pytest.approx(-0.010)
    with pytest.raises(RuntimeError, match="still changes"):
        rail.settled_move([0.010, 0.013], [0.0, 0.0], "load")


def test_missing_case_fails():
    with pytest.raises(KeyError):
        rail.ripple_sensitivity(charge_table({"quiet": 0.0}), 5.0)
    with pytest.raises(ValueError, match="no move for ripple cases r8m90"):
        rail.sensitivity_from_moves({f"r{m}m{q}": 0.001 for m in (1, 2, 4) for q in rail.QUADRATURES}
                                    | {"r8m0": 0.001}, 5.0)


def test_recorded_moves_are_linear_in_the_ripple():
    # transistor runs of the rail bench at tt, -40 C with 2.5 mV and the bench's 5 mV (--moves)
    small, small_moves = rail.read_moves(CASES / "rail_moves_2p5mv.txt")
    large, large_moves = rail.read_moves(CASES / "rail_moves_5mv.txt")
    per_mv_small = rail.sensitivity_from_moves(small_moves, small)
    per_mv_large = rail.sensitivity_from_moves(large_moves, large)
    for mhz in rail.RIPPLE_MHZ:
        assert per_mv_small[mhz] == pytest.approx(per_mv_large[mhz], rel=0.1, abs=2e-5)


def test_moves_round_trip_and_garbled_files_fail(tmp_path):
    moves = {case: 0.001 * index for index, (case, _, _) in enumerate(rail.ripple_cases())}
    path = tmp_path / "moves.txt"
    rail.write_moves(path, moves, 5.0)
    assert rail.read_moves(path) == (5.0, pytest.approx(moves))
    path.write_text("amplitude_mv 5\nr1m0 0.001 extra\n")
    with pytest.raises(ValueError, match="expected a name and a number"):
        rail.read_moves(path)
    path.write_text("r1m0 0.001\n")
    with pytest.raises(ValueError, match="no amplitude_mv"):
        rail.read_moves(path)


def test_decks_carry_every_case_and_the_ideal_level():
    text = rail.rail_deck("header.spice", "cells.spice", 1.8, 5.0)
    for case, frequency, quadrature in rail.ripple_cases():
        assert f"vdd_{case}_0 vdd_{case}_0 0 1.8 sin(1.8 0.005 {frequency:.6g} 0 0 {quadrature})" in text
    assert text.count("\nxpath_") == 2 * (1 + len(rail.ripple_cases()))
    ideal = rail.ideal_deck("header.spice", "cells.spice", 1.8, 1.3187)
    assert "vrail_ideal_0 rail_ideal_0 0 1.3187" in ideal
