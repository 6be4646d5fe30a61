import pytest

import bench_times

LOG = """SIGNOFF OPEN adc (not signed off)

cpu time of this run (user, system; shell, then children):
0m0.010s 0m0.000s
186m12.759s 1m23.377s

real\t29m8.500s
user\t186m12.769s
sys\t1m23.377s
"""


def test_time_of_known_answer():
    assert bench_times.minutes_seconds("3m2.5s") == pytest.approx(182.5)


def test_ci_times_sum_shell_and_children():
    wall, cpu = bench_times.ci_times(LOG)
    assert wall == pytest.approx(29 * 60 + 8.5)
    assert cpu == pytest.approx(0.010 + 186 * 60 + 12.759 + 60 + 23.377)


@pytest.mark.parametrize("log", [
    LOG.replace("cpu time of this run", "cpu use"),
    LOG.replace("real\t29m8.500s\n", ""),
    LOG.replace("186m12.759s 1m23.377s", "186m12.759s"),
    LOG.replace("1m23.377s", "1 min"),
    "",
])
def test_ci_times_refuse_missing_or_garbled_logs(log):
    with pytest.raises(bench_times.TimesError):
        bench_times.ci_times(log)


def test_growth_is_extracted_over_schematic_in_both_orders():
    text = bench_times.table([("residue", 200.0, 100.0), ("trim", 100.0, 200.0)], None, "run r")
    assert "| residue | 200 | 100 | 2.00 x |" in text
    assert "| trim | 100 | 200 | 0.50 x |" in text


def test_place_needs_one_pair_of_markers(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("# title\n")
    with pytest.raises(bench_times.TableError):
        bench_times.place(document, "table")
    document.write_text(f"a\n{bench_times.BEGIN}\nold\n{bench_times.END}\nb\n")
    bench_times.place(document, "new\n")
    assert document.read_text() == f"a\n{bench_times.BEGIN}\nnew\n{bench_times.END}\nb\n"


def test_times_read_back_from_the_printed_lines():
    rows = bench_times.read_times("residue: 939 s extracted, 644 s schematic\ntrim: 4 s extracted, 5 s schematic\n")
    assert rows == [("residue", 939.0, 644.0), ("trim", 4.0, 5.0)]


@pytest.mark.parametrize("text", ["", "residue: 939 s extracted\n", "residue: fast\n"])
def test_garbled_times_logs_fail(text):
    with pytest.raises(bench_times.TimesError):
        bench_times.read_times(text)


def test_untimed_benches_are_named_in_configuration_order():
    rows = [("residue", 939.0, 644.0), ("trim", 4.0, 5.0)]
    assert bench_times.untimed(rows, ["converter", "residue", "trim", "model"]) == ["converter", "model"]
    text = bench_times.table(rows, None, "run r", missing=["converter", "model"])
    assert "The runs named above did not time converter, model." in text


@pytest.mark.parametrize("rows", [[("residue", 1.0, 1.0), ("residue", 2.0, 2.0)], [("opamp_sweep", 1.0, 1.0)]])
def test_times_of_a_bench_twice_or_unknown_fail(rows):
    with pytest.raises(bench_times.TimesError):
        bench_times.untimed(rows, ["residue", "trim"])
