import importlib.util
import json
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def timing_log(setup, hold):
    return ("check_setup begin\ncheck_setup end\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


# known answers

def test_slow_corner_log():
    assert flow.corner_slacks(case("flow_timing_slow.log"), "slow") == (26.7046, 0.9007)


def test_fast_corner_log():
    assert flow.corner_slacks(case("flow_timing_fast.log"), "fast") == (28.8904, 0.2580)


def test_route_metrics():
    assert flow.route_violations(case("flow_route_metrics.json")) == 0


def test_route_violations_counted():
    metrics = json.loads(case("flow_route_metrics.json"))
    metrics["detailedroute__route__drc_errors"] = 3
    assert flow.route_violations(json.dumps(metrics)) == 3


def test_negative_slack_keeps_its_sign():
    assert flow.corner_slacks(timing_log("-1.2500", "-0.0300"), "slow") == (-1.25, -0.03)


# worst of the corners

def test_figures_from_the_flow_logs():
    result = flow.figures({"slow": case("flow_timing_slow.log"), "fast": case("flow_timing_fast.log")},
                          case("flow_route_metrics.json"))
    assert result["setup_slack_ns"] == 26.7046
    assert result["hold_slack_ns"] == 0.2580
    assert result["route_violations"] == 0


@pytest.mark.parametrize("slow, fast", [((12.5, 0.8), (30.0, 0.3)), ((30.0, 0.3), (12.5, 0.8))])
def test_worst_in_both_orders(slow, fast):
    logs = {"slow": timing_log(*slow), "fast": timing_log(*fast)}
    result = flow.figures(logs, case("flow_route_metrics.json"))
    assert result["setup_slack_ns"] == 12.5
    assert result["hold_slack_ns"] == 0.3
    assert result["slow_setup_slack_ns"] == slow[0]
    assert result["fast_hold_slack_ns"] == fast[1]


def test_negative_corner_wins():
    logs = {"slow": timing_log("5.0", "0.4"), "fast": timing_log("6.0", "-0.1")}
    assert flow.figures(logs, case("flow_route_metrics.json"))["hold_slack_ns"] == -0.1


# missing or garbled input

@pytest.mark.parametrize("text", [
    "",
    timing_log("26.7", "0.9").replace("worst slack max 26.7\n", ""),
    timing_log("26.7", "0.9").replace("worst slack min 0.9\n", ""),
    timing_log("26.7", "0.9").replace("check_setup end\n", ""),
    timing_log("abc", "0.9"),
    timing_log("26.7", "0.9x"),
    timing_log("INF", "0.9"),
    timing_log("26.7", "nan"),
    timing_log("1e30", "0.9"),
    timing_log("26.7", "0.9") + "worst slack max 20.0\n",
    timing_log("26.7", "0.9").replace("check_setup end", "Warning: There is 1 unconstrained endpoint.\ncheck_setup end"),
    "[WARNING STA-0366] port 'HI_C' not found.\n" + timing_log("26.7", "0.9"),
    "[ERROR ORD-0001] read_spef failed\n" + timing_log("26.7", "0.9"),
])
def test_bad_timing_log_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text, "slow")


def test_truncated_case_fails():
    text = case("flow_timing_slow.log")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text[:text.index("worst slack min")], "slow")


@pytest.mark.parametrize("metrics", [
    "",
    "{",
    "[]",
    json.dumps({"detailedroute__route__wirelength": 8898}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": 0.5}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": None}),
    json.dumps({"detailedroute__route__drc_errors": False}),
])
def test_bad_route_metrics_fail(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.figures({"slow": case("flow_timing_slow.log")}, case("flow_route_metrics.json"))


# running

def test_failed_step_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["false"], tmp_path / "false.log", None, time.monotonic() + 30)


def test_time_out_fails(tmp_path):
    started = time.monotonic()
    with pytest.raises(flow.FlowError):
        flow.run(["sleep", "20"], tmp_path / "sleep.log", None, time.monotonic() + 1)
    assert time.monotonic() - started < 10


def test_missing_flow_home_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr("sys.argv", ["flow.py", "--work", str(tmp_path)])
    assert flow.main() == 1
    assert "FLOW_HOME" in capsys.readouterr().err
