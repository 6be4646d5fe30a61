"""The model's parameters from the block simulations of one run, at the run's corner."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import blocks, converter, netlist, spice
from .converter import Parameters, Settling, Tracking
from .spice import SimulationError


def read_pairs(netlist_path):
    text = Path(netlist_path).read_text()
    ports, elements = netlist.read_subcircuit(text, "cap_pairs")
    netlist.check_ports(ports)
    counts = netlist.units_per_capacitor(elements)
    for pair in "AB":
        for side in "PN":
            for plate in "SF":
                if counts.get((f"T{pair}{side}", f"B{plate}{pair}{side}"), 0) < 1:
                    raise netlist.NetlistError(f"no capacitor between T{pair}{side} and B{plate}{pair}{side}")
    return elements


def external_capacitance(pair, feedback_factor):
    """Summing-node capacitance outside the drawn pairs (opamp input, switches) that makes the model's mean
    inverse feedback factor of the pair equal to the simulated one."""
    sides = (pair.p, pair.n)
    inverse = sum((side.cs + side.cf + side.cp) / side.cf for side in sides) / 2
    per_farad = sum(1 / side.cf for side in sides) / 2
    return (1 / feedback_factor - inverse) / per_farad


def fit(rows, values, what):
    rows = np.asarray(rows, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise SimulationError(f"the hold cases cannot separate the {what} terms")
    solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
    return solution, float(np.max(np.abs(rows @ solution - values)))


def settling(results, parameters):
    """Sampling gain and offset, and the settling errors of the first and the later holds, from the hold
    cases against the model's own static holds, each a least-squares line whose largest residual is kept
    as a figure."""
    (sample_gain, sample_offset), sample_residual = fit(
        [[result.vin, 1.0] for result in results], [result.v0 - result.vin for result in results], "sampling")

    first_rows, first_errors, later_rows, later_errors = [], [], [], []
    for result in results:
        case = result.case
        static = converter.static_hold(result.v0, case.first_digit, parameters.pair_a, parameters)
        first_rows.append([1.0, static])
        first_errors.append(result.v1 - static)
        static = converter.static_hold(result.v1, case.second_digit, parameters.pair_b, parameters)
        later_rows.append([1.0, static - result.v1])
        later_errors.append(result.v2 - static)
    first, first_residual = fit(first_rows, first_errors, "first-hold")
    later, later_residual = fit(later_rows, later_errors, "later-hold")
    figures = {
        "sample_gain_ppm": 1e6 * sample_gain,
        "sample_offset_uv": 1e6 * sample_offset,
        "first_offset_mv": 1e3 * first[0],
        "first_slope_ppm": 1e6 * first[1],
        "later_offset_mv": 1e3 * later[0],
        "later_slope_ppm": 1e6 * later[1],
        "sample_fit_residual_uv": 1e6 * sample_residual,
        "first_fit_residual_mv": 1e3 * first_residual,
        "later_fit_residual_mv": 1e3 * later_residual,
    }
    fitted = replace(parameters, sample_gain=sample_gain, sample_offset=sample_offset,
                     first=Settling(first[0], first[1]), later=Settling(later[0], later[1]))
    return fitted, figures


def ratio_error_pct(pair):
    return 100 * ((pair.p.cs / pair.p.cf + pair.n.cs / pair.n.cf) / 2 - 1)


class Characterisation:
    """Runs the block decks in folder and keeps what the model needs: the parameters of the nominal drawn
    pairs, the pairs' capacitors for mismatch draws, and the figures that document them."""

    def __init__(self, header, netlist_path, folder, temperature, tracking=True, noise=True, jobs=2,
                 prefix="block_"):
        self.header = str(Path(header).resolve())
        self.netlist = str(Path(netlist_path).resolve())
        self.folder = Path(folder)
        self.temperature = float(temperature)
        self.prefix = prefix
        self.elements = read_pairs(self.netlist)

        trim_log = spice.run(self.deck("trim", blocks.trim_deck(self.header, self.netlist)))
        self.trim_code = blocks.trim_code(trim_log)

        sizes = netlist.unit_sizes(self.elements)
        decks = {f"hold{index}": blocks.hold_deck(self.header, self.netlist, case, self.trim_code,
                                                    f"{self.prefix}hold{index}.dat")
                 for index, case in enumerate(blocks.HOLD_CASES)}
        decks["comparator"] = blocks.comparator_deck(self.header, self.netlist)
        if noise:
            decks["noise"] = blocks.noise_deck(self.header, self.netlist, self.trim_code)
        decks["gain"] = blocks.gain_deck(self.header, self.netlist, self.trim_code)
        decks["units"] = blocks.unit_deck(self.header, self.netlist, sizes)
        if tracking:
            decks["switch"] = blocks.switch_deck(self.header, self.netlist)
        paths = [self.deck(name, text) for name, text in decks.items()]
        logs = dict(zip(decks, spice.run_all(paths, jobs)))

        self.unit_farads = blocks.read_units(logs["units"], sizes)
        pair_a, pair_b = netlist.pairs(self.elements, self.unit_farads)
        gain = blocks.read_gain(logs["gain"])
        high, low = blocks.read_thresholds(logs["comparator"])
        cp_external = external_capacitance(pair_a, gain.feedback_factor)
        if cp_external < 0:
            raise SimulationError(f"the simulated feedback factor {gain.feedback_factor:g} is above that of the "
                                  f"drawn pairs alone")
        side_capacitance = np.mean([side.cs + side.cf for side in (pair_a.p, pair_a.n)])

        parameters = Parameters(pair_a=pair_a, pair_b=pair_b, cp_external=cp_external, gain=gain.gain,
                                threshold_high=high, threshold_low=low)
        self.figures = {
            "trim_code": self.trim_code,
            "gain_db": 20 * math.log10(gain.gain),
            "feedback_factor": gain.feedback_factor,
            "cp_external_ff": 1e15 * cp_external,
            "cs_a_ff": 1e15 * (pair_a.p.cs + pair_a.n.cs) / 2,
            "cf_a_ff": 1e15 * (pair_a.p.cf + pair_a.n.cf) / 2,
            "cp_a_ff": 1e15 * (pair_a.p.cp + pair_a.n.cp) / 2,
            "cs_b_ff": 1e15 * (pair_b.p.cs + pair_b.n.cs) / 2,
            "cf_b_ff": 1e15 * (pair_b.p.cf + pair_b.n.cf) / 2,
            "cp_b_ff": 1e15 * (pair_b.p.cp + pair_b.n.cp) / 2,
            "pair_a_ratio_error_pct": ratio_error_pct(pair_a),
            "pair_b_ratio_error_pct": ratio_error_pct(pair_b),
            "threshold_high_mv": 1e3 * high,
            "threshold_low_mv": 1e3 * low,
        }

        if tracking:
            levels, ohms, top = blocks.read_switch(self.folder, logs["switch"])
            track = Tracking(levels=levels, switch_ohms=ohms, fixed_ohms=blocks.SOURCE_OHMS + top,
                             capacitance=side_capacitance)
            parameters = replace(parameters, tracking=track)
            taus = track.tau(levels)
            self.figures.update({
                "ron_min_ohm": float(ohms.min()),
                "ron_max_ohm": float(ohms.max()),
                "top_plate_ohm": top,
                "tau_min_ns": 1e9 * float(taus.min()),
                "tau_max_ns": 1e9 * float(taus.max()),
            })
        if noise:
            hold_rms = blocks.read_noise(logs["noise"])
            ktc = converter.ktc_rms(self.temperature, side_capacitance)
            parameters = replace(parameters, ktc_rms=ktc, hold_rms=hold_rms)
            self.figures.update({"ktc_uvrms": 1e6 * ktc, "hold_noise_uvrms": 1e6 * hold_rms})

        results = [blocks.read_hold(logs[f"hold{index}"], case) for index, case in enumerate(blocks.HOLD_CASES)]
        self.parameters, fitted = settling(results, parameters)
        self.figures.update(fitted)
        self.figures["first_hold_ns"] = 1e9 * min(result.hold1 for result in results)
        self.figures["later_hold_ns"] = 1e9 * min(result.hold2 for result in results)
        for name in ("out1_40ns", "out1_sample", "out2_40ns", "out2_sample"):
            self.figures[f"case1_{name}_mv"] = 1e3 * results[1].curve[name]

    def deck(self, name, text):
        return spice.write_deck(self.folder, self.prefix + name, text)

    def with_pairs(self, seed):
        """Parameters with the pairs of one mismatch draw of the kit's capacitor matching."""
        pair_a, pair_b = netlist.random_pairs(self.elements, self.unit_farads, seed)
        return replace(self.parameters, pair_a=pair_a, pair_b=pair_b)
