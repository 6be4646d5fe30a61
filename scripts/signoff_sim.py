"""One `signoff sim` run with its log, for the scripts that run benches outside the sign-off."""

import os
import subprocess
from pathlib import Path


class SimError(RuntimeError):
    pass


def sim(command, log):
    """Runs a `signoff sim` command into its log; returns its CPU seconds (user and system, with every
    process that it waited for). A non-zero exit or a log whose last line is not the tool's closing
    'Not a sign-off' line is a failure."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    last = Path(log).read_text().strip().splitlines()[-1:] or [""]
    if os.waitstatus_to_exitcode(status) != 0 or not last[0].startswith("Not a sign-off"):
        raise SimError(f"{' '.join(command)} failed, see {log}")
    return usage.ru_utime + usage.ru_stime
