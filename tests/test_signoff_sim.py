import sys

import pytest

from signoff_sim import SimError, sim

CLOSING = "print('Not a sign-off. Schematic of opamp')"
# burns 0.4 s of CPU in a child, so that the time must come from the processes waited for
BURN = "import time\nwhile time.process_time() < 0.4: pass\n"


def test_cpu_time_of_a_known_load(tmp_path):
    seconds = sim([sys.executable, "-c", BURN + CLOSING], tmp_path / "run.log")
    assert 0.4 <= seconds < 0.8


@pytest.mark.parametrize("script", [
    "print('SIGNOFF FAIL')",
    CLOSING + "\nraise SystemExit(1)",
    "",
])
def test_failed_or_unclosed_runs_raise(tmp_path, script):
    with pytest.raises(SimError):
        sim([sys.executable, "-c", script], tmp_path / "run.log")
