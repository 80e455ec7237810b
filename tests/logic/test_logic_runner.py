import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from nosphase import bridge
from run import PHASE_TOLERANCE_DEG, parse_bits, parse_result, phase_check


def test_counts_are_read():
    log = "control_tb: 10 cycles\nRESULT control_tb checks 527400 failures 3\n"
    assert parse_result("control_tb", log, "failures") == (527400, 3)


def test_unknowns_are_read():
    log = "RESULT reset_tb checks 38470 unknowns 0\n"
    assert parse_result("reset_tb", log, "unknowns") == (38470, 0)


def test_other_bench_is_not_taken():
    log = "RESULT reset_tb checks 10 failures 0\n"
    with pytest.raises(ValueError):
        parse_result("control_tb", log, "failures")


def test_missing_result_fails():
    with pytest.raises(ValueError):
        parse_result("control_tb", "vvp: error\n", "failures")


def test_garbled_result_fails():
    with pytest.raises(ValueError):
        parse_result("control_tb", "RESULT control_tb checks many failures 0\n", "failures")


def test_wrong_count_name_fails():
    with pytest.raises(ValueError):
        parse_result("reset_tb", "RESULT reset_tb checks 5 failures 0\n", "unknowns")


def test_no_checks_fails():
    with pytest.raises(ValueError):
        parse_result("control_tb", "RESULT control_tb checks 0 failures 0\n", "failures")


def test_two_results_fail():
    log = "RESULT control_tb checks 5 failures 0\nRESULT control_tb checks 5 failures 1\n"
    with pytest.raises(ValueError):
        parse_result("control_tb", log, "failures")


def test_bits_are_read():
    log = "loop_tb: start\nbit 1\nbit 0\nbit 1\nRESULT loop_tb checks 9 failures 0\n"
    assert parse_bits(log, 3) == [1, 0, 1]


def test_unknown_bit_fails():
    with pytest.raises(ValueError, match="unparsed"):
        parse_bits("bit 1\nbit x\n", 2)


def test_short_record_fails():
    with pytest.raises(ValueError, match="expected 3"):
        parse_bits("bit 1\nbit 0\n", 3)


def test_no_record_fails():
    with pytest.raises(ValueError):
        parse_bits("RESULT loop_tb checks 9 failures 0\n", 2048)


def first_order_bits(mu, count):
    bits, state = [], 0.5
    for _ in range(count):
        bit = int(state > 0)
        bits.append(bit)
        state += mu - bit
    return bits


def test_decoded_phase_of_a_known_share():
    mu = bridge.mu_from_x(1.2)
    expected = bridge.phase_from_mu(mu)
    bits = first_order_bits(mu, 2080)
    decoded, error, missed = phase_check(bits, expected)
    assert decoded == pytest.approx(expected, abs=0.005) and not missed
    assert error == pytest.approx(abs(decoded - expected))


def test_phase_off_by_twice_the_tolerance_fails():
    mu = bridge.mu_from_x(1.2)
    bits = first_order_bits(mu, 2080)
    decoded, _, _ = phase_check(bits, 0.0)
    assert phase_check(bits, decoded + 2 * PHASE_TOLERANCE_DEG)[2]
    assert phase_check(bits, decoded - 2 * PHASE_TOLERANCE_DEG)[2]
    assert not phase_check(bits, decoded + 0.5 * PHASE_TOLERANCE_DEG)[2]


def test_inverted_bitstream_fails():
    mu = bridge.mu_from_x(1.2)
    bits = [1 - bit for bit in first_order_bits(mu, 2080)]
    assert phase_check(bits, bridge.phase_from_mu(mu))[2]


def test_only_the_last_record_is_decoded():
    mu = bridge.mu_from_x(1.2)
    bits = [1] * 32 + first_order_bits(mu, 2048)
    assert not phase_check(bits, bridge.phase_from_mu(mu))[2]
