import numpy as np
import pytest

import converter_figures as figures
from converter_figures import MeasurementError

SUPPLY = 1.8
NAMES = ["time", "v(vdda)", "i_vdda", "v(refp)", "i_refp", "v(refn)", "i_refn", "v(vcm)", "i_vcm",
         "vin_diff", "v(done)", *figures.BITS]


def waves(code=512, vin_diff=0.0, on_current=1e-3, off_current=1e-7, refp_current=0.0, done=True):
    time = np.array([0, 150e-9, 150.1e-9, 1150e-9, 1150.1e-9, 1350e-9, 1450e-9, 1450.1e-9, 2150e-9, 2160e-9])
    on = (time > 150e-9) & (time < 1150.1e-9)
    columns = {
        "time": time,
        "v(vdda)": np.full(time.size, SUPPLY),
        "i_vdda": np.where(on, on_current, off_current),
        "v(refp)": np.full(time.size, 1.2),
        "i_refp": np.where(on, refp_current, 0.0),
        "v(refn)": np.full(time.size, 0.6),
        "i_refn": np.zeros(time.size),
        "v(vcm)": np.full(time.size, 0.9),
        "i_vcm": np.zeros(time.size),
        "vin_diff": np.full(time.size, vin_diff),
        "v(done)": np.full(time.size, SUPPLY if done else 0.0),
    }
    for position, name in enumerate(figures.BITS):
        columns[name] = np.full(time.size, SUPPLY * ((code >> (9 - position)) & 1))
    return columns


def write(path, columns, names=NAMES):
    lines = [" ".join(names)]
    for row in range(columns["time"].size):
        lines.append(" ".join(f"{columns[name][row]:.9e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_code_reads_msb_first():
    assert figures.read_code(waves(code=512), 1200e-9) == 512
    assert figures.read_code(waves(code=1), 1200e-9) == 1
    assert figures.read_code(waves(code=853), 1200e-9) == 853


def test_code_error_known_answer():
    assert figures.ideal_code(0.0) == pytest.approx(511.5)
    assert figures.ideal_code(0.6) == pytest.approx(1023.5)
    assert figures.code_error_lsb(600, 0.104296875) == pytest.approx(0.5, abs=1e-9)
    assert figures.code_error_lsb(600, -0.104296875) == pytest.approx(177.5, abs=1e-9)


def test_power_of_the_period_counts_the_off_window_to_its_end():
    columns = waves(on_current=1e-3, off_current=1e-7)
    later = columns["time"] > figures.RUN_END
    columns["i_vdda"] = np.where(later, 5e-3, columns["i_vdda"])
    found = figures.figures(columns)
    assert found["analog_power_mw"] == pytest.approx(1.8 * (1e-3 * 1e-6 + 1e-7 * 1e-6) / 2e-6 * 1e3, rel=1e-3)


def test_power_known_answer():
    found = figures.figures(waves(on_current=1e-3, off_current=1e-7))
    assert found["analog_power_mw"] == pytest.approx(1.8 * (1e-3 * 1e-6 + 1e-7 * 1e-6) / 2e-6 * 1e3, rel=1e-3)
    assert found["off_current_ua"] == pytest.approx(0.1, rel=1e-3)
    assert found["off_current_pct"] == pytest.approx(0.01, rel=1e-3)


def test_reference_power_counts_with_its_sign():
    drawn = figures.figures(waves(refp_current=1e-4))["analog_power_mw"]
    returned = figures.figures(waves(refp_current=-1e-4))["analog_power_mw"]
    plain = figures.figures(waves())["analog_power_mw"]
    assert drawn - plain == pytest.approx(1.2 * 1e-4 / 2 * 1e3, rel=1e-3)
    assert plain - returned == pytest.approx(1.2 * 1e-4 / 2 * 1e3, rel=1e-3)


def test_average_is_trapezoidal():
    time = np.array([0.0, 1.0, 2.0])
    assert figures.average(time, np.array([0.0, 2.0, 0.0]), 0.0, 2.0) == pytest.approx(1.0)
    assert figures.average(time, np.array([0.0, 2.0, 0.0]), 0.5, 1.0) == pytest.approx(1.5)


def test_round_trip_through_file(tmp_path):
    path = write(tmp_path / "converter.dat", waves(code=700, vin_diff=0.2))
    found = figures.figures(figures.read_waveforms(path))
    assert found["code"] == 700
    assert found["code_error_lsb"] == pytest.approx(abs(700 - (512 * 0.2 / 0.6 + 511.5)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures.read_waveforms(tmp_path / "absent.dat")
    assert figures.main([str(tmp_path / "absent.dat")]) == 1


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "converter.dat", waves())
    text = path.read_text().split("\n")
    text[3] = text[3].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(MeasurementError):
        figures.read_waveforms(path)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "converter.dat", waves(), [name for name in NAMES if name != "i_vcm"])
    with pytest.raises(MeasurementError):
        figures.figures(figures.read_waveforms(path))


def test_done_low_fails():
    with pytest.raises(MeasurementError):
        figures.figures(waves(done=False))


def test_undefined_bit_fails():
    columns = waves(code=512)
    columns["v(dout4)"][:] = 0.9
    with pytest.raises(MeasurementError):
        figures.read_code(columns, 1200e-9)


def test_run_too_short_fails():
    columns = {name: values[:4] for name, values in waves().items()}
    with pytest.raises(MeasurementError):
        figures.figures(columns)
