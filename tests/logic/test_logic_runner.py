import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from run import parse_result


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
