import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import trim  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def geometric_table(code_at_nominal, step=1.05):
    """current rising 5% a code, equal to nominal at a fractional code"""
    return {code: trim.NOMINAL * step ** (code - code_at_nominal) for code in trim.CODES}


class Recorder:
    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.table[code]


# known answers

@pytest.mark.parametrize("code_at_nominal, expected", [
    (7.3, 7),
    (7.7, 8),
    (2.2, 2),
    (12.9, 13),
    (0.4, 0),
    (14.6, 15),
])
def test_geometric_table(code_at_nominal, expected):
    result = trim.search(Recorder(geometric_table(code_at_nominal)))
    assert result.code == expected
    assert result.current == pytest.approx(geometric_table(code_at_nominal)[expected])
    assert result.error_pct < 2.5


def test_every_code_is_reachable():
    for expected in trim.CODES:
        result = trim.search(geometric_table(expected - 0.1).__getitem__)
        assert result.code == expected


def test_ends_of_the_range():
    assert trim.search(geometric_table(-3).__getitem__).code == 0
    assert trim.search(geometric_table(18).__getitem__).code == 15


def test_bisection_order_and_reading_count():
    reader = Recorder(geometric_table(5.4))
    result = trim.search(reader)
    assert reader.calls == [8, 4, 6, 5]
    assert result.code == 5
    assert len(set(reader.calls)) <= 5


def test_fifth_reading_at_code_zero():
    reader = Recorder(geometric_table(0.4))
    result = trim.search(reader)
    assert reader.calls == [8, 4, 2, 1, 0]
    assert result.code == 0


# bracketing codes, nearer above and nearer below

def bracket_table(low_code, below, above):
    table = geometric_table(low_code + 0.5)
    table[low_code] = below
    table[low_code + 1] = above
    return table


def test_nearer_below():
    result = trim.search(bracket_table(9, 19.9e-6, 20.8e-6).__getitem__)
    assert result.code == 9
    assert result.error_pct == pytest.approx(0.5)


def test_nearer_above():
    result = trim.search(bracket_table(9, 19.2e-6, 20.1e-6).__getitem__)
    assert result.code == 10
    assert result.error_pct == pytest.approx(0.5)


def test_falling_bracket_is_rejected():
    table = geometric_table(-0.5)
    table[0] = 22e-6
    with pytest.raises(trim.ReadingError):
        trim.search(table.__getitem__)


# missing and garbled readings

@pytest.mark.parametrize("bad", [None, "", "twenty", "20e-6uA", float("nan"), float("inf"),
                                 -20e-6, 0.0, 0, True, 20.0, 20e-3, 1e-9, [20e-6]])
def test_bad_reading_fails(bad):
    table = geometric_table(7.3)
    table[4] = bad
    with pytest.raises(trim.ReadingError):
        trim.search(table.__getitem__)


def test_numeric_text_is_accepted():
    assert trim.check_reading(3, " 2.01e-05 ") == pytest.approx(20.1e-6)


def test_reading_window_edges():
    low, high = trim.READING_WINDOW
    assert trim.check_reading(0, low) == low
    assert trim.check_reading(0, high) == high
    with pytest.raises(trim.ReadingError):
        trim.check_reading(0, math.nextafter(low, 0))
    with pytest.raises(trim.ReadingError):
        trim.check_reading(0, math.nextafter(high, 1))


# tester record

def test_record_from_simulation(capsys):
    status = trim.main(["--readings", os.path.join(CASES, "trim_readings_tt.txt")])
    assert status == 0
    assert "fuse code = 8 (TRIM[3:0] = 1000)" in capsys.readouterr().out


def test_record_by_position(capsys):
    status = trim.main([os.path.join(CASES, "trim_readings_tt.txt")])
    assert status == 0
    assert "fuse code = 8 (TRIM[3:0] = 1000)" in capsys.readouterr().out


def test_record_and_simulation_together(capsys):
    record = os.path.join(CASES, "trim_readings_tt.txt")
    assert trim.main([record, "--spice", "header.spice", "cells.spice"]) != 0
    assert trim.main([]) != 0


def write_record(tmp_path, lines):
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_record_missing_code(tmp_path, capsys):
    path = write_record(tmp_path, ["8 20.123e-6", "4 16.554e-6", "6 18.210e-6"])
    assert trim.main(["--readings", path]) != 0
    error = capsys.readouterr().err
    assert "no reading for code 7" in error
    assert "TRIM[3:0] = 0111" in error


@pytest.mark.parametrize("line", ["7 19.15e-6 extra", "seven 19.15e-6", "7 19.15", "7 nan",
                                  "7 -19.15e-6", "16 19.15e-6", "8 20.1e-6"])
def test_record_garbled_line(tmp_path, line):
    path = write_record(tmp_path, ["8 20.123e-6", "4 16.554e-6", "6 18.210e-6", line])
    assert trim.main(["--readings", path]) != 0


def test_record_garbled_unused_code(tmp_path):
    path = write_record(tmp_path, ["8 20.123e-6", "4 16.554e-6", "6 18.210e-6", "7 19.150e-6", "15 n/a"])
    assert trim.main(["--readings", path]) != 0


def test_record_comments_and_commas(tmp_path, capsys):
    path = write_record(tmp_path, ["# part 17, 27 C", "8, 20.9e-6", "4,17.2e-6  # first half",
                                   "", "6, 18.95e-6", "7, 19.9e-6"])
    assert trim.main(["--readings", path]) == 0
    assert "fuse code = 7 " in capsys.readouterr().out
