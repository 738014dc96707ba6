import json
import shutil
from pathlib import Path

import pytest

from gemq import flow

CASES = Path(__file__).parent / "cases"
ROUTE = CASES / "flow_route.json"
SLACK = CASES / "flow_slack_slow.log"

# the slow corner's log as the flow wrote it
SETUP_NS = 14.7599
HOLD_NS = 0.3486


def edited(tmp_path, source, edit):
    path = tmp_path / source.name
    path.write_text("\n".join(edit(source.read_text().splitlines())) + "\n")
    return path


def replaced(old, new):
    def edit(lines):
        assert old in lines
        return [new if line == old else line for line in lines]
    return edit


def route_with(tmp_path, **changes):
    metrics = json.loads(ROUTE.read_text())
    metrics.update(changes)
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    return path


# ROUTING

def test_route_counts_drc_errors_and_antenna_nets():
    # 3 detailed-route violations and 2 antenna nets; the 4 antenna pins and earlier iterations are not counted
    assert flow.route_violations(ROUTE) == 5


def test_clean_route_counts_zero(tmp_path):
    path = route_with(tmp_path, **{"detailedroute__route__drc_errors": 0,
                                   "detailedroute__antenna__violating__nets": 0})
    assert flow.route_violations(path) == 0


@pytest.mark.parametrize("key", flow.ROUTE_METRICS)
def test_route_without_a_count_fails(tmp_path, key):
    metrics = json.loads(ROUTE.read_text())
    del metrics[key]
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(ValueError, match=key):
        flow.route_violations(path)


@pytest.mark.parametrize("value", [-1, 2.5, "3", None, True])
def test_route_count_that_is_no_count_fails(tmp_path, value):
    path = route_with(tmp_path, **{"detailedroute__route__drc_errors": value})
    with pytest.raises(ValueError, match="not a count"):
        flow.route_violations(path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        flow.route_violations(tmp_path / "5_2_route.json")


def test_garbled_route_metrics_fail(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(ROUTE.read_text()[:200])
    with pytest.raises(ValueError, match="not JSON"):
        flow.route_violations(path)


# SLACK

def test_slack_known_answer():
    assert flow.worst_slack(SLACK, "slow") == pytest.approx(HOLD_NS, abs=1e-9)


def test_setup_below_hold_is_picked(tmp_path):
    path = edited(tmp_path, SLACK, replaced(f"worst slack max {SETUP_NS}", "worst slack max 0.2100"))
    assert flow.worst_slack(path, "slow") == pytest.approx(0.21, abs=1e-9)


@pytest.mark.parametrize("setup, hold, worst", [(-0.25, 0.35, -0.25), (0.35, -0.25, -0.25)],
                         ids=["setup fails", "hold fails"])
def test_negative_slack_keeps_its_sign(tmp_path, setup, hold, worst):
    def edit(lines):
        lines = replaced(f"worst slack max {SETUP_NS}", f"worst slack max {setup:.4f}")(lines)
        return replaced(f"worst slack min {HOLD_NS}", f"worst slack min {hold:.4f}")(lines)
    assert flow.worst_slack(edited(tmp_path, SLACK, edit), "slow") == pytest.approx(worst, abs=1e-9)


def test_order_of_the_lines_does_not_matter(tmp_path):
    def edit(lines):
        return lines[:-2] + [lines[-1], lines[-2]]
    assert flow.worst_slack(edited(tmp_path, SLACK, edit), "slow") == pytest.approx(HOLD_NS, abs=1e-9)


def test_missing_slack_log_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        flow.worst_slack(tmp_path / "slack_slow.log", "slow")


@pytest.mark.parametrize("side", ["max", "min"])
def test_slack_log_without_one_side_fails(tmp_path, side):
    def edit(lines):
        return [line for line in lines if not line.startswith(f"worst slack {side}")]
    with pytest.raises(ValueError, match=f"no worst {side}"):
        flow.worst_slack(edited(tmp_path, SLACK, edit), "slow")


@pytest.mark.parametrize("token", ["INF", "-INF", "nan", "0.3486ns"])
def test_slack_that_is_no_number_fails(tmp_path, token):
    path = edited(tmp_path, SLACK, replaced(f"worst slack min {HOLD_NS}", f"worst slack min {token}"))
    with pytest.raises(ValueError, match="not a number"):
        flow.worst_slack(path, "slow")


def test_slack_given_twice_fails(tmp_path):
    def edit(lines):
        return lines + ["worst slack min 1.0000"]
    with pytest.raises(ValueError, match="twice"):
        flow.worst_slack(edited(tmp_path, SLACK, edit), "slow")


def test_log_of_another_corner_fails():
    with pytest.raises(ValueError, match="not at fast"):
        flow.worst_slack(SLACK, "fast")


def test_unconstrained_endpoints_fail(tmp_path):
    def edit(lines):
        return lines[:3] + ["Warning: There are 2 unconstrained endpoints.", "  code[0]", "  code[1]"] + lines[3:]
    with pytest.raises(ValueError, match="unconstrained"):
        flow.worst_slack(edited(tmp_path, SLACK, edit), "slow")


# FIGURES

def work_folder(tmp_path):
    work = tmp_path / "flow"
    logs = work / "logs" / flow.RESULTS
    logs.mkdir(parents=True)
    shutil.copy(ROUTE, logs / "5_2_route.json")
    shutil.copy(SLACK, work / "slack_slow.log")
    (work / "slack_fast.log").write_text(SLACK.read_text().replace("corner slow", "corner fast")
                                         .replace(f"worst slack min {HOLD_NS}", "worst slack min 0.1164"))
    return work


def test_figures_are_printed_by_name(tmp_path, capsys):
    assert flow.main(["flow", str(work_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5",
        "slack_slow_ns = 0.3486",
        "slack_fast_ns = 0.1164",
    ]


def test_missing_corner_log_exits_non_zero(tmp_path, capsys):
    work = work_folder(tmp_path)
    (work / "slack_fast.log").unlink()
    assert flow.main(["flow", str(work)]) != 0
    assert capsys.readouterr().out == ""
