"""Measurements on converter waveforms."""

import math

from whisar.wrdata import TableError


class MeasureError(Exception):
    """A waveform from which the figure can't be taken."""


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    edges = []
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def falling_edges(time, signal, threshold):
    """Times at which signal crosses threshold downwards, linearly interpolated."""
    return rising_edges(time, [-value for value in signal], -threshold)


def step_time(time, signal, before, after):
    """The one time at which signal crosses halfway from level before to level after."""
    halfway = (before + after) / 2
    if after > before:
        crossings = rising_edges(time, signal, halfway)
    else:
        crossings = falling_edges(time, signal, halfway)
    if len(crossings) != 1:
        raise MeasureError(f"the signal crosses {halfway:.4f} V {len(crossings)} times, not once")
    return crossings[0]


def value_at(time, signal, when):
    """Signal at time when, linearly interpolated."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} s is outside the record {time[0]:g} s to {time[-1]:g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return signal[low]
    fraction = (when - time[low]) / span
    return signal[low] + fraction * (signal[high] - signal[low])


def logic_level(voltage, vdd):
    """0 or 1 for a settled logic voltage; anything between 20% and 80% of vdd is an error."""
    if voltage <= 0.2 * vdd:
        return 0
    if voltage >= 0.8 * vdd:
        return 1
    raise MeasureError(f"{voltage:.3f} V is no logic level at vdd = {vdd:g} V")


def decode_code(time, done, bits, vdd, which=1, delay=250e-9):
    """The output code at the which-th rising edge of done.

    bits lists the data waveforms MSB first. Each is read delay seconds after
    done rises, inside the one-clock done pulse.
    """
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd:g}")
    if not bits:
        raise MeasureError("no data bits")
    edges = rising_edges(time, done, vdd / 2)
    if len(edges) < which:
        raise MeasureError(f"done rose {len(edges)} times, conversion {which} never finished")
    when = edges[which - 1] + delay
    if logic_level(value_at(time, done, when), vdd) != 1:
        raise MeasureError(f"done fell within {delay * 1e9:.0f} ns of rising")
    code = 0
    for bit in bits:
        code = 2 * code + logic_level(value_at(time, bit, when), vdd)
    return code


def code_error(code, vin_lsb):
    """Code minus the ideal code floor(vin_lsb), in LSB."""
    if not 0 <= vin_lsb < 256:
        raise MeasureError(f"input {vin_lsb:g} LSB is outside the range 0 to 256")
    return code - math.floor(vin_lsb)


def highest_over(signal, reference):
    """Largest excess of signal over reference, sample by sample (negative when always below)."""
    if not signal or len(signal) != len(reference):
        raise MeasureError(f"{len(signal)} signal samples against {len(reference)} reference samples")
    return max(value - limit for value, limit in zip(signal, reference))


def lowest_over(signal, reference):
    """Smallest excess of signal over reference, sample by sample (negative when it dips below)."""
    if not signal or len(signal) != len(reference):
        raise MeasureError(f"{len(signal)} signal samples against {len(reference)} reference samples")
    return min(value - limit for value, limit in zip(signal, reference))


def average_power(time, powers, start, stop):
    """Mean of the summed power waveforms from start to stop, by the trapezoid rule."""
    if not stop > start:
        raise MeasureError(f"window {start:g} s to {stop:g} s is empty")
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasureError(f"window {start:g} s to {stop:g} s is outside the record")
    total = [sum(values) for values in zip(*powers)]
    energy = 0.0
    points = [(start, value_at(time, total, start))]
    points += [(t, p) for t, p in zip(time, total) if start < t < stop]
    points.append((stop, value_at(time, total, stop)))
    for (t0, p0), (t1, p1) in zip(points, points[1:]):
        energy += 0.5 * (p0 + p1) * (t1 - t0)
    return energy / (stop - start)


__all__ = ["MeasureError", "TableError", "rising_edges", "falling_edges", "value_at", "logic_level",
           "step_time", "decode_code", "code_error", "highest_over", "lowest_over", "average_power"]
