import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402

SUPPLIES = {"tt": 1.8, "slow_cold": 1.7, "fast_hot": 1.9}


def run(spec_dir, folder, power_mw, off_ua):
    path = spec_dir / "converter" / folder
    path.mkdir(parents=True)
    (path / "post.log").write_text(f"code = 520\nanalog_power_mw = {power_mw}\noff_current_ua = {off_ua}\n")


def test_known_energy_and_power(tmp_path):
    run(tmp_path, "tt_vin_diff_0.01", 1.0, 0.5)
    corners = datasheet.conversion_power(tmp_path, SUPPLIES)
    assert corners["tt"]["energy"] == pytest.approx((1e-3 - 1.8 * 0.5e-6) * 2e-6)
    assert datasheet.power_at(corners["tt"], 1.8, 1e3) == pytest.approx(1.9982e-9 * 1e3 + 0.9e-6)
    assert datasheet.power_at(corners["tt"], 1.8, 500e3) == pytest.approx(1.0e-3, rel=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_of_the_runs(tmp_path, order):
    inputs = [("fast_hot_vin_diff_-0.57", 1.7, 0.9), ("fast_hot_vin_diff_0.57", 1.2, 1.4)]
    for index in order:
        run(tmp_path, *inputs[index])
    corners = datasheet.conversion_power(tmp_path, SUPPLIES)
    assert corners["fast_hot"]["runs"] == 2
    assert corners["fast_hot"]["off_ua"] == 1.4
    assert corners["fast_hot"]["energy"] == pytest.approx((1.7e-3 - 1.9 * 0.9e-6) * 2e-6)


def test_corner_names_are_not_confused(tmp_path):
    run(tmp_path, "slow_cold_vin_diff_0.31", 0.6, 0.5)
    assert set(datasheet.conversion_power(tmp_path, SUPPLIES)) == {"slow_cold"}


def test_no_runs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.conversion_power(tmp_path, SUPPLIES)


@pytest.mark.parametrize("text", ["analog_power_mw = 1.0\n", "analog_power_mw = 1.0\noff_current_ua = n/a\n",
                                  "analog_power_mw = 1.0\noff_current_ua = 0.5\noff_current_ua = 0.6\n"])
def test_garbled_log_fails(tmp_path, text):
    path = tmp_path / "converter" / "tt_vin_diff_0.01"
    path.mkdir(parents=True)
    (path / "post.log").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.conversion_power(tmp_path, SUPPLIES)


def test_unknown_corner_fails(tmp_path):
    run(tmp_path, "nominal_vin_diff_0.01", 1.0, 0.5)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.conversion_power(tmp_path, SUPPLIES)


def test_power_below_off_level_fails(tmp_path):
    run(tmp_path, "tt_vin_diff_0.01", 0.0005, 0.5)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.conversion_power(tmp_path, SUPPLIES)


def test_numbers_never_in_exponent_form():
    assert datasheet.significant(1063.2) == "1063"
    assert datasheet.significant(2.1234) == "2.12"
    assert datasheet.significant(0.0012845) == "0.00128"


def codes_file(tmp_path, codes, header="# codes of draw 7, 509 cycles in 1024 conversions at 500000 S/s"):
    path = tmp_path / "worst_codes.txt"
    path.write_text(header + "\n" + "\n".join(str(code) for code in codes) + "\n")
    return path


def test_a_sine_at_minus_one_dbfs_reads_minus_one():
    import numpy as np

    phase = 2 * np.pi * 509 / 1024 * np.arange(1024) + 0.3
    codes = np.floor(512 + 512 * 10 ** (-1 / 20) * np.sin(phase)).astype(int)
    levels = datasheet.spectrum_dbfs(codes)
    assert levels[509] == pytest.approx(-1.0, abs=0.05)
    assert np.max(np.delete(levels, 509)) < -60


def test_codes_are_read_with_their_draw(tmp_path):
    draw, cycles, codes = datasheet.read_codes(codes_file(tmp_path, [512] * 1024))
    assert (draw, cycles, len(codes)) == (7, 509, 1024)


@pytest.mark.parametrize("codes,header", [([512] * 1000, None), ([512] * 1023 + [1024], None),
                                          ([512] * 1023 + ["x"], None), ([512] * 1024, "# codes")])
def test_garbled_codes_fail(tmp_path, codes, header):
    path = codes_file(tmp_path, codes) if header is None else codes_file(tmp_path, codes, header)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_codes(path)


def test_waveform_without_its_columns_fails(tmp_path):
    path = tmp_path / "hold.dat"
    path.write_text("time out\n" + "\n".join(f"{index}e-9 0.1" for index in range(20)) + "\n")
    assert len(datasheet.read_waveform(path, ["out"])["out"]) == 20
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_waveform(path, ["out", "v(amp_en)"])
