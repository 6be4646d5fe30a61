#!/usr/bin/env python3
"""CPU time of each bench at tt, on the extracted core and on the schematic, and of a whole CI run.

Runs `signoff sim CONFIG BENCH --corner tt` for every bench of the configuration, once as configured (the
drawn cells extracted) and once with --schematic, and takes the CPU time (user and system) of each from
the operating system's accounting of the finished process and all that it waited for. The table goes into
a document between the run-times markers. The CI figures are read from the log of `time .ci/run`: the
wall time from bash's "real" line and the CPU time from the two lines that follow "cpu time of this run".
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from results_table import TableError, replace_block
from signoff_sim import SimError, sim

BEGIN = "<!-- run times, written by scripts/bench_times.py -->"
END = "<!-- end of run times -->"
WORK = Path("build/times")


class TimesError(ValueError):
    pass


def benches(config):
    data = tomllib.loads(Path(config).read_text())
    names = [bench["name"] for bench in data.get("bench", [])]
    if not names:
        raise TimesError(f"{config}: no [[bench]]")
    return names


def minutes_seconds(text):
    """Seconds of a time printed as 1m2.345s."""
    match = re.fullmatch(r"(\d+)m(\d+(?:\.\d+)?)s", text.strip())
    if not match:
        raise TimesError(f"{text!r} is not a time of the form 1m2.345s")
    return 60 * int(match.group(1)) + float(match.group(2))


def ci_times(log_text):
    """Wall and CPU seconds of a CI run from the log of `time .ci/run`."""
    lines = log_text.splitlines()
    wall = [line.split()[1] for line in lines if re.match(r"real\s+\S+$", line)]
    if len(wall) != 1:
        raise TimesError(f"expected one 'real' line in the log, found {len(wall)}")
    try:
        start = lines.index("cpu time of this run (user, system; shell, then children):")
        shell, children = lines[start + 1].split(), lines[start + 2].split()
    except (ValueError, IndexError):
        raise TimesError("the log has no complete 'cpu time of this run' section") from None
    if len(shell) != 2 or len(children) != 2:
        raise TimesError("the cpu time lines must each hold a user and a system time")
    cpu = sum(minutes_seconds(field) for field in shell + children)
    return minutes_seconds(wall[0]), cpu


def run_bench(config, bench, schematic):
    out = WORK / (bench + ("-schematic" if schematic else ""))
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    out.parent.mkdir(parents=True, exist_ok=True)
    return sim(command, str(out) + ".log")


def read_times(log_text):
    """The bench rows of an earlier run of this script, from the lines that it printed."""
    rows = []
    for line in log_text.splitlines():
        match = re.fullmatch(r"(\w+): (\d+) s extracted, (\d+) s schematic", line.strip())
        if match:
            rows.append((match.group(1), float(match.group(2)), float(match.group(3))))
        elif line.strip():
            raise TimesError(f"unexpected line in the times log: {line!r}")
    if not rows:
        raise TimesError("the times log holds no bench")
    return rows


def untimed(rows, names):
    """Benches of the configuration that the rows do not hold; a row for an unknown bench is an error."""
    timed = [bench for bench, _, _ in rows]
    if len(set(timed)) != len(timed):
        raise TimesError("a bench is timed twice")
    unknown = sorted(set(timed) - set(names))
    if unknown:
        raise TimesError(f"the times name benches that the configuration lacks: {', '.join(unknown)}")
    return [name for name in names if name not in timed]


def table(rows, ci, run_name, ci_run="", missing=()):
    out = ["",
           f"CPU time of each bench at tt (all its runs, mismatch samples included), from {run_name}. The",
           "extracted column simulates the drawn opamp and capacitor pairs from their extracted netlists, as the",
           "sign-off does; the schematic column runs the same bench with --schematic.", "",
           "| Bench | Extracted (CPU s) | Schematic (CPU s) | Growth |", "|---|---|---|---|"]
    for bench, extracted, schematic in rows:
        growth = f"{extracted / schematic:.2f} x" if schematic > 0 else "-"
        out.append(f"| {bench} | {extracted:.0f} | {schematic:.0f} | {growth} |")
    if missing:
        out += ["", f"The runs named above did not time {', '.join(missing)}."]
    if ci:
        wall, cpu = ci
        out += ["", f"The whole CI run ({ci_run}, 8 cores) took {wall / 60:.1f} min of wall time and "
                f"{cpu / 60:.0f} CPU-min."]
    return "\n".join(out) + "\n\n"


def place(document, text):
    path = Path(document)
    path.write_text(replace_block(path.read_text(), text, BEGIN, END))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/adc.toml")
    parser.add_argument("--ci-log", help="log of `time .ci/run` on a clean clone")
    parser.add_argument("--ci-run", default="", help="names the CI run of --ci-log")
    parser.add_argument("--run", required=True, help="names the runs, for example the revision")
    parser.add_argument("--document", default="README.md")
    parser.add_argument("--from-log", help="take the bench times from the printed lines of an earlier run")
    parser.add_argument("--benches", help="time only these benches, separated by commas")
    args = parser.parse_args(argv)
    try:
        if args.from_log:
            rows = read_times(Path(args.from_log).read_text())
        else:
            names = benches(args.config)
            if args.benches:
                chosen = [name.strip() for name in args.benches.split(",") if name.strip()]
                unknown = sorted(set(chosen) - set(names))
                if not chosen or unknown:
                    raise TimesError(f"--benches names no bench of {args.config}: {', '.join(unknown) or 'none given'}")
                names = [name for name in names if name in chosen]
            rows = []
            for bench in names:
                extracted = run_bench(args.config, bench, False)
                schematic = run_bench(args.config, bench, True)
                rows.append((bench, extracted, schematic))
                print(f"{bench}: {extracted:.0f} s extracted, {schematic:.0f} s schematic", flush=True)
        ci = ci_times(Path(args.ci_log).read_text()) if args.ci_log else None
        if ci and not args.ci_run:
            raise TimesError("--ci-log needs --ci-run to name the run")
        missing = untimed(rows, benches(args.config))
        place(args.document, table(rows, ci, args.run, args.ci_run, missing))
    except (TimesError, TableError, SimError, OSError, KeyError) as problem:
        print(f"bench_times: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
