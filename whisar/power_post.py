"""Average supply power over the last conversions of the power bench."""

import os
import sys
from pathlib import Path

from whisar.measure import MeasureError, average_power, rising_edges
from whisar.wrdata import TableError, column, read_table

CONVERSIONS = 4


def figures(table, vdd):
    """Power from vdd, vref and vcm, averaged from the first done to the last of four."""
    time = column(table, "time")
    edges = rising_edges(time, column(table, "done"), vdd / 2)
    if len(edges) < CONVERSIONS:
        raise MeasureError(f"done rose {len(edges)} times, expected {CONVERSIONS}")
    start, stop = edges[0], edges[CONVERSIONS - 1]
    supply = average_power(time, [column(table, "p_vdd")], start, stop)
    reference = average_power(time, [column(table, "p_vref")], start, stop)
    common = average_power(time, [column(table, "p_vcm")], start, stop)
    return [
        ("power_uw", (supply + reference + common) * 1e6),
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
