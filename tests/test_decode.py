import numpy as np
import pytest

from nosphase import bridge, decode


def second_order_bits(mu, count, start=(0.0, 0.0)):
    """Bits of an ideal second-order loop whose input asks for a share mu of ones."""
    first, second = start
    bits = []
    for _ in range(count):
        bit = 1 if second + 0.5 * first > 0 else 0
        bits.append(bit)
        first += mu - bit
        second += first
    return np.array(bits)


def first_order_loop(step0, step1, count, start=0.3):
    """Bits and one integrator sample a period of a first-order loop."""
    value, bits, samples = start, [], [start]
    for _ in range(count):
        bit = 1 if value > 0 else 0
        value += step1 if bit else step0
        bits.append(bit)
        samples.append(value)
    return np.array(bits), np.array(samples)


def test_sinc2_weights():
    weights = decode.sinc2_weights(128)
    assert weights.size == 128
    assert weights.sum() == pytest.approx(64 * 64)
    assert weights.max() == 64
    assert weights[0] == 1 and weights[-1] == 0


def test_conversion_weights():
    weights = decode.sinc2_weights(decode.CONVERSION_PERIODS)
    assert decode.CONVERSION_PERIODS == 5000
    assert weights.size == 5000
    assert weights.sum() == pytest.approx(2500 * 2500)
    assert weights.max() == 2500
    assert weights[0] == 1 and weights[-1] == 0


def test_conversion_of_a_second_order_loop():
    for x in (0.8, 1.0, 1.3):
        mu = bridge.mu_from_x(x)
        bits = second_order_bits(mu, 5100, start=(0.4, -0.3))
        assert decode.conversion_average(bits) == pytest.approx(mu, abs=2e-6)
        assert decode.conversion_phase(bits) == pytest.approx(bridge.designed_phase(x), abs=1e-3)


def test_conversion_takes_the_last_bits():
    bits = np.concatenate([np.ones(3000, dtype=int), np.tile([1, 0, 0, 0], 1250)])
    assert decode.conversion_average(bits) == pytest.approx(0.25, abs=1e-4)
    assert decode.conversion_average(1 - bits) == pytest.approx(0.75, abs=1e-4)
    with pytest.raises(ValueError, match="sinc2 needs 5000"):
        decode.conversion_average(bits[:4999])


def test_sinc2_average_of_a_known_pattern():
    bits = np.tile([1, 0, 0, 0], 40)
    assert decode.sinc2_average(bits) == pytest.approx(0.25, abs=2e-3)
    assert decode.sinc2_average(1 - bits) == pytest.approx(0.75, abs=2e-3)


def test_decoded_phase_of_a_second_order_loop():
    for x in (0.8, 1.0, 1.3):
        mu = bridge.mu_from_x(x)
        bits = second_order_bits(mu, 160)
        assert decode.phase(bits) == pytest.approx(bridge.designed_phase(x), abs=0.1)


def test_state_corrected_average_is_exact():
    # steps +1 and -2 balance at mu = 1/3, whatever the start
    for start in (0.3, -1.7):
        bits, samples = first_order_loop(1.0, -2.0, 128, start)
        assert decode.state_corrected_average(bits, samples) == pytest.approx(1 / 3, abs=1e-12)
    bits, samples = first_order_loop(2.0, -1.0, 128)
    assert decode.state_corrected_average(bits, samples) == pytest.approx(2 / 3, abs=1e-12)


def test_step_fit_keeps_the_selections_apart():
    bits, samples = first_order_loop(1.0, -2.0, 64)
    assert decode.step_fit(bits, samples) == pytest.approx((1.0, -2.0))
    bits, samples = first_order_loop(2.0, -1.0, 64)
    assert decode.step_fit(bits, samples) == pytest.approx((2.0, -1.0))


def test_bad_input_fails():
    with pytest.raises(ValueError, match="non-empty"):
        decode.sinc2_average([])
    with pytest.raises(ValueError, match="other than 0 and 1"):
        decode.sinc2_average([0, 1, 2] * 50)
    with pytest.raises(ValueError, match="sinc2 needs 128"):
        decode.sinc2_average([0, 1] * 10)
    with pytest.raises(ValueError, match="need 5 integrator samples"):
        decode.step_fit([0, 1, 0, 1], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="never changes"):
        decode.step_fit([1, 1, 1], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="not a number"):
        decode.step_fit([0, 1], [0.0, float("nan"), 1.0])
    with pytest.raises(ValueError, match="same way"):
        decode.state_corrected_average([0, 1, 0], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="not a number"):
        decode.phase_error(float("nan"), 0.0)


def test_phase_error_is_a_magnitude():
    assert decode.phase_error(-0.3, 0.2) == pytest.approx(0.5)
    assert decode.phase_error(0.2, -0.3) == pytest.approx(0.5)


def test_bracketing_strobes_pick_the_strobe_before_each_bit_and_one_after():
    strobes = [0.5, 1.5, 2.5, 3.5]
    assert list(decode.bracketing_strobes([1.0, 2.0, 3.0], strobes)) == [0, 1, 2, 3]
    assert list(decode.bracketing_strobes([2.0], strobes)) == [1, 2]


def test_bracketing_strobes_fail_without_a_strobe_on_either_side():
    with pytest.raises(ValueError, match="before any"):
        decode.bracketing_strobes([0.2, 1.0], [0.5, 1.5])
    with pytest.raises(ValueError, match="closes the window"):
        decode.bracketing_strobes([1.0, 2.0], [0.5, 1.5])
    with pytest.raises(ValueError, match="no counted"):
        decode.bracketing_strobes([], [0.5])
