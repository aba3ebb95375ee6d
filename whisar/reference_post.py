"""Code of one conversion under a reference step, against the ratiometric code."""

import math
import sys

from whisar.convert_post import BITS
from whisar.measure import MeasureError, code_error, decode_code, falling_edges, rising_edges, step_time, value_at
from whisar.post import run
from whisar.wrdata import column

# Settling allowance before the step and before the MSB decision
SETTLE = 20e-9


def step_window(time, tp_on, cmp_clk, vdd):
    """F1 and the MSB decision of the first conversion.

    The decision is cmp_clk's first rise, at F2, and F1 is tp_on's last fall
    before it.
    """
    strobes = rising_edges(time, cmp_clk, vdd / 2)
    if not strobes:
        raise MeasureError("cmp_clk never rose, so the conversion never decided its MSB")
    decision = strobes[0]
    f1_candidates = [edge for edge in falling_edges(time, tp_on, vdd / 2) if edge < decision]
    if not f1_candidates:
        raise MeasureError(f"tp_on did not fall before cmp_clk rose at {decision * 1e6:.3f} us")
    return f1_candidates[-1], decision



def follow(time, signal, reference, start, stop):
    """Move of signal from start to stop as a share of the reference's move."""
    moved = value_at(time, reference, stop) - value_at(time, reference, start)
    return (value_at(time, signal, stop) - value_at(time, signal, start)) / moved


def figures(table, vdd):
    """Return the reference code figures as (name, value) pairs."""
    time = column(table, "time")
    supply = column(table, "supply")
    f1, decision = step_window(time, column(table, "tp_on"), column(table, "cmp_clk"), vdd)

    # Check that the supply steps once, after F1 and before the MSB decision
    flat = value_at(time, supply, time[0])
    stepped = value_at(time, supply, time[-1])
    if flat <= 0 or abs(stepped - flat) < 1e-4 * flat:
        raise MeasureError(f"supply goes from {flat:g} V to {stepped:g} V, which is no step")
    step = step_time(time, supply, flat, stepped)
    before, after = step - SETTLE, decision - SETTLE
    if not f1 < before < step < after:
        raise MeasureError(f"supply steps at {step * 1e6:.3f} us, outside F1 at {f1 * 1e6:.3f} us "
                           f"to the MSB decision at {decision * 1e6:.3f} us")

    # Read the code and the input in LSB of the stepped reference
    code = decode_code(time, column(table, "done"), [column(table, bit) for bit in BITS], vdd)
    vin_lsb = 256 * value_at(time, column(table, "input"), decision) / stepped

    # Take the plates' share of the reference step before the decision
    vref = column(table, "vref")
    return [
        ("code", code),
        ("ratiometric_code", math.floor(vin_lsb)),
        ("code_error_lsb", code_error(code, vin_lsb)),
        ("vin_lsb", vin_lsb),
        ("supply_step", stepped / flat - 1),
        ("hold_follow", follow(time, column(table, "hold"), vref, before, after)),
        ("top_follow", follow(time, column(table, "top"), vref, before, after)),
        ("f1_us", f1 * 1e6),
        ("step_us", step * 1e6),
        ("decision_us", decision * 1e6),
    ]


def main():
    return run("reference_code.dat", {"SIGNOFF_VDD": "vdd (V)"}, figures)


if __name__ == "__main__":
    sys.exit(main())
