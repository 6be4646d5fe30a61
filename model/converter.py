"""The converter's equations: sampling, the residue holds, the comparators and the controller's sum."""

from dataclasses import dataclass, field, replace

import numpy as np

VREF = 0.6
VCM = 0.9
DIGITS = 10
HOLDS = DIGITS - 1
BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Side:
    cs: float
    cf: float
    cp: float = 0.0


@dataclass(frozen=True)
class Pair:
    p: Side
    n: Side


@dataclass(frozen=True)
class Settling:
    """Error of the stored residue against its static value: offset + slope * (static value - start), where
    start is the residue that the hold starts from."""
    offset: float = 0.0
    slope: float = 0.0


@dataclass(frozen=True)
class Tracking:
    """Input tracking of one side of pair A: fixed resistance in series with a switch whose on-resistance
    depends on the side's voltage, into the side's capacitance."""
    levels: np.ndarray
    switch_ohms: np.ndarray
    fixed_ohms: float
    capacitance: float

    def tau(self, level):
        # both bottom plates track through their own gate, so the pair sees half of one gate
        switch = np.interp(level, self.levels, self.switch_ohms)
        return (self.fixed_ohms + switch / 2) * self.capacitance


NOMINAL_SIDE = Side(cs=0.5e-12, cf=0.5e-12)
NOMINAL_PAIR = Pair(NOMINAL_SIDE, NOMINAL_SIDE)


@dataclass(frozen=True)
class Parameters:
    pair_a: Pair = NOMINAL_PAIR
    pair_b: Pair = NOMINAL_PAIR
    cp_external: float = 0.0
    gain: float = np.inf
    first: Settling = field(default_factory=Settling)
    later: Settling = field(default_factory=Settling)
    threshold_high: float = VREF / 4
    threshold_low: float = -VREF / 4
    sample_gain: float = 0.0
    sample_offset: float = 0.0
    tracking: Tracking = None
    ktc_rms: float = 0.0
    hold_rms: float = 0.0
    vref: float = VREF


def ideal():
    return Parameters()


def without_noise(parameters):
    return replace(parameters, ktc_rms=0.0, hold_rms=0.0)


def ktc_rms(temperature_c, side_capacitance):
    """Differential kT/C of one sampling event, both sides on their own capacitance."""
    kelvin = temperature_c + 273.15
    return np.sqrt(2 * BOLTZMANN * kelvin / side_capacitance)


def sample(vin, slope, parameters):
    """Differential voltage that pair A holds when its top plates open, for an input vin moving at slope."""
    vin = np.asarray(vin, dtype=float)
    slope = np.asarray(slope, dtype=float)
    tracked = vin
    tracking = parameters.tracking
    if tracking is not None:
        # a first-order tracker lags by its time constant, which follows each side's own level
        tau_p = tracking.tau(VCM + vin / 2)
        tau_n = tracking.tau(VCM - vin / 2)
        tracked = (vin / 2 - tau_p * slope / 2) - (-vin / 2 + tau_n * slope / 2)
    return tracked * (1 + parameters.sample_gain) + parameters.sample_offset


def static_hold(previous, digit, pair, parameters):
    """V(k) = (1 + Cs/Cf) V(k-1) - D(k) (Cs/Cf) Vref on each side, divided by 1 + 1/(A beta), where 1/beta is
    the mean over both sides of (Cs + Cf + Cp) / Cf and Cp holds the summing node's other capacitance."""
    half_ref = digit * parameters.vref / 2
    ideal_p = (1 + pair.p.cs / pair.p.cf) * previous / 2 - pair.p.cs / pair.p.cf * half_ref
    ideal_n = -(1 + pair.n.cs / pair.n.cf) * previous / 2 + pair.n.cs / pair.n.cf * half_ref
    inverse_beta = [(side.cs + side.cf + side.cp + parameters.cp_external) / side.cf for side in (pair.p, pair.n)]
    return (ideal_p - ideal_n) / (1 + (inverse_beta[0] + inverse_beta[1]) / 2 / parameters.gain)


def hold(previous, digit, pair, parameters, first):
    """Residue that the next pair stores: the static value with the settling error of the hold. The first
    hold starts from the opamp's off state (outputs clamped together), the later ones from the previous
    residue."""
    static = static_hold(previous, digit, pair, parameters)
    settling = parameters.first if first else parameters.later
    start = 0.0 if first else previous
    return static + settling.offset + settling.slope * (static - start)


def decide(v, parameters):
    v = np.asarray(v, dtype=float)
    high = v > parameters.threshold_high
    low = v < parameters.threshold_low
    return np.where(high, 1, np.where(low, -1, 0))


def raw_sum(digits):
    """R = sum of D(i) 2^(10 - i), digits D1 first along the last axis."""
    digits = np.asarray(digits)
    if digits.shape[-1] != DIGITS:
        raise ValueError(f"{digits.shape[-1]} digits, the converter makes {DIGITS}")
    if not np.all(np.isin(digits, (-1, 0, 1))):
        raise ValueError("a digit is not -1, 0 or +1")
    weights = 2 ** np.arange(DIGITS - 1, -1, -1)
    return np.sum(digits * weights, axis=-1)


def output_code(raw):
    """DOUT = (R + 1023) >> 1, clamped to 0 to 1023, as the controller does it."""
    code_sum = np.asarray(raw) + 1023
    return np.where(code_sum < 0, 0, np.where(code_sum > 2047, 1023, code_sum >> 1))


def convert(vin, parameters, slope=0.0, rng=None, trace=False):
    """Output codes for differential inputs vin (V) moving at slope (V/s); rng adds the noise."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    slope = np.broadcast_to(np.asarray(slope, dtype=float), vin.shape)
    if not np.all(np.isfinite(vin)) or not np.all(np.isfinite(slope)):
        raise ValueError("an input is not finite")

    residue = sample(vin, slope, parameters)
    if rng is not None and parameters.ktc_rms > 0:
        residue = residue + rng.normal(0.0, parameters.ktc_rms, vin.shape)

    digits = [decide(residue, parameters)]
    residues = [residue]
    for index in range(HOLDS):
        pair = parameters.pair_a if index % 2 == 0 else parameters.pair_b
        residue = hold(residue, digits[-1], pair, parameters, first=index == 0)
        if rng is not None and parameters.hold_rms > 0:
            residue = residue + rng.normal(0.0, parameters.hold_rms, vin.shape)
        residues.append(residue)
        digits.append(decide(residue, parameters))

    digits = np.stack(digits, axis=-1)
    codes = output_code(raw_sum(digits))
    if trace:
        return codes, digits, np.stack(residues, axis=-1)
    return codes
