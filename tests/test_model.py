import importlib.util
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, characterise, converter, netlist, spectrum, spice  # noqa: E402
from model.converter import Pair, Settling, Side, Tracking  # noqa: E402

SAMPLES = 1024
RATE = 500e3


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sine_sndr(parameters, dbfs=-1.0):
    cycles = spectrum.coherent_cycles(SAMPLES, RATE, RATE / 2)
    vin, slope = spectrum.sine(SAMPLES, cycles, converter.VREF * 10 ** (dbfs / 20), RATE)
    return spectrum.sndr_db(converter.convert(vin, parameters, slope), cycles)


def missing_codes(parameters):
    codes = converter.convert(np.linspace(-0.6, 0.6, 400001), parameters)
    present = np.zeros(1024, bool)
    present[codes] = True
    return set(np.nonzero(~present)[0].tolist())


# quantization alone

@pytest.mark.parametrize("dbfs", [-0.01, -1.0, -6.0])
def test_ideal_converter_gives_the_sndr_of_ten_bits(dbfs):
    assert sine_sndr(converter.ideal(), dbfs) == pytest.approx(6.02 * 10 + 1.76 + dbfs, abs=0.2)


def test_coherent_record_near_half_the_rate():
    cycles = spectrum.coherent_cycles(SAMPLES, RATE, RATE / 2)
    assert cycles == 511
    assert RATE * cycles / SAMPLES == pytest.approx(249.51e3, rel=1e-4)


def test_sndr_known_answer_of_a_sine_with_one_harmonic():
    samples, cycles = 1024, 31
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    record = np.sin(phase) + 0.01 * np.sin(3 * phase)
    assert spectrum.sndr_db(record, cycles) == pytest.approx(40.0, abs=1e-6)


def test_sndr_refuses_a_record_without_signal_or_with_nan():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(64), 5)
    record = np.sin(2 * np.pi * 5 * np.arange(64) / 64)
    record[3] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, 5)


# the controller's sum and clamp

@pytest.mark.parametrize("digits, raw, code", [
    ([0] * 10, 0, 511),
    ([1] + [0] * 9, 512, 767),
    ([1] * 10, 1023, 1023),
    ([-1] * 10, -1023, 0),
    ([1, -1] + [0] * 7 + [1], 257, 640),
    ([0] * 9 + [-1], -1, 511),
    ([0] * 9 + [1], 1, 512),
    ([0, 0, 1, 0, -1, 0, 0, 0, 0, 0], 128 - 32, 559),
])
def test_digital_sum_on_hand_worked_digits(digits, raw, code):
    assert converter.raw_sum(digits) == raw
    assert converter.output_code(raw) == code


def test_clamp_at_both_ends():
    assert converter.output_code(-1024) == 0
    assert converter.output_code(-1023) == 0
    assert converter.output_code(1024) == 1023
    assert converter.output_code(1025) == 1023


def test_digits_must_be_ten_and_ternary():
    with pytest.raises(ValueError):
        converter.raw_sum([0] * 9)
    with pytest.raises(ValueError):
        converter.raw_sum([2] + [0] * 9)


def test_conversion_of_known_inputs():
    codes, digits, residues = converter.convert([0.45], converter.ideal(), trace=True)
    assert codes[0] == 895
    assert digits[0, :3].tolist() == [1, 1, 0]
    assert residues[0, 1] == pytest.approx(0.3)
    assert converter.convert([0.31, -0.31, 0.0], converter.ideal()).tolist() == [776, 247, 511]


def test_model_refuses_an_input_that_is_not_finite():
    with pytest.raises(ValueError):
        converter.convert([np.nan], converter.ideal())


# the hold's equations

def test_static_hold_with_finite_gain_and_ratio():
    parameters = replace(converter.ideal(), gain=1000.0)
    assert converter.static_hold(0.1, 0, converter.NOMINAL_PAIR, parameters) == pytest.approx(0.2 / 1.002)
    side = Side(cs=1.01e-12, cf=1e-12)
    pair = Pair(side, side)
    ideal = converter.ideal()
    assert converter.static_hold(0.4, 1, pair, ideal) == pytest.approx(2.01 * 0.4 - 1.01 * 0.6)
    assert converter.static_hold(-0.4, -1, pair, ideal) == pytest.approx(-(2.01 * 0.4 - 1.01 * 0.6))


def test_summing_node_capacitance_lowers_the_feedback_factor():
    side = Side(cs=1e-12, cf=1e-12, cp=0.5e-12)
    parameters = replace(converter.ideal(), gain=100.0, cp_external=0.5e-12)
    assert converter.static_hold(0.1, 0, Pair(side, side), parameters) == pytest.approx(0.2 / (1 + 3 / 100))


def test_settling_of_the_first_and_later_holds():
    parameters = replace(converter.ideal(), first=Settling(1e-3, 0.01), later=Settling(-2e-3, 0.02))
    assert converter.hold(0.45, 1, converter.NOMINAL_PAIR, parameters, first=True) == pytest.approx(
        0.3 + 1e-3 + 0.01 * 0.3)
    assert converter.hold(0.45, 1, converter.NOMINAL_PAIR, parameters, first=False) == pytest.approx(
        0.3 - 2e-3 + 0.02 * (0.3 - 0.45))


def test_finite_gain_leaves_missing_codes_at_the_first_stage_thresholds():
    # gain 100 and a feedback factor of 1/2 leave each residue short by 1/51, so the sum jumps by 512/51
    # and the 10-bit code by 5 where the first digit changes: 4 codes are missing on each side of mid-scale
    missing = missing_codes(replace(converter.ideal(), gain=100.0))
    assert {382, 383, 384, 385} <= missing
    assert {638, 639, 640, 641} <= missing
    assert not missing & (set(range(370, 382)) | set(range(386, 400)))
    assert not missing & (set(range(626, 638)) | set(range(642, 656)))


def test_ideal_converter_has_no_missing_codes():
    assert missing_codes(converter.ideal()) == set()


def test_comparator_thresholds_decide_the_digit():
    parameters = replace(converter.ideal(), threshold_high=0.16, threshold_low=-0.14)
    assert converter.decide([0.155, 0.165, -0.145, -0.135, 0.0], parameters).tolist() == [0, 1, -1, 0, 0]


# sampling

def test_tracking_lag_known_answer():
    flat = Tracking(levels=np.array([0.6, 1.2]), switch_ohms=np.array([1000.0, 1000.0]), fixed_ohms=0.0,
                    capacitance=1e-12)
    parameters = replace(converter.ideal(), tracking=flat)
    # half of one 1 kohm gate into 1 pF on each side is 0.5 ns
    assert converter.sample(0.2, 1e6, parameters) == pytest.approx(0.2 - 0.5e-9 * 1e6)
    assert converter.sample(0.2, -1e6, parameters) == pytest.approx(0.2 + 0.5e-9 * 1e6)


def test_tracking_that_follows_the_level_distorts():
    # a gate that is weakest at mid-rail gives each side a lag that bends with the signal; a straight
    # dependence would cancel between the sides
    bent = Tracking(levels=np.array([0.6, 0.9, 1.2]), switch_ohms=np.array([100.0, 10000.0, 100.0]),
                    fixed_ohms=50.0, capacitance=1e-12)
    straight = Tracking(levels=np.array([0.6, 1.2]), switch_ohms=np.array([100.0, 4000.0]), fixed_ohms=50.0,
                        capacitance=1e-12)
    assert sine_sndr(replace(converter.ideal(), tracking=bent)) < sine_sndr(converter.ideal()) - 3
    assert sine_sndr(replace(converter.ideal(), tracking=straight)) == pytest.approx(
        sine_sndr(converter.ideal()), abs=0.5)


def test_ktc_known_answer():
    assert converter.ktc_rms(27.0, 1e-12) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12))
    assert converter.ktc_rms(27.0, 1e-12) == pytest.approx(91.0e-6, rel=0.01)


# worst of seeds and largest residual

def test_worst_in_both_orders():
    assert spectrum.worst([60.0, 55.0]) == 55.0
    assert spectrum.worst([55.0, 60.0]) == 55.0


def test_worst_refuses_a_missing_or_garbled_figure():
    with pytest.raises(ValueError):
        spectrum.worst([])
    with pytest.raises(ValueError):
        spectrum.worst([60.0, math.nan])
    with pytest.raises(ValueError):
        spectrum.worst([None, 60.0])


def test_fit_keeps_the_largest_residual_in_both_orders():
    rows = [[1.0, 0.0], [1.0, 1.0], [1.0, 2.0], [1.0, 3.0]]
    values = [0.0, 1.0, 2.0, 3.0]
    bent = [0.0, 1.0, 2.5, 3.0]
    _, straight = characterise.fit(rows, values, "test")
    assert straight == pytest.approx(0.0, abs=1e-12)
    _, forward = characterise.fit(rows, bent, "test")
    _, backward = characterise.fit(rows[::-1], bent[::-1], "test")
    assert forward == pytest.approx(backward)
    assert forward > 0.2


def test_fit_refuses_cases_that_cannot_separate_the_terms():
    with pytest.raises(spice.SimulationError):
        characterise.fit([[1.0, 0.3], [1.0, 0.3]], [0.0, 1.0], "test")


# capacitors from the netlist

PAIRS = """* cap_pairs, extracted
.subckt cap_pairs TAP TAN TBP TBN BSAP BFAP BSAN BFAN BSBP BFBP BSBN BFBN VSS
{units}
X99 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=7.755 w=7.755
Cw0 TAP BFAN 3f
Cw1 TAP BFAP 7e-15
Cw2 TAP VSS 18f
Cw3 TAP TAN 9f
.ends cap_pairs
"""


def pairs_text(skip=None):
    lines = []
    number = 0
    for pair in "AB":
        for side in "PN":
            for plate in "SF":
                for unit in range(4):
                    if skip == (pair, side, plate) and unit == 0:
                        continue
                    lines.append(f"X{number} T{pair}{side} B{plate}{pair}{side} sky130_fd_pr__cap_mim_m3_1 "
                                 f"l=7.755 w=7.755")
                    number += 1
    return PAIRS.format(units="\n".join(lines))


UNIT_FARADS = {(7.755, 7.755): 125e-15}


def test_pairs_known_answer(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(pairs_text())
    elements = characterise.read_pairs(path)
    pair_a, pair_b = netlist.pairs(elements, UNIT_FARADS)
    assert pair_a.p.cs == pytest.approx(500e-15)
    assert pair_a.p.cf == pytest.approx(504e-15)
    # 1037 fF on the node, the 9 fF to the other summing node counted twice, less cs and cf
    assert pair_a.p.cp == pytest.approx(42e-15)
    assert pair_b.p.cs == pytest.approx(500e-15) and pair_b.p.cp == pytest.approx(0.0, abs=1e-20)


def test_missing_unit_lowers_the_ratio(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(pairs_text(skip=("B", "P", "F")))
    _, pair_b = netlist.pairs(characterise.read_pairs(path), UNIT_FARADS)
    assert pair_b.p.cs / pair_b.p.cf == pytest.approx(4 / 3)


def test_truncated_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(pairs_text().split(".ends")[0])
    with pytest.raises(netlist.NetlistError):
        characterise.read_pairs(path)


def test_netlist_without_pairs_or_with_garbled_values_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing\n.subckt opamp A B\nR1 A B 1k\n.ends opamp\n")
    with pytest.raises(netlist.NetlistError):
        characterise.read_pairs(path)
    path.write_text(pairs_text().replace("Cw2 TAP VSS 18f", "Cw2 TAP VSS eighteen"))
    with pytest.raises(netlist.NetlistError):
        characterise.read_pairs(path)
    path.write_text(pairs_text().replace("Cw2 TAP VSS 18f", "R2 TAP VSS 1k"))
    with pytest.raises(netlist.NetlistError):
        characterise.read_pairs(path)


def test_capacitor_with_no_units_fails(tmp_path):
    text = pairs_text()
    kept = [line for line in text.splitlines() if not line.startswith("X") or " TBP BFBP " not in line]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(netlist.NetlistError):
        characterise.read_pairs(path)


def test_spice_numbers():
    assert netlist.spice_number("5.19452e-15") == pytest.approx(5.19452e-15)
    assert netlist.spice_number("30f") == pytest.approx(30e-15)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("nan")


def test_mismatch_draw_follows_the_kit_matching(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(pairs_text())
    elements = characterise.read_pairs(path)
    ratios = [netlist.random_pairs(elements, UNIT_FARADS, seed)[0].p for seed in range(400)]
    spread = np.std([side.cs / side.cf - 1 for side in ratios])
    # four units of 0.47% / 7.755 each in cs and in cf
    expected = 0.0047 / 7.755 / math.sqrt(4) * math.sqrt(2)
    assert spread == pytest.approx(expected, rel=0.15)
    first = netlist.random_pairs(elements, UNIT_FARADS, 3)
    again = netlist.random_pairs(elements, UNIT_FARADS, 3)
    assert first == again


def test_external_capacitance_known_answer():
    side = Side(cs=500e-15, cf=500e-15, cp=50e-15)
    assert characterise.external_capacitance(Pair(side, side), 0.25) == pytest.approx(950e-15)


# simulation logs

def test_figure_read_from_a_log():
    log = "Note: x\ngain = 44447.1\n  hold_uvrms = 192.069\n"
    assert spice.figure(log, "gain") == pytest.approx(44447.1)
    assert spice.figure(log, "hold_uvrms") == pytest.approx(192.069)


@pytest.mark.parametrize("log", ["other = 1\n", "gain = nan\n", "gain = failed\n", "gain = 1\ngain = 2\n",
                                 "gain = 12abc\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(spice.SimulationError):
        spice.figure(log, "gain")


@pytest.mark.parametrize("log, status", [("Error: no such vector\n", 0), ("all fine\n", 1),
                                         ("Warning: x\ndoAnalyses: TRAN:  Timestep too small\n", 0),
                                         ("hold1 = failed\n", 0)])
def test_failed_simulation_fails(log, status):
    with pytest.raises(spice.SimulationError):
        spice.check_log(log, status, "deck")


def test_decks_need_the_start_up_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path / "deck.sp")


def test_table_read_by_column_name(tmp_path):
    (tmp_path / "t.dat").write_text(" time  v(a) \n 0 1.5\n 1e-9 -2.5e-3\n\n")
    table = spice.read_table(tmp_path / "t.dat")
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"].tolist() == [1.5, -2.5e-3]
    assert table["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", ["", "\n0 1\n", "time v\n0 1\n1 2 3\n", "time v\n0 1\n1 x\n",
                                  "time v\n0 inf\n", "time v\n", "time time\n0 1\n"])
def test_garbled_or_empty_table_fails(tmp_path, text):
    (tmp_path / "t.dat").write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "t.dat")


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.dat")


def test_switch_table_read_and_refused(tmp_path):
    levels = np.arange(0.6, 1.2001, 0.01)
    rows = "\n".join(f"{level:.4f} {200 + 100 * level:.4f}" for level in levels)
    (tmp_path / "switch.dat").write_text("v-sweep ron\n" + rows + "\n")
    found, ohms, top = blocks.read_switch(tmp_path, "top_ohms = 950\n")
    assert found[0] == pytest.approx(0.6) and ohms[-1] == pytest.approx(320.0) and top == 950.0
    (tmp_path / "switch.dat").write_text("v-sweep ron\n" + "\n".join(rows.splitlines()[:20]) + "\n")
    with pytest.raises(spice.SimulationError):
        blocks.read_switch(tmp_path, "top_ohms = 950\n")
    (tmp_path / "switch.dat").write_text("v-sweep ron\n" + rows.replace("0.9000 290.0000", "0.9000 nan") + "\n")
    with pytest.raises(spice.SimulationError):
        blocks.read_switch(tmp_path, "top_ohms = 950\n")


def test_hold_log_without_a_figure_fails():
    case = blocks.HOLD_CASES[0]
    with pytest.raises(spice.SimulationError):
        blocks.read_hold("vin = 0.3\nv0 = 0.3\n", case)


def test_trim_code_must_be_a_fuse_code():
    assert blocks.trim_code("trim_code = 13\n") == 13
    for log in ("", "trim_code = 16\n", "trim_code = 7.5\n"):
        with pytest.raises(spice.SimulationError):
            blocks.trim_code(log)


def test_hold_cases_force_the_digits_that_their_thresholds_give():
    for case in blocks.HOLD_CASES:
        high = -0.15 if case.high_swap else 0.15
        low = 0.15 if case.low_swap else -0.15
        parameters = replace(converter.ideal(), threshold_high=high, threshold_low=low)
        first = int(converter.decide(case.vin, parameters))
        second = int(converter.decide(2 * case.vin - first * 0.6, parameters))
        assert (first, second) == (case.first_digit, case.second_digit)


# the bench

class FakeRun:
    def __init__(self, bad_seed):
        self.parameters = converter.ideal()
        self.figures = {"trim_code": 8}
        self.bad_seed = bad_seed

    def with_pairs(self, seed):
        side = Side(cs=0.5e-12 * (1.02 if seed == self.bad_seed else 1.0), cf=0.5e-12)
        return replace(self.parameters, pair_b=Pair(side, side))


@pytest.mark.parametrize("bad_seed", [1, 20])
def test_bench_prints_the_worst_seed(bad_seed, monkeypatch, capsys, tmp_path):
    bench = load_bench("model")
    monkeypatch.setattr(bench.characterise, "Characterisation", lambda *args, **kwargs: FakeRun(bad_seed))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["worst_seed"] == str(bad_seed)
    assert float(printed["sndr_db"]) == pytest.approx(float(printed[f"sndr_seed_{bad_seed}_db"]))
    assert float(printed["sndr_db"]) < 55


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    bench = load_bench("model")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert bench.main() == 1
    assert "sndr_db" not in capsys.readouterr().out
