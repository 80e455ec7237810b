from pathlib import Path

import pytest

from nosphase import params
from nosphase.headroom import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def text(path):
    return Path(path).read_text()


# netlist structure

def test_bridge_halves_as_drawn():
    halves = params.bridge_structure(text(ROOT / "cells" / "bridge.spice"))
    p, n = halves
    assert p["series"] == [f"xrs_p{i}" for i in range(8)]
    assert p["parallel"] == [f"xrp_p{i}" for i in range(8)]
    assert n["series"] == [f"xrs_n{i}" for i in range(8)]
    assert p["cs"] == [f"xcs_p{i}" for i in range(4)]
    assert n["cp"] == [f"xcp_n{i}" for i in range(4)]
    assert p["nets"][0][-1] == "s_p" and p["nets"][1][0] == "x_p"
    # node S carries its last line share and its wiring, node X its first share, bottom plates and wiring
    assert p["series_nodes"][0] == [("csub_rs_p0", 1.0)]
    assert p["series_nodes"][-1] == [("csub_rs_p8", 1.0), ("cw_s_p", 1.0)]
    assert p["parallel_nodes"][0] == [("csub_rp_p0", 1.0), ("cbottom_p", 1.0), ("cw_x_p", 1.0)]
    # VCMI is shared by both halves, so each takes half of what sits on it
    assert p["parallel_nodes"][-1] == [("csub_rp_p8", 0.5), ("csub_rp_n8", 0.5)]
    assert n["parallel_nodes"][-1] == p["parallel_nodes"][-1]


def test_bridge_without_a_cp_fails():
    with pytest.raises(NetlistError, match="no Cp unit"):
        params.bridge_structure(text(CASES / "params_bridge_short.spice"))


def test_bridge_missing_fails():
    with pytest.raises(NetlistError, match="no subcircuit bridge"):
        params.bridge_structure(text(ROOT / "cells" / "chopper.spice"))


def test_network_of_the_second_integrator():
    found = params.network_structure(text(ROOT / "cells" / "integ2.spice"))
    assert found["r2"].name == "xr2_p"
    assert found["rz"].name == "xrz_p"
    assert found["zero"] == "zero_p"
    assert found["c2"] == [f"xc2_p{i}" for i in range(4)]


def test_integrator_schematic():
    cint, chains = params.integrator_parts(text(ROOT / "cells" / "integ1.spice"))
    assert len(cint) == 28
    assert [[r.name for r in chain] for chain in chains] == [["xrb_p"], ["xrb_n"]]
    assert chains[0][0].values == ("w=0.35", "l=1002")


def test_integrator_extracted_with_swapped_ends_and_segments():
    cint, chains = params.integrator_parts(text(CASES / "params_integ1_extracted.spice"))
    assert sorted(unit.name for unit in cint) == ["x1", "x2"]
    assert [r.name for r in chains[0]] == ["x5", "x6", "x7"]
    assert [r.name for r in chains[1]] == ["x8", "x9"]


def test_wire_loads_of_the_modulator():
    lines = params.wire_loads(text(ROOT / "cells" / "modulator.spice"))
    assert "cw_drv_o drv_o 0 30f" in lines
    assert "cw_refb_o refb_o 0 60f" in lines
    with pytest.raises(NetlistError, match="no wire load"):
        params.wire_loads(text(ROOT / "cells" / "modulator.spice"), nets=("drv_o", "nowhere"))


# log values

def test_logged_values():
    log = "Circuit: x\nvalue p27 chopper 9.63459\nvalue m40 r:xrs_p0 7552.1\nnoise line\n"
    assert params.logged_values(log) == {("p27", "chopper"): 9.63459, ("m40", "r:xrs_p0"): 7552.1}


@pytest.mark.parametrize("line", ["value p27 chopper ", "value p27 chopper $&chopper", "value p27 chopper nan",
                                  "value p27 chopper 1 2"])
def test_garbled_values_fail(line):
    with pytest.raises(ValueError):
        params.logged_values(line + "\n")


def small_values(label="p27", left=1e-6, delay=2e-10):
    halves = params.bridge_structure(text(ROOT / "cells" / "bridge.spice"))
    network = params.network_structure(text(ROOT / "cells" / "integ2.spice"))
    values = {}
    for index, half in enumerate(halves):
        for kind in ("series", "parallel"):
            for segment in half[kind]:
                values[(label, f"r:{segment}")] = 8000.0 + index
                values[(label, f"left:{segment}")] = left
            for node in half[f"{kind}_nodes"]:
                for cap, _ in node:
                    values[(label, f"c:{cap}")] = 10e-15
        for unit in half["cs"] + half["cp"]:
            values[(label, f"c:{unit}")] = 1.25e-12
    for kind, value in (("r2", 1e6), ("rz", -1.2e6)):
        values[(label, f"r:{kind}")] = value
        values[(label, f"left:{kind}")] = left
    for unit in network["c2"]:
        values[(label, f"c:c2:{unit}")] = 1.25e-12
    for index in range(2):
        values[(label, f"c:cint:{index}")] = 25e-12
    for group, items in params.DELAYS.items():
        for position, (name, _, _, _) in enumerate(items):
            values[(label, name)] = delay + (position if group == "drive" else 10 + position) * 1e-12
    values.update({(label, "drive_up"): 10.0, (label, "drive_down"): 20.0, (label, "chopper"): 9.0,
                   (label, "rb_p"): 1.0e6, (label, "rb_n"): 1.1e6})
    return values, halves, network


def test_cheap_values_of_known_logs():
    values, halves, network = small_values()
    found = params.cheap_values(values, 27, halves, network, 2)
    series, cs, parallel, cp = found["halves"][1]
    assert series[0] == [8001.0] * 8
    assert cs == pytest.approx(5e-12)
    # node X: its line share, the bottom plates and the wiring; VCMI: half of each half's share
    assert parallel[1][0] == pytest.approx(30e-15)
    assert parallel[1][-1] == pytest.approx(10e-15)
    assert series[1][-1] == pytest.approx(20e-15)
    assert found["drive_ohm"] == 15.0
    assert found["chopper_ohm"] == 9.0
    assert found["drive_delay"] == pytest.approx(2.015e-10)
    assert found["reference_delay"] == pytest.approx(2.115e-10)
    assert found["cint"] == pytest.approx(50e-12)
    assert found["rz"] == 1.2e6
    assert found["c2"] == pytest.approx(5e-12)
    assert found["input_resistance"] == pytest.approx(1.05e6)


def test_cheap_values_fail_on_a_bad_fit_a_missing_value_or_a_wild_delay():
    values, halves, network = small_values(left=0.01)
    with pytest.raises(ValueError, match="not a linear resistor"):
        params.cheap_values(values, 27, halves, network, 2)
    values, halves, network = small_values()
    del values[("p27", "c:xcp_n2")]
    with pytest.raises(ValueError, match="missing"):
        params.cheap_values(values, 27, halves, network, 2)
    values, halves, network = small_values(delay=-1e-9)
    with pytest.raises(ValueError, match="delay"):
        params.cheap_values(values, 27, halves, network, 2)
    values, halves, network = small_values(label="m40")
    with pytest.raises(ValueError, match="missing"):
        params.cheap_values(values, 27, halves, network, 2)


def test_temperatures_must_be_distinct(tmp_path):
    with pytest.raises(ValueError, match="distinct"):
        params.block_parameters("header", "netlist", tmp_path, 1.8, [27, 27])
    with pytest.raises(ValueError, match="distinct"):
        params.block_parameters("header", "netlist", tmp_path, 1.8, [])
