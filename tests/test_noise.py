from pathlib import Path

import numpy as np
import pytest

from nosphase.netlist import NetlistError, elements
from nosphase.noise import TAIL, block_net, device_power, members, pair, shares
from nosphase.waveform import read_raw

CASES = Path(__file__).parent / "cases"
PFET = "msky130_fd_pr__pfet_01v8_lvt"
NFET = "msky130_fd_pr__nfet_01v8"


def parts(name):
    return elements((CASES / name).read_text(), "integ1")


def found(name):
    netlist = parts(name)
    tail = block_net(netlist, TAIL)
    fingers, far = pair(netlist, tail)
    return tail, {gate: sorted(d.path for d in side) for gate, side in fingers.items()}, far


# pair and block devices

def test_pair_in_schematic():
    tail, fingers, far = found("noise_schematic.spice")
    assert tail == "xdut.xota.tail"
    assert fingers == {"VG_P": ["xdut.xota.xin_p"], "VG_N": ["xdut.xota.xin_n"]}
    assert far == {"VG_P": "xdut.xota.first_n", "VG_N": "xdut.xota.first_p"}


def test_pair_in_extracted_netlist_with_swapped_ends():
    tail, fingers, far = found("noise_extracted.spice")
    assert tail == "xdut.xota_tail"
    assert fingers == {"VG_P": ["xdut.x0", "xdut.x1"], "VG_N": ["xdut.x2", "xdut.x3"]}
    assert far == {"VG_P": "xdut.xota_first_n", "VG_N": "xdut.xota_first_p"}


def test_dummy_is_not_in_the_pair():
    _, fingers, _ = found("noise_extracted.spice")
    assert "xdut.x4" not in fingers["VG_P"] + fingers["VG_N"]


def test_no_pair_fails():
    netlist = parts("noise_no_pair.spice")
    with pytest.raises(NetlistError, match="no input pair finger"):
        pair(netlist, block_net(netlist, TAIL))


def test_sides_on_two_nets_fail():
    netlist = [e for e in parts("noise_extracted.spice") if e.path != "xdut.x1"]
    moved = next(e for e in netlist if e.path == "xdut.x0")
    netlist.append(type(moved)("xdut.x1", moved.model, ("xdut.xota_other", "VG_P", "xdut.xota_tail", "xdut.xota_tail")))
    with pytest.raises(NetlistError, match="on 2 nets"):
        pair(netlist, "xdut.xota_tail")


def test_missing_tail_fails():
    with pytest.raises(NetlistError, match="0 nets named tail"):
        block_net(parts("noise_extracted.spice"), "tailless")


def test_block_devices_in_schematic():
    assert members(parts("noise_schematic.spice")) == [
        "xdut.xota.xin_n", "xdut.xota.xin_p", "xdut.xota.xload_n", "xdut.xota.xload_p",
        "xdut.xota.xmean_n", "xdut.xota.xmean_p", "xdut.xota.xsink_n", "xdut.xota.xsink_p",
        "xdut.xota.xtail",
    ]


def test_block_devices_in_extracted_netlist_follow_resistor_chains():
    chosen = members(parts("noise_extracted.spice"))
    expected = [0, 1, 2, 3, 4, 5, 7, 8, 10, 11, 12, 13, 14, 15]
    assert chosen == sorted(f"xdut.x{number}" for number in expected)


def test_unknown_device_on_a_block_net_fails():
    netlist = parts("noise_schematic.spice")
    diode = type(netlist[0])("xdut.xota.xdiode", "sky130_fd_pr__diode_pw2nd_05v5", ("VSS", "xdut.xota.tail"))
    with pytest.raises(NetlistError, match="not counted"):
        members(netlist + [diode])


# spectra and shares

def spectra(ten_hz_load):
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    ones = np.ones_like(frequency)
    load = np.array([4e-9, ten_hz_load, 4e-9, 4e-9, 4e-9])
    return {
        "frequency": frequency,
        f"onoise.m.xdut.x1.{PFET}": 3e-9 * ones,
        f"onoise.m.xdut.x1.{PFET}.1overf": np.sqrt(5) * 1e-9 * ones,
        f"onoise.m.xdut.x1.{PFET}.id": 2e-9 * ones,
        f"onoise.m.xdut.x2.{PFET}": 3e-9 * ones,
        f"onoise.m.xdut.x2.{PFET}.1overf": np.sqrt(5) * 1e-9 * ones,
        f"onoise.m.xdut.x7.{NFET}": load,
        f"onoise.m.xdut.x7.{NFET}.1overf": np.sqrt(load ** 2 - 4e-18),
        "onoise_r.xdut.x10.x0.rbody": 2e-9 * ones,
        "onoise_r.xdut.x10.x0.rbody_thermal": 2e-9 * ones,
        "onoise_r.xdut.x10.x0.rbody_1overf": 0 * ones,
        "onoise_r.xdut.x10.x0.rhead": 0 * ones,
        f"onoise.m.xdut.x11.{PFET}": 1e-6 * ones,
    }


PAIR = ["xdut.x1", "xdut.x2"]
COUNTED = ["xdut.x1", "xdut.x2", "xdut.x7", "xdut.x10"]


def test_shares_from_known_spectra():
    figures, ranking = shares(spectra(2e-9), 2 * np.ones(5), PAIR, COUNTED, ["xdut.x10"])
    assert figures["ota1_pair_share_1hz_pct"] == pytest.approx(100 * 18 / 38)
    assert figures["ota1_pair_share_10hz_pct"] == pytest.approx(100 * 18 / 26)
    assert figures["ota1_pair_share_white_pct"] == pytest.approx(50)
    assert figures["ota1_pair_share_pct"] == pytest.approx(100 * 18 / 38)
    assert figures["ota1_noise_1hz_nv"] == pytest.approx(2 * np.sqrt(38))
    assert figures["ota1_noise_10hz_nv"] == pytest.approx(2 * np.sqrt(26))
    assert figures["ota1_noise_white_nv"] == pytest.approx(8)
    assert ranking[0] == ("xdut.x7", pytest.approx(100 * 16 / 38))


def test_least_share_in_either_order():
    figures, _ = shares(spectra(8e-9), np.ones(5), PAIR, COUNTED)
    assert figures["ota1_pair_share_10hz_pct"] == pytest.approx(100 * 18 / 86)
    assert figures["ota1_pair_share_pct"] == pytest.approx(100 * 18 / 86)


def test_device_power_keeps_similar_names_apart():
    total, flicker = device_power(spectra(2e-9), "xdut.x1")
    assert total == pytest.approx(9e-18 * np.ones(5))
    assert flicker == pytest.approx(5e-18 * np.ones(5))


def test_missing_spectrum_fails():
    with pytest.raises(ValueError, match="no noise spectrum of xdut.x3"):
        shares(spectra(2e-9), np.ones(5), PAIR, COUNTED + ["xdut.x3"])


def test_silent_resistor_fails():
    vectors = spectra(2e-9)
    vectors["onoise_r.xdut.x10.x0.rbody"] = 0 * vectors["frequency"]
    with pytest.raises(ValueError, match="no thermal noise"):
        shares(vectors, np.ones(5), PAIR, COUNTED, ["xdut.x10"])


def test_pair_outside_the_count_fails():
    with pytest.raises(ValueError, match="not counted"):
        shares(spectra(2e-9), np.ones(5), PAIR, ["xdut.x1", "xdut.x7"])


def test_missing_frequency_fails():
    vectors = spectra(2e-9)
    vectors["frequency"] = np.array([1.0, 10.0, 100.0, 1e3, 5e3])
    with pytest.raises(ValueError, match="no point at 10000 Hz"):
        shares(vectors, np.ones(5), PAIR, COUNTED)


# raw file

def test_read_raw():
    vectors = read_raw(CASES / "noise_small_raw.txt")
    assert list(vectors) == ["frequency", "inoise_spectrum", f"onoise.m.xdut.x0.{PFET}"]
    assert vectors["frequency"] == pytest.approx([1, 10])
    assert vectors[f"onoise.m.xdut.x0.{PFET}"] == pytest.approx([4e-8, 1.25e-8])


def test_garbled_raw_fails(tmp_path):
    text = (CASES / "noise_small_raw.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("1.250000000000000e-08", 1)[0])
    with pytest.raises(ValueError, match="fields"):
        read_raw(short)
    complex_flags = tmp_path / "complex.raw"
    complex_flags.write_text(text.replace("Flags: real", "Flags: complex"))
    with pytest.raises(ValueError, match="only real"):
        read_raw(complex_flags)
    with pytest.raises(ValueError, match="not an ascii raw file"):
        read_raw(CASES / "wrdata_small.dat")
