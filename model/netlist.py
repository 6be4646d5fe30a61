"""Capacitors of the drawn capacitor pairs, read from the netlist that a run simulates."""

import math
import re
from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from .converter import Pair, Side

MIM = "sky130_fd_pr__cap_mim_m3_1"

# the kit's matching of cap_mim_m3_1: 0.47% divided by the square root of the area in square microns
MIM_MATCHING = 0.0047

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*", text.strip(),
                         re.I)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not finite")
    return value


@dataclass(frozen=True)
class Mim:
    name: str
    top: str
    bottom: str
    width: float
    length: float
    multiplier: float = 1.0


@dataclass(frozen=True)
class Fixed:
    name: str
    first: str
    second: str
    farads: float


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subcircuit(text, name="cap_pairs"):
    """Ports and capacitors of one subcircuit; anything else inside it is an error."""
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            start = index
            break
    if start is None:
        raise NetlistError(f"no subcircuit {name}")
    ports = [word.upper() for word in lines[start].split()[2:] if "=" not in word]
    elements = []
    for line in lines[start + 1:]:
        words = line.split()
        head = words[0].lower()
        if head == ".ends":
            break
        if head.startswith("x"):
            if len(words) < 4 or words[3].lower() != MIM:
                raise NetlistError(f"{name}: '{line[:60]}' is not a {MIM}")
            settings = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in settings or "l" not in settings:
                raise NetlistError(f"{name}: '{line[:60]}' has no w and l")
            multiplier = spice_number(settings.get("m", settings.get("mult", "1")))
            elements.append(Mim(words[0], words[1].upper(), words[2].upper(), spice_number(settings["w"]),
                                spice_number(settings["l"]), multiplier))
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{name}: '{line[:60]}' has no value")
            elements.append(Fixed(words[0], words[1].upper(), words[2].upper(), spice_number(words[3])))
        else:
            raise NetlistError(f"{name}: unexpected line '{line[:60]}'")
    else:
        raise NetlistError(f"{name}: the netlist ends before .ends")
    if not elements:
        raise NetlistError(f"{name}: no capacitors")
    return ports, elements


def unit_sizes(elements):
    return sorted({(element.width, element.length) for element in elements if isinstance(element, Mim)})


def capacitance_matrix(elements, unit_farads, rng=None):
    """Capacitance between every two nets. unit_farads maps (w, l) to the kit's capacitance of one
    device at the corner; rng draws each device's own mismatch."""
    matrix = defaultdict(float)
    for element in elements:
        if isinstance(element, Mim):
            first, second = element.top, element.bottom
            farads = unit_farads[(element.width, element.length)] * element.multiplier
            if rng is not None:
                sigma = MIM_MATCHING / math.sqrt(element.width * element.length * element.multiplier)
                farads *= 1 + sigma * rng.standard_normal()
        else:
            first, second, farads = element.first, element.second, element.farads
        if first == second:
            continue
        matrix[frozenset((first, second))] += farads
    return matrix


def between(matrix, first, second):
    return matrix.get(frozenset((first, second)), 0.0)


def pair_sides(matrix, pair):
    """Effective Cs, Cf and Cp of each side of pair A or B in its hold. A coupling from a top plate to the
    other side's bottom plate sees the opposite signal, so it counts against Cs or Cf, and the capacitance
    between the two top plates counts twice in the differential half circuit."""
    sides = {}
    for side, other in (("P", "N"), ("N", "P")):
        top, top_other = f"T{pair}{side}", f"T{pair}{other}"
        cs = between(matrix, top, f"BS{pair}{side}") - between(matrix, top, f"BS{pair}{other}")
        cf = between(matrix, top, f"BF{pair}{side}") - between(matrix, top, f"BF{pair}{other}")
        total = sum(farads for nets, farads in matrix.items() if top in nets)
        if cs <= 0 or cf <= 0:
            raise NetlistError(f"pair {pair} side {side.lower()}: Cs {cs:g} F, Cf {cf:g} F")
        sides[side] = Side(cs=cs, cf=cf, cp=total + between(matrix, top, top_other) - cs - cf)
    return Pair(p=sides["P"], n=sides["N"])


def check_ports(ports):
    wanted = ["TAP", "TAN", "TBP", "TBN", "BSAP", "BFAP", "BSAN", "BFAN", "BSBP", "BFBP", "BSBN", "BFBN", "VSS"]
    if ports != wanted:
        raise NetlistError(f"cap_pairs has ports {' '.join(ports)}, expected {' '.join(wanted)}")


def units_per_capacitor(elements):
    """Number of devices between each top plate and each bottom plate, to check the drawing's structure."""
    counts = defaultdict(float)
    for element in elements:
        if isinstance(element, Mim) and element.top != element.bottom:
            counts[(element.top, element.bottom)] += element.multiplier
    return dict(counts)


def pairs(elements, unit_farads, rng=None):
    matrix = capacitance_matrix(elements, unit_farads, rng)
    return pair_sides(matrix, "A"), pair_sides(matrix, "B")


def random_pairs(elements, unit_farads, seed):
    return pairs(elements, unit_farads, np.random.default_rng(seed))
