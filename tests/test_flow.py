import shutil
import subprocess

import pytest

from ostium import flow
from ostium.flow import ReportError

CASES = "tests/cases"


def work_folder(tmp_path, route="flow_route_clean.log", drc="flow_drc_clean.lyrdb",
                slow="flow_slow.slack.rpt", fast="flow_fast.slack.rpt"):
    folders = {name: tmp_path / name / flow.DESIGN for name in ("logs", "reports", "results")}
    for folder in list(folders.values()) + [tmp_path / "sta"]:
        folder.mkdir(parents=True, exist_ok=True)
    copies = [
        (route, folders["logs"] / "5_2_route.log"),
        ("flow_report.log", folders["logs"] / "6_report.log"),
        (drc, folders["reports"] / "6_drc.lyrdb"),
        ("flow_final.def", folders["results"] / "6_final.def"),
        (slow, tmp_path / "sta" / "slow.slack.rpt"),
        (fast, tmp_path / "sta" / "fast.slack.rpt"),
    ]
    for case, target in copies:
        if case is not None:
            shutil.copy(f"{CASES}/{case}", target)
    return tmp_path


def printed(lines):
    return dict(line.split(" = ") for line in lines)


# KNOWN ANSWERS
def test_router_takes_last_iteration():
    assert flow.router_violations(f"{CASES}/flow_route.log") == 2
    assert flow.router_violations(f"{CASES}/flow_route_clean.log") == 0


def test_antenna_takes_last_check():
    assert flow.antenna_violations(f"{CASES}/flow_route.log") == 3


def test_drc_counts_multiplicity():
    assert flow.drc_markers(f"{CASES}/flow_drc.lyrdb") == 3
    assert flow.drc_markers(f"{CASES}/flow_drc_clean.lyrdb") == 0


def test_size():
    assert flow.cell_summary(f"{CASES}/flow_report.log") == (424, 5984.0)
    assert flow.die_area(f"{CASES}/flow_final.def") == (132.0, 132.0)


def test_clean_run(tmp_path):
    lines, _ = flow.figures(work_folder(tmp_path))
    figures = printed(lines)
    assert figures["route_violations"] == "0"
    assert figures["setup_slack_ns"] == "1900.0446"
    assert figures["hold_slack_ns"] == "0.1105"
    assert figures["electrical_violations_fast"] == "1"
    assert figures["cells"] == "424"


def test_violations_add_up(tmp_path):
    lines, _ = flow.figures(work_folder(tmp_path, route="flow_route.log", drc="flow_drc.lyrdb"))
    assert printed(lines)["route_violations"] == "8"


# WORST CORNER
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_unequal_corners(order):
    corners = [flow.read_slack(f"{CASES}/flow_slow_late.slack.rpt"), flow.read_slack(f"{CASES}/flow_fast.slack.rpt")]
    setup, setup_corner, hold, hold_corner = flow.worst([corners[index] for index in order])
    assert (setup, setup_corner) == (1899.8, "slow")
    assert (hold, hold_corner) == (0.1105, "fast")


def test_corner_files_swapped(tmp_path):
    work = work_folder(tmp_path, slow="flow_fast.slack.rpt", fast="flow_slow.slack.rpt")
    with pytest.raises(ReportError):
        flow.figures(work)


# MUST FAIL
@pytest.mark.parametrize("missing", ["route", "drc", "slow", "fast"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(ReportError):
        flow.figures(work_folder(tmp_path, **{missing: None}))


@pytest.mark.parametrize("case", ["flow_garbled.slack.rpt", "flow_no_hold.slack.rpt", "flow_report.log"])
def test_garbled_slack_fails(case):
    with pytest.raises(ReportError):
        flow.read_slack(f"{CASES}/{case}")


def test_unfinished_route_fails():
    with pytest.raises(ReportError):
        flow.router_violations(f"{CASES}/flow_route_unfinished.log")


def test_truncated_drc_fails():
    with pytest.raises(ReportError):
        flow.drc_markers(f"{CASES}/flow_drc_truncated.lyrdb")


class FakeFlow:
    pid = 4321

    def __init__(self, status):
        self.status = status
        self.waits = 0

    def wait(self, timeout=None):
        self.waits += 1
        if self.status is None and self.waits == 1:
            raise subprocess.TimeoutExpired(["bash", "flow/run.sh"], timeout)
        return self.status


@pytest.mark.parametrize("status", [None, 2])
def test_failed_flow_exits_non_zero(monkeypatch, status):
    stopped = []
    monkeypatch.setattr(flow.subprocess, "Popen", lambda *arguments, **options: FakeFlow(status))
    monkeypatch.setattr(flow.os, "killpg", lambda group, number: stopped.append(group))
    assert flow.main([]) == 1
    assert stopped == ([FakeFlow.pid] if status is None else [])
