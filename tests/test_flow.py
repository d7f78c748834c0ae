# ==============================================================================
# test_flow.py  known-answer tests of the flow figures
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from orgbal import flow
from orgbal.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def sta_log(corner, setup="6.2641", hold="0.1636", check=""):
    return (f"== corner {corner}\n"
            f"== check_setup\n{check}== end check_setup\n"
            f"== setup paths\n== hold paths\n"
            f"== worst\nworst slack max {setup}\nworst slack min {hold}\n== end\n")


def route_log(*counts, antenna_nets=0):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    lines += [f"[INFO ANT-0002] Found {antenna_nets} net violations.",
              "[INFO ANT-0001] Found 0 pin violations."]
    return "\n".join(lines) + "\n"


def work_folder(root, markers=True, logged=(22, 11), antenna_nets=0, drc="flow_drc_two.lyrdb"):
    logs, reports = root / "logs" / flow.STAGE, root / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    report = reports / "5_route_drc.rpt"
    if markers:
        shutil.copy(CASES / "flow_drt_iter0.rpt", report)
    else:
        report.write_text("")
    (logs / "5_2_route.log").write_text(route_log(*logged, antenna_nets=antenna_nets))
    if drc:
        shutil.copy(CASES / drc, reports / "6_drc.lyrdb")
    for corner in flow.CORNERS:
        (root / f"sta_{corner}.log").write_text(sta_log(corner))
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    return logs, reports


# ------------------------------------------------------------------------------
# Routing and DRC
# ------------------------------------------------------------------------------

def test_router_report_counts_its_markers():
    # One detailed-route iteration of orgbal_seq, which ends with 11 markers
    text = (CASES / "flow_drt_iter0.rpt").read_text()
    assert flow.route_markers(text, "case") == 11
    assert flow.route_markers("", "case") == 0


def test_garbled_router_report_fails():
    text = (CASES / "flow_drt_iter0.rpt").read_text()
    with pytest.raises(FlowError, match="not part of a marker"):
        flow.route_markers(text + "Segmentation fault\n", "case")
    with pytest.raises(FlowError, match="not part of a marker"):
        flow.route_markers("\tsrcs: net:_028_\n", "case")


def test_drc_report_counts_its_items():
    # The platform's KLayout deck on two li1 shapes, 0.10 um wide and 0.10 um apart
    assert flow.drc_items(CASES / "flow_drc_two.lyrdb") == 3
    assert flow.drc_items(CASES / "flow_drc_clean.lyrdb") == 0


def test_drc_report_that_is_not_a_database_fails(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text("DRC not supported on this platform\n")
    with pytest.raises(FlowError, match="not a report database"):
        flow.drc_items(path)
    path.write_text("<report-database><categories/></report-database>\n")
    with pytest.raises(FlowError, match="no item list"):
        flow.drc_items(path)


def test_route_violations_add_router_antenna_and_drc(tmp_path):
    logs, reports = work_folder(tmp_path, logged=(22, 11), antenna_nets=2)
    assert flow.route_violations(logs, reports) == 11 + 2 + 3


def test_clean_route_gives_zero(tmp_path):
    logs, reports = work_folder(tmp_path, markers=False, logged=(11, 1, 0),
                                drc="flow_drc_clean.lyrdb")
    assert flow.route_violations(logs, reports) == 0


def test_report_that_disagrees_with_the_log_fails(tmp_path):
    # An empty report beside a last count of 11 is a report that was not rewritten
    logs, reports = work_folder(tmp_path, markers=False, logged=(0, 11))
    with pytest.raises(FlowError, match="ends with 11"):
        flow.route_violations(logs, reports)


def test_missing_route_inputs_fail(tmp_path):
    logs, reports = work_folder(tmp_path / "drc", drc=None)
    with pytest.raises(FlowError, match="6_drc.lyrdb: cannot read"):
        flow.route_violations(logs, reports)

    logs, reports = work_folder(tmp_path / "count")
    (logs / "5_2_route.log").write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(FlowError, match="detailed-route violations"):
        flow.route_violations(logs, reports)

    logs, reports = work_folder(tmp_path / "antenna")
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 11.\n")
    with pytest.raises(FlowError, match="antenna check"):
        flow.route_violations(logs, reports)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_corner_slack_reads_setup_and_hold():
    assert flow.corner_slack(sta_log("slow", "-0.1250", "0.0420"), "slow", "case") == (-0.125, 0.042)


def test_worst_slack_takes_the_least_in_either_order():
    slow_first = {"slow": (-0.5, 0.3), "fast": (2.0, -0.2)}
    fast_first = {"fast": (2.0, -0.2), "slow": (-0.5, 0.3)}
    assert flow.worst_slack(slow_first) == (-0.5, -0.2)
    assert flow.worst_slack(fast_first) == (-0.5, -0.2)
    assert flow.worst_slack({"slow": (1.5, 0.4), "fast": (3.0, 0.1)}) == (1.5, 0.1)


def test_unclocked_design_fails():
    # check_setup of orgbal_seq read with the clock left out of its SDC
    check = (CASES / "flow_check_setup_unclocked.txt").read_text()
    with pytest.raises(FlowError, match="check_setup reports"):
        flow.corner_slack(sta_log("slow", check=check), "slow", "case")
    with pytest.raises(FlowError, match="no path is timed"):
        flow.corner_slack(sta_log("slow", setup="INF"), "slow", "case")


def test_garbled_timing_log_fails():
    with pytest.raises(FlowError, match="not a log of the fast corner"):
        flow.corner_slack(sta_log("slow"), "fast", "case")
    with pytest.raises(FlowError, match="no '== worst' section"):
        flow.corner_slack(sta_log("slow").replace("== end\n", ""), "slow", "case")
    with pytest.raises(FlowError, match="no worst min slack"):
        flow.corner_slack(sta_log("slow").replace("worst slack min 0.1636\n", ""), "slow", "case")
    with pytest.raises(FlowError, match="not a number"):
        flow.corner_slack(sta_log("slow", hold="0.16.3"), "slow", "case")
    with pytest.raises(FlowError, match="no corner timed"):
        flow.worst_slack({})


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_main_prints_the_three_figures(tmp_path, capsys):
    work_folder(tmp_path, markers=False, logged=(0,), drc="flow_drc_clean.lyrdb")
    (tmp_path / "sta_fast.log").write_text(sta_log("fast", "9.2621", "-0.0300"))
    assert flow.main([str(tmp_path)]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures == ["route_violations = 0", "setup_slack_ns = 6.2641", "hold_slack_ns = -0.0300"]


def test_main_fails_without_a_corner_log(tmp_path, capsys):
    work_folder(tmp_path)
    (tmp_path / "sta_fast.log").unlink()
    assert flow.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "sta_fast.log: cannot read" in captured.err
