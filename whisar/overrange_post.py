"""Codes of the over-range bench's two conversions."""

import sys

from whisar.convert_post import BITS
from whisar.measure import code_error, decode_code, highest_over
from whisar.post import run
from whisar.wrdata import column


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
    return run("overrange.dat", {"SIGNOFF_VDD": "vdd (V)", "SIGNOFF_NEXT_LSB": "next input (LSB)"}, figures)

if __name__ == "__main__":
    sys.exit(main())
