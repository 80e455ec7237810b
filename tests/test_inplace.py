import math
import pathlib

import pytest

from nosphase import inplace
from nosphase.bench import BenchError, run_ngspice

CASES = pathlib.Path(__file__).parent / "cases"

# a steep, saturating common mode that falls with CM_IN, as ota1's does
CIRCUIT = """\
search test
vsearch search 0 0.7
lsearch search cm_in 1meg
rload cm_in 0 1meg
bout out 0 v = {output}
rout out 0 1k
.control
{state}{search}echo "found $&quantity $&guess"
.endc
.end
"""
FALLING = "0.9 - 0.85 * tanh(80 * (v(cm_in) - 0.7322))"
LEVEL = 0.763247


def root(level=LEVEL):
    return 0.7322 + math.atanh((0.9 - level) / 0.85) / 80


def simulate(directory, output=FALLING, level=LEVEL, start=0.9):
    deck = CIRCUIT.format(output=output, state=inplace.search_state(),
                          search=inplace.search(1.8, "v(out)", level, start, "the test"))
    (directory / "search.sp").write_text(deck)
    return run_ngspice(directory, "search.sp")


def found(log):
    line = next(line for line in log.splitlines() if line.startswith("found "))
    return [float(field) for field in line.split()[1:]]


def points(log):
    return int(next(line for line in log.splitlines() if line.startswith("points ")).split()[-1])


# convergence

@pytest.mark.parametrize("start", [0.9, 0.2, 0.7322])
def test_search_meets_the_level_from_either_side(tmp_path, start):
    log = simulate(tmp_path, start=start)
    quantity, cm_in = found(log)
    assert quantity == pytest.approx(LEVEL, abs=inplace.SEARCH_TOLERANCE)
    # the slope is 68 V/V at the crossing, so CM_IN is known to its six printed digits
    assert cm_in == pytest.approx(root(), abs=1e-6)
    assert points(log) <= 20


def test_a_near_start_needs_few_points(tmp_path):
    log = simulate(tmp_path, start=root() + 1e-4)
    assert found(log)[1] == pytest.approx(root(), abs=1e-6)
    assert points(log) <= 4


# failures

def test_an_unreachable_level_fails(tmp_path):
    with pytest.raises(BenchError):
        simulate(tmp_path, level=2.5)
    assert "search failed at the test: the miss keeps its sign up to the rail" in (tmp_path / "ngspice.log").read_text()


def test_a_rising_quantity_fails(tmp_path):
    with pytest.raises(BenchError):
        simulate(tmp_path, output="1.8 - (" + FALLING + ")")
    assert "search failed" in (tmp_path / "ngspice.log").read_text()


def test_a_step_that_never_meets_the_level_fails_at_the_limit(tmp_path):
    with pytest.raises(BenchError):
        simulate(tmp_path, output="v(cm_in) < 0.7322 ? 1.0 : 0.5")
    log = (tmp_path / "ngspice.log").read_text()
    assert f"after {inplace.SEARCH_LIMIT} operating points" in log


def test_parsers_refuse_a_failed_search():
    failed = "search failed at settled 27 C: a miss of 0.001 V after 40 operating points\n"
    settle = "settle 27 0.72 0.1\nsearch 27 0.72\n"
    assert inplace.settled_points(settle, [27])[1] == {27: 0.72}
    with pytest.raises(RuntimeError, match="settled 27 C"):
        inplace.settled_points(settle + failed, [27])
    with pytest.raises(ValueError, match="search failed"):
        inplace.common_modes("settled 0.76\n" + failed + "found 0.76 0.73\n")


def test_settled_points_by_step_name():
    log = "settle 1v62_i0v90 0.61 0.1\nsearch 1v62_i0v90 0.612\nsettle -40 0.70 0.2\nsearch -40 0.701\n"
    settled, found = inplace.settled_points(log, ["1v62_i0v90", -40])
    assert settled == {"1v62_i0v90": (0.61, 0.1), -40: (0.70, 0.2)}
    assert found == {"1v62_i0v90": 0.612, -40: 0.701}
    with pytest.raises(RuntimeError, match="no settled operating point at 1v98_i1v00"):
        inplace.settled_points(log, ["1v62_i0v90", "1v98_i1v00"])


# the front end no longer follows VDD

def test_references_come_from_the_rail():
    for vdd in (1.62, 1.98):
        text = inplace.supplies(vdd)
        assert f"vdd vdd 0 {vdd}\n" in text
        assert "xrail vdd 0 ibias drive_rail vcmi rail" in text
        assert "vcmi_source" not in text
    assert "ibias vdd ibias 4.5e-06" in inplace.supplies(1.8, 4.5e-6)
    deck = inplace.impedance_steps_deck("header.spice", CASES / "inplace_integ1.spice", 1.98,
                                        [inplace.Step(27, "27", "p27")])
    assert "vref ref drive_rail 0" in deck
    assert f"vdrv drv_source 0 dc {inplace.RAIL / 2} ac 1" in deck
    assert "xchopper_short" not in deck
    assert "xinteg2 vdd 0 ib2 vcm2 buf_p buf_n out2_p out2_n rst2 integ2" in deck
