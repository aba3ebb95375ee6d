"""Linearity and SNDR of the real-number model, with its settings from the blocks."""

import sys

from whisar import model
from whisar.blocks import BlockError, context_from_environment
from whisar.linearity import LinearityError, linearity
from whisar.spectrum import SpectrumError, enob, sndr_db

# Ramp from 2 LSB below code 0's edge to 2 LSB above full scale, 32 hits a code
RAMP = {"mode": "ramp", "conversions": 8320, "start_lsb": -2, "stop_lsb": 258}

# Coherent sine just below Nyquist, 0.276 dB below full scale
SINE = {"mode": "sine", "conversions": 4096, "cycles": 2039, "amplitude_lsb": 124}


def main():
    try:
        context = context_from_environment()
        print(f"model bench at {context.corner}, seed {context.seed}", file=sys.stderr)
        blocks = model.block_figures(context)
        values = model.settings(blocks, context.vdd, context.temp, context.seed)
        for key, value in values.items():
            print(f"model setting {key} = {value:g}", file=sys.stderr)
        program = model.build(context.folder)

        # Take DNL and INL from the ramp's histogram
        ramp = linearity(model.run(program, values, "ramp", **RAMP))

        # Take SNDR from the sine
        sine = sndr_db(model.run(program, values, "sine", **SINE), SINE["cycles"])
    except (BlockError, LinearityError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {ramp.dnl_lsb:g}")
    print(f"dnl_code = {ramp.dnl_code}")
    print(f"inl_lsb = {ramp.inl_lsb:g}")
    print(f"inl_code = {ramp.inl_code}")
    print(f"sndr_db = {sine:g}")
    print(f"enob_bits = {enob(sine):g}")
    print(f"alpha = {blocks['noise']['alpha']:g}")
    print(f"comparator_offset_lsb = {values['offset_lsb']:g}")
    print(f"comparator_noise_lsb = {values['noise_lsb']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
