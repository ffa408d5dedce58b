import json
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import flow_bench  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "flow_bench.py"


def session(setup, hold, derate="5.0", unrouted="0"):
    return (f"derate_pct {derate}\nunrouted_nets {unrouted}\n"
            f"setup_slack_ns {setup}\nhold_slack_ns {hold}\nStartpoint: a\n")


def test_timing_known_answer():
    figures = flow_bench.parse_timing(session("98.45", "0.938"))
    assert figures["slack_ns"] == pytest.approx(0.938)
    assert figures["setup_slack_ns"] == pytest.approx(98.45)
    assert figures["derate_pct"] == pytest.approx(5.0)


def test_worst_is_setup_when_setup_is_lower():
    assert flow_bench.parse_timing(session("0.25", "1.5"))["slack_ns"] == pytest.approx(0.25)


def test_negative_slack_kept():
    assert flow_bench.parse_timing(session("3.0", "-0.04"))["slack_ns"] == pytest.approx(-0.04)


@pytest.mark.parametrize("text", [
    "",
    session("1.0", "2.0").replace("hold_slack_ns 2.0\n", ""),
    session("1.0", "2.0") + "setup_slack_ns 0.5\n",
    session("1.0", "abc"),
    session("1e+39", "2.0"),
    session("inf", "2.0"),
])
def test_garbled_timing_fails(text):
    with pytest.raises(ValueError):
        flow_bench.parse_timing(text)


def route_metrics(drc=0, antenna=0):
    return json.dumps({"detailedroute__route__drc_errors": drc,
                       "detailedroute__antenna__violating__nets": antenna})


DRC_REPORT = ("violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
              "violation type: EOL\n  srcs: net3\n  bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n")


def test_route_clean():
    assert flow_bench.route_violations(route_metrics(), "") == 0


def test_route_counts_drc_and_antenna():
    assert flow_bench.route_violations(route_metrics(drc=2, antenna=1), DRC_REPORT) == 3


def test_route_reports_disagree():
    with pytest.raises(ValueError):
        flow_bench.route_violations(route_metrics(drc=0), DRC_REPORT)


@pytest.mark.parametrize("metrics, report", [
    ("{", ""),
    (json.dumps({"detailedroute__route__drc_errors": 0}), ""),
    (route_metrics(), "something went wrong\n"),
])
def test_garbled_route_fails(metrics, report):
    with pytest.raises(ValueError):
        flow_bench.route_violations(metrics, report)


def test_layout_size():
    metrics = json.dumps({"finish__design__instance__area__stdcell": 852.067,
                          "finish__design__instance__count__stdcell": 97})
    assert flow_bench.layout_size(metrics) == (pytest.approx(852.067), 97)
    with pytest.raises(ValueError):
        flow_bench.layout_size("{}")


def test_missing_results_fail(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--work", tmp_path / "absent"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "=" not in done.stdout
