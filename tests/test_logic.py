import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

BENCH_OUTPUT = """cases: idle pulses of 1, 2 and 11 cycles; 6 held runs of 250 dropped in cycles 0 to 19;
conversions = 3434
failures = 0
/work/main/benches/adc_ctrl_tb.sv:578: $finish called at 13150450000 (1ps)
"""

RESET_OUTPUT = """reset_checks = 52
reset_unknown_outputs = 0
"""


def test_bench_figures_known_answer():
    assert logic.bench_figures(BENCH_OUTPUT) == {"failures": 0, "conversions": 3434}
    failing = BENCH_OUTPUT.replace("failures = 0", "failures = 17").replace("3434", "3500")
    assert logic.bench_figures(failing) == {"failures": 17, "conversions": 3500}


def test_reset_figures_known_answer():
    assert logic.reset_figures(RESET_OUTPUT) == {"reset_unknown_outputs": 0, "reset_checks": 52}
    unknown = RESET_OUTPUT.replace("reset_unknown_outputs = 0", "reset_unknown_outputs = 10")
    assert logic.reset_figures(unknown)["reset_unknown_outputs"] == 10


@pytest.mark.parametrize("line", ["failures = 0\n", "conversions = 3434\n"])
def test_missing_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_OUTPUT.replace(line, ""))


def test_missing_reset_line_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_figures("reset_checks = 52\n")
    with pytest.raises(logic.BenchError):
        logic.reset_figures("")


@pytest.mark.parametrize("value", ["", "x", "1O", "-1", "2.0", "3 4", "0x10"])
def test_garbled_count_fails(value):
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_OUTPUT.replace("failures = 0", f"failures = {value}"))
    with pytest.raises(logic.BenchError):
        logic.reset_figures(RESET_OUTPUT.replace("reset_unknown_outputs = 0", f"reset_unknown_outputs = {value}"))


def test_repeated_line_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_OUTPUT + "failures = 0\n")


def test_short_run_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_figures(BENCH_OUTPUT.replace("3434", "3433"))
    with pytest.raises(logic.BenchError):
        logic.reset_figures(RESET_OUTPUT.replace("52", "51"))


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module adc_ctrl (input logic CLK;\nendmodule\n")
    with pytest.raises(logic.BenchError):
        logic.simulate(logic.RESET_BENCH, tmp_path, rtl=broken)


def test_failing_simulation_fails(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text("module stops;\n  initial $fatal(1, \"stopped\");\nendmodule\n")
    empty = tmp_path / "empty.sv"
    empty.write_text("module empty;\nendmodule\n")
    with pytest.raises(logic.BenchError):
        logic.simulate((source, "stops"), tmp_path, rtl=empty)
