from pathlib import Path

import pytest

from nosphase.netlist import (
    NetlistError, elements, flatten, instances, logical_lines, parse_subcircuits, subcircuit,
)

CASES = Path(__file__).parent / "cases"

SMALL = """\
* two levels
.SUBCKT inner A B
xr A B sky130_fd_pr__res_generic_po w=1 l=10 $ one segment
cload B 0 5f
.ends inner
.subckt outer IN OUT scale=1
xfirst IN mid inner
xsecond mid
+ OUT inner
mswitch OUT gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
.param spare=3
.ends outer
"""


def headroom_case():
    return (CASES / "headroom_netlist.spice").read_text()


def test_logical_lines_join_continuations_and_drop_comments():
    assert logical_lines(SMALL)[:4] == [
        ".SUBCKT inner A B",
        "xr A B sky130_fd_pr__res_generic_po w=1 l=10",
        "cload B 0 5f",
        ".ends inner",
    ]
    assert logical_lines(SMALL)[6].split() == ["xsecond", "mid", "OUT", "inner"]


def test_continuation_before_any_statement_fails():
    with pytest.raises(NetlistError, match="continuation line before any statement"):
        logical_lines("* title\n+ w=1\n")


def test_subcircuits_keep_every_statement_in_lower_case():
    found = parse_subcircuits(SMALL)
    assert sorted(found) == ["inner", "outer"]
    ports, body = found["outer"]
    assert ports == ["in", "out"]
    assert [tokens[0] for tokens in body] == ["xfirst", "xsecond", "mswitch", ".param"]
    assert subcircuit(SMALL, "inner") == (["a", "b"], [["xr", "a", "b", "sky130_fd_pr__res_generic_po", "w=1", "l=10"],
                                                      ["cload", "b", "0", "5f"]])


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.subckt b y\n.ends b\n.ends a\n", "nested .subckt b"),
    (".subckt a x\nr1 x 0 1k\n", "subcircuit a has no .ends"),
    (".ends a\n", ".ends without .subckt"),
    (".subckt\n.ends\n", "without a name"),
    (".subckt a x\n.ends a\n.subckt a y\n.ends a\n", "subcircuit a is defined twice"),
])
def test_garbled_subcircuits_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        parse_subcircuits(text)


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit other"):
        subcircuit(SMALL, "other")


def test_instances_of_a_body():
    _, body = subcircuit(SMALL, "inner")
    resistor, capacitor = instances(body)
    assert (resistor.name, resistor.model, resistor.nets, resistor.values) == (
        "xr", "sky130_fd_pr__res_generic_po", ("a", "b"), ("w=1", "l=10"))
    assert (capacitor.name, capacitor.model, capacitor.nets, capacitor.values) == ("cload", "c", ("b", "0"), ("5f",))
    with pytest.raises(NetlistError, match="short capacitor line"):
        instances([["cshort", "b", "0"]])


def test_elements_name_ports_and_internal_nets():
    found = {element.path: element for element in elements(SMALL, "outer", instance="xtop")}
    assert sorted(found) == ["xtop.mswitch", "xtop.xfirst.xr", "xtop.xsecond.xr"]
    assert found["xtop.xfirst.xr"].nets == ("IN", "xtop.mid")
    assert found["xtop.xsecond.xr"].nets == ("xtop.mid", "OUT")
    assert found["xtop.mswitch"].nets == ("OUT", "xtop.gate", "VSS", "VSS")


def test_elements_refuse_a_wrong_net_count():
    with pytest.raises(NetlistError, match="xtop.xsecond gives 1 nets to inner"):
        elements(SMALL.replace("+ OUT inner", "+ inner"), "outer", instance="xtop")


def test_flatten_keeps_the_mos_devices():
    devices = flatten(SMALL, "outer")
    assert [device.path for device in devices] == ["xdut.mswitch"]
    assert devices[0].polarity == "n"
    assert devices[0].vector("gm") == "@m.xdut.mswitch.msky130_fd_pr__nfet_01v8[gm]"


def test_internal_nets_of_the_integrator():
    everything = flatten(headroom_case(), "integ1")
    tail = next(d for d in everything if d.path == "xdut.xamp.xtail")
    assert (tail.drain, tail.gate, tail.source) == ("xdut.xamp.tail", "IB", "VDD")
    assert len(everything) == 11


def test_garbled_netlists_fail():
    good = headroom_case()
    with pytest.raises(NetlistError):
        flatten(good.replace(".ends integ1", ""), "integ1")
    with pytest.raises(NetlistError):
        flatten(good.replace("xbuffer_p VDD VSS IB INT_P BUF_P buffer", "xbuffer_p VDD VSS INT_P BUF_P buffer"), "integ1")
    with pytest.raises(NetlistError):
        flatten(good, "nointeg")
