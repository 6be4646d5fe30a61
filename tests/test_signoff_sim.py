import sys

import pytest

from signoff_sim import SimError, check, sim

CLOSING = "print('Not a sign-off. Schematic of opamp')"
# burns 0.4 s of CPU in a child, so that the time must come from the processes waited for
BURN = "import time\nwhile time.process_time() < 0.4: pass\n"
MET = "row noise, met on the schematic: 192.6 uV (at most 200) at tt\nNot a sign-off. Schematic of opamp\n"
MISSED = "row noise, missed on the schematic: 207.1 uV (at most 200) at fast_hot\nNot a sign-off. Schematic of opamp\n"
UNMEASURED = ("row noise, not measured: 1 of 3 runs gave no value: at fast_hot\n"
              "Not a sign-off. Schematic of opamp\n")


def test_cpu_time_of_a_known_load(tmp_path):
    seconds = sim([sys.executable, "-c", BURN + CLOSING], tmp_path / "run.log")
    assert 0.4 <= seconds < 0.8


def test_met_and_missed_rows_stand():
    check(MET, 0, "log")
    check(MISSED, 1, "log")


@pytest.mark.parametrize("text, code", [
    (UNMEASURED, 1),
    (MET, 2),
    (MET.replace("Not a sign-off. Schematic of opamp\n", ""), 0),
    ("", 0),
])
def test_unfinished_or_unmeasured_runs_raise(text, code):
    with pytest.raises(SimError):
        check(text, code, "log")


def test_a_crashed_command_raises(tmp_path):
    with pytest.raises(SimError):
        sim([sys.executable, "-c", CLOSING + "\nraise SystemExit(3)"], tmp_path / "run.log")
