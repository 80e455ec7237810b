from pathlib import Path

import pytest

from nosphase.headroom import least_margin, select, span
from nosphase.netlist import NetlistError, flatten

CASES = Path(__file__).parent / "cases"


def devices():
    return select(flatten((CASES / "headroom_netlist.spice").read_text(), "integ1"))


def test_finds_devices_by_nets():
    paths = sorted(d.path for d in devices())
    assert paths == [
        "xdut.xamp.xsink_n",
        "xdut.xamp.xsink_p",
        "xdut.xamp.xsource_n",
        "xdut.xamp.xsource_p",
        "xdut.xbuffer_n.xfollower",
        "xdut.xbuffer_n.xsource",
        "xdut.xbuffer_p.xfollower",
        "xdut.xbuffer_p.xsource",
    ]


def test_nets_and_vector_names():
    found = {d.path: d for d in devices()}
    follower = found["xdut.xbuffer_p.xfollower"]
    assert (follower.drain, follower.gate, follower.source) == ("VSS", "INT_P", "BUF_P")
    assert follower.polarity == "p"
    assert found["xdut.xamp.xsink_p"].vector("vds") == "@m.xdut.xamp.xsink_p.msky130_fd_pr__nfet_01v8_lvt[vds]"


def test_internal_nets_are_not_ports():
    everything = flatten((CASES / "headroom_netlist.spice").read_text(), "integ1")
    tail = next(d for d in everything if d.path == "xdut.xamp.xtail")
    assert tail.drain == "xdut.xamp.tail"
    assert tail not in devices()


def test_least_margin_known_sweep():
    vds = {"a": [0.5, 0.4, 0.3, 0.4], "b": [-0.9, -0.6, -0.8, -0.9]}
    vdsat = {"a": [0.1, 0.1, 0.1, 0.1], "b": [-0.1, -0.2, -0.1, -0.1]}
    assert least_margin(vds, vdsat) == pytest.approx((0.2, "a", 2))


def test_least_margin_either_order():
    low = ([0.30, 0.25], [0.05, 0.05])
    high = ([0.80, 0.70], [0.10, 0.10])
    first = least_margin({"a": low[0], "b": high[0]}, {"a": low[1], "b": high[1]})
    second = least_margin({"a": high[0], "b": low[0]}, {"a": high[1], "b": low[1]})
    assert first == pytest.approx((0.20, "a", 1))
    assert second == pytest.approx((0.20, "b", 1))


def test_least_margin_skips_points_before_start():
    vds = {"a": [0.0, 0.6, 0.5]}
    vdsat = {"a": [0.1, 0.1, 0.1]}
    assert least_margin(vds, vdsat, start=1) == pytest.approx((0.4, "a", 2))


def test_negative_margin_stays_negative():
    assert least_margin({"a": [0.05]}, {"a": [0.1]})[0] == pytest.approx(-0.05)


def test_span():
    assert span([0.3, 0.7, 0.1, 0.5], start=1) == pytest.approx(0.6)


def test_bad_sweeps_fail():
    with pytest.raises(ValueError):
        least_margin({}, {})
    with pytest.raises(ValueError):
        least_margin({"a": [0.5, 0.5]}, {"a": [0.1]})
    with pytest.raises(ValueError):
        least_margin({"a": [0.5]}, {"b": [0.1]})
    with pytest.raises(ValueError):
        least_margin({"a": [float("nan")]}, {"a": [0.1]})
    with pytest.raises(ValueError):
        span([])


def test_missing_devices_fail():
    text = (CASES / "headroom_netlist.spice").read_text().replace("INT_P BUF_P buffer", "VG_P BUF_P buffer")
    text = text.replace("INT_N BUF_N buffer", "VG_N BUF_N buffer")
    with pytest.raises(NetlistError):
        select(flatten(text, "integ1"))
