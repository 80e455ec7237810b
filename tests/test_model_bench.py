import importlib.util
import pathlib

import numpy as np
import pytest

from nosphase import bridge, model, params, trim

SPEC = importlib.util.spec_from_file_location(
    "model_bench", pathlib.Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TEMPERATURES = (-40, -35, 0, 25, 65, 105, 125)
LAW = trim.Law(x0=1.0, tc1=1.05 * trim.TC1)


def phase(temperature):
    return bridge.designed_phase(float(LAW.x(temperature)))


def records(shifts):
    """Phases at three supplies that follow LAW, each read as if shifted by shifts[(supply, T)] C."""
    return {(supply, t): phase(t + shifts.get((supply, t), 0.0))
            for supply in (1.62, 1.8, 1.98) for t in TEMPERATURES}


# trim errors at each temperature

def test_worst_supply_at_each_temperature_in_either_order():
    errors, signed = bench.trim_errors(records({(1.62, 0): 0.3, (1.98, 0): -0.5, (1.62, 65): -0.7, (1.98, 65): 0.2}), 1.8)
    two = errors["two"]
    assert signed[(1.98, 0)]["two"] == pytest.approx(-0.5, abs=2e-3)
    assert signed[(1.62, 65)]["two"] == pytest.approx(-0.7, abs=2e-3)
    assert two[0] == pytest.approx(0.5, abs=2e-3)
    assert two[65] == pytest.approx(0.7, abs=2e-3)
    for temperature in (-40, -35, 25, 105, 125):
        assert two[temperature] < 1e-6


def test_one_point_error_grows_with_a_steeper_resistor():
    one = bench.trim_errors(records({}), 1.8)[0]["one"]
    assert one[25] < 1e-6
    # 5 % more tc1 than the kit's leaves some 5 C at 100 K from the trim point
    assert 4.5 < one[125] < 6.0
    assert 2.5 < one[-35] < 3.5


def test_the_corner_supply_sets_the_trim():
    shifted = records({(1.8, -35): 1.0})
    two = bench.trim_errors(shifted, 1.8)[0]["two"]
    # a part trimmed on a reading 1 C high at -35 C shows the other supplies 1 C low there
    assert two[-35] == pytest.approx(1.0, abs=0.02)
    assert two[105] < 1e-6


def test_a_missing_trim_point_fails():
    phases = {key: value for key, value in records({}).items() if key != (1.8, 105)}
    with pytest.raises(ValueError, match="105"):
        bench.trim_errors(phases, 1.8)


# input impedance between simulated temperatures

def test_interpolation_through_a_quadratic_is_exact():
    def impedance(t):
        return (complex(180 + 0.3 * t + 2e-4 * t * t, 24 + 0.05 * t), complex(60 - 0.1 * t, -3 + 1e-4 * t * t))

    found = params.interpolated_impedances({t: impedance(t) for t in (-40, 27, 125)}, TEMPERATURES)
    for temperature in TEMPERATURES:
        assert np.allclose(found[temperature], impedance(temperature), rtol=0, atol=1e-9)


def test_simulated_temperatures_pass_through():
    simulated = {-40: (1 + 1j,), 125: (3 + 2j,)}
    found = params.interpolated_impedances(simulated, (-40, 125, 42.5))
    assert found[-40] == (1 + 1j,) and found[125] == (3 + 2j,)
    assert found[42.5][0] == pytest.approx(2 + 1.5j)


def test_interpolation_refuses_bad_input():
    with pytest.raises(ValueError, match="outside"):
        params.interpolated_impedances({-40: (1j,), 27: (2j,)}, (125,))
    with pytest.raises(ValueError, match="two temperatures"):
        params.interpolated_impedances({27: (2j,)}, (27,))
    with pytest.raises(ValueError, match="harmonics"):
        params.interpolated_impedances({-40: (1j, 2j), 27: (2j,)}, (0,))
    with pytest.raises(ValueError, match="harmonics"):
        params.interpolated_impedances({-40: (), 27: ()}, (0,))


# block simulations

def test_block_runs_take_the_rail_at_the_impedance_temperatures(tmp_path, monkeypatch):
    asked = {}

    def block_parameters(header, netlist, directory, vdd, temperatures, impedance=True, rail_temperatures=None):
        asked[vdd] = (tuple(temperatures), impedance, tuple(rail_temperatures))
        return {t: model.ideal_parameters(1.0) for t in temperatures}

    def input_impedances(header, netlist, directory, vdd, temperatures):
        return {t: (complex(100 + t, 10),) for t in temperatures}

    monkeypatch.setattr(params, "block_parameters", block_parameters)
    monkeypatch.setattr(params, "input_impedances", input_impedances)
    found = bench.block_runs("header", "netlist", tmp_path, 1.8)
    assert sorted(asked) == [1.62, 1.8, 1.98]
    for supply in asked:
        assert asked[supply] == (bench.TEMPERATURES, False, bench.IMPEDANCE_TEMPERATURES)
    assert found[1.98][0].input_impedance[0] == pytest.approx(100 + 10j)
