import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

RULE = "=" * 74
DASHES = "-" * 74


def path(slack, corner, verdict="MET"):
    return (f"Startpoint: count[0]$_DFF_PN1_ (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: REF$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
            f"Path Group: clk\nPath Type: max\nCorner: {corner}\n\n"
            f"                                  1.70   data arrival time\n"
            f"-----------------------------------------------------------------------------\n"
            f"                                {slack:7.2f}   slack ({verdict})\n\n\n")


def power(corner, total):
    return (f"Corner: {corner}\n"
            "Group                  Internal  Switching    Leakage      Total\n"
            "                          Power      Power      Power      Power (Watts)\n"
            "----------------------------------------------------------------\n"
            "Sequential             4.76e-06   1.72e-08   3.62e-07   5.14e-06  58.1%\n"
            "----------------------------------------------------------------\n"
            f"Total                  6.65e-06   1.56e-06   6.33e-07   {total}  100.0%\n"
            "                          75.2%      17.7%       7.2%\n")


def report(sections):
    return "".join(f"\n{RULE}\n{title}\n{DASHES}\n{body}" for title, body in sections.items())


def finish(setup=(72.25, 123.98), hold=(0.13, 0.19), counts=(0, 0, 0, 0, 0),
           powers=(("slow", "8.84e-06"), ("fast", "1.22e-05"))):
    sections = {
        "finish report_worst_slack": "worst slack max 72.25\n",
        "finish report_checks -path_delay min": "".join(path(s, c) for s, c in zip(hold, ("fast", "slow"))),
        "finish report_checks -path_delay max": "".join(path(s, c) for s, c in zip(setup, ("slow", "fast"))),
    }
    names = ("max_slew", "max_fanout", "max_cap", "setup", "hold")
    for name, count in zip(names, counts):
        sections[f"finish {name}_violation_count"] = f"{name.replace('_', ' ')} violation count {count}\n"
    sections["finish report_checks -path_delay max reg to reg"] = path(121.29, "slow")
    sections["finish report_power"] = "".join(power(c, t) for c, t in powers)
    return report(sections)


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_REPORT = """violation type: Short
\tsrcs: net12 net14
\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 PIN/VPWR
\tbbox = ( 40.1, 30.2 ) - ( 40.3, 30.4 ) on Layer met2
"""

SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def test_worst_setup_and_hold_in_either_order():
    assert flow.worst_path_slack(finish(), "finish report_checks -path_delay max") == pytest.approx(72.25)
    assert flow.worst_path_slack(finish(setup=(123.98, 72.25)), "finish report_checks -path_delay max") \
        == pytest.approx(72.25)
    assert flow.worst_path_slack(finish(), "finish report_checks -path_delay min") == pytest.approx(0.13)
    assert flow.worst_path_slack(finish(hold=(0.19, 0.13)), "finish report_checks -path_delay min") \
        == pytest.approx(0.13)


def test_negative_slack_keeps_its_sign():
    text = report({"finish report_checks -path_delay min": path(-0.05, "fast", "VIOLATED") + path(0.2, "slow")})
    assert flow.worst_path_slack(text, "finish report_checks -path_delay min") == pytest.approx(-0.05)


def test_reg_to_reg_section_is_not_taken_for_the_max_section():
    text = finish(setup=(90.0, 100.0))
    assert flow.worst_path_slack(text, "finish report_checks -path_delay max") == pytest.approx(90.0)


def test_path_at_another_corner_fails():
    text = report({"finish report_checks -path_delay max": path(72.25, "typical")})
    with pytest.raises(ValueError, match="corner"):
        flow.worst_path_slack(text, "finish report_checks -path_delay max")


def test_garbled_slack_fails():
    text = finish().replace("72.25   slack (MET)", "72.x5   slack (MET)")
    with pytest.raises(ValueError, match="slack lines"):
        flow.worst_path_slack(text, "finish report_checks -path_delay max")


def test_missing_section_fails():
    text = finish().replace("finish report_checks -path_delay min", "finish report_checks -path_delay mid")
    with pytest.raises(ValueError, match="sections"):
        flow.worst_path_slack(text, "finish report_checks -path_delay min")


def test_violation_counts_are_read():
    counts = flow.violation_counts(finish(counts=(1, 0, 2, 0, 3)))
    assert counts == {"max slew": 1, "max fanout": 0, "max cap": 2, "setup": 0, "hold": 3}


def test_garbled_violation_count_fails():
    text = finish().replace("max cap violation count 0", "max cap violation count many")
    with pytest.raises(ValueError, match="max cap"):
        flow.violation_counts(text)


def test_power_of_both_corners_in_microwatts():
    assert flow.power_uw(finish()) == {"slow": pytest.approx(8.84), "fast": pytest.approx(12.2)}
    swapped = finish(powers=(("fast", "8.84e-06"), ("slow", "1.22e-05")))
    assert flow.power_uw(swapped) == {"slow": pytest.approx(12.2), "fast": pytest.approx(8.84)}


def test_power_missing_a_corner_fails():
    with pytest.raises(ValueError, match="corners"):
        flow.power_uw(finish(powers=(("slow", "8.84e-06"),)))


def test_garbled_power_fails():
    with pytest.raises(ValueError, match="total lines"):
        flow.power_uw(finish(powers=(("slow", "8.84e-06"), ("fast", "n/a"))))


def test_route_drc_is_the_last_iteration_checked_against_the_report():
    assert flow.route_drc(ROUTE_LOG, "") == 0
    log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow.route_drc(log, DRC_REPORT) == 2
    with pytest.raises(ValueError, match="lists 2"):
        flow.route_drc(ROUTE_LOG, DRC_REPORT)
    with pytest.raises(ValueError, match="no count"):
        flow.route_drc("[INFO DRT-0199]   Number of violations = two.\n", "")


def test_antennas_are_the_last_check():
    assert flow.route_antennas(ROUTE_LOG) == (0, 0)
    assert flow.route_antennas(ROUTE_LOG.replace("Found 0 pin", "Found 5 pin")) == (0, 5)
    with pytest.raises(ValueError, match="antenna"):
        flow.route_antennas("[INFO DRT-0199]   Number of violations = 0.\n")


def test_derates_must_be_in_the_final_constraints():
    flow.check_derates(SDC)
    with pytest.raises(ValueError, match="late"):
        flow.check_derates("set_timing_derate -early 0.9500\n")
    with pytest.raises(ValueError, match="early"):
        flow.check_derates(SDC.replace("0.9500", "0.9000"))


def write_run(tmp_path, finish_text, route_log=ROUTE_LOG, drc="", sdc=SDC):
    reports, logs, results = (tmp_path / name for name in ("reports", "logs", "results"))
    for folder in (reports, logs, results):
        folder.mkdir()
    (reports / "6_finish.rpt").write_text(finish_text)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.log").write_text(route_log)
    (results / "6_1_fill.sdc").write_text(sdc)
    return reports, logs, results


def test_figures_sum_every_violation(tmp_path):
    log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 2.\n[INFO ANT-0002] Found 1 net violations.\n"
    values = flow.figures(*write_run(tmp_path, finish(setup=(-1.5, 3.0), counts=(1, 0, 0, 1, 0)), log, DRC_REPORT))
    assert values["violations"] == 2 + 1 + 0 + 2
    assert values["setup_slack_ns"] == pytest.approx(-1.5)
    assert values["hold_slack_ns"] == pytest.approx(0.13)
    assert values["logic_power_uw"] == pytest.approx(12.2)


def test_figures_fail_on_a_missing_report(tmp_path):
    reports, logs, results = write_run(tmp_path, finish())
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(ValueError, match="missing"):
        flow.figures(reports, logs, results)


def test_run_folder_of_someone_else_is_kept(tmp_path):
    (tmp_path / "notes.txt").write_text("keep")
    with pytest.raises(RuntimeError, match="not made by this script"):
        flow.fresh_folder(tmp_path)
    assert (tmp_path / "notes.txt").read_text() == "keep"
    ours = tmp_path / "run"
    flow.fresh_folder(ours)
    (ours / "old.log").write_text("old")
    flow.fresh_folder(ours)
    assert not (ours / "old.log").exists() and (ours / flow.MARK).is_file()
