"""ngspice runs of the block decks and the figures read from their logs."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def figure(text, name, source="log"):
    """The one 'name = number' line of a log, as a finite float."""
    found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)(?:[ \t].*)?$", text, re.M)
    if len(found) != 1:
        raise SimulationError(f"{source}: expected one '{name} = ...' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"{source}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{source}: {name} = {found[0]} is not finite")
    return value


def figures(text, names, source="log"):
    return {name: figure(text, name, source) for name in names}


def check_log(text, status, source):
    if status != 0:
        raise SimulationError(f"{source}: ngspice exited with {status}")
    if re.search(r"^[ \t]*(error|fatal)\b", text, re.M | re.I):
        line = re.search(r"^[ \t]*(error|fatal)\b.*$", text, re.M | re.I).group(0).strip()
        raise SimulationError(f"{source}: {line[:160]}")
    failed = re.search(r"^[ \t]*(\w+)[ \t]*=[ \t]*failed\b|^.*\bmeas\w*\b.*\bfailed!", text, re.M | re.I)
    if failed:
        raise SimulationError(f"{source}: a measure failed: {failed.group(0).strip()[:120]}")
    if re.search(r"timestep too small|singular matrix|no convergence|simulation\(s\) aborted", text, re.I):
        raise SimulationError(f"{source}: the simulation did not converge")


def start_up_file():
    """The sign-off's ngspice start-up file (one thread, the kit's compatibility mode), which a command
    bench finds through SPICE_USERINIT_DIR; a deck run without it would not be the sign-off's simulation."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder or not (Path(folder) / ".spiceinit").is_file():
        raise SimulationError("no ngspice start-up file: SPICE_USERINIT_DIR names no folder with a .spiceinit")
    return Path(folder) / ".spiceinit"


def run(deck_path):
    """Runs one deck in its own folder and returns its log."""
    start_up_file()
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        # line-buffered, so that a message on stderr never lands inside a printed number
        status = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = log_path.read_text(errors="replace")
    check_log(text, status, log_path)
    return text


def run_all(deck_paths, jobs=2):
    """Runs decks at most jobs at a time; the logs come back in order."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, deck_paths))


def read_table(path):
    """Columns of a wrdata table whose first line names them (set wr_vecnames), by name; every value a
    finite number and every line as long as the names."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no table")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise SimulationError(f"{path}: the first line names no columns")
    if len(set(names)) < len(names):
        raise SimulationError(f"{path}: a column is named twice")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if len(row) != len(names):
            raise SimulationError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        rows.append(row)
    if not rows:
        raise SimulationError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: a value is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def write_deck(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path
