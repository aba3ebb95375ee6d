"""Code, code error and node extremes of one conversion on transistors."""

from whisar.measure import code_error, decode_code, highest_over
from whisar.wrdata import column

BITS = [f"data{bit}" for bit in range(7, -1, -1)]
PLATES = [f"xadc.xfront.b{bit}" for bit in "76543210t"]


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
