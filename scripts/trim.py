#!/usr/bin/env python3
"""Bias trim fuse code from IBIAS_TEST readings at 27 C."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402

NOMINAL = 20e-6

# a quarter to four times nominal: an open or shorted pin, a reading in the
# wrong unit or a garbled record falls outside
READING_WINDOW = (5e-6, 80e-6)
BITS = 4
CODES = range(2 ** BITS)
TEST_PIN_VOLTAGE = 0.9


class ReadingError(ValueError):
    pass


def check_reading(code, value):
    if value is None:
        raise ReadingError(f"code {code}: no reading")
    if isinstance(value, bool):
        raise ReadingError(f"code {code}: reading {value!r} is not a current")
    if isinstance(value, str):
        try:
            value = float(value.strip())
        except ValueError:
            raise ReadingError(f"code {code}: reading {value!r} is not a number") from None
    try:
        amperes = float(value)
    except (TypeError, ValueError):
        raise ReadingError(f"code {code}: reading {value!r} is not a number") from None
    if math.isnan(amperes) or math.isinf(amperes):
        raise ReadingError(f"code {code}: reading {amperes} is not finite")
    if amperes <= 0:
        raise ReadingError(f"code {code}: reading {amperes:g} A is not positive")
    low, high = READING_WINDOW
    if not low <= amperes <= high:
        raise ReadingError(f"code {code}: reading {amperes:g} A is outside {low:g} to {high:g} A")
    return amperes


class TrimResult:
    def __init__(self, code, current, readings):
        self.code = code
        self.current = current
        self.readings = readings

    @property
    def error_pct(self):
        return abs(self.current - NOMINAL) / NOMINAL * 100

    @property
    def bits(self):
        return format(self.code, f"0{BITS}b")


def search(read, nominal=NOMINAL):
    """read(code) returns IBIAS_TEST in amperes; each code is read once."""
    readings = {}

    def reading(code):
        if code not in readings:
            readings[code] = check_reading(code, read(code))
        return readings[code]

    # bisection, most significant bit first
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if reading(trial) <= nominal:
            code = trial

    # nearer of the two bracketing codes
    low = code
    high = min(code + 1, max(CODES))
    if reading(low) > reading(high):
        raise ReadingError(f"codes {low} and {high}: current falls with code "
                           f"({readings[low]:g} A, {readings[high]:g} A)")
    best = low
    if abs(reading(high) - nominal) < abs(reading(low) - nominal):
        best = high
    return TrimResult(best, readings[best], dict(readings))


class FileReadings:
    """Tester record: one 'code amperes' pair a line, '#' starts a comment."""

    def __init__(self, path):
        self.path = path
        self.values = {}
        with open(path) as record:
            for number, line in enumerate(record, 1):
                text = line.split("#", 1)[0].strip()
                if not text:
                    continue
                fields = re.split(r"[,\s]+", text)
                if len(fields) != 2:
                    raise ReadingError(f"{path}:{number}: expected 'code amperes', got {line.strip()!r}")
                try:
                    code = int(fields[0])
                except ValueError:
                    raise ReadingError(f"{path}:{number}: code {fields[0]!r} is not an integer") from None
                if code not in CODES:
                    raise ReadingError(f"{path}:{number}: code {code} is outside 0 to {max(CODES)}")
                if code in self.values:
                    raise ReadingError(f"{path}:{number}: second reading for code {code}")
                try:
                    self.values[code] = check_reading(code, fields[1])
                except ReadingError as problem:
                    raise ReadingError(f"{path}:{number}: {problem}") from None

    def __call__(self, code):
        if code not in self.values:
            raise ReadingError(f"{self.path}: no reading for code {code}; set TRIM[3:0] = "
                               f"{code:0{BITS}b}, read IBIAS_TEST and add '{code} <amperes>' to the record")
        return self.values[code]


def bias_deck(title, header, netlist, code, enable, probe, settle=1e-6):
    """Transient from the off state, so the start-up circuit brings the core up."""
    bits = [(code >> bit) & 1 for bit in range(BITS)]
    bias_en, test_bias = ("{vdd}", "0") if enable == "bias_en" else ("0", "{vdd}")
    window = (0.8 * settle, settle)
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        "",
        "vdda vdda 0 {vdd}",
        f"ven en_src 0 pwl(0 0 10n 0 10.2n {bias_en})",
        "ren en_src bias_en 50",
        f"vtb tb_src 0 pwl(0 0 10n 0 10.2n {test_bias})",
        "rtb tb_src test_bias 50",
    ]
    for bit in reversed(range(BITS)):
        lines.append(f"vtrim{bit} trim{bit} 0 {'{vdd}' if bits[bit] else '0'}")
    lines += [
        f"vpin ibias_test 0 {TEST_PIN_VOLTAGE}",
        "viout iout 0 {vdd-0.7}",
        "xdut bias_en test_bias trim3 trim2 trim1 trim0 ibias_test iout vdda 0 bias_gen",
        "",
        ".control",
        "set num_threads=1",
        "option method=gear",
        f"tran 1n {settle:g} 0 5n",
        f"meas tran sink avg i({probe}) from={window[0]:g} to={window[1]:g}",
        "let amperes = -sink",
        'echo "amperes = $&amperes"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulated_amperes(deck, path):
    """Writes a bias deck to path, runs it and returns the current that it prints."""
    with open(path, "w") as handle:
        handle.write(deck)
    return spice.figure(spice.run(path), "amperes", path)


class SpiceReadings:
    """IBIAS_TEST at 0.9 V with TEST_BIAS high, one ngspice run per code."""

    def __init__(self, header, netlist, workdir):
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.workdir = os.path.abspath(workdir)
        os.makedirs(self.workdir, exist_ok=True)

    def __call__(self, code):
        deck = bias_deck(f"IBIAS_TEST reading at code {code}", self.header, self.netlist,
                         code, "test_bias", "vpin")
        return simulated_amperes(deck, os.path.join(self.workdir, f"test_code{code:02d}.sp"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", metavar="READINGS", help="tester record of 'code amperes' lines")
    parser.add_argument("--readings", metavar="FILE", help="the same record, by option")
    parser.add_argument("--spice", nargs=2, metavar=("HEADER", "NETLIST"),
                        help="simulate the readings: model header and cell netlist to include, with the "
                             "sign-off's ngspice start-up file in $SPICE_USERINIT_DIR")
    parser.add_argument("--workdir", default="build/trim", help="folder for simulation decks")
    args = parser.parse_args(argv)
    sources = [given for given in (args.record, args.readings, args.spice) if given]
    if len(sources) != 1:
        print("trim: give exactly one of READINGS, --readings FILE or --spice HEADER NETLIST", file=sys.stderr)
        return 2
    args.readings = args.readings or args.record

    try:
        if args.readings:
            read = FileReadings(args.readings)
        else:
            read = SpiceReadings(args.spice[0], args.spice[1], args.workdir)
        result = search(read)
    except (ReadingError, spice.SimulationError, OSError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1

    for code in sorted(result.readings):
        print(f"code {code:2d}  {result.readings[code] * 1e6:8.3f} uA")
    print(f"fuse code = {result.code} (TRIM[3:0] = {result.bits}), "
          f"{result.current * 1e6:.3f} uA, {result.error_pct:.2f}% from nominal")
    return 0


if __name__ == "__main__":
    sys.exit(main())
