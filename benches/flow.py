#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNER_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
CORNERS = ("slow", "fast")
CORES = 2
LIMIT_MINUTES = 40
PERIOD_NS = 100.0
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CHECK_BEGIN = "check_setup begin"
CHECK_END = "check_setup end"


class FlowError(Exception):
    pass


# parsing

def corner_slacks(text, corner):
    """setup and hold slack in ns from one corner's timing log"""
    # a port that the constraints name but the netlist lacks is only a warning to the timer
    for line in text.splitlines():
        if line.startswith(("[WARNING", "[ERROR")):
            raise FlowError(f"{corner}: {line.strip()}")
    if CHECK_BEGIN not in text or CHECK_END not in text:
        raise FlowError(f"{corner}: no check_setup section in the timing log")
    checks = text.split(CHECK_BEGIN, 1)[1].split(CHECK_END, 1)[0].strip()
    if checks:
        raise FlowError(f"{corner}: check_setup reports {checks.splitlines()[0]!r}")

    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise FlowError(f"{corner}: worst {side} slack reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{corner}: worst {side} slack {value!r} is no number") from None
        # an unconstrained design reports a huge or infinite slack
        if not math.isfinite(number) or abs(number) > PERIOD_NS:
            raise FlowError(f"{corner}: worst {side} slack {value} is out of range")
        found[side] = number
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{corner}: worst {side} slack missing from the timing log")
    return found["max"], found["min"]


def route_violations(metrics):
    """detailed-routing violations from the metrics of the routing step"""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as problem:
        raise FlowError(f"routing metrics are not JSON: {problem}") from None
    value = data.get("detailedroute__route__drc_errors") if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"routing metrics give no violation count ({value!r})")
    return value


def figures(timing_logs, metrics):
    """each corner's slacks, the worst of them and the violation count"""
    if set(timing_logs) != set(CORNERS):
        raise FlowError(f"timing logs of {sorted(timing_logs)}, not of {list(CORNERS)}")
    result = {}
    for corner in CORNERS:
        setup, hold = corner_slacks(timing_logs[corner], corner)
        result[f"{corner}_setup_slack_ns"] = setup
        result[f"{corner}_hold_slack_ns"] = hold
    result["setup_slack_ns"] = min(result[f"{corner}_setup_slack_ns"] for corner in CORNERS)
    result["hold_slack_ns"] = min(result[f"{corner}_hold_slack_ns"] for corner in CORNERS)
    result["route_violations"] = route_violations(metrics)
    return result


# running

def run(command, log, env, deadline):
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=env,
                                   cwd=ROOT, start_new_session=True)
        try:
            code = process.wait(timeout=max(1.0, deadline - time.monotonic()))
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"no result within {LIMIT_MINUTES} minutes, see {log}") from None
    if code:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")
    return Path(log).read_text(errors="replace")


def flow_command(flow_home, work, *targets, **settings):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "FLOW_VARIANT=base", f"NUM_CORES={CORES}"]
    command += [f"{name}={value}" for name, value in settings.items()]
    return command + list(targets)


def main():
    parser = argparse.ArgumentParser(description="the controller through the stock OpenROAD flow")
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()

    work = arguments.work or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    work = Path(work).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    try:
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
        if work == Path(flow_home).resolve() or Path(flow_home).resolve() in work.parents:
            raise FlowError("the work folder must lie outside FLOW_HOME")
        work.mkdir(parents=True, exist_ok=True)

        # the flow's make skips steps that look up to date, so every run starts empty
        for folder in FLOW_FOLDERS:
            shutil.rmtree(work / folder, ignore_errors=True)

        env = dict(os.environ)
        deadline = time.monotonic() + LIMIT_MINUTES * 60
        started = time.monotonic()
        run(flow_command(flow_home, work, "finish"), work / "flow.log", env, deadline)
        print(f"flow finished in {(time.monotonic() - started) / 60:.1f} min")

        # each corner is timed alone, as sign-off times it
        timing_logs = {}
        for corner in CORNERS:
            timing_logs[corner] = run(
                flow_command(flow_home, work, "run", RUN_SCRIPT=CORNER_SCRIPT,
                             RUN_LOG_NAME_STEM=f"timing_{corner}", TIMING_CORNER=corner),
                work / f"timing_{corner}.log", env, deadline)

        metrics = work / "logs" / "sky130hd" / "adc_ctrl" / "base" / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"no routing metrics at {metrics}")
        result = figures(timing_logs, metrics.read_text())
    except (FlowError, OSError) as problem:
        print(f"flow bench: {problem}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}_setup_slack_ns = {result[f'{corner}_setup_slack_ns']:.4f}")
        print(f"{corner}_hold_slack_ns = {result[f'{corner}_hold_slack_ns']:.4f}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
