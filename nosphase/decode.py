"""Bitstream decoding: sinc2 average, state correction and the inverse bridge map."""

import math

import numpy as np

from nosphase import bridge

PERIODS = 128
# a 10 ms conversion of 2 us periods
CONVERSION_PERIODS = 5000


def _bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bitstream must be a non-empty sequence of 0 and 1")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("bitstream holds values other than 0 and 1")
    return array.astype(float)


def sinc2_weights(periods=PERIODS):
    """Triangular weights of two cascaded boxcars of periods/2, padded to periods."""
    if periods < 4 or periods % 2:
        raise ValueError(f"sinc2 needs an even number of periods of at least 4, not {periods}")
    half = periods // 2
    weights = np.convolve(np.ones(half), np.ones(half))
    return np.append(weights, 0.0)


def sinc2_average(bits, periods=PERIODS):
    """Share of periods on phi1, weighted by sinc2 over the last `periods` bits."""
    array = _bits(bits)
    if array.size < periods:
        raise ValueError(f"bitstream has {array.size} bits, sinc2 needs {periods}")
    weights = sinc2_weights(periods)
    return float(np.dot(weights, array[-periods:]) / weights.sum())


def bracketing_strobes(bit_times, strobe_times):
    """Index of the last comparator strobe before each counted bit, and of the first strobe
    after the last bit, so that the integrator samples bracket every bit's step."""
    bit_times = np.asarray(bit_times, dtype=float)
    strobe_times = np.asarray(strobe_times, dtype=float)
    if bit_times.ndim != 1 or bit_times.size == 0:
        raise ValueError("no counted bits")
    chosen = []
    for time in bit_times:
        before = np.nonzero(strobe_times < time)[0]
        if before.size == 0:
            raise ValueError("a bit came before any comparator strobe")
        chosen.append(before[-1])
    after = np.nonzero(strobe_times > bit_times[-1])[0]
    if after.size == 0:
        raise ValueError("the run stops before the strobe that closes the window")
    chosen.append(after[0])
    return np.array(chosen)


def step_fit(bits, samples):
    """Integrator step for each selection, fitted from one sample a period.

    samples[n] is the first integrator's differential output taken at the same
    point of every period, after bit n-1 has acted, so samples[n+1] - samples[n]
    is the step that bit n caused.  Returns (step with bit 0, step with bit 1).
    """
    array = _bits(bits)
    values = np.asarray(samples, dtype=float)
    if values.shape != (array.size + 1,):
        raise ValueError(f"need {array.size + 1} integrator samples for {array.size} bits, got {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("integrator samples hold a value that is not a number")
    steps = np.diff(values)
    ones = array == 1
    if ones.all() or not ones.any():
        raise ValueError("the bitstream never changes, so the integrator step can't be fitted")
    return float(steps[~ones].mean()), float(steps[ones].mean())


def state_corrected_average(bits, samples):
    """Bit average corrected by the change of integrator state over the window.

    With steps a0 and a1 for the two selections, the average that leaves the
    integrator where it started is a0 / (a0 - a1); over N bits with N1 ones it
    equals (N1 + (v_end - v_start) / (a0 - a1)) / N.
    """
    array = _bits(bits)
    step0, step1 = step_fit(array, samples)
    if step0 * step1 >= 0:
        raise ValueError(f"the two selections step the integrator the same way ({step0:.4g}, {step1:.4g})")
    values = np.asarray(samples, dtype=float)
    return float((array.sum() + (values[-1] - values[0]) / (step0 - step1)) / array.size)


def phase(bits, periods=PERIODS):
    """Bridge phase in degrees decoded from the bitstream by sinc2."""
    return bridge.phase_from_mu(sinc2_average(bits, periods))


def conversion_average(bits):
    """Share of periods on phi1 in a 10 ms conversion, sinc2 over its last CONVERSION_PERIODS bits."""
    return sinc2_average(bits, CONVERSION_PERIODS)


def conversion_phase(bits):
    """Bridge phase in degrees of a 10 ms conversion."""
    return bridge.phase_from_mu(conversion_average(bits))


def corrected_phase(bits, samples):
    """Bridge phase in degrees from the state-corrected average."""
    return bridge.phase_from_mu(state_corrected_average(bits, samples))


def phase_error(decoded_deg, bridge_deg):
    """Magnitude of the decoding error in degrees."""
    for value in (decoded_deg, bridge_deg):
        if not math.isfinite(value):
            raise ValueError(f"phase {value!r} is not a number")
    return abs(decoded_deg - bridge_deg)
