"""Code and code error of one conversion from the convert bench."""

import os
import sys
from pathlib import Path

from whisar.measure import MeasureError, code_error, decode_code, highest_over
from whisar.wrdata import TableError, column, read_table

BITS = [f"data{bit}" for bit in range(7, -1, -1)]
PLATES = [f"xadc.xfront.b{bit}" for bit in "76543210t"]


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
    supply = column(table, "vdd")
    top = column(table, "top")
    hold = column(table, "hold")
    plates = [column(table, name) for name in PLATES]
    return [
        ("code", code),
        ("code_error_lsb", code_error(code, vin_lsb)),
        ("top_min_v", min(top)),
        ("top_max_v", max(top)),
        ("top_over_vdd_v", highest_over(top, supply)),
        ("hold_min_v", min(hold)),
        ("hold_over_vdd_v", highest_over(hold, supply)),
        ("plate_min_v", min(min(plate) for plate in plates)),
        ("plate_over_vdd_v", max(highest_over(plate, supply) for plate in plates)),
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
