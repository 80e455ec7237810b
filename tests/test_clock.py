import math

import pytest

from nosphase import bridge, clock, decode


def test_ideal_bridge_per_ppm():
    # -atan((x - 1/x) / 3) falls by 2/3 rad per unit of ln x at x = 1
    expected = -math.degrees(2 / 3) * 1e-6 * 1e3
    assert clock.mdeg_per_ppm(1.0, bridge.IDEAL) == pytest.approx(expected, rel=1e-6)


def test_designed_bridge_per_ppm():
    assert clock.mdeg_per_ppm(1.0) == pytest.approx(-0.0395, rel=0.01)


def test_millikelvin_per_ppm():
    assert clock.mk_per_ppm(8.916e-4) == pytest.approx(1.1216, rel=1e-3)
    assert clock.allowed_ppm(100) == pytest.approx(100 / 1.1216, rel=1e-3)


def test_later_references_read_a_higher_phase():
    # the fundamental alone would give 360 deg x 1 ns x 500 kHz = 0.18 deg/ns
    assert clock.skew_deg_per_ns(0.72) == pytest.approx(0.108, abs=0.003)
    assert clock.skew_deg_per_ns(1.41) == pytest.approx(0.198, abs=0.003)


def test_jitter_averages_over_the_conversion():
    one = clock.jitter_mdeg(1.0, 10.0)
    assert clock.jitter_mdeg(1.0, 20.0) == pytest.approx(2 * one)
    # sinc2 over 5000 periods averages like 3750 independent periods, two edges each
    expected = clock.skew_deg_per_ns(1.0) * 0.010 / math.sqrt(2 * 3750) * 1e3
    assert one == pytest.approx(expected, rel=1e-3)
    assert clock.jitter_mdeg(1.0, 10.0, periods=128) > 5 * one
    assert clock.allowed_jitter_ps(0.05, 1.0) * one / 10 == pytest.approx(0.05)


@pytest.mark.parametrize("call", [
    lambda: clock.mdeg_per_ppm(float("nan")),
    lambda: clock.mdeg_per_ppm(-1.0),
    lambda: clock.jitter_mdeg(1.0, -5),
    lambda: clock.jitter_mdeg(1.0, "fast"),
    lambda: clock.allowed_ppm(0),
    lambda: clock.jitter_mdeg(1.0, 10, periods=decode.PERIODS + 1),
])
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_report_names_every_point():
    text = clock.report()
    for x in clock.X_POINTS:
        assert f"{x:<6.2f}" in text
    assert "ppm for 0.1 C" not in text and "frequency change for 0.1 C" in text
