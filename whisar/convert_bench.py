"""One conversion on transistors and in the model, at the same corner and input."""

import sys

from whisar import model
from whisar.blocks import BlockError, context_from_environment, run_deck
from whisar.convert_post import figures
from whisar.linearity import LinearityError, model_gap_lsb
from whisar.measure import MeasureError
from whisar.post import environment_number
from whisar.wrdata import TableError, read_table


def main():
    try:
        context = context_from_environment()
        vin_lsb = environment_number("SIGNOFF_VIN_LSB")
        print(f"convert bench at {context.corner}, seed {context.seed}, vin {vin_lsb:g} LSB", file=sys.stderr)

        # Convert on transistors
        run_deck(context, "benches/convert.sp", "convert", [])
        transistors = figures(read_table(context.folder / "convert.dat"), context.vdd, vin_lsb)

        # Convert in the model with this run's block figures
        values = model.settings(model.block_figures(context), context.vdd, context.temp, context.seed)
        for key, value in values.items():
            print(f"model setting {key} = {value:g}", file=sys.stderr)
        program = model.build(context.folder)
        (model_code,) = model.run(program, values, "dc", mode="dc", conversions=1, vin_lsb=vin_lsb)
        code = dict(transistors)["code"]
        gap = model_gap_lsb(model_code, code)
    except (BlockError, MeasureError, TableError, LinearityError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in transistors:
        print(f"{name} = {value:g}")
    print(f"model_code = {model_code}")
    print(f"model_gap_lsb = {gap}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
