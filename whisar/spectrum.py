"""Spectrum of a coherent sine."""

import math
import numbers

import numpy as np


class SpectrumError(Exception):
    """A record from which the spectrum figures can't be taken."""


def sndr_db(codes, cycles):
    """SNDR in dB of a record that holds exactly cycles periods of a sine.

    The record is taken with a rectangular window, so cycles must be coprime
    with the record length N and below N/2. The signal is the power in bin
    cycles, and noise and distortion are the power in every other bin but DC.
    """
    samples = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise SpectrumError(f"record of {samples.size} samples, at least 64 are needed")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds a sample that is not finite")
    length = len(samples)
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral):
        raise SpectrumError(f"cycles {cycles!r} is not an integer")
    if not 0 < cycles < length / 2:
        raise SpectrumError(f"{cycles} cycles in {length} samples is not between 0 and Nyquist")
    if math.gcd(cycles, length) != 1:
        raise SpectrumError(f"{cycles} cycles and {length} samples are not coprime")

    # Fold the bins below Nyquist into one-sided power
    power = np.abs(np.fft.rfft(samples)) ** 2 / length**2
    power[1:(length + 1) // 2] *= 2

    # Split the signal from the rest
    signal = power[cycles]
    rest = power.copy()
    rest[[0, cycles]] = 0
    largest = int(np.argmax(rest))
    if rest[largest] >= signal:
        raise SpectrumError(f"bin {largest} is at least as large as the signal bin {cycles}")
    if rest.sum() == 0:
        raise SpectrumError("record holds no noise, so SNDR is unbounded")
    return 10 * math.log10(signal / rest.sum())


def sfdr_db(codes, cycles):
    """SFDR in dB of the same record: the signal bin against the largest other bin but DC."""
    samples = np.asarray(codes, dtype=float)
    sndr_db(samples, cycles)
    length = len(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2 / length**2
    power[1:(length + 1) // 2] *= 2
    rest = power.copy()
    rest[[0, cycles]] = 0
    return 10 * math.log10(power[cycles] / rest.max())


def enob(sndr_db):
    """Effective number of bits of an SNDR in dB."""
    if not math.isfinite(sndr_db):
        raise SpectrumError(f"SNDR {sndr_db!r} is not finite")
    return (sndr_db - 1.76) / 6.02
