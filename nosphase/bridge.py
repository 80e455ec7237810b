"""Ideal Wien bridge under square-wave drive and square-wave demodulation.

The drive is a square wave from VSS to VDD, so its AC part carries every odd
harmonic k with amplitude (VDD/2)(4/(pi k)).  The Cp current of one half is
demodulated by a square wave delayed by theta from the drive, and the mean
product is summed over odd harmonics up to HARMONICS.
"""

import math

import numpy as np

HARMONICS = 199
REF_OFFSET_DEG = 22.5
DRIVE_HZ = 500e3


def _odd_harmonics(count=HARMONICS):
    return np.arange(1, count + 1, 2)


def cp_current(k, rs, cs, rp, cp, freq=DRIVE_HZ):
    """Cp current phasor of one half for a unit drive phasor at harmonic k."""
    w = 2 * math.pi * freq * np.asarray(k, dtype=float)
    zs = rs + 1 / (1j * w * cs)
    yp = 1 / rp + 1j * w * cp
    vx = 1 / (1 + zs * yp)
    return vx * 1j * w * cp


def phase_deg(rs, cs, rp, cp, freq=DRIVE_HZ):
    """Phase of node X against the drive fundamental, in degrees."""
    w = 2 * math.pi * freq
    zs = rs + 1 / (1j * w * cs)
    yp = 1 / rp + 1j * w * cp
    return math.degrees(np.angle(1 / (1 + zs * yp)))


def phase_from_x(x):
    """Bridge phase of equal elements at x = w R C, in degrees."""
    x = np.asarray(x, dtype=float)
    return np.degrees(-np.arctan((x - 1 / x) / 3))


def demodulate(current, theta_deg):
    """Mean product of Cp current phasors at the odd harmonics 1, 3, 5 ... and the
    square-wave reference delayed by theta_deg, for a drive of unit AC amplitude."""
    current = np.asarray(current, dtype=complex)
    k = np.arange(1, 2 * current.size, 2)
    amplitude = 4 / (math.pi * k)
    theta = math.radians(theta_deg)
    terms = 0.5 * np.abs(current) * amplitude * amplitude * np.cos(np.angle(current) + k * theta)
    return float(np.sum(terms))


def share_from_charges(q0, q1):
    """Share of periods on phi1 that leaves no net charge, from the charge a period on each phase."""
    if not (math.isfinite(q0) and math.isfinite(q1)) or q0 * q1 >= 0:
        raise ValueError(f"the charges of phi0 and phi1 ({q0:.4g}, {q1:.4g}) need opposite signs")
    return q0 / (q0 - q1)


def balance(current):
    """Share of periods on phi1 that leaves no net charge for these Cp currents."""
    return share_from_charges(demodulate(current, -REF_OFFSET_DEG), demodulate(current, REF_OFFSET_DEG))


def phase_from_charges(q0, q1):
    """Bridge phase in degrees that balances the measured charges a period on phi0 and phi1."""
    return phase_from_mu(share_from_charges(q0, q1))


def _ideal_current(x, harmonics):
    # equal elements: scale w R C into per-harmonic x
    return cp_current(_odd_harmonics(harmonics), 1.0, float(x), 1.0, float(x), freq=1 / (2 * math.pi))


def demodulated(x, theta_deg, harmonics=HARMONICS):
    """Mean demodulated Cp current of equal elements at x = w R C.

    Normalised to a drive of unit AC amplitude (VDD/2 = 1) and R = 1, with
    the reference delayed by theta_deg from the drive.
    """
    return demodulate(_ideal_current(x, harmonics), theta_deg)


def mu_from_x(x, harmonics=HARMONICS):
    """Bitstream average (share of periods on phi1) that balances the loop."""
    return balance(_ideal_current(x, harmonics))


def x_from_mu(mu, harmonics=HARMONICS, low=0.3, high=2.0):
    """Inverse of mu_from_x by bisection; mu rises with x."""
    mu = float(mu)
    if not math.isfinite(mu):
        raise ValueError(f"bitstream average {mu!r} is not a number")
    f_low = mu_from_x(low, harmonics) - mu
    f_high = mu_from_x(high, harmonics) - mu
    if f_low * f_high > 0:
        raise ValueError(
            f"bitstream average {mu:.4f} is outside the decodable range "
            f"{mu_from_x(low, harmonics):.4f} to {mu_from_x(high, harmonics):.4f}")
    for _ in range(80):
        mid = 0.5 * (low + high)
        f_mid = mu_from_x(mid, harmonics) - mu
        if f_low * f_mid <= 0:
            high = mid
        else:
            low, f_low = mid, f_mid
    return 0.5 * (low + high)


def phase_from_mu(mu, harmonics=HARMONICS):
    """Bridge phase in degrees that a bitstream average mu stands for."""
    return float(phase_from_x(x_from_mu(mu, harmonics)))


def halves_phase_deg(halves, freq=DRIVE_HZ):
    """Phase of the summed Cp currents of both halves, less the 90 deg of Cp.

    halves holds (rs, cs, rp, cp) for each half, so a mismatch sample is held
    to its own bridge.
    """
    if len(halves) == 0:
        raise ValueError("no bridge halves given")
    w = 2 * math.pi * freq
    total = 0j
    for values in halves:
        if len(values) != 4 or not all(math.isfinite(v) and v > 0 for v in values):
            raise ValueError(f"bridge half {values!r} needs four positive element values")
        rs, cs, rp, cp = values
        zs = rs + 1 / (1j * w * cs)
        yp = 1 / rp + 1j * w * cp
        total += cp / (1 + zs * yp)
    return math.degrees(np.angle(total))
