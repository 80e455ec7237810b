"""What the clock's frequency and jitter do to the decoded phase.

The drive is CLK / 16, so x = w R C follows the clock's frequency while the references,
one clock period from each drive edge, keep their 22.5 deg. A clock error therefore reads
as a resistance error. Jitter between a drive edge and its reference edge moves that
period's charge like a skew of the reference, and the decimation filter averages it.
"""

import argparse
import math
import sys

import numpy as np

from nosphase import bridge, decode, trim

CLOCK_HZ = 16 * bridge.DRIVE_HZ
# the ends of x over corners and -40 to 125 C, and the middle
X_POINTS = (0.72, 1.0, 1.41)
STEP = 1e-4


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return value


def mdeg_per_ppm(x, parasitics=bridge.DESIGN):
    """Decoded phase moved by a clock 1 ppm fast, in mdeg."""
    x = _finite(x, "x")
    slope = (bridge.designed_phase(x * (1 + STEP), parasitics)
             - bridge.designed_phase(x * (1 - STEP), parasitics)) / (2 * STEP)
    return slope * 1e-6 * 1e3


def mk_per_ppm(tc1=trim.TC1):
    """Temperature read from a clock 1 ppm fast, in mK, near the resistor's nominal temperature."""
    return 1e-6 / _finite(tc1, "tc1") * 1e3


def skew_deg_per_ns(x, parasitics=bridge.DESIGN):
    """Decoded phase moved when both references come 1 ns later against the drive, in deg."""
    x = _finite(x, "x")
    current = bridge.designed_current(x, bridge._odd_harmonics(), parasitics)
    delay_deg = 360 * 1e-9 * bridge.DRIVE_HZ

    def decoded(shift):
        q0 = bridge.demodulate(current, -bridge.REF_OFFSET_DEG + shift)
        q1 = bridge.demodulate(current, bridge.REF_OFFSET_DEG + shift)
        return bridge.phase_from_charges(q0, q1)

    return (decoded(STEP * delay_deg) - decoded(-STEP * delay_deg)) / (2 * STEP)


def jitter_mdeg(x, jitter_ps, periods=decode.CONVERSION_PERIODS):
    """rms decoded phase from independent clock period jitter, sinc2 over the conversion.

    Each period has two drive edges, each with its reference edge one clock period away,
    and each pair sees one period's jitter of its own.
    """
    jitter_ps = float(jitter_ps)
    if not math.isfinite(jitter_ps) or jitter_ps < 0:
        raise ValueError(f"jitter must be a number of at least 0 ps, not {jitter_ps!r}")
    weights = decode.sinc2_weights(periods)
    averaging = math.sqrt(np.sum(weights ** 2)) / np.sum(weights) / math.sqrt(2)
    return abs(skew_deg_per_ns(x)) * jitter_ps * 1e-3 * averaging * 1e3


def allowed_ppm(error_mk):
    """Frequency change between trim and use that reads as error_mk."""
    return _finite(error_mk, "error") / mk_per_ppm()


def allowed_jitter_ps(error_mdeg, x):
    """Period jitter that gives error_mdeg rms at x."""
    return _finite(error_mdeg, "error") / jitter_mdeg(x, 1.0)


def report():
    lines = [f"clock {CLOCK_HZ / 1e6:g} MHz, drive {bridge.DRIVE_HZ / 1e3:g} kHz, "
             f"sinc2 over {decode.CONVERSION_PERIODS} periods",
             "x      mdeg/ppm  skew deg/ns  jitter ps for 0.05 mdeg"]
    for x in X_POINTS:
        lines.append(f"{x:<6.2f} {mdeg_per_ppm(x):9.5f} {skew_deg_per_ns(x):12.4f} "
                     f"{allowed_jitter_ps(0.05, x):12.1f}")
    lines.append(f"mK per ppm {mk_per_ppm():.4f}")
    lines.append(f"frequency change for 0.1 C {allowed_ppm(100):.0f} ppm")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    print(report())


if __name__ == "__main__":
    sys.exit(main())
