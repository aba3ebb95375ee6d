"""Rail margins, tracking error and codes of the step bench."""

import math
import sys

from whisar.convert_post import BITS
from whisar.measure import (MeasureError, code_error, decode_code, falling_edges, highest_over,
                            lowest_over, rising_edges, step_time, value_at)
from whisar.post import run
from whisar.wrdata import column

# The top plate's charge is fixed when the reset switch opens at F1. Reading
# 2 ns before tp_on's midpoint takes the tracked level ahead of the switch's
# charge injection, which the hold node mirrors and which is no tracking error.
SAMPLE_LEAD = 2e-9

PLATES = [f"b{bit}" for bit in "76543210t"]


def step_levels(vdd, direction):
    """Input source voltage before and after the step, and the new input in LSB."""
    if direction not in (-1, 1):
        raise MeasureError(f"direction must be 1 or -1, got {direction:g}")
    new_lsb = 128 + direction * 126.5
    return vdd / 2 - direction * (vdd / 2 + 0.05), new_lsb * vdd / 256, new_lsb


def clamped_code(volts, lsb):
    """The ideal code of an input that may lie outside the range."""
    return min(255, max(0, math.floor(volts / lsb)))


def progress_done(f1_edges, done_edges, stepped, sampled):
    """The done of the conversion that the step met, or None.

    That conversion sampled at the last F1 before the step and finishes after
    the step but before the next F1. A step while tracking or idle meets none,
    and neither does one whose conversion a reset abandoned.
    """
    earlier = [edge for edge in f1_edges if edge < stepped]
    if not earlier:
        return None
    finished = [edge for edge in done_edges if edge > earlier[-1]]
    if not finished or not stepped < finished[0] < sampled:
        return None
    return finished[0]


def figures(table, vdd, direction, until_done):
    """Return the step bench's figures as (name, value) pairs."""
    if until_done not in (0, 1):
        raise MeasureError(f"until_done must be 0 or 1, got {until_done:g}")
    lsb = vdd / 256
    old, new, new_lsb = step_levels(vdd, direction)

    # Find the step, then the F1 that follows it
    time = column(table, "time")
    source = column(table, "input")
    if abs(source[-1] - new) > 0.1 * lsb:
        raise MeasureError(f"the input source ends at {source[-1]:.4f} V, not at {new:.4f} V ({new_lsb:g} LSB)")
    stepped = step_time(time, source, old, new)
    f1_edges = falling_edges(time, column(table, "tp_on"), vdd / 2)
    later = [edge for edge in f1_edges if edge > stepped]
    if not later:
        raise MeasureError(f"tp_on never fell after the step at {stepped * 1e6:.3f} us")
    sampled = later[0]

    # Compare the sampled plate voltage with the sources
    when = sampled - SAMPLE_LEAD
    plate = value_at(time, column(table, "b7"), when) - value_at(time, column(table, "top"), when)
    ideal = value_at(time, source, when) - value_at(time, column(table, "common"), when)
    results = [("step_us", stepped * 1e6), ("tracking_error_lsb", (plate - ideal) / lsb)]

    # Keep both nodes and every bottom plate inside the rails over the whole run
    supply = column(table, "vdd")
    ground = column(table, "vss")
    for name in ("top", "hold"):
        node = column(table, name)
        results += [(f"{name}_min_v", lowest_over(node, ground)), (f"{name}_over_vdd_v", highest_over(node, supply))]
    plates = [column(table, name) for name in PLATES]
    results += [("plate_min_v", min(lowest_over(plate, ground) for plate in plates)),
                ("plate_over_vdd_v", max(highest_over(plate, supply) for plate in plates))]

    # Decode the conversion that the step met, which sampled the old input
    done = column(table, "done")
    bits = [column(table, bit) for bit in BITS]
    done_edges = rising_edges(time, done, vdd / 2)
    met = progress_done(f1_edges, done_edges, stepped, sampled)
    if met is not None:
        code = decode_code(time, done, bits, vdd, which=1 + done_edges.index(met))
        results += [("progress_code", code), ("progress_code_error_lsb", code - clamped_code(old, lsb))]

    # Decode the conversion of the new input
    if until_done:
        which = 1 + sum(edge < sampled for edge in done_edges)
        code = decode_code(time, done, bits, vdd, which=which)
        results += [("code", code), ("code_error_lsb", code_error(code, new_lsb))]
    return results


def main():
    settings = {"SIGNOFF_VDD": "vdd (V)", "SIGNOFF_DIRECTION": "direction", "SIGNOFF_UNTIL_DONE": "until_done"}
    return run("step.dat", settings, figures)


if __name__ == "__main__":
    sys.exit(main())
