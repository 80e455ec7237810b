"""Phase error from the first integrator's input impedance, and its bend over temperature."""

import math

import numpy as np

from nosphase import bridge


def x_from_phase(phase_deg, low=0.2, high=5.0):
    """x = w R C of the bridge model whose phase is phase_deg, by bisection; the phase falls as x rises."""
    if not (bridge.designed_phase(high) < phase_deg < bridge.designed_phase(low)):
        raise ValueError(f"bridge phase {phase_deg!r} deg is outside the model's range")
    for _ in range(60):
        mid = 0.5 * (low + high)
        if bridge.designed_phase(mid) > phase_deg:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def phase_error(loaded, shorted, harmonics=bridge.HARMONICS):
    """Decoded phase of a loaded bridge less that of the same bridge into a short, in degrees.

    loaded and shorted are the Cp current phasors at the odd harmonics 1, 3, 5 ...
    with the drive at zero phase.  Their ratio moves each harmonic of the bridge
    model's current, and harmonics past the measured ones keep the model's current.
    """
    loaded = np.asarray(loaded, dtype=complex)
    shorted = np.asarray(shorted, dtype=complex)
    if loaded.shape != shorted.shape or loaded.ndim != 1 or loaded.size == 0:
        raise ValueError("loaded and shorted currents must be sequences of one length")
    if not (np.all(np.isfinite(loaded)) and np.all(np.isfinite(shorted))) or np.any(shorted == 0):
        raise ValueError("a current is zero or not a number")
    shorted_phase = math.degrees(np.angle(shorted[0])) - 90
    x = x_from_phase(shorted_phase)
    order = np.arange(1, harmonics + 1, 2)
    if loaded.size > order.size:
        raise ValueError(f"{loaded.size} harmonics given, the fold stops at {order.size}")
    ratio = np.ones(order.size, dtype=complex)
    ratio[:loaded.size] = loaded / shorted
    current = bridge.designed_current(x, order) * ratio
    return bridge.phase_from_mu(bridge.balance(current), harmonics) - bridge.designed_phase(x)


def departure(temperatures, errors, through):
    """Largest distance of errors from the straight line through them at the two trim points."""
    temperatures = np.asarray(temperatures, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if temperatures.shape != errors.shape or temperatures.size < 2:
        raise ValueError("temperatures and errors must be sequences of one length")
    if not np.all(np.isfinite(errors)):
        raise ValueError("an error is not a number")
    points = []
    for trim in through:
        match = np.nonzero(np.isclose(temperatures, trim))[0]
        if match.size != 1:
            raise ValueError(f"no error at the trim temperature {trim} C")
        points.append((trim, errors[match[0]]))
    (t1, e1), (t2, e2) = points
    line = e1 + (e2 - e1) * (temperatures - t1) / (t2 - t1)
    return float(np.max(np.abs(errors - line)))
