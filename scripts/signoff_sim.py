"""One `signoff sim` run with its log, for the scripts that run benches outside the sign-off."""

import os
import subprocess
from pathlib import Path


class SimError(RuntimeError):
    pass


def check(log_text, exit_code, where):
    """A run stands when it ended with the tool's closing 'Not a sign-off' line, with exit code 0 (every
    row met) or 1 (some row missed, which these runs report rather than judge), and with no row left
    without a value ('not measured'). An exit code of None (a log read again later) checks the log alone."""
    lines = log_text.strip().splitlines()
    if exit_code not in (0, 1, None) or not lines or not lines[-1].startswith("Not a sign-off"):
        raise SimError(f"the run did not finish (exit code {exit_code}), see {where}")
    unmeasured = [line for line in lines if line.startswith("row ") and ", not measured" in line]
    if unmeasured:
        raise SimError(f"{len(unmeasured)} rows not measured, first: {unmeasured[0]}")


def sim(command, log):
    """Runs a `signoff sim` command into its log and checks it; returns its CPU seconds (user and system,
    with every process that it waited for)."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    check(Path(log).read_text(), os.waitstatus_to_exitcode(status), log)
    return usage.ru_utime + usage.ru_stime
