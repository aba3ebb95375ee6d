"""Average supply power over whole conversions of the power bench."""

import sys

from whisar.convert_post import BITS
from whisar.measure import MeasureError, average_power, decode_code, rising_edges
from whisar.post import run
from whisar.wrdata import column

CONVERSIONS = 2


def figures(table, vdd):
    """Power from vdd and vref, and from vcm apart, averaged over the
    conversions between the first done and the last."""
    time = column(table, "time")
    done = column(table, "done")
    edges = rising_edges(time, done, vdd / 2)
    if len(edges) < CONVERSIONS + 1:
        raise MeasureError(f"done rose {len(edges)} times, expected {CONVERSIONS + 1}")
    start, stop = edges[0], edges[CONVERSIONS]

    # Check that the window holds more than one code
    bits = [column(table, name) for name in BITS]
    codes = [decode_code(time, done, bits, vdd, which) for which in range(2, CONVERSIONS + 2)]
    if len(set(codes)) == 1:
        raise MeasureError(f"every conversion in the window gave code {codes[0]}")
    print(f"codes in the window: {', '.join(str(code) for code in codes)}", file=sys.stderr)

    # Average each source
    supply = average_power(time, [column(table, "p_vdd")], start, stop)
    reference = average_power(time, [column(table, "p_vref")], start, stop)
    common = average_power(time, [column(table, "p_vcm")], start, stop)
    return [
        ("power_uw", (supply + reference) * 1e6),
        ("power_vdd_uw", supply * 1e6),
        ("power_vref_uw", reference * 1e6),
        ("power_vcm_uw", common * 1e6),
        ("window_us", (stop - start) * 1e6),
    ]


def main():
    return run("power.dat", {"SIGNOFF_VDD": "vdd (V)"}, figures)


if __name__ == "__main__":
    sys.exit(main())
