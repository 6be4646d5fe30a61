#!/usr/bin/env python3
"""Results table of the README and datasheet, written from spec/values.csv of one sign-off run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]
BEGIN = "<!-- results table, written by scripts/results_table.py -->"
END = "<!-- end of results table -->"


class TableError(ValueError):
    pass


def read_config(config):
    """A configuration and the files that it includes, the included ones first."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config}: no configuration")
    data = tomllib.loads(config.read_text())
    # as in the sign-off, paths are relative to the project's root, where the scripts run
    return (read_config(data["include"]) if data.get("include") else []) + [data]


def entries(config, table):
    """Entries of one table ([[spec]], [[bench]] or [[corner]]) across a configuration, by name."""
    return {entry["name"]: entry for data in read_config(config) for entry in data.get(table, [])}


def load_rows(config):
    """Rows of a configuration and the files it includes, by name."""
    return entries(config, "spec")


def load_benches(config):
    """Bench entries of a configuration and the files it includes, by name."""
    return entries(config, "bench")


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no values file")
    values = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: expected the columns row, where, value, unit and netlist")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {value} is not finite")
            where = (record["where"] or "").split()
            if not where:
                raise TableError(f"{path}:{number}: no corner")
            values.append((record["row"], where[0], value, record["netlist"]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def badness(spec, value):
    """How far a value lies toward or past its limit; the worst value has the largest."""
    scores = []
    if "max" in spec:
        scores.append(value - spec["max"])
    if "min" in spec:
        scores.append(spec["min"] - value)
    if not scores:
        raise TableError(f"row {spec['name']} has no limit")
    return max(scores)


def worst(spec, values):
    return max(values, key=lambda value: badness(spec, value))


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def number(value):
    return f"{value:.4g}"


def extracted_cells(spec_dir, bench):
    """The cells that a bench simulated from their extracted layout, from the headers of its run folders."""
    files = sorted(Path(spec_dir, bench).glob("*/cells.spice"))
    if not files:
        raise TableError(f"{Path(spec_dir, bench)}: no run folder with cells.spice")
    names = set()
    for path in files:
        names.update(re.findall(r"(?m)^\* (\w+), extracted by ", path.read_text()))
    return names


def runs_rtl(spec_dir, bench, entry):
    """Whether a bench runs RTL alone: a command that names no cell, whose runs simulated none."""
    if "command" not in entry or "cell" in entry:
        return False
    return not any(".subckt" in path.read_text().lower()
                   for path in Path(spec_dir, bench).glob("*/cells.spice"))


def netlist_label(netlists, extracted, spec=None):
    """What a row simulated: the cells taken from layout, and whether any block came from its schematic.

    extracted is None for a bench that simulated no cell. A row judged on the model says so ahead of the
    netlists that gave the model its parameters."""
    if extracted is None:
        return "RTL"
    if not extracted:
        label = ", ".join(sorted(netlists))
    else:
        label = ", ".join(sorted(extracted)) + " extracted"
        label += ", other blocks schematic" if "schematic" in netlists else ""
    if spec is not None and "(model)" in spec.get("about", ""):
        label = "model, parameters from " + label
    return label


def table(rows, values, extracted=None):
    """The results table; extracted maps a row to the cells that its bench simulated from layout."""
    found = {}
    for name, corner, value, netlist in values:
        if name not in rows:
            raise TableError(f"values name a row {name!r} that the configuration does not have")
        if corner not in CORNERS:
            raise TableError(f"row {name}: unknown corner {corner!r}")
        entry = found.setdefault(name, {"netlists": set(), "corners": {}})
        entry["netlists"].add(netlist)
        entry["corners"].setdefault(corner, []).append(value)
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Netlist |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name in rows:
        if name not in found:
            continue
        spec = rows[name]
        cells = []
        for corner in CORNERS:
            corner_values = found[name]["corners"].get(corner)
            cells.append(number(worst(spec, corner_values)) if corner_values else "")
        netlist = netlist_label(found[name]["netlists"], (extracted or {}).get(name, set()), spec)
        title = name + (" (stretch)" if spec.get("stretch") else "")
        lines.append(f"| {title} | {limit_text(spec)} | " + " | ".join(cells) + f" | {netlist} |")
    return "\n".join(lines) + "\n"


def replace_block(text, block, begin=BEGIN, end=END):
    """The text with what stands between its one pair of markers replaced by the block."""
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"the document needs one pair of the markers {begin} and {end}")
    return pattern.sub(lambda match: begin + "\n" + block + end, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--config", default="signoff/adc.toml")
    parser.add_argument("--run", required=True, help="the command and revision that made the values")
    parser.add_argument("--document", help="write the table between the markers of this file")
    args = parser.parse_args(argv)
    try:
        rows = load_rows(args.config)
        benches = load_benches(args.config)
        values = read_values(args.values)
        spec_dir = Path(args.values).parent
        extracted = {}
        for name in {value[0] for value in values}:
            if name not in rows or "figure" not in rows[name]:
                raise TableError(f"row {name!r} has no figure in {args.config}")
            bench = rows[name]["figure"].split(".")[0]
            if bench not in benches:
                raise TableError(f"row {name!r}: no bench {bench!r} in {args.config}")
            names = extracted_cells(spec_dir, bench)
            extracted[name] = None if runs_rtl(spec_dir, bench, benches[bench]) else names
        block = f"From `{args.run}`.\n\n" + table(rows, values, extracted)
        if args.document:
            path = Path(args.document)
            path.write_text(replace_block(path.read_text(), block))
        else:
            sys.stdout.write(block)
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as problem:
        print(f"results_table: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
