"""Linearity from a ramp histogram."""

import numbers
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np


class LinearityError(Exception):
    """A code record from which the linearity can't be taken."""


class Linearity(NamedTuple):
    """The worst DNL and INL as magnitudes in LSB, the codes at which they
    occur, and the figures at every code.

    dnl and inl are indexed by code. dnl holds codes 1 to 2**bits - 2 and inl
    codes 1 to 2**bits - 1. The end codes where a figure is undefined hold NaN.
    """
    dnl_lsb: float
    dnl_code: int
    inl_lsb: float
    inl_code: int
    dnl: np.ndarray
    inl: np.ndarray


_DECIMAL = re.compile(r"[0-9]+")


def read_codes(path, bits=8):
    """Return the codes of a record written as one decimal integer a line."""
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path}: no such code record")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise LinearityError(f"{path}: not a text file") from None
    if not lines:
        raise LinearityError(f"{path}: empty code record")

    top = 2**bits - 1
    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not _DECIMAL.fullmatch(text) or int(text) > top:
            raise LinearityError(f"{path}:{number}: not a code from 0 to {top}: {line!r}")
        codes.append(int(text))
    return codes


def histogram(codes, bits=8):
    """Hits of every code, for a ramp that over-ranges at both ends."""
    codes = np.asarray(codes)
    top = 2**bits - 1
    if codes.ndim != 1 or codes.size == 0:
        raise LinearityError("no codes")
    if codes.dtype.kind not in "iu":
        raise LinearityError(f"codes must be integers, not {codes.dtype}")
    if codes.min() < 0 or codes.max() > top:
        raise LinearityError(f"codes run from {codes.min()} to {codes.max()}, outside 0 to {top}")

    hits = np.bincount(codes, minlength=top + 1)
    for end in (0, top):
        if hits[end] == 0:
            raise LinearityError(f"code {end} has no hits, so the ramp did not over-range "
                                 "or the record is truncated")
    return hits


def linearity(codes, bits=8, min_hits=20):
    """DNL and end-point INL of a ramp record, in LSB.

    Codes 0 and 2**bits - 1 are the over-range end bins and are left out.
    DNL[k] = hits[k] / W - 1 for codes 1 to 2**bits - 2, where W is the mean
    of their hits. The transition level T[k], at which the code goes from k - 1
    to k, is the number of hits below code k divided by W. INL[k] is T[k] less
    the straight line through T[1] and T[2**bits - 1], for k = 1 to 2**bits - 1,
    so it is zero at both ends and equals the sum of DNL over codes 1 to k - 1.
    A positive INL[k] means that code k starts at a higher input than the line.
    """
    hits = histogram(codes, bits)
    top = len(hits) - 1
    width = hits[1:top].mean()
    if width < min_hits:
        raise LinearityError(f"{width:.1f} hits a code on average, at least {min_hits} are needed")

    # Find DNL of the inner codes
    dnl = np.full(top + 1, np.nan)
    dnl[1:top] = hits[1:top] / width - 1

    # Remove the end-point line from the transition levels
    level = np.cumsum(hits)[:-1] / width
    line = level[0] + np.arange(top) * ((level[-1] - level[0]) / (top - 1))
    inl = np.full(top + 1, np.nan)
    inl[1:] = level - line

    # Pick the worst of each
    dnl_code = int(np.nanargmax(np.abs(dnl)))
    inl_code = int(np.nanargmax(np.abs(inl)))
    return Linearity(float(abs(dnl[dnl_code])), dnl_code, float(abs(inl[inl_code])), inl_code, dnl, inl)


def transitions(codes, start_lsb, stop_lsb, bits=8):
    """Transition levels in LSB of the input, for a ramp that runs linearly
    from start_lsb to stop_lsb over the record.

    T[k] = start_lsb + (stop_lsb - start_lsb) * (hits below code k) / N for
    k = 1 to 2**bits - 1, in an array indexed by code. Code 0 has no lower
    transition and holds NaN.
    """
    if not stop_lsb > start_lsb:
        raise LinearityError(f"ramp from {start_lsb:g} to {stop_lsb:g} LSB does not rise")
    hits = histogram(codes, bits)
    levels = np.full(len(hits), np.nan)
    levels[1:] = start_lsb + (stop_lsb - start_lsb) * np.cumsum(hits)[:-1] / hits.sum()
    return levels


def model_gap_lsb(model_code, transistor_code, bits=8):
    """Absolute difference of the model's code and the transistors' code."""
    top = 2**bits - 1
    for code in (model_code, transistor_code):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise LinearityError(f"code {code!r} is not an integer")
        if not 0 <= code <= top:
            raise LinearityError(f"code {code} is outside 0 to {top}")
    return abs(int(model_code) - int(transistor_code))
