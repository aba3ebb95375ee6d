"""Codes of the over-range bench's two conversions."""

import os
import sys
from pathlib import Path

from whisar.convert_post import BITS, environment_number
from whisar.measure import MeasureError, code_error, decode_code, highest_over
from whisar.wrdata import TableError, column, read_table


def figures(table, vdd, next_lsb):
    """Return the over-range bench's figures as (name, value) pairs."""
    time = column(table, "time")
    done = column(table, "done")
    bits = [column(table, bit) for bit in BITS]
    first_code = decode_code(time, done, bits, vdd, which=1)
    next_code = decode_code(time, done, bits, vdd, which=2)
    top = column(table, "top")
    return [
        ("first_code", first_code),
        ("next_code", next_code),
        ("next_error_lsb", code_error(next_code, next_lsb)),
        ("top_min_v", min(top)),
        ("top_over_vdd_v", highest_over(top, column(table, "vdd"))),
    ]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = environment_number("SIGNOFF_VDD")
        next_lsb = environment_number("SIGNOFF_NEXT_LSB")
        print(f"reading {folder / 'overrange.dat'} at vdd = {vdd:g} V, next input {next_lsb:g} LSB",
              file=sys.stderr)
        results = figures(read_table(folder / "overrange.dat"), vdd, next_lsb)
    except (MeasureError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
