#!/usr/bin/env python3
"""Generated parts of doc/datasheet.md, from the folder of one sign-off run of signoff/adc.toml."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import converter_figures
import results_table

PERIOD = 2e-6
RATES = [1e3, 10e3, 100e3, 500e3]
POWER_BEGIN = "<!-- power table, written by scripts/datasheet.py -->"
POWER_END = "<!-- end of power table -->"
PLOTS_BEGIN = "<!-- model plots, written by scripts/datasheet.py -->"
PLOTS_END = "<!-- end of model plots -->"


class DatasheetError(ValueError):
    pass


def figures(path, names):
    """The named 'name = number' lines of a bench log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no log")
    text = path.read_text()
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(matches) != 1:
            raise DatasheetError(f"{path}: expected one '{name} = ...' line, found {len(matches)}")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {matches[0]!r} is not a number") from None
    return found


def corner_supplies(config):
    """Supply of each corner, from the configuration and the files it includes."""
    return {name: float(corner["vdd"]) for name, corner in results_table.entries(config, "corner").items()}


def conversion_power(spec_dir, supplies):
    """Energy of a conversion above the off level, and the off current, the largest of each corner's runs."""
    runs = sorted(Path(spec_dir, "converter").glob("*/post.log"))
    if not runs:
        raise DatasheetError(f"{Path(spec_dir, 'converter')}: no converter run with post.log")
    corners = {}
    for log in runs:
        folder = log.parent.name
        corner = next((name for name in supplies if folder.startswith(name + "_")), None)
        if corner is None:
            raise DatasheetError(f"{log}: the folder names no known corner")
        values = figures(log, ["analog_power_mw", "off_current_ua"])
        off_watts = supplies[corner] * values["off_current_ua"] * 1e-6
        energy = (values["analog_power_mw"] * 1e-3 - off_watts) * PERIOD
        if energy <= 0:
            raise DatasheetError(f"{log}: the power is not above the off level")
        entry = corners.setdefault(corner, {"energy": 0.0, "off_ua": 0.0, "runs": 0})
        entry["energy"] = max(entry["energy"], energy)
        entry["off_ua"] = max(entry["off_ua"], values["off_current_ua"])
        entry["runs"] += 1
    return corners


def significant(value, digits=3):
    """A number to three significant digits, never in exponent form."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{round(value, decimals):.{decimals}f}"


def power_at(entry, vdd, rate):
    return entry["energy"] * rate + vdd * entry["off_ua"] * 1e-6


def power_table(corners, supplies):
    header = "| Corner | Energy of a conversion (nJ) | Off current (uA) | " + \
        " | ".join(f"Power at {rate / 1e3:g} kS/s (uW)" for rate in RATES) + " |"
    lines = [header, "|---|---|---|" + "---|" * len(RATES)]
    for corner in [name for name in results_table.CORNERS if name in corners]:
        entry = corners[corner]
        powers = [significant(power_at(entry, supplies[corner], rate) * 1e6) for rate in RATES]
        lines.append(f"| {corner} | {significant(entry['energy'] * 1e9)} | {significant(entry['off_ua'])} | " +
                     " | ".join(powers) + " |")
    return "\n".join(lines) + "\n"


def power_plot(corners, supplies, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    rates = np.logspace(3, np.log10(500e3), 60)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in [name for name in results_table.CORNERS if name in corners]:
        axes.loglog(rates / 1e3, [power_at(corners[corner], supplies[corner], rate) * 1e6 for rate in rates],
                    label=corner)
    axes.set_xlabel("conversion rate (kS/s)")
    axes.set_ylabel("analog power (uW)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_codes(path):
    """Codes of the model's worst draw, one a line after a comment that gives the number of cycles."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no codes")
    lines = path.read_text().splitlines()
    found = re.match(r"# codes of draw (\d+), (\d+) cycles in (\d+) conversions", lines[0] if lines else "")
    if not found:
        raise DatasheetError(f"{path}: the first line does not give the draw and the cycles")
    try:
        codes = [int(line) for line in lines[1:] if line.strip()]
    except ValueError:
        raise DatasheetError(f"{path}: a code is not an integer") from None
    if len(codes) != int(found.group(3)) or not all(0 <= code <= 1023 for code in codes):
        raise DatasheetError(f"{path}: expected {found.group(3)} codes from 0 to 1023")
    return int(found.group(1)), int(found.group(2)), codes


def spectrum_dbfs(codes):
    """Power of each bin against a full-scale sine, with a coherent record and no window."""
    import numpy as np

    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (1024 / 2 * codes.size / 2) ** 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-30))


def read_waveform(path, names):
    """The time and the named columns of a waveform that ngspice wrote, through the converter's reader."""
    try:
        waves = converter_figures.read_waveforms(path)
    except converter_figures.MeasurementError as problem:
        raise DatasheetError(str(problem)) from None
    missing = [name for name in names if name not in waves]
    if missing or len(waves["time"]) < 10:
        raise DatasheetError(f"{path}: expected at least 10 rows of time, {', '.join(names)}")
    return {name: list(waves[name]) for name in ["time"] + names}


def model_plots(model_dir, folder):
    """Spectrum of the model's worst draw and the first hold from power-on, from the model bench's run at tt."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    draw, cycles, codes = read_codes(Path(model_dir, "worst_codes.txt"))
    levels = spectrum_dbfs(codes)
    rate = 500e3
    frequencies = np.arange(levels.size) * rate / len(codes)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.plot(frequencies / 1e3, levels, linewidth=0.7)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"model at tt, draw {draw}, {len(codes)} conversions, input {rate * cycles / len(codes) / 1e3:.2f} kHz",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(folder, "model_spectrum.png"))
    plt.close(figure)

    waves = read_waveform(Path(model_dir, "block_hold1.dat"), ["out", "v(amp_en)"])
    time = np.array(waves["time"])
    out = np.array(waves["out"])
    enable = np.array(waves["v(amp_en)"])
    rising = np.flatnonzero(enable > enable.max() / 2)
    if rising.size == 0:
        raise DatasheetError(f"{model_dir}: AMP_EN never rises in the hold run")
    start = time[rising[0]]
    window = (time >= start - 5e-9) & (time <= start + 44e-9)
    since = (time[window] - start) * 1e9
    final = out[window][-1]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=100, sharex=True)
    upper.plot(since, out[window], linewidth=0.9)
    upper.set_ylabel("differential output (V)")
    upper.set_title("first hold from power-on, input 0 V, D1 = -1 (tt, extracted)", fontsize=9)
    lower.semilogy(since, np.maximum(np.abs(out[window] - final) * 1e3, 1e-4), linewidth=0.9)
    lower.set_ylabel("from the final value (mV)")
    lower.set_xlabel("time after AMP_EN (ns)")
    lower.set_ylim(1e-3, 1e3)
    for axes in (upper, lower):
        axes.axvline(40, color="gray", linewidth=0.6, linestyle="--")
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(Path(folder, "first_hold.png"))
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="the run's folder, such as build/signoff/adc")
    parser.add_argument("--run", required=True, help="the command and revision that made the run")
    parser.add_argument("--config", default="signoff/adc.toml")
    parser.add_argument("--document", default="doc/datasheet.md")
    parser.add_argument("--no-plots", action="store_true", help="write the tables only")
    args = parser.parse_args(argv)
    spec_dir = Path(args.run_dir, "spec")
    document = Path(args.document)
    try:
        supplies = corner_supplies(args.config)
        corners = conversion_power(spec_dir, supplies)
        text = document.read_text()
        block = f"From the converter bench of `{args.run}`, with the opamp and capacitor pairs extracted and the other blocks from their schematics.\n\n" + power_table(corners, supplies)
        text = results_table.replace_block(text, block, POWER_BEGIN, POWER_END)
        document.write_text(text)
        status = results_table.main([str(spec_dir / "values.csv"), "--config", args.config,
                                     "--run", args.run, "--document", str(document)])
        if status != 0:
            return status
        if not args.no_plots:
            power_plot(corners, supplies, document.parent / "power_rate.png")
            model_runs = sorted(Path(spec_dir, "model").glob("tt*"))
            if len(model_runs) != 1:
                raise DatasheetError(f"{spec_dir}: expected one model run at tt, found {len(model_runs)}")
            model_plots(model_runs[0], document.parent)
            block = (f"From the model bench at tt of `{args.run}`. The first plot is the model's output spectrum "
                     "for the worst of its 20 capacitor draws. The second is the first hold of one of the "
                     "model's block simulations, the opamp powering on into pair A with the opamp and the "
                     "capacitor pairs extracted, and the dashed line marks where the residue row reads it.\n\n"
                     "![Spectrum of the model near fs/2](model_spectrum.png)\n\n"
                     "![First hold from power-on](first_hold.png)\n")
            document.write_text(results_table.replace_block(document.read_text(), block, PLOTS_BEGIN, PLOTS_END))
    except (DatasheetError, results_table.TableError, OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
