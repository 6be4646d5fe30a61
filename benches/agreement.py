#!/usr/bin/env python3
"""Code of the model against the code that the transistor converter gave for the same DC input, at the
corner of the run, with the model's block simulations in the run's folder."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import converter_figures  # noqa: E402
from model import characterise, converter, netlist, spice  # noqa: E402


class AgreementError(Exception):
    pass


def header_path(folder):
    """The run's model header. A deck bench's folder holds it only at the top of run.sp, before the cells
    are included, so it is written out from there when $SIGNOFF_HEADER names no file."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and Path(given).is_file():
        return Path(given)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise AgreementError(f"{deck}: no deck to take the model header from")
    lines = deck.read_text().splitlines()
    for index, line in enumerate(lines):
        if re.fullmatch(r"\.include\s+\"?cells\.spice\"?", line.strip(), re.I):
            header = folder / "model_header.spice"
            header.write_text("\n".join(lines[:index]) + "\n")
            return header
    raise AgreementError(f"{deck}: the cells are never included, so the header has no end")


def deck_trim_code(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise AgreementError(f"{log}: no log of the converter deck")
    found = re.findall(r"^trim_code = (\S+)\s*$", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise AgreementError(f"{log}: expected one trim code, found {len(found)}")
    return int(float(found[0]))


def transistor_result(folder):
    waves = converter_figures.read_waveforms(folder / "converter.dat")
    code = converter_figures.read_code(waves, converter_figures.CODE_READ)
    time = converter_figures.column(waves, "time")
    vin = converter_figures.value_at(time, converter_figures.column(waves, "vin_diff"), converter_figures.CODE_READ)
    given = os.environ.get("SIGNOFF_VIN_DIFF")
    if given is not None and abs(float(given) - vin) > 1e-6:
        raise AgreementError(f"the deck converted {vin:g} V, the run asked for {given} V")
    return code, vin


def model_code(parameters, vin):
    return int(converter.convert([vin], parameters)[0])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        code, vin = transistor_result(folder)
        run = characterise.Characterisation(header_path(folder), os.environ["SIGNOFF_NETLIST"], folder,
                                            float(os.environ["SIGNOFF_TEMP"]), tracking=False, noise=False,
                                            prefix="model_")
        if run.trim_code != deck_trim_code(folder):
            raise AgreementError(f"the model's blocks ran at trim code {run.trim_code}, the converter at "
                                 f"{deck_trim_code(folder)}")
        predicted = model_code(run.parameters, vin)
    except (AgreementError, converter_figures.MeasurementError, spice.SimulationError, netlist.NetlistError,
            KeyError, ValueError, OSError) as problem:
        print(f"Error: agreement: {problem}")
        return 1

    print(f"vin_diff_v = {vin:.6g}")
    print(f"transistor_code = {code}")
    print(f"model_code = {predicted}")
    print(f"model_trim_code = {run.trim_code}")
    for name in ("gain_db", "first_offset_mv", "later_offset_mv", "later_fit_residual_mv", "threshold_high_mv",
                 "threshold_low_mv"):
        print(f"model_{name} = {run.figures[name]:.6g}")
    print(f"code_difference_lsb = {abs(predicted - code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
