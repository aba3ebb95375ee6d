"""Code and code error of one conversion from the convert bench."""

import os
import sys
from pathlib import Path

from whisar.measure import MeasureError, code_error, decode_code
from whisar.wrdata import TableError, column, read_table

BITS = [f"data{bit}" for bit in range(7, -1, -1)]


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None


def figures(table, vdd, vin_lsb):
    """Return the convert bench's figures as (name, value) pairs."""
    time = column(table, "time")
    code = decode_code(time, column(table, "done"), [column(table, bit) for bit in BITS], vdd)
    top = column(table, "top")
    return [
        ("code", code),
        ("code_error_lsb", code_error(code, vin_lsb)),
        ("top_min_v", min(top)),
        ("top_max_v", max(top)),
    ]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = environment_number("SIGNOFF_VDD")
        vin_lsb = environment_number("SIGNOFF_VIN_LSB")
        print(f"reading {folder / 'convert.dat'} at vdd = {vdd:g} V, vin = {vin_lsb:g} LSB", file=sys.stderr)
        results = figures(read_table(folder / "convert.dat"), vdd, vin_lsb)
    except (MeasureError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
