#!/usr/bin/env python3
"""Figures of one converter run, from the waveforms that benches/converter.sp writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402

VREF = 0.6
BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]

# bench timing: cycle 0 starts at 150 ns, one 2 us period of 500 kS/s
PERIOD_START = 150e-9
PERIOD_END = 2150e-9
CONVERSION_END = 1150e-9
CODE_READ = 1200e-9

# the run stops 300 ns after DONE. the off current, still decaying there, is read over the last 100 ns and
# stands for the rest of the period, which overstates both the power and the off current a little
RUN_END = 1450e-9
OFF_START = 1350e-9


class MeasurementError(Exception):
    pass


def read_waveforms(path):
    try:
        waves = spice.read_table(path)
    except spice.SimulationError as problem:
        raise MeasurementError(str(problem)) from None
    if next(iter(waves)) != "time":
        raise MeasurementError(f"{path}: the first column is not time")
    time = waves["time"]
    if time.size < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return waves


def column(waves, name):
    if name not in waves:
        raise MeasurementError(f"no column {name}")
    return waves[name]


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def average(time, values, start, stop):
    """Mean of a waveform over [start, stop], trapezoidal on the simulator's own time points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    area = float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))
    return area / (stop - start)


def logic_level(volts, supply):
    if volts > 0.7 * supply:
        return 1
    if volts < 0.3 * supply:
        return 0
    raise MeasurementError(f"{volts:.3f} V is no logic level at a {supply:.2f} V supply")


def read_code(waves, when):
    time = column(waves, "time")
    supply = value_at(time, column(waves, "v(vdda)"), when)
    if logic_level(value_at(time, column(waves, "v(done)"), when), supply) != 1:
        raise MeasurementError(f"DONE is low at {when:g} s, when the code is read")
    code = 0
    for name in BITS:
        code = 2 * code + logic_level(value_at(time, column(waves, name), when), supply)
    return code


def ideal_code(vin_diff, vref=VREF):
    """Real-valued code of a perfect converter, so that a rounding quantizer is 0.5 LSB off at most."""
    return 512 * vin_diff / vref + 511.5


def code_error_lsb(code, vin_diff, vref=VREF):
    return abs(code - ideal_code(vin_diff, vref))


def analog_power(waves, start, stop):
    """Mean power into VDDA and the three reference pins."""
    time = column(waves, "time")
    power = column(waves, "v(vdda)") * column(waves, "i_vdda")
    for pin in ("refp", "refn", "vcm"):
        power = power + column(waves, f"v({pin})") * column(waves, f"i_{pin}")
    return average(time, power, start, stop)


def period_power(waves):
    """Mean analog power over the period, the part after the run at the power of the off window."""
    simulated = analog_power(waves, PERIOD_START, RUN_END) * (RUN_END - PERIOD_START)
    rest = analog_power(waves, OFF_START, RUN_END) * (PERIOD_END - RUN_END)
    return (simulated + rest) / (PERIOD_END - PERIOD_START)


def analog_current(waves, start, stop):
    """Mean VDDA current plus the size of each reference pin's mean current."""
    time = column(waves, "time")
    total = average(time, column(waves, "i_vdda"), start, stop)
    for pin in ("refp", "refn", "vcm"):
        total += abs(average(time, column(waves, f"i_{pin}"), start, stop))
    return total


def figures(waves):
    time = column(waves, "time")
    code = read_code(waves, CODE_READ)
    vin_diff = value_at(time, column(waves, "vin_diff"), CODE_READ)
    during = analog_current(waves, PERIOD_START, CONVERSION_END)
    off = analog_current(waves, OFF_START, RUN_END)
    if during <= 0:
        raise MeasurementError(f"the mean current during conversion is {during:g} A")
    return {
        "code": code,
        "code_error_lsb": code_error_lsb(code, vin_diff),
        "analog_power_mw": 1e3 * period_power(waves),
        "off_current_ua": 1e6 * off,
        "off_current_pct": 100 * off / during,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="?", help="default: converter.dat in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    path = arguments.waveforms or Path(os.environ.get("SIGNOFF_DIR", ".")) / "converter.dat"
    try:
        found = figures(read_waveforms(path))
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if not isinstance(value, int) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
