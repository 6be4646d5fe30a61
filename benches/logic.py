#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/adc_ctrl.sv")
FUNCTION_BENCH = (Path("benches/adc_ctrl_tb.sv"), "adc_ctrl_tb")
RESET_BENCH = (Path("benches/adc_ctrl_reset_tb.sv"), "adc_ctrl_reset_tb")

# what the benches' own schedules check; a run that stopped early counts fewer
MIN_CONVERSIONS = 3434
MIN_RESET_CHECKS = 52


class BenchError(Exception):
    pass


def count(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name}' lines")
    value = found[0].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def bench_figures(text):
    figures = {"failures": count(text, "failures"), "conversions": count(text, "conversions")}
    if figures["conversions"] < MIN_CONVERSIONS:
        raise BenchError(f"{figures['conversions']} conversions checked, the bench has {MIN_CONVERSIONS}")
    return figures


def reset_figures(text):
    figures = {
        "reset_unknown_outputs": count(text, "reset_unknown_outputs"),
        "reset_checks": count(text, "reset_checks"),
    }
    if figures["reset_checks"] < MIN_RESET_CHECKS:
        raise BenchError(f"{figures['reset_checks']} reset checks, the test has {MIN_RESET_CHECKS}")
    return figures


def tail(text, lines=10):
    return "\n".join(text.strip().splitlines()[-lines:])


def simulate(bench, workdir, rtl=RTL):
    source, top = bench
    workdir = Path(workdir)
    image = workdir / f"{top}.vvp"
    log = workdir / f"{top}.log"

    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), str(Path(rtl).resolve()),
               str(Path(source).resolve())]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True)
    except OSError as problem:
        raise BenchError(f"iverilog: {problem}") from None
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {source}:\n{tail(compiled.stdout + compiled.stderr)}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    except OSError as problem:
        raise BenchError(f"vvp: {problem}") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {top}:\n{tail(run.stdout + run.stderr)}")
    return run.stdout


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        function_text = simulate(FUNCTION_BENCH, workdir)
        function = bench_figures(function_text)
        reset_text = simulate(RESET_BENCH, workdir)
        reset = reset_figures(reset_text)
    except (BenchError, OSError) as problem:
        print(f"logic bench: {problem}", file=sys.stderr)
        return 1

    for line in (function_text + reset_text).splitlines():
        if line.startswith(("FAIL", "at ")):
            print(line, file=sys.stderr)
    for line in function_text.splitlines():
        if line.startswith("cases:"):
            print(line)

    print(f"conversions = {function['conversions']}")
    print(f"failures = {function['failures']}")
    print(f"reset_checks = {reset['reset_checks']}")
    print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
