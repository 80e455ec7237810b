import math
import pathlib

import pytest

from nosphase.bench import BenchError, read_figures, run_ngspice

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "integ2_reset.sp"

# stand-ins for the kit's device and the blocks, with each C2 discharging exponentially
# from the reset edge at 5 us towards the level that the reset holds
STAND_INS = """\
.param vdd=1.8
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rchannel d s 10k
.ends
.subckt bias VDD VSS IBIAS IB1 IB2 VCM2
rdiode IBIAS VSS 100k
rib1 IB1 VSS 100k
rib2 IB2 VSS 100k
rvcm2 VCM2 VSS 100k
.ends
.subckt comparator VDD VSS CLK IN_P IN_N OUT
rout OUT VSS 100k
.ends
.subckt network
bzero_p zero_p 0 v = {side(start_p, tau_p)}
bzero_n zero_n 0 v = {side(start_n, tau_n)}
.ends
.subckt integ2 VDD VSS IB VCM2 IN_P IN_N OUT_P OUT_N INT_RST
vvg_p vg_p 0 0
vvg_n vg_n 0 0
rout_p OUT_P 0 1k
rout_n OUT_N 0 1k
xnetwork network
.ends
.func side(start, tau) {held + (time < 5u ? start : start * exp(-(time - 5u) / tau))}
"""


def simulate(directory, start_p, tau_p, start_n, tau_n, held=-1e-3):
    text = DECK.read_text()
    title, _, rest = text.partition("\n")
    parameters = (f".param start_p={start_p} tau_p={tau_p} start_n={start_n} tau_n={tau_n} held={held}\n")
    (directory / "run.sp").write_text(title + "\n" + parameters + STAND_INS + rest)
    log = run_ngspice(directory, "run.sp")
    echoed = [line for line in log.splitlines() if line.startswith(("c2_start_mv = ", "discharge_ns = "))]
    (directory / "figures.txt").write_text("\n".join(echoed))
    return read_figures(directory / "figures.txt")


def test_discharge_time_of_a_known_decay(tmp_path):
    figures = simulate(tmp_path, 0.1, 100e-9, -0.1, 100e-9)
    assert figures["c2_start_mv"] == pytest.approx(100, rel=1e-3)
    assert figures["discharge_ns"] == pytest.approx(100 * math.log(100), rel=0.02)


@pytest.mark.parametrize("order", ["slow_n", "slow_p"])
def test_the_slower_side_sets_the_time_in_either_order(tmp_path, order):
    # the slower side starts at half the other, so it reaches 1 % of the larger start after
    # tau ln 50
    slow, fast = (0.05, 300e-9), (0.1, 100e-9)
    sides = fast + slow if order == "slow_n" else slow + fast
    figures = simulate(tmp_path, *sides)
    assert figures["c2_start_mv"] == pytest.approx(100, rel=1e-3)
    assert figures["discharge_ns"] == pytest.approx(300 * math.log(50), rel=0.02)


def test_an_uncharged_c2_fails(tmp_path):
    with pytest.raises(BenchError):
        simulate(tmp_path, 0.01, 100e-9, 0.01, 100e-9)
    assert "C2 is only" in (tmp_path / "ngspice.log").read_text()
