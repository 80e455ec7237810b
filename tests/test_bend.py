import math

import numpy as np
import pytest

from nosphase import bend, bridge


def shorted_currents(x, count=25):
    return bridge.designed_current(x, np.arange(1, 2 * count, 2))


def test_x_from_phase_inverts_the_bridge():
    for x in (0.72, 1.0, 1.41):
        assert bend.x_from_phase(bridge.designed_phase(x)) == pytest.approx(x, abs=1e-12)
    with pytest.raises(ValueError, match="outside"):
        bend.x_from_phase(80.0)


def test_no_load_gives_no_error():
    currents = shorted_currents(1.1)
    assert bend.phase_error(currents, currents) == pytest.approx(0.0, abs=1e-9)


def test_a_lagging_fundamental_lowers_the_phase():
    shorted = shorted_currents(1.0)
    loaded = shorted.copy()
    loaded[0] *= np.exp(-1j * math.radians(0.2))
    lag = bend.phase_error(loaded, shorted)
    loaded[0] = shorted[0] * np.exp(1j * math.radians(0.2))
    lead = bend.phase_error(loaded, shorted)
    assert lag < -0.05
    assert lead == pytest.approx(-lag, rel=0.05)
    # twice the lag moves the decoded phase about twice as far
    loaded[0] = shorted[0] * np.exp(-1j * math.radians(0.4))
    assert bend.phase_error(loaded, shorted) == pytest.approx(2 * lag, rel=0.05)


def test_departure_of_a_parabola():
    temperatures = np.arange(-40, 126, 5)
    errors = 1e-6 * (temperatures - 35) ** 2
    # the line through -35 and 105 C is flat at 4.9e-3; the vertex lies 4.9e-3 below it,
    # and -40 and 125 C lie 0.7e-3 and 3.2e-3 above it
    assert bend.departure(temperatures, errors, (-35, 105)) == pytest.approx(4.9e-3, abs=1e-9)
    assert bend.departure(temperatures, 0.3 + 2e-3 * temperatures, (-35, 105)) == pytest.approx(0.0, abs=1e-12)


def test_departure_picks_the_worst_end_in_either_order():
    temperatures = np.arange(-40, 126, 5)
    cold = np.zeros(temperatures.size)
    cold[0] = 0.02
    cold[-1] = 0.01
    hot = cold[::-1].copy()
    assert bend.departure(temperatures, cold, (-35, 105)) == pytest.approx(0.02)
    assert bend.departure(temperatures, hot, (-35, 105)) == pytest.approx(0.02)


def test_bad_input_fails():
    currents = shorted_currents(1.0)
    with pytest.raises(ValueError, match="one length"):
        bend.phase_error(currents[:3], currents)
    with pytest.raises(ValueError, match="zero or not a number"):
        bend.phase_error(currents, np.zeros(currents.size))
    with pytest.raises(ValueError, match="trim temperature"):
        bend.departure([-40, 0, 125], [0.0, 0.1, 0.2], (-35, 105))
    with pytest.raises(ValueError, match="not a number"):
        bend.departure([-35, 0, 105], [0.0, float("nan"), 0.2], (-35, 105))
