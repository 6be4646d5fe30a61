import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import converter_figures  # noqa: E402
from model import converter  # noqa: E402

SUPPLY = 1.8


def load_post():
    spec = importlib.util.spec_from_file_location("agreement_post", ROOT / "benches" / "agreement.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_waves(path, code, vin_diff):
    names = ["time", "v(vdda)", "vin_diff", "v(done)", *converter_figures.BITS]
    time = np.array([0.0, 1100e-9, 1190e-9, 1210e-9, 1450e-9])
    lines = [" ".join(names)]
    for when in time:
        done = SUPPLY if 1150e-9 < when < 1300e-9 else 0.0
        bits = [SUPPLY * ((code >> (9 - position)) & 1) for position in range(10)]
        lines.append(" ".join(f"{value:.9e}" for value in [when, SUPPLY, vin_diff, done, *bits]))
    path.write_text("\n".join(lines) + "\n")


def run_folder(tmp_path, code=776, vin_diff=0.31, trim="trim_code = 8\n"):
    write_waves(tmp_path / "converter.dat", code, vin_diff)
    (tmp_path / "run.log").write_text(f"Circuit: converter\n{trim}No. of Data Rows : 12\n")
    (tmp_path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.temp 27\n.param vdd=1.8\n.include cells.spice\n"
                                     "vdda vdda 0 {vdd}\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return tmp_path


class FakeRun:
    def __init__(self, *args, **kwargs):
        self.parameters = converter.ideal()
        self.trim_code = 8
        self.figures = {name: 0.0 for name in ("gain_db", "first_offset_mv", "later_offset_mv",
                                               "later_fit_residual_mv", "threshold_high_mv", "threshold_low_mv")}


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


@pytest.fixture
def post(monkeypatch, tmp_path):
    module = load_post()
    monkeypatch.setattr(module.characterise, "Characterisation", FakeRun)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_VIN_DIFF", raising=False)
    return module


def test_model_code_of_known_inputs(post):
    # the ideal converter codes 0.31 V as 776: (512 * 0.31 / 0.6 + 511.75) rounded down
    assert post.model_code(converter.ideal(), 0.31) == 776
    assert post.model_code(converter.ideal(), -0.57) == 25
    assert post.model_code(converter.ideal(), 0.01) == 520


@pytest.mark.parametrize("transistor, difference", [(776, 0), (778, 2), (774, 2), (777, 1)])
def test_difference_in_both_directions(post, tmp_path, capsys, transistor, difference):
    run_folder(tmp_path, code=transistor, vin_diff=0.31)
    assert post.main() == 0
    found = printed(capsys.readouterr().out)
    assert found["model_code"] == "776"
    assert found["transistor_code"] == str(transistor)
    assert found["code_difference_lsb"] == str(difference)


def test_header_is_taken_from_the_deck_when_the_named_file_is_missing(post, tmp_path):
    run_folder(tmp_path)
    header = post.header_path(tmp_path)
    assert header.read_text() == "* run at tt, 1.8 V, 27 C\n.temp 27\n.param vdd=1.8\n"


def test_header_without_an_end_fails(post, tmp_path):
    run_folder(tmp_path)
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\n")
    with pytest.raises(post.AgreementError):
        post.header_path(tmp_path)


def test_missing_waveforms_fail(post, tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / "converter.dat").unlink()
    assert post.main() == 1
    out = capsys.readouterr().out
    assert "Error" in out and "code_difference_lsb" not in out


def test_garbled_waveforms_fail(post, tmp_path, capsys):
    run_folder(tmp_path)
    text = (tmp_path / "converter.dat").read_text().splitlines()
    text[2] = text[2].replace("1.800000000e+00", "nan", 1)
    (tmp_path / "converter.dat").write_text("\n".join(text) + "\n")
    assert post.main() == 1
    assert "code_difference_lsb" not in capsys.readouterr().out


def test_log_without_the_trim_code_fails(post, tmp_path, capsys):
    run_folder(tmp_path, trim="")
    assert post.main() == 1
    assert "code_difference_lsb" not in capsys.readouterr().out


def test_other_trim_code_fails(post, tmp_path, capsys):
    run_folder(tmp_path, trim="trim_code = 9\n")
    assert post.main() == 1
    assert "trim code" in capsys.readouterr().out


def test_input_other_than_the_run_asked_for_fails(post, tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, vin_diff=0.31)
    monkeypatch.setenv("SIGNOFF_VIN_DIFF", "-0.29")
    assert post.main() == 1
    assert "code_difference_lsb" not in capsys.readouterr().out
