import numpy as np
import pytest

from nosphase.waveform import crossings, integral, read_table, sample_at

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_crossings_of_a_ramp_pair():
    time = np.linspace(0, 4e-6, 401)
    # rises through 0.9 V at 1 us, falls through it at 3 us
    values = np.where(time < 2e-6, 0.9 * time / 1e-6, 0.9 * (4e-6 - time) / 1e-6)
    assert crossings(time, values, 0.9, rising=True) == pytest.approx([1e-6], abs=1e-12)
    assert crossings(time, values, 0.9, rising=False) == pytest.approx([3e-6], abs=1e-12)


def test_crossings_of_a_sine():
    time = np.linspace(0, 2e-6, 20001)
    values = np.sin(2 * np.pi * 1e6 * time)
    up = crossings(time, values, 0.5, rising=True)
    down = crossings(time, values, 0.5, rising=False)
    assert up == pytest.approx([1 / 12 * 1e-6, 13 / 12 * 1e-6], abs=1e-10)
    assert down == pytest.approx([5 / 12 * 1e-6, 17 / 12 * 1e-6], abs=1e-10)


def test_sample_at_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 2.0, 0.0])
    assert sample_at(time, values, [0.5, 1.5]) == pytest.approx([1.0, 1.0])
    with pytest.raises(ValueError, match="outside"):
        sample_at(time, values, [2.5])


def test_read_table(tmp_path):
    table = read_table(CASES / "wrdata_small.dat")
    assert list(table) == ["time", "v(a)", "i(vsupply)"]
    assert table["v(a)"] == pytest.approx([0.0, 0.9, 1.8])
    assert table["i(vsupply)"][2] == pytest.approx(-2.5e-5)


def test_read_table_refuses_garbled_input(tmp_path):
    short = tmp_path / "short.dat"
    short.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(ValueError, match="fields"):
        read_table(short)
    text = tmp_path / "text.dat"
    text.write_text("time v(a)\n0 abc\n")
    with pytest.raises(ValueError, match="not a number"):
        read_table(text)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(ValueError, match="no column names"):
        read_table(empty)
    backwards = tmp_path / "backwards.dat"
    backwards.write_text("time v(a)\n1 0\n0 0\n")
    with pytest.raises(ValueError, match="backwards"):
        read_table(backwards)
    with pytest.raises(OSError):
        read_table(tmp_path / "missing.dat")


def test_integral_of_known_signals():
    time = np.linspace(0, 4e-6, 4001)
    # a full period of a sine on an offset: offset times the window
    values = 2.0 + np.sin(2 * np.pi * 5e5 * time)
    assert integral(time, values, 0.3e-6, 2.3e-6) == pytest.approx(4e-6, rel=1e-5)
    # a ramp between sample points, ends interpolated: (t2^2 - t1^2) / 2
    ramp = np.array([0.0, 1.0, 2.0])
    assert integral(ramp, ramp, 0.25, 1.75) == pytest.approx((1.75 ** 2 - 0.25 ** 2) / 2)
    assert integral(ramp, -ramp, 0.25, 1.75) == pytest.approx(-(1.75 ** 2 - 0.25 ** 2) / 2)


def test_integral_refuses_bad_windows():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="empty"):
        integral(time, time, 1.5, 0.5)
    with pytest.raises(ValueError, match="outside"):
        integral(time, time, 0.5, 2.5)
    with pytest.raises(ValueError, match="one length"):
        integral(time, time[:2], 0.5, 1.0)
