#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, and the untrimmed converter.

Writes doc/crossings.rst. The crossing corners are added to a copy of the sign-off configuration, which
keeps every row except those with their own conditions (at) or mismatch samples.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from results_table import TableError, badness, limit_text, load_rows, number, read_values, worst
from signoff_sim import SimError, check, sim

CONFIG = Path("signoff/adc.toml")
WORK = Path("build/crossings")
BENCHES = ["residue", "loop", "opamp_hold", "noise", "startup", "trim", "switch", "comparator", "clockgen", "offstate"]
CROSSINGS = {
    "slow_cold": "ss, 1.7 V, -40 C, resistors and capacitors high",
    "fast_hot_low_supply": "ff, 1.7 V, 125 C, resistors and capacitors low",
    "slow_hot": "ss, 1.7 V, 125 C, resistors and capacitors high",
    "slow_passives_low": "ss, 1.7 V, -40 C, resistors and capacitors low",
    "fast_passives_high": "ff, 1.9 V, 125 C, resistors and capacitors high",
}
CORNERS = """
[[corner]]
name = "fast_hot_low_supply"
process = "ff"
vdd = 1.7
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.7
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "slow_passives_low"
process = "ss"
vdd = 1.7
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "fast_passives_high"
process = "ff"
vdd = 1.9
temp = 125
res = "high"
cap = "high"
"""
UNTRIMMED = ["tt", "slow_cold", "fast_hot"]


def crossing_config(text):
    """The sign-off configuration less faults and rows with conditions or samples, plus the crossings."""
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    kept = []
    for block in blocks:
        if block.startswith("[[fault]]"):
            continue
        if block.startswith("[[spec]]") and re.search(r"(?m)^(at|samples) *=", block):
            continue
        kept.append(block)
    return "".join(kept).rstrip() + "\n" + CORNERS


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append("   * - " + line[0])
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def cell(spec, values):
    """The worst value of a row at one crossing, marked where it misses the row's limit."""
    if not values:
        return ""
    value = worst(spec, values)
    return number(value) + ("" if badness(spec, value) <= 0 else " (missed)")


def document(rows, values, untrimmed, revision, commands, closings=()):
    found = {}
    for name, corner, value, netlist in values:
        found.setdefault(name, {}).setdefault(corner, []).append(value)
    lines = []
    for name, spec in rows.items():
        # a row that the specification sets at named corners alone has no limit at the crossings
        if name in found and "corners" not in spec:
            lines.append([name, limit_text(spec)] + [cell(spec, found[name].get(corner)) for corner in CROSSINGS])
    codes = {}
    for name, corner, value, _ in untrimmed:
        codes.setdefault(name, {}).setdefault(corner, []).append(value)
    untrimmed_lines = [[name, limit_text(rows[name])] + [cell(rows[name], codes[name].get(corner)) for corner in UNTRIMMED]
                       for name in ("converter", "converter_core_off") if name in codes]
    text = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once at the crossings of the specification's supply, temperature",
        "and process ranges, outside the sign-off. The table gives the worst figure of each row at each crossing.",
        "A figure marked missed fails the row's limit there. The drawn opamp and capacitor pairs are simulated",
        "from their extracted layout wherever a bench uses them, and the other blocks from their schematics; the",
        "closing line of each run names the blocks taken from schematics:",
        "",
    ]
    text += [f"- {closing}" for closing in closings]
    text += [
        "",
        "",
        "This page is written by scripts/crossings.py (`make crossings`) from the runs below, on revision",
        f"{revision}::",
        "",
    ]
    text += [f"    {command}" for command in commands]
    text += ["", "The crossings are:", ""]
    text += [f"- {name}: {description}" for name, description in CROSSINGS.items()]
    text += ["", list_table(["Row", "Limit"] + list(CROSSINGS), lines)]
    text += [
        "Untrimmed die",
        "-------------",
        "",
        "The converter at the nominal fuse code 8 at every corner, in place of the code that the trim procedure",
        "picks, shows that an untrimmed die still converts.",
        "",
        list_table(["Row", "Limit"] + UNTRIMMED, untrimmed_lines),
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", default="6")
    parser.add_argument("--output", default="doc/crossings.rst")
    parser.add_argument("--reuse-runs", action="store_true",
                        help="write the page from the runs already in build/crossings, after a change to the page alone")
    args = parser.parse_args(argv)
    try:
        WORK.mkdir(parents=True, exist_ok=True)
        config = WORK / "crossings.toml"
        config.write_text(crossing_config(CONFIG.read_text()))
        crossing_run = ["signoff", "sim", str(config), *BENCHES, "--corner", ",".join(CROSSINGS),
                        "--samples", "0", "-j", args.jobs, "--out", str(WORK / "crossings")]
        untrimmed_run = ["signoff", "sim", str(CONFIG), "converter", "--corner", ",".join(UNTRIMMED),
                         "--at", "trim_fixed=8", "-j", args.jobs, "--out", str(WORK / "untrimmed")]
        # the revision that made the runs, kept beside them for a page written again later
        stamp = WORK / "revision"
        if not args.reuse_runs:
            stamp.write_text(subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                            text=True).stdout.strip() or "unknown")
        logs = (WORK / "crossings.log", WORK / "untrimmed.log")
        for command, log in zip((crossing_run, untrimmed_run), logs):
            if args.reuse_runs:
                check(log.read_text(), None, log)
            else:
                sim(command, log)
        revision = stamp.read_text().strip()
        text = document(load_rows(config), read_values(WORK / "crossings" / "spec" / "values.csv"),
                        read_values(WORK / "untrimmed" / "spec" / "values.csv"), revision,
                        [" ".join(crossing_run), " ".join(untrimmed_run)],
                        [log.read_text().strip().splitlines()[-1] for log in logs])
        Path(args.output).write_text(text)
    except (SimError, TableError, OSError, KeyError, ValueError) as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
