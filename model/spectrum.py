"""Coherent sine input and the SNDR of the codes it gives."""

import math

import numpy as np


def coherent_cycles(samples, rate, near):
    """Odd number of whole cycles in the record whose frequency lies nearest below near (Hz), so every
    sample falls on its own phase."""
    cycles = int(math.floor(near / rate * samples))
    if cycles % 2 == 0:
        cycles -= 1
    if cycles < 1:
        raise ValueError(f"no odd cycle count below {near:g} Hz in {samples} samples at {rate:g} S/s")
    return cycles


def sine(samples, cycles, amplitude, rate, phase=0.3):
    """Input and its slope at the sampling instants."""
    time = np.arange(samples) / rate
    omega = 2 * math.pi * cycles / samples * rate
    return amplitude * np.sin(omega * time + phase), amplitude * omega * np.cos(omega * time + phase)


def sndr_db(codes, cycles):
    """Signal to noise and distortion of a coherent record, from every bin but DC and the signal."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise ValueError("the record is not a list of at least 16 codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError("a code is not finite")
    samples = codes.size
    if not 0 < cycles < samples / 2:
        raise ValueError(f"{cycles} cycles do not fit below Nyquist in {samples} samples")
    spectrum = np.abs(np.fft.rfft(codes)) ** 2
    # one-sided power: every bin counts twice except DC and, for an even record, Nyquist
    weight = np.full(spectrum.size, 2.0)
    weight[0] = 1.0
    if samples % 2 == 0:
        weight[-1] = 1.0
    power = weight * spectrum
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if signal <= 0:
        raise ValueError("the record holds no signal")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def worst(figures):
    """Lowest of a set of figures; a missing or non-finite one is an error, never a pass."""
    figures = list(figures)
    if not figures:
        raise ValueError("no figures to take the worst of")
    for value in figures:
        if value is None or not math.isfinite(value):
            raise ValueError(f"figure {value!r} is not a number")
    return min(figures)
