#!/usr/bin/env python3
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import trim  # noqa: E402
from model import spice  # noqa: E402


def master_current(header, netlist, workdir, code):
    deck = trim.bias_deck(f"master current at code {code}", header, netlist, code, "bias_en", "viout")
    return trim.simulated_amperes(deck, os.path.join(workdir, f"master_code{code:02d}.sp"))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]

    try:
        result = trim.search(trim.SpiceReadings(header, netlist, workdir))
        master = master_current(header, netlist, workdir, result.code)
    except (trim.ReadingError, spice.SimulationError, OSError) as problem:
        print(f"trim bench: {problem}", file=sys.stderr)
        return 1

    for code in sorted(result.readings):
        print(f"reading code {code:2d}: {result.readings[code] * 1e6:.3f} uA")
    print(f"untrimmed_test_ua = {result.readings[8] * 1e6:.4f}")
    print(f"test_ua = {result.current * 1e6:.4f}")
    print(f"master_ua = {master * 1e6:.4f}")
    print(f"code = {result.code}")
    print(f"bias_error_pct = {abs(master - trim.NOMINAL) / trim.NOMINAL * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
