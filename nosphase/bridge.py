"""Wien bridge under square-wave drive and square-wave demodulation.

The drive is a square wave from VSS to VDD, so its AC part carries every odd
harmonic k with amplitude (VDD/2)(4/(pi k)).  The Cp current of one half is
demodulated by a square wave delayed by theta from the drive, and the mean
product is summed over odd harmonics up to HARMONICS.

Decoding models the bridge as drawn: every resistor is an RC line with its
capacitance to the substrate, and nodes S and X carry theirs, each a fixed share
of the bridge capacitor.
"""

import math
from typing import NamedTuple

import numpy as np

HARMONICS = 199
REF_OFFSET_DEG = 22.5
DRIVE_HZ = 500e3


class Parasitics(NamedTuple):
    """Capacitance to the substrate as shares of the bridge capacitor C."""
    line: float
    node_s: float
    node_x: float


# each resistor is 1 x 1253.5 um of poly over field (0.2717 pF), node S has 20 fF of wiring, and
# node X the bottom plates of eight MIM units (100.8 fF) and 30 fF of wiring, against C = 5 pF
DESIGN = Parasitics(line=0.05434, node_s=0.004, node_x=0.02616)
IDEAL = Parasitics(line=0.0, node_s=0.0, node_x=0.0)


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


def cascade(first, second):
    """ABCD matrix of two two-ports in a chain, first at the input."""
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    return a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2


def shunt(capacitance, w):
    """ABCD matrix of a capacitance to ground; w may be an array of angular frequencies."""
    w = np.asarray(w, dtype=float)
    return np.ones_like(w), np.zeros_like(w), 1j * w * capacitance, np.ones_like(w)


def ladder(resistances, capacitances, w):
    """ABCD matrix of resistors in a chain with a capacitance to ground at each node.

    capacitances holds one value more than resistances: the first sits on the input node
    and each next one on the node after its resistor.
    """
    if len(capacitances) != len(resistances) + 1:
        raise ValueError(f"{len(resistances)} resistors need {len(resistances) + 1} node capacitances")
    matrix = shunt(capacitances[0], w)
    for resistance, capacitance in zip(resistances, capacitances[1:]):
        series = (1, resistance, 0, 1)
        matrix = cascade(cascade(matrix, series), shunt(capacitance, w))
    return matrix


def line_segments(resistance, capacitance, segments):
    """Resistors and node capacitances of a uniform RC line cut into equal pi sections."""
    if segments < 1:
        raise ValueError(f"a line needs at least one segment, not {segments}")
    share = capacitance / segments
    return [resistance / segments] * segments, [share / 2] + [share] * (segments - 1) + [share / 2]


def distributed_line(resistance, capacitance, w):
    """ABCD matrix of a uniform RC line, the limit of line_segments at many segments.

    With gamma = sqrt(j w R C): A = D = cosh(gamma), B = R sinh(gamma) / gamma and
    C = j w C sinh(gamma) / gamma.
    """
    w = np.asarray(w, dtype=float)
    gamma = np.sqrt(1j * w * resistance * capacitance)
    ratio = np.where(gamma == 0, 1, np.sinh(gamma) / np.where(gamma == 0, 1, gamma))
    return np.cosh(gamma), resistance * ratio, 1j * w * capacitance * ratio, np.cosh(gamma)


def arm_current(series, cs, parallel, cp, w):
    """Cp current phasor of one half for a unit drive phasor.

    series is the ABCD matrix from the drive to node S with all that S has to ground,
    parallel the one from node X to VCMI with all that X has to ground apart from Cp.
    Cs joins S to X, and Cp runs from X to the virtual ground.
    """
    a, b, _, _ = series
    # Cs in series after the series arm
    b = a / (1j * w * cs) + b
    # X sees Cp and the parallel arm shorted at VCMI
    _, parallel_b, _, parallel_d = parallel
    load = 1j * w * cp + parallel_d / parallel_b
    return 1j * w * cp / (a + b * load)


def designed_current(x, k, parasitics=DESIGN):
    """Cp current phasor at harmonic k of a half with equal R = 1 and C = x, and the given parasitics."""
    w = np.asarray(k, dtype=float)
    line = parasitics.line * x
    series = cascade(distributed_line(1.0, line, w), shunt(parasitics.node_s * x, w))
    parallel = cascade(shunt(parasitics.node_x * x, w), distributed_line(1.0, line, w))
    return arm_current(series, x, parallel, x, w)


def designed_phase(x, parasitics=DESIGN):
    """Phase of node X's Cp current less 90 deg, at the fundamental, for x = w R C."""
    return math.degrees(np.angle(complex(designed_current(float(x), 1, parasitics)))) - 90


def share_from_charges(q0, q1):
    """Share of periods on phi1 that leaves no net charge, from the charge a period on each phase."""
    if not (math.isfinite(q0) and math.isfinite(q1)) or q0 * q1 >= 0:
        raise ValueError(f"the charges of phi0 and phi1 ({q0:.4g}, {q1:.4g}) need opposite signs")
    return q0 / (q0 - q1)


def balance(current):
    """Share of periods on phi1 that leaves no net charge for these Cp currents.

    Past the decodable range both phases carry charge of one sign and the share leaves
    0 to 1, which the inverse search needs to see.
    """
    q0 = demodulate(current, -REF_OFFSET_DEG)
    q1 = demodulate(current, REF_OFFSET_DEG)
    return q0 / (q0 - q1)


def phase_from_charges(q0, q1):
    """Bridge phase in degrees that balances the measured charges a period on phi0 and phi1."""
    return phase_from_mu(share_from_charges(q0, q1))


def demodulated(x, theta_deg, harmonics=HARMONICS, parasitics=DESIGN):
    """Mean demodulated Cp current at x = w R C.

    Normalised to a drive of unit AC amplitude (VDD/2 = 1) and R = 1, with
    the reference delayed by theta_deg from the drive.
    """
    return demodulate(designed_current(float(x), _odd_harmonics(harmonics), parasitics), theta_deg)


def mu_from_x(x, harmonics=HARMONICS, parasitics=DESIGN):
    """Bitstream average (share of periods on phi1) that balances the loop."""
    return balance(designed_current(float(x), _odd_harmonics(harmonics), parasitics))


def x_from_mu(mu, harmonics=HARMONICS, low=0.3, high=2.0, parasitics=DESIGN):
    """Inverse of mu_from_x by bisection; mu rises with x."""
    mu = float(mu)
    if not math.isfinite(mu):
        raise ValueError(f"bitstream average {mu!r} is not a number")
    f_low = mu_from_x(low, harmonics, parasitics) - mu
    f_high = mu_from_x(high, harmonics, parasitics) - mu
    if f_low * f_high > 0:
        raise ValueError(
            f"bitstream average {mu:.4f} is outside the decodable range "
            f"{mu_from_x(low, harmonics, parasitics):.4f} to {mu_from_x(high, harmonics, parasitics):.4f}")
    for _ in range(80):
        mid = 0.5 * (low + high)
        f_mid = mu_from_x(mid, harmonics, parasitics) - mu
        if f_low * f_mid <= 0:
            high = mid
        else:
            low, f_low = mid, f_mid
    return 0.5 * (low + high)


def phase_from_mu(mu, harmonics=HARMONICS, parasitics=DESIGN):
    """Bridge phase in degrees that a bitstream average mu stands for."""
    return designed_phase(x_from_mu(mu, harmonics, parasitics=parasitics), parasitics)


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



def segmented_cp_current(k, series, cs, parallel, cp, freq=DRIVE_HZ):
    """Cp current phasor of one half at harmonic k, each resistor a ladder (resistances, capacitances).

    The series ladder's last capacitance is all that node S has to ground; the parallel
    ladder's first is all that node X has apart from Cp.
    """
    w = 2 * math.pi * freq * np.asarray(k, dtype=float)
    return arm_current(ladder(*series, w), cs, ladder(*parallel, w), cp, w)


def segmented_halves_phase_deg(halves, freq=DRIVE_HZ):
    """Phase of the summed Cp currents of both halves less the 90 deg of Cp, resistors as ladders.

    halves holds (series, cs, parallel, cp) for each half, as segmented_cp_current takes them.
    """
    if len(halves) == 0:
        raise ValueError("no bridge halves given")
    total = 0j
    for half in halves:
        if len(half) != 4:
            raise ValueError("a bridge half needs its series ladder, Cs, parallel ladder and Cp")
        series, cs, parallel, cp = half
        elements = [cs, cp, *series[0], *parallel[0]]
        if not all(math.isfinite(v) and v > 0 for v in elements):
            raise ValueError(f"bridge half {half!r} has an element that is not positive")
        if not all(math.isfinite(v) and v >= 0 for v in [*series[1], *parallel[1]]):
            raise ValueError(f"bridge half {half!r} has a negative node capacitance")
        total += complex(segmented_cp_current(1, series, cs, parallel, cp, freq))
    return math.degrees(np.angle(total)) - 90
