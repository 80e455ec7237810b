import pytest

from nosphase.extraction import merge_fingers, number
from nosphase.headroom import NetlistError

CASE = "tests/cases/extraction_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "fet" in line:
            found[tokens[0]] = (tokens[1:5], dict(t.split("=") for t in tokens[6:]))
    return found


def test_fingers_merge_whatever_their_drain_and_source_order():
    text, fingers, count = merge_fingers(open(CASE).read(), "block")
    merged = devices(text)
    assert fingers == 7
    nets, parameters = merged["X0"]
    assert nets == ["TAIL", "IN", "OUT", "TAIL"]
    assert float(parameters["w"]) == pytest.approx(50)
    assert float(parameters["nf"]) == pytest.approx(2)
    assert float(parameters["as"]) == pytest.approx(10.875)
    assert float(parameters["ps"]) == pytest.approx(75.87)
    assert "X1" not in merged


def test_other_length_or_finger_width_stays_apart():
    merged = devices(merge_fingers(open(CASE).read(), "block")[0])
    assert float(merged["X2"][1]["l"]) == 2
    assert float(merged["X6"][1]["w"]) == pytest.approx(50)
    assert float(merged["X6"][1]["nf"]) == pytest.approx(1)


def test_dummies_on_a_supply_or_their_body_go_and_others_stay():
    merged = devices(merge_fingers(open(CASE).read(), "block")[0])
    assert "X4" not in merged
    assert "X5" in merged
    assert "X3" in merged


def test_other_lines_are_kept():
    text = merge_fingers(open(CASE).read(), "block")[0]
    assert "Cw0 IN OUT 1.5e-15" in text
    assert "X7 IN OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert text.count(".ends") == 1


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        merge_fingers(open(CASE).read(), "nothing")


def test_cell_without_transistors_fails():
    with pytest.raises(NetlistError, match="no transistor"):
        merge_fingers(".subckt empty A B\nC1 A B 1p\n.ends\n", "empty")


def test_garbled_width_fails():
    text = ".subckt cell A B\nX0 A B A A sky130_fd_pr__nfet_01v8 w=1x l=1\n.ends\n"
    with pytest.raises(NetlistError, match="not a number"):
        merge_fingers(text, "cell")


def test_numbers_take_their_suffix():
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("1meg") == pytest.approx(1e6)
    assert number("3") == 3
