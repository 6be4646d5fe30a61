#!/usr/bin/env python3
"""SNDR of the converter's model with a coherent sine near fs/2, worst of 20 capacitor mismatch draws, with
every parameter from block simulations of this run at its corner."""

import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import characterise, converter, netlist, spectrum, spice  # noqa: E402
from model.converter import Settling  # noqa: E402

SEEDS = range(1, 21)
SAMPLES = 1024
RATE = 500e3
AMPLITUDE_DBFS = -1.0

# the noise of each conversion is drawn from its own fixed generator, apart from the capacitor draw
NOISE_SEED = 1000


def sndr(parameters, vin, slope, cycles, seed):
    rng = np.random.default_rng(NOISE_SEED + seed)
    return spectrum.sndr_db(converter.convert(vin, parameters, slope, rng), cycles)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise spice.SimulationError(f"${name} is not set")
    return value


def main():
    try:
        temperature = float(environment("SIGNOFF_TEMP"))
        # three decks at a time, so that the three hold decks, the longest, run side by side: the planted
        # fault of pair B runs this bench at its three corners two at a time, as the last runs of the sign-off
        run = characterise.Characterisation(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                            environment("SIGNOFF_DIR"), temperature, jobs=3)
        cycles = spectrum.coherent_cycles(SAMPLES, RATE, RATE / 2)
        amplitude = converter.VREF * 10 ** (AMPLITUDE_DBFS / 20)
        vin, slope = spectrum.sine(SAMPLES, cycles, amplitude, RATE)

        by_seed = {seed: sndr(run.with_pairs(seed), vin, slope, cycles, seed) for seed in SEEDS}
        worst = spectrum.worst(by_seed.values())
        worst_seed = min(by_seed, key=by_seed.get)
        drawn = run.with_pairs(worst_seed)
        codes = converter.convert(vin, drawn, slope, np.random.default_rng(NOISE_SEED + worst_seed))
        with open(Path(environment("SIGNOFF_DIR"), "worst_codes.txt"), "w") as record:
            record.write(f"# codes of draw {worst_seed}, {cycles} cycles in {SAMPLES} conversions at "
                         f"{RATE:g} S/s\n")
            record.write("\n".join(str(int(code)) for code in codes) + "\n")

        # each error term on its own and taken away, on the worst draw
        ideal = converter.ideal()
        terms = {
            "sndr_best_db": max(by_seed.values()),
            "sndr_nominal_pairs_db": sndr(run.parameters, vin, slope, cycles, worst_seed),
            "sndr_quantization_db": sndr(ideal, vin, slope, cycles, worst_seed),
            "sndr_mismatch_alone_db": sndr(replace(ideal, pair_a=drawn.pair_a, pair_b=drawn.pair_b), vin, slope,
                                           cycles, worst_seed),
            "sndr_without_noise_db": sndr(converter.without_noise(drawn), vin, slope, cycles, worst_seed),
            "sndr_without_tracking_db": sndr(replace(drawn, tracking=None), vin, slope, cycles, worst_seed),
            "sndr_without_settling_db": sndr(replace(drawn, first=Settling(), later=Settling()), vin, slope,
                                             cycles, worst_seed),
        }
    except (spice.SimulationError, netlist.NetlistError, ValueError, OSError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    print("note: the noise is an estimate from .noise of the hold and kT/C of the sample, added per conversion")
    print(f"input_frequency_khz = {RATE * cycles / SAMPLES / 1e3:.6g}")
    print(f"amplitude_dbfs = {AMPLITUDE_DBFS:g}")
    for name, value in run.figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for seed, value in by_seed.items():
        print(f"sndr_seed_{seed}_db = {value:.4f}")
    print(f"worst_seed = {worst_seed}")
    for name, value in terms.items():
        print(f"{name} = {value:.4f}" if math.isfinite(value) else f"{name} = {value}")
    print(f"sndr_db = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
