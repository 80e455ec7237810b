import dataclasses
from pathlib import Path

import numpy as np
import pytest

from nosphase import bridge, model, params
from nosphase.netlist import NetlistError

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


# front end through the rail

SMALL_NETS = (["drv", "a", "s"], ["x", "b", "vcmi"])


def small_half(node=0.3e-12):
    return (([32e3, 32e3], [node] * 3), 5e-12, ([32e3, 32e3], [node] * 3), 5e-12)


def matrix_exponential(matrix, time):
    values, vectors = np.linalg.eig(matrix)
    return (vectors @ np.diag(np.exp(values * time)) @ np.linalg.inv(vectors)).real


def periodic_state(half, drive_ohm, instant):
    """Node voltages of a small bridge half under a 0 to 1 V square wave rising at 0, in
    the time domain: drv, a and s, then x and b, with VCMI at 0."""
    (series_r, series_c), cs, (parallel_r, parallel_c), cp = half
    conductance = np.zeros((5, 5))
    capacitance = np.diag([series_c[0], series_c[1], series_c[2], parallel_c[0] + cp, parallel_c[1]])
    for first, second, resistance in ((0, 1, series_r[0]), (1, 2, series_r[1]), (3, 4, parallel_r[0])):
        conductance[[first, second], [first, second]] += 1 / resistance
        conductance[first, second] -= 1 / resistance
        conductance[second, first] -= 1 / resistance
    conductance[0, 0] += 1 / drive_ohm
    conductance[4, 4] += 1 / parallel_r[1]
    capacitance[[2, 3], [2, 3]] += cs
    capacitance[2, 3] -= cs
    capacitance[3, 2] -= cs
    system = -np.linalg.solve(capacitance, conductance)
    source = np.linalg.solve(capacitance, np.array([1 / drive_ohm, 0, 0, 0, 0]))

    half_period = params.PERIOD / 2
    step = matrix_exponential(system, half_period)
    forced = np.linalg.solve(system, (step - np.eye(5)) @ source)
    start = np.linalg.solve(np.eye(5) - step @ step, step @ forced)
    if instant < half_period:
        after = matrix_exponential(system, instant)
        return after @ start + np.linalg.solve(system, (after - np.eye(5)) @ source)
    return matrix_exponential(system, instant - half_period) @ (step @ start + forced)


@pytest.mark.parametrize("instant", [0.6e-6, 1.75e-6])
def test_steady_state_of_a_small_half_against_the_time_domain(instant):
    half = small_half()
    found = params.steady_state({"nets": SMALL_NETS}, half, 20.0, 0.0, instant)
    expected = periodic_state(half, 20.0, instant)
    assert set(found) == {"a", "s", "x", "b"}
    assert [found[net][0] for net in ("a", "s", "x", "b")] == ["series", "series", "parallel", "parallel"]
    levels = [found["a"][1] + 0.5, found["s"][1] + 0.5, found["x"][1], found["b"][1]]
    assert levels == pytest.approx(expected[1:], abs=5e-4)
    assert abs(found["x"][1]) > 0.1


def test_steady_state_of_the_inverted_drive_is_the_mirror():
    half = small_half()
    straight = params.steady_state({"nets": SMALL_NETS}, half, 20.0, 0.0, 1.75e-6)
    inverted = params.steady_state({"nets": SMALL_NETS}, half, 20.0, 0.0, 1.75e-6, inverted=True)
    for net, (side, swing) in straight.items():
        assert inverted[net] == (side, pytest.approx(-swing, abs=1e-12))


def test_steady_state_refuses_values_that_do_not_fit():
    with pytest.raises(ValueError, match="do not fit"):
        params.steady_state({"nets": (["drv", "s"], ["x", "b", "vcmi"])}, small_half(), 20.0, 0.0, 1e-6)
    with pytest.raises(ValueError, match="negative"):
        params.steady_state({"nets": SMALL_NETS}, small_half(), -1.0, 0.0, 1e-6)


def test_initial_state_covers_both_halves_of_the_bridge():
    structures = params.bridge_structure(text(ROOT / "cells" / "bridge.spice"))
    parameters = model.ideal_parameters(1.0)
    fields = {"halves": parameters.halves, "drive_ohm": 20.0, "chopper_ohm": 20.0}
    found = params.initial_state(structures, fields)
    assert len(found) == 2 * (8 + 8)
    assert "drv" not in found and "vcmi" not in found
    assert found["s_p"][0] == "series" and found["x_n"][0] == "parallel"
    # equal halves in antiphase
    assert found["s_n"][1] == pytest.approx(-found["s_p"][1])
    assert found["rp_n3"][1] == pytest.approx(-found["rp_p3"][1])


def test_rail_deck_holds_both_phases_from_the_operating_point():
    initial = {"s_p": ("series", -0.1), "x_p": ("parallel", 0.2)}
    deck = params.rail_deck("header.spice", "cells.spice", 1.8, 125, initial, 8e-6)
    assert "xrail VDD 0 ibias vdrv VCMI rail" in deck
    # one copy for both references, so that both see the same devices under mismatch
    assert deck.count("\nxpath") == 1
    assert "option temp=125" in deck
    assert ".ic v(xpath.xbridge.s_p)={rail_level * (-0.1 + 0.5)}" in deck
    assert ".ic v(xpath.xbridge.x_p)={common_level + rail_level * 0.2}" in deck
    assert ".ic v(xpath.drv_o)=0 v(xpath.drvb_o)={rail_level}" in deck
    # the chains' mean current until the first reference edge
    assert ".param rail_load=8e-06 " in deck
    assert "iload vdrv 0 pwl(0 {rail_load} 1.25e-07 {rail_load} 1.252e-07 0)" in deck
    assert deck.index("alterparam rail_level") < deck.index("reset") < deck.index("tran ")
    # phi0's reference one clock before the drive, then phi1's one clock after
    assert "vref ref 0 pulse(0 1.8 {ref_rise} " in deck
    assert " ref_rise=1.25e-07" in deck
    first, second = deck.index("wrdata rail0.dat"), deck.index("wrdata rail1.dat")
    assert first < deck.index("alterparam ref_rise = 3.75e-07") < deck.index("tran ", first) < second


def rail_table(charges, windows=params.RAIL_WINDOWS):
    """Virtual-ground currents that carry the given (phi0, phi1) charge in each window."""
    time = np.linspace(0, params.RAIL_DRIVE_RISE + (windows[-1] + 1.3) * params.PERIOD, 4001)
    table = {"time": time}
    for phase in params.RAIL_PHASES:
        current = np.zeros_like(time)
        for window, charge in zip(windows, charges):
            start = params.RAIL_DRIVE_RISE + (window + 0.25) * params.PERIOD
            inside = (time >= start) & (time <= start + params.PERIOD)
            current[inside] = charge[phase] / params.PERIOD
        table[f"i(vmeter_p{phase})"] = current / 2
        table[f"i(vmeter_n{phase})"] = -current / 2
    return table


def both(table):
    return [table, table]


def test_rail_tables_name_the_meters_by_phase(tmp_path):
    for phase, scale in zip(params.RAIL_PHASES, (1.0, -2.0)):
        rows = np.column_stack([np.arange(3) * 1e-9, scale * np.arange(3), -scale * np.arange(3)])
        np.savetxt(tmp_path / f"rail{phase}.dat", rows, header="time i(vmeter_p) i(vmeter_n)", comments="")
    first, second = params.rail_tables(tmp_path)
    assert first["i(vmeter_p0)"] == pytest.approx([0, 1, 2])
    assert second["i(vmeter_n1)"] == pytest.approx([0, 2, 4])
    assert "i(vmeter_p1)" not in first


def test_rail_tables_refuse_a_missing_run_or_meter(tmp_path):
    with pytest.raises(OSError):
        params.rail_tables(tmp_path)
    for phase in params.RAIL_PHASES:
        rows = np.column_stack([np.arange(3) * 1e-9, np.arange(3)])
        np.savetxt(tmp_path / f"rail{phase}.dat", rows, header="time i(vmeter_p)", comments="")
    with pytest.raises(ValueError, match="no i\\(vmeter_n\\)"):
        params.rail_tables(tmp_path)


def test_rail_load_of_known_logs():
    values = {("p27", "rail_mean"): 8.6e-6, ("p27", "rail_static"): 0.4e-6}
    assert params.rail_load(values, 27) == pytest.approx(8.2e-6)
    with pytest.raises(ValueError, match="draw"):
        params.rail_load({("m40", "rail_mean"): 0.3e-6, ("m40", "rail_static"): 0.4e-6}, -40)
    with pytest.raises(ValueError, match="missing"):
        params.rail_load(values, 125)
    with pytest.raises(ValueError, match="missing"):
        params.rail_load({("p27", "rail_mean"): 8.6e-6}, 27)


def test_settled_share_of_known_charges():
    table = rail_table([(3e-12, -2e-12), (3e-12, -2e-12)])
    assert params.window_charges(table, 0) == pytest.approx([3e-12, 3e-12], rel=2e-3)
    assert params.settled_share(both(table)) == pytest.approx(0.6, abs=2e-3)
    # the shares swap with the phases
    assert params.settled_share(both(rail_table([(2e-12, -3e-12)] * 2))) == pytest.approx(0.4, abs=2e-3)


def test_longer_run_judged_on_its_last_two_windows():
    moving = [(2e-12, -2e-12), (3e-12, -2e-12), (2.5e-12, -2e-12), (3e-12, -2e-12), (3e-12, -2e-12),
              (3e-12, -2e-12)]
    table = rail_table(moving, params.RAIL_LONGER)
    assert params.window_charges(table, 1, params.RAIL_LONGER) == pytest.approx([-2e-12] * 6, rel=2e-3)
    assert params.settled_share(both(table), params.RAIL_LONGER) == pytest.approx(0.6, abs=2e-3)
    with pytest.raises(params.UnsettledError, match="after 2 periods"):
        params.settled_share(both(rail_table(moving[:2])))
    deck = params.rail_deck("header.spice", "cells.spice", 1.8, 27, {}, 0.0, params.RAIL_LONGER)
    assert "tran 0.1n 1.285e-05 0 2.5e-09" in deck


def test_settled_share_refuses_a_moving_phase_or_a_short_run():
    with pytest.raises(ValueError, match="still moves"):
        params.settled_share(both(rail_table([(3e-12, -2e-12), (3e-12, -2.2e-12)])))
    table = rail_table([(3e-12, -2e-12)] * 2)
    del table["i(vmeter_n1)"]
    with pytest.raises(ValueError, match="phi1"):
        params.settled_share(both(table))
    table = rail_table([(3e-12, -2e-12)] * 2)
    short = table["time"] < params.RAIL_DRIVE_RISE + 2 * params.PERIOD
    with pytest.raises(ValueError, match="before its last window ends"):
        params.settled_share(both({name: values[short] for name, values in table.items()}))


def test_front_end_moves_the_phase_as_the_bridge_predicts():
    parameters = model.ideal_parameters(1.0)
    base = bridge.phase_from_mu(params.front_end_share(parameters))
    assert base == pytest.approx(bridge.segmented_halves_phase_deg(parameters.halves), abs=0.01)

    def moved(**change):
        return bridge.phase_from_mu(params.front_end_share(dataclasses.replace(parameters, **change))) - base

    # 0.0006 deg per ohm at the virtual ground, 0.0003 in the drive, 0.00018 per ps of drive lag
    assert -0.8 < moved(chopper_ohm=1000.0) < -0.6
    assert -0.4 < moved(drive_ohm=1000.0) < -0.2
    lag = bridge.phase_from_mu(params.front_end_share(parameters, lag=100e-12)) - base
    assert -0.025 < lag < -0.012
    earlier = bridge.phase_from_mu(params.front_end_share(parameters, lag=-100e-12)) - base
    assert moved(reference_delay=100e-12) == pytest.approx(earlier, rel=1e-9)


@pytest.mark.parametrize("lag", [-50e-12, 80e-12])
def test_drive_lag_finds_a_known_lag(lag):
    parameters = dataclasses.replace(model.ideal_parameters(1.1), drive_ohm=20.0, chopper_ohm=30.0,
                                     drive_delay=250e-12, reference_delay=260e-12)
    share = params.front_end_share(parameters, lag)
    assert params.drive_lag(parameters, share) == pytest.approx(lag, abs=0.01e-12)


def test_drive_lag_refuses_a_share_out_of_reach():
    parameters = model.ideal_parameters(1.0)
    for share in (float("nan"), 0.0, 1.5):
        with pytest.raises(ValueError, match="not a balance"):
            params.drive_lag(parameters, share)
    far = params.front_end_share(parameters, lag=5e-9)
    with pytest.raises(ValueError, match="more than"):
        params.drive_lag(parameters, far)


def test_lags_between_simulated_temperatures():
    def lag(t):
        return 20e-12 + 0.1e-12 * t - 1e-15 * t * t

    found = params.interpolated_lags({t: lag(t) for t in (-40, 27, 125)}, (-40, 0, 65, 125))
    for temperature, value in found.items():
        assert value == pytest.approx(lag(temperature), abs=1e-18)
    with pytest.raises(ValueError, match="outside"):
        params.interpolated_lags({-40: 0.0, 27: 1e-12}, (125,))


def test_rail_temperatures_must_be_among_the_temperatures(tmp_path):
    with pytest.raises(ValueError, match="rail temperatures"):
        params.block_parameters("header", "netlist", tmp_path, 1.8, [27, 125], rail_temperatures=[-40])
    with pytest.raises(ValueError, match="rail temperatures"):
        params.block_parameters("header", "netlist", tmp_path, 1.8, [27], rail_temperatures=[])


def test_rail_lags_repeat_an_unsettled_run_with_more_windows(tmp_path, monkeypatch):
    structures = params.bridge_structure(text(ROOT / "cells" / "bridge.spice"))
    ideal = model.ideal_parameters(1.0)
    fields = {name: getattr(ideal, name) for name in ("halves", "drive_delay", "reference_delay", "cint", "r2",
                                                      "c2", "rz", "input_resistance")}
    fields.update(drive_ohm=20.0, chopper_ohm=30.0)
    static = model.Parameters(vdd=1.8, input_impedance=(0j,), **fields)
    share = params.front_end_share(static, lag=30e-12)
    settled = (share * 1e-12, (share - 1) * 1e-12)
    tables = [rail_table([(0.9 * settled[0], settled[1]), settled]),
              rail_table([settled] * len(params.RAIL_LONGER), params.RAIL_LONGER)]
    decks = []

    def run(folder, deck):
        decks.append((folder / deck).read_text())

    def read(path):
        phase = int(path.name[len("rail")])
        table = tables[len(decks) - 1]
        return {"time": table["time"], "i(vmeter_p)": table[f"i(vmeter_p{phase})"],
                "i(vmeter_n)": table[f"i(vmeter_n{phase})"]}

    monkeypatch.setattr(params, "run_ngspice", run)
    monkeypatch.setattr(params, "read_table", read)
    found = params.rail_lags("header.spice", "cells.spice", tmp_path, 1.8, structures, {27: (fields, 8e-6)})
    assert found[27] == pytest.approx(30e-12, abs=0.05e-12)
    assert len(decks) == 2
    assert "tran 0.1n 4.85e-06 " in decks[0] and "tran 0.1n 1.285e-05 " in decks[1]

    # still moving after six windows
    tables[1] = rail_table([settled] * 5 + [(0.9 * settled[0], settled[1])], params.RAIL_LONGER)
    decks.clear()
    with pytest.raises(params.UnsettledError, match="after 6 periods"):
        params.rail_lags("header.spice", "cells.spice", tmp_path, 1.8, structures, {27: (fields, 8e-6)})
