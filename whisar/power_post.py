"""Average supply power over whole conversions of the power bench."""

import os
import sys
from pathlib import Path

from whisar.measure import MeasureError, average_power, decode_code, rising_edges
from whisar.wrdata import TableError, column, read_table

CONVERSIONS = 2
BITS = [f"data{bit}" for bit in range(7, -1, -1)]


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
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise MeasureError("SIGNOFF_VDD is not set")
        vdd = float(text)
        print(f"reading {folder / 'power.dat'} at vdd = {vdd:g} V", file=sys.stderr)
        results = figures(read_table(folder / "power.dat"), vdd)
    except (MeasureError, TableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
