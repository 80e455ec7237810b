"""Temperature from decoded phase, through the bridge and the resistor's second-order law.

The decoded phase gives x = w R C by inverting the designed bridge, and x follows the
resistor, x = x0 (1 + tc1 dT + tc2 dT^2) with dT from the kit's nominal temperature.  The
curvature tc2 / tc1 is the kit's, the same for every part, so a two-point trim fixes x0
and tc1, and a one-point trim fixes x0 alone.
"""

import math
from typing import NamedTuple

import numpy as np

from nosphase import bend

# sky130_fd_pr__res_generic_po in $PDK_ROOT/sky130A/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice:
# tc1r = tc1rsgpu = 8.916e-4 /K and tc2r = tc2rsgpu = 8.443e-7 /K^2 about tnom = 30 C
TC1 = 8.916e-4
TC2 = 8.443e-7
NOMINAL_C = 30.0
CURVATURE = TC2 / TC1

TRIM_POINTS_C = (-35.0, 105.0)
ONE_POINT_C = 25.0


class Law(NamedTuple):
    """x = x0 (1 + tc1 (dT + CURVATURE dT^2)), dT = T - NOMINAL_C."""
    x0: float
    tc1: float

    def x(self, temperature):
        return self.x0 * (1 + self.tc1 * _shape(np.asarray(temperature, dtype=float)))

    def temperature(self, x):
        """Temperature in C at which the law gives x."""
        u = (np.asarray(x, dtype=float) / self.x0 - 1) / self.tc1
        root = 1 + 4 * CURVATURE * u
        if np.any(root < 0):
            raise ValueError("an x lies beyond the turning point of the resistor's law")
        # the root nearest dT = u, in a form without cancellation
        return NOMINAL_C + 2 * u / (1 + np.sqrt(root))


def _shape(temperature):
    delta = temperature - NOMINAL_C
    return delta + CURVATURE * delta * delta


def _records(temperatures, phases):
    temperatures = np.asarray(temperatures, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if temperatures.ndim != 1 or temperatures.shape != phases.shape or temperatures.size == 0:
        raise ValueError("temperatures and phases must be sequences of one length")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(phases))):
        raise ValueError("a temperature or a phase is not a number")
    return temperatures, phases


def _phase_at(temperatures, phases, point):
    match = np.nonzero(np.isclose(temperatures, point, rtol=0, atol=1e-6))[0]
    if match.size != 1:
        raise ValueError(f"need exactly one record at the trim temperature {point:g} C, found {match.size}")
    return phases[match[0]]


def x_from_phase(phases):
    """x = w R C of the designed bridge at each decoded phase."""
    return np.array([bend.x_from_phase(float(phase)) for phase in np.atleast_1d(phases)])


def two_point_law(points, phases):
    """x0 and tc1 through two trim points, with the kit's curvature."""
    (t1, t2), (p1, p2) = np.asarray(points, dtype=float), np.asarray(phases, dtype=float)
    if math.isclose(t1, t2, abs_tol=1e-6):
        raise ValueError(f"the two trim points are both at {t1:g} C")
    x1, x2 = x_from_phase([p1, p2])
    ratio = x2 / x1
    tc1 = (ratio - 1) / (_shape(t2) - ratio * _shape(t1))
    if not (math.isfinite(tc1) and tc1 > 0):
        raise ValueError(f"the trim points give tc1 = {tc1:.4g}, the resistor's x must rise with temperature")
    return Law(x0=x1 / (1 + tc1 * _shape(t1)), tc1=tc1)


def one_point_law(point, phase):
    """x0 through one trim point, with the kit's tc1 and curvature."""
    x = x_from_phase([phase])[0]
    return Law(x0=x / (1 + TC1 * _shape(float(point))), tc1=TC1)


def two_point(temperatures, phases, points=TRIM_POINTS_C):
    """Temperature estimate at each record after a two-point trim at the records of points."""
    temperatures, phases = _records(temperatures, phases)
    law = two_point_law(points, [_phase_at(temperatures, phases, point) for point in points])
    return law.temperature(x_from_phase(phases))


def one_point(temperatures, phases, point=ONE_POINT_C):
    """Temperature estimate at each record after a one-point trim at the record of point."""
    temperatures, phases = _records(temperatures, phases)
    law = one_point_law(point, _phase_at(temperatures, phases, point))
    return law.temperature(x_from_phase(phases))


def worst_error(temperatures, estimates):
    """Largest magnitude of estimate less temperature, in C."""
    temperatures, estimates = _records(temperatures, estimates)
    return float(np.max(np.abs(estimates - temperatures)))
