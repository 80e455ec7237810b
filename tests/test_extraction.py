import pytest

from nosphase.extraction import kit_mim_overlap, merge_fingers, mim_overlap, number, remove_mim_overlap
from nosphase.netlist import NetlistError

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


FIXTURE = "tests/fixtures/mim_unit.spice"
UNIT = ".subckt cell A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 l=29.73 w=29.73\nC0 A B {value}\n.ends\n"
TECH = """extract
 style ngspice variants (),(si)
 planeorder metal3 6
 planeorder metal4 {metal4}
 planeorder cap1 {cap1}
variants (),(si)
 defaultoverlap     allm4 metal4 allm3 metal3 84.03
 defaultsideoverlap allm4 metal4 allm3 metal3 70.52
variants (lrlc)
 defaultoverlap     allm4 metal4 allm3 metal3 50
variants *
end
"""
GENERATOR = """proc sky130::sky130_fd_pr__cap_mim_m3_1_draw {parameters} {
    set newdict [dict create \\
	    cap_surround	0.2 \\
	    top_surround	0.005 \\
    ]
}
"""


def coupling(text, first, second):
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("C") and {first, second} == set(tokens[1:3]):
            return number(tokens[3])
    raise AssertionError(f"no capacitor between {first} and {second}")


def test_one_unit_loses_the_overlap_magic_counts():
    text = open(FIXTURE).read()
    assert coupling(text, "TOP", "BOTTOM") == pytest.approx(77.6084e-15)
    corrected, pairs, removed = remove_mim_overlap(text, "mim_unit_flat", kit_mim_overlap())
    assert pairs == 1
    assert removed == pytest.approx(74.0e-15, abs=0.1e-15)
    assert abs(coupling(corrected, "TOP", "BOTTOM")) < 5e-15
    assert coupling(corrected, "TOP", "VSUBS") == pytest.approx(3.09206e-15)


def test_overlap_comes_from_the_tech_file_and_generator():
    overlap = mim_overlap(TECH.format(metal4=7, cap1=12), GENERATOR)
    assert overlap.area_af == 84.03
    assert overlap.inset_um == pytest.approx(0.195)
    assert overlap.edge_af == pytest.approx(14.2, abs=0.05)
    assert overlap.capacitance(29.73, 29.73) == pytest.approx(74.0e-15, abs=0.1e-15)


def test_plane_order_with_the_mim_between_the_metals_needs_nothing():
    assert mim_overlap(TECH.format(metal4=8, cap1=7), GENERATOR) is None


def test_netlist_without_a_mim_is_unchanged():
    text = ".subckt cell A B\nX0 A B B B sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 A B 1.5e-15\n.ends\n"
    corrected, pairs, removed = remove_mim_overlap(text, "cell", kit_mim_overlap())
    assert corrected == text
    assert (pairs, removed) == (0, 0)


def test_units_on_one_pair_add_and_the_larger_capacitor_gives_first():
    overlap = mim_overlap(TECH.format(metal4=7, cap1=12), GENERATOR)
    two = UNIT.replace("C0", "X1 B A sky130_fd_pr__cap_mim_m3_1 l=29.73 w=29.73\nC0")
    for first, second in (("100f", "60f"), ("60f", "100f")):
        text = two.format(value=first).replace(".ends", f"C1 B A {second}\n.ends")
        corrected = remove_mim_overlap(text, "cell", overlap)[0]
        values = sorted(number(line.split()[3]) for line in corrected.splitlines() if line.startswith("C"))
        assert values == pytest.approx([0, 160e-15 - 2 * 74.0e-15], abs=0.1e-15)


def test_a_dummy_with_both_plates_on_one_net_is_left_alone():
    text = ".subckt cell A\nX0 A A sky130_fd_pr__cap_mim_m3_1 l=29.73 w=8\n.ends\n"
    assert remove_mim_overlap(text, "cell", kit_mim_overlap())[1] == 0


def test_mim_without_width_fails():
    text = UNIT.format(value="80f").replace(" w=29.73", "")
    with pytest.raises(NetlistError, match="has no w"):
        remove_mim_overlap(text, "cell", kit_mim_overlap())


def test_coupling_smaller_than_the_overlap_fails():
    with pytest.raises(NetlistError, match="less than"):
        remove_mim_overlap(UNIT.format(value="50f"), "cell", kit_mim_overlap())


def test_plates_without_any_coupling_fail():
    text = UNIT.format(value="80f").replace("C0 A B", "C0 A VSS")
    with pytest.raises(NetlistError, match="less than"):
        remove_mim_overlap(text, "cell", kit_mim_overlap())


def test_tech_file_without_the_rule_fails():
    with pytest.raises(NetlistError, match="defaultsideoverlap"):
        mim_overlap(TECH.format(metal4=7, cap1=12).replace(" defaultsideoverlap allm4 metal4 allm3 metal3 70.52\n", ""),
                    GENERATOR)


def test_generator_without_the_surround_fails():
    with pytest.raises(NetlistError, match="top_surround"):
        mim_overlap(TECH.format(metal4=7, cap1=12), GENERATOR.replace("top_surround", "top_margin"))
