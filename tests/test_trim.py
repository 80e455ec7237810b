import numpy as np
import pytest

from nosphase import bridge, trim

TEMPERATURES = np.array([-40.0, -35.0, 0.0, 25.0, 60.0, 105.0, 125.0])


def bridge_phases(law, temperatures=TEMPERATURES):
    """Phase of the designed bridge with its x on a resistor law."""
    return np.array([bridge.designed_phase(x) for x in law.x(temperatures)])


def test_curvature_is_the_kits():
    assert trim.CURVATURE == pytest.approx(8.443e-7 / 8.916e-4)
    assert trim.NOMINAL_C == 30.0


def test_law_round_trip():
    law = trim.Law(x0=1.1, tc1=0.9 * trim.TC1)
    assert law.x(trim.NOMINAL_C) == pytest.approx(1.1)
    assert law.x(130.0) == pytest.approx(1.1 * (1 + 0.9 * trim.TC1 * (100 + trim.CURVATURE * 1e4)))
    assert law.temperature(law.x(TEMPERATURES)) == pytest.approx(TEMPERATURES, abs=1e-9)


def test_two_point_leaves_no_error_on_the_bridge():
    # parts whose resistor runs 7 % steeper or flatter, with the kit's curvature
    for x0, scale in ((1.0, 1.0), (0.9, 1.07), (1.2, 0.93)):
        law = trim.Law(x0=x0, tc1=scale * trim.TC1)
        estimates = trim.two_point(TEMPERATURES, bridge_phases(law))
        assert trim.worst_error(TEMPERATURES, estimates) < 1e-6


def test_a_straight_resistor_shows_the_curvature():
    # the trim's curvature is the kit's, so a resistor without any leaves about
    # CURVATURE (T + 35) (105 - T) between the trim points, some 4.5 C at 25 C
    phases = np.array([bridge.designed_phase(x) for x in 1 + trim.TC1 * (TEMPERATURES - trim.NOMINAL_C)])
    errors = trim.two_point(TEMPERATURES, phases) - TEMPERATURES
    expected = trim.CURVATURE * (TEMPERATURES + 35) * (105 - TEMPERATURES)
    assert errors == pytest.approx(expected, abs=0.5)
    assert errors[3] > 4.0


def test_trim_point_order_and_record_order():
    law = trim.Law(x0=0.95, tc1=1.05 * trim.TC1)
    phases = bridge_phases(law)
    # a phase error that grows with temperature, so the answer depends on the trim points
    phases = phases + 0.002 * (TEMPERATURES - 25)
    forward = trim.two_point(TEMPERATURES, phases, points=(-35.0, 105.0))
    backward = trim.two_point(TEMPERATURES, phases, points=(105.0, -35.0))
    order = np.arange(TEMPERATURES.size)[::-1]
    shuffled = trim.two_point(TEMPERATURES[order], phases[order])
    assert backward == pytest.approx(forward, abs=1e-9)
    assert shuffled[::-1] == pytest.approx(forward, abs=1e-9)
    assert forward[1] == pytest.approx(-35.0, abs=1e-9) and forward[5] == pytest.approx(105.0, abs=1e-9)
    assert trim.worst_error(TEMPERATURES, forward) > 0.01


def test_one_point_with_the_design_slope():
    law = trim.Law(x0=1.17, tc1=trim.TC1)
    estimates = trim.one_point(TEMPERATURES, bridge_phases(law))
    assert trim.worst_error(TEMPERATURES, estimates) < 1e-6


def test_one_point_with_a_steeper_resistor():
    # 5 % steeper: about 5 % of the distance from 25 C, positive when hot and negative when cold
    law = trim.Law(x0=1.0, tc1=1.05 * trim.TC1)
    errors = trim.one_point(TEMPERATURES, bridge_phases(law)) - TEMPERATURES
    assert errors[-1] == pytest.approx(0.05 * 100, rel=0.1)
    assert errors[0] == pytest.approx(-0.05 * 65, rel=0.1)
    assert errors[3] == pytest.approx(0.0, abs=1e-9)


def test_worst_error_in_both_orders():
    assert trim.worst_error([0.0, 50.0], [0.3, 49.0]) == pytest.approx(1.0)
    assert trim.worst_error([50.0, 0.0], [49.0, 0.3]) == pytest.approx(1.0)
    assert trim.worst_error([0.0, 50.0], [-0.3, 50.2]) == pytest.approx(0.3)


def test_bad_records_fail():
    law = trim.Law(x0=1.0, tc1=trim.TC1)
    phases = bridge_phases(law)
    with pytest.raises(ValueError, match="one length"):
        trim.two_point(TEMPERATURES, phases[:-1])
    with pytest.raises(ValueError, match="not a number"):
        trim.two_point(TEMPERATURES, np.where(TEMPERATURES == 60, np.nan, phases))
    with pytest.raises(ValueError, match="trim temperature 105"):
        trim.two_point(TEMPERATURES[TEMPERATURES != 105], phases[TEMPERATURES != 105])
    with pytest.raises(ValueError, match="found 2"):
        trim.one_point(np.append(TEMPERATURES, 25.0), np.append(phases, phases[3]))
    with pytest.raises(ValueError, match="both at"):
        trim.two_point(TEMPERATURES, phases, points=(25.0, 25.0))
    with pytest.raises(ValueError, match="must rise"):
        trim.two_point(TEMPERATURES, phases[::-1])
    with pytest.raises(ValueError, match="outside the model's range"):
        trim.one_point(TEMPERATURES, np.where(TEMPERATURES == 25, 80.0, phases))
    with pytest.raises(ValueError, match="one length"):
        trim.one_point([], [])
