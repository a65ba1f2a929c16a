import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def work(tmp_path, route="route_clean.log", finish="finish_clean.rpt", slack="slack_known.rpt"):
    """A run folder laid out as the flow leaves it, from the named excerpts."""
    reports = tmp_path / "reports" / run.STAGE
    logs = tmp_path / "logs" / run.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((route, logs / "5_2_route.log"), (finish, reports / "6_finish.rpt"),
                         (slack, reports / "6_corner_slack.rpt")):
        if name:
            shutil.copy(os.path.join(CASES, name), target)
    return tmp_path


def figures(tmp_path, capsys, **files):
    code = run.main(["--work", str(work(tmp_path, **files)), "--read-only"])
    return code, capsys.readouterr().out


def test_known_answer(tmp_path, capsys):
    code, out = figures(tmp_path, capsys)
    assert code == 0
    assert out.splitlines() == ["violations = 0", "setup_slack_ns = 0.2336", "hold_slack_ns = 0.1106"]


def test_violations_add_up(tmp_path, capsys):
    # route 2, antenna 1, max slew 1, setup 3
    code, out = figures(tmp_path, capsys, route="route_dirty.log", finish="finish_dirty.rpt")
    assert code == 0
    assert out.splitlines()[0] == "violations = 7"


def test_negative_slack_keeps_its_sign(tmp_path, capsys):
    code, out = figures(tmp_path, capsys, slack="slack_negative.rpt")
    assert code == 0
    assert out.splitlines()[1:] == ["setup_slack_ns = -0.4210", "hold_slack_ns = -0.0312"]


@pytest.mark.parametrize("slack", ["slack_slow_first.rpt", "slack_fast_first.rpt"])
def test_worst_corner_in_either_order(slack):
    slacks = run.corner_slacks(os.path.join(CASES, slack))
    assert min(slacks[corner, "setup"] for corner in run.CORNERS) == 0.9
    assert min(slacks[corner, "hold"] for corner in run.CORNERS) == 0.05


@pytest.mark.parametrize("files", [
    {"slack": None},
    {"finish": None},
    {"route": None},
    {"route": "route_stopped.log"},
    {"slack": "slack_no_fast.rpt"},
])
def test_missing_report_fails(tmp_path, capsys, files):
    code, out = figures(tmp_path, capsys, **files)
    assert code != 0
    assert out == ""


@pytest.mark.parametrize("files", [{"slack": "slack_garbled.rpt"}, {"finish": "finish_garbled.rpt"}])
def test_garbled_line_fails(tmp_path, capsys, files):
    code, out = figures(tmp_path, capsys, **files)
    assert code != 0
    assert out == ""


def test_missing_flow_fails(tmp_path, capsys):
    code = run.main(["--work", str(tmp_path / "run"), "--flow-home", str(tmp_path / "nokit")])
    assert code != 0
    assert capsys.readouterr().out == ""
