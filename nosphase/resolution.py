"""Resolution of a sinc2 conversion, estimated from ota1's .noise spectrum and the bridge.

The chopper puts ota1's differential input noise on the bridge and takes the bridge's
current back, so a noise voltage at the virtual grounds reaches the integrator through
the switched admittance of each Cp. Three terms are added in power, each as the rms of
one conversion's phase less the next one's, over the square root of two, which equals the
plain rms for white noise and stays finite under 1/f noise:

* ota1 near DC, through G + 1/Rb, where G = sum over odd k of 8/(pi^2 k^2) Re Y(k w) and
  Y is one half's admittance from the virtual ground through the chopper;
* ota1's white noise at the even harmonics of the drive, which the two choppings fold to
  DC with the weight of each pair of odd harmonics of Y. Noise at odd harmonics is folded
  to odd harmonics only, since the chopper's square wave has half-wave symmetry;
* the thermal noise of the bridge halves, the chopper and the drive, which the chopper
  folds from the odd harmonics with the weight 8/(pi^2 k^2), and of the two Rb.
"""

import math

import numpy as np

from nosphase import bridge, decode

BOLTZMANN = 1.380649e-23
PERIOD = 2e-6
PERIODS = 5000
HARMONICS = bridge.HARMONICS


def sinc2_noise_bandwidth(periods=PERIODS, period=PERIOD):
    """One-sided noise bandwidth in Hz of the sinc2 average of period means."""
    weights = decode.sinc2_weights(periods)
    return float(np.sum(weights ** 2) / (2 * period * np.sum(weights) ** 2))


def conversion_weight(frequency, periods=PERIODS, period=PERIOD):
    """Power gain from a noise frequency to a conversion's change from the next one, halved.

    The sinc2 of two boxcars of periods/2 whole periods, each period itself a boxcar, times
    2 sin^2(pi f N T) for the difference of two conversions N periods apart.
    """
    if periods < 4 or periods % 2:
        raise ValueError(f"sinc2 needs an even number of periods of at least 4, not {periods}")
    frequency = np.asarray(frequency, dtype=float)
    half = periods // 2
    x = np.pi * frequency * period
    numerator = np.sin(half * x)
    denominator = half * np.sin(x)
    small = np.abs(denominator) < 1e-300
    boxcars = np.where(small, 1.0, numerator / np.where(small, 1.0, denominator)) ** 4
    within = np.sinc(frequency * period) ** 2
    return boxcars * within * 2 * np.sin(np.pi * frequency * periods * period) ** 2


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be sequences of one length, at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError("the spectrum needs rising positive frequencies and positive densities")
    return frequency, density


def baseband_variance(frequency, density, periods=PERIODS, period=PERIOD):
    """Variance of a conversion's mean of a noise with the given one-sided density (unit/rtHz).

    The density is interpolated in log-log between its points, continued below the first
    with the slope of the first two and held past the last, and integrated to half the
    drive frequency.
    """
    frequency, density = _spectrum(frequency, density)
    top = 0.5 / period
    step = 1 / (40 * periods * period)
    grid = np.arange(step / 2, top, step)
    log_f, log_d = np.log(frequency), np.log(density)
    slope = (log_d[1] - log_d[0]) / (log_f[1] - log_f[0])
    log_grid = np.log(grid)
    values = np.interp(log_grid, log_f, log_d)
    below = log_grid < log_f[0]
    values[below] = log_d[0] + slope * (log_grid[below] - log_f[0])
    power = np.exp(2 * values)
    return float(np.sum(power * conversion_weight(grid, periods, period)) * step)


def half_admittance(half, k, chopper_ohm=0.0, drive_ohm=0.0, freq=bridge.DRIVE_HZ):
    """Admittance of one bridge half from the virtual ground, through the chopper, at harmonics k.

    half is (series ladder, Cs, parallel ladder, Cp); the drive and VCMI are AC ground, the
    drive through drive_ohm.
    """
    series, cs, parallel, cp = half
    w = 2 * math.pi * freq * np.asarray(k, dtype=float)
    a, b, c, d = bridge.ladder(*series, w)
    # node S looks back through the series ladder into the drive's resistance
    if drive_ohm > 0:
        z_s = (d * drive_ohm + b) / (c * drive_ohm + a)
    else:
        z_s = b / a
    pa, pb, pc, pd = bridge.ladder(*parallel, w)
    y_x = 1 / (1 / (1j * w * cs) + z_s) + pd / pb
    return 1 / (chopper_ohm + 1 / (1j * w * cp) + 1 / y_x)


def switched_conductance(admittance, k):
    """G = sum over odd k of 8/(pi^2 k^2) Re Y(k w)."""
    admittance = np.asarray(admittance, dtype=complex)
    k = np.asarray(k, dtype=float)
    if admittance.shape != k.shape or admittance.size == 0:
        raise ValueError("admittance and harmonics must be sequences of one length")
    if np.any(k < 1) or np.any(np.mod(k, 2) != 1):
        raise ValueError("the harmonics must be odd and positive")
    return float(np.sum(8 / (math.pi ** 2 * k ** 2) * admittance.real))


def folding_gain(admittance, n):
    """Gain from a noise voltage at harmonic n of the drive to DC current, chopped on the way
    in and out; admittance holds Y at the odd harmonics 1, 3, 5 ... and is conjugate at
    negative frequencies. Odd n give zero."""
    admittance = np.asarray(admittance, dtype=complex)
    top = 2 * admittance.size - 1
    total = 0j
    for k in range(-top, top + 1, 2):
        m = n + k
        if m % 2 == 0 or abs(m) > top:
            continue
        value = admittance[(abs(m) - 1) // 2]
        value = value if m > 0 else value.conjugate()
        total += 4 * value / (math.pi ** 2 * k * m)
    return total


def phase_per_current(parameters):
    """Decoded phase in degrees per ampere of DC differential current into the integrator."""
    k = np.arange(1, HARMONICS + 1, 2)
    current = sum(bridge.segmented_cp_current(k, *half) for half in parameters.halves)
    half_swing = parameters.vdd / 2
    m0 = half_swing * bridge.demodulate(current, -bridge.REF_OFFSET_DEG)
    m1 = half_swing * bridge.demodulate(current, bridge.REF_OFFSET_DEG)
    if not m0 * m1 < 0:
        raise ValueError("the two references do not give currents of opposite sign")
    mu = m0 / (m0 - m1)
    step = 1e-4
    slope = (bridge.phase_from_mu(mu + step) - bridge.phase_from_mu(mu - step)) / (2 * step)
    return abs(slope / (m0 - m1))


def estimate(parameters, temperature, frequency, density, periods=PERIODS, period=PERIOD,
             harmonics=HARMONICS):
    """Each term's rms phase in mdeg and their sum in power.

    frequency and density are ota1's input-referred differential noise (V/rtHz); its last
    point stands for the white noise at the harmonics.
    """
    frequency, density = _spectrum(frequency, density)
    rb = parameters.input_resistance
    if not (math.isfinite(rb) and rb > 0):
        raise ValueError(f"Rb of {rb!r} ohm is not a resistance")
    k = np.arange(1, harmonics + 1, 2)
    admittances = [half_admittance(half, k, parameters.chopper_ohm, parameters.drive_ohm)
                   for half in parameters.halves]
    conductance = float(np.mean([switched_conductance(y, k) for y in admittances])) + 1 / rb
    admittance = np.mean(admittances, axis=0)
    bandwidth = sinc2_noise_bandwidth(periods, period)
    white = density[-1] ** 2

    baseband = conductance ** 2 * baseband_variance(frequency, density, periods, period)
    folded = sum(abs(folding_gain(admittance, n)) ** 2 for n in range(-harmonics + 1, harmonics, 2) if n != 0)
    harmonic = white * folded * bandwidth
    resistors = 8 * thermal_energy(temperature) * conductance * bandwidth

    scale = phase_per_current(parameters) * 1e3
    terms = {
        "ota1_baseband": scale * math.sqrt(baseband),
        "ota1_harmonics": scale * math.sqrt(harmonic),
        "resistors": scale * math.sqrt(resistors),
    }
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms["conductance_us"] = conductance * 1e6
    terms["bandwidth_hz"] = bandwidth
    return terms


def thermal_energy(temperature):
    if not temperature > -273.15:
        raise ValueError(f"{temperature!r} C is not a temperature")
    return BOLTZMANN * (temperature + 273.15)


def slope_deg_per_k(temperatures, phases, at):
    """Slope of the bridge phase against temperature at one of the given temperatures."""
    temperatures = np.asarray(temperatures, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if temperatures.shape != phases.shape or temperatures.size < 2 or np.any(np.diff(temperatures) <= 0):
        raise ValueError("temperatures must rise and match the phases")
    match = np.nonzero(np.isclose(temperatures, at))[0]
    if match.size != 1:
        raise ValueError(f"no phase at {at} C")
    return float(np.gradient(phases, temperatures)[match[0]])
