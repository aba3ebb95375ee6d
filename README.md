# whisar

whisar is an 8-bit charge-redistribution SAR ADC macro on SKY130 for slow housekeeping inputs such as a battery or a supply. It samples the input on the bottom plates of a binary array of 256 MIM units while the top plate is held at vcm, then finds the code in eight bit trials, one a clock. A StrongARM comparator compares the top plate with a hold capacitor that matches it, so kickback and charge injection are common mode. The control logic is SystemVerilog synthesised to sky130_fd_sc_hd and simulated as the kit's own cells. It converts at 100 kS/s from a 1 MHz clock, ten clocks a conversion, and is designed to draw under 10 µW.

```
 vin ─[10 kΩ]─┐     vref ─[100 Ω]─┐
         ┌────┴───────────────────┴─┐  b7..b0, bt  ┌───────────┐  top
         │ bp_switch × 9            ├──────────────┤ cap_array ├──────┬──────────────────────┐
         │ TG to vin, P to vref,    │              │ 256 units │  ┌───┴───────┐      ┌──────┴─────┐
         │ N to ground              │              └───────────┘  │ tp_switch ├─ vcm │ inp        │
         └────▲─────────────────────┘                             └───────────┘      │ comparator ├─ above ─┐
              │                                   ┌────────────┐  ┌───────────┐      │ StrongARM  │         │
              │                                   │ cap_hold   ├──┤ tp_switch ├─ vcm │ + SR latch │         │
              │                                   │ hold, vref │  └───┬───────┘      │            │         │
              │                                   └────────────┘      └──────────────┤ inn        │         │
              │                                                          hold        └─────▲──────┘         │
              │ trk, trk_b, ref_b[7:0], gnd[8:0]          tp_on, tp_on_b                   │ cmp_clk        │
         ┌────┴────────────────────────────────────────────────────────────────────────────┴────────┐       │
         │ sar_ctrl: SystemVerilog synthesised to sky130_fd_sc_hd, simulated as the kit's cells     │◄──────┘
         └────▲────────▲────────▲──────────────────────────────────────────▲─────────────▲──────────┘
             clk     rst_n    start                                    data[7:0]        done
```

## Results

Every figure below comes from the schematic, with estimated wire loads, in ngspice. None comes from a drawn or extracted layout yet, and the real-number model does not exist yet. All of them were made by one CI run, `signoff run signoff/whisar.toml` in a clean clone on 2026-12-24, which ended SIGNOFF OPEN.

| Row | Limit | Figure |
|---|---|---|
| codes_typical: code error, 16 inputs at tt | ±1 LSB | 0 LSB at every input |
| codes_corners: code error, 16 inputs at tt, ss_cold and ff_hot | ±2 LSB | 0 LSB at every input and corner |
| top_plate_floor: lowest top plate, same 48 conversions | at least 0 V | 0.014 V (ss_cold, 254.5 LSB) |
| offset_systematic: flip point without mismatch | ±0.2 LSB | −0.07 LSB at tt, 0.12 LSB at ss_cold, 0.02 LSB at ff_hot |
| comparator_offset: offset sigma, 30 samples at 1.62 V | at most 1 LSB | 0.40 LSB at tt |
| offset_repeat: repeated first trial, same 30 samples | at most 1 µV | 0 µV in every sample |
| comparator_noise: input-referred noise, an estimate from .noise | at most 0.25 LSB rms | 0.036 LSB at tt, 0.016 LSB at ss_cold, 0.047 LSB at ff_hot |
| power_typical and power_stretch: power at tt | at most 10 µW and 6 µW | 2.34 µW (vdd 1.23 µW, vref 1.25 µW, vcm −0.14 µW) |
| model_agreement, model_dnl, model_inl, model_sndr | see the limits file | not measured: the model is not built |
| logic_bench, logic_reset and the five flow rows | see the limits file | not measured: not built |

Every row that is not met stands in `signoff/pending`, which CI prints. The drawn capacitor array and the four planted faults are not built either, and stand there too. The same 48 conversions put the top plate as high as 2.62 V (ff_hot, 1.5 LSB) for a few nanoseconds, which no row bounds and `doc/design_review.rst` lists as open.

One conversion at tt took 107 s of CPU on one thread (`make sim` at 127.5 LSB, 2026-12-24, with one other simulation running beside it). It first took 3.5 minutes with a 1 ns tmax, which the solver needed to sequence the logic correctly (a hand-run copy of the deck, with three other simulations beside it). A source that places breakpoints only through the clock edges, KLU, and a stop just after the first done brought it under 2 minutes, as `doc/failures.rst` records. The whole CI run above took 990 s on 8 cores (96 CPU minutes), of which the 48 conversions took most.

## Setting up

You need the SKY130 kit (sky130A) under `PDK_ROOT`, ngspice, xschem, Yosys with read_slang, Icarus Verilog, Python 3 and `signoff`. `signoff` is the project's sign-off tool and is needed for `make sim` and `make check`. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

To run one conversion at the typical corner on a fresh machine:

```
bash .ci/install && make sim
```

To build every netlist, pass the tests and run the sign-off:

```
bash .ci/install && make check
```

`make sim SIM_INPUT=64.5` converts another input, in LSB. It prints every row that the convert bench feeds, and exits with an error while one of them is missed or not measured, which model_agreement is until the model exists. `make check` is the test command that CI runs.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf cells as schematics, and the generator of the capacitor array |
| spice | whisar_adc, the hand-written level above the leaves |
| rtl, flow | sar_ctrl and its synthesis to kit cells |
| benches | the ngspice decks that signoff runs, and the generated timepoint source |
| whisar | measurement code for the benches, the netlist writer and the preflight check |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review table and the notes on design failures |
| tests | pytest tests of the measurement code, with their inputs in tests/cases |

## Benches

Each bench feeds vin through 10 kΩ, vref through 100 Ω, vcm through 1 kΩ, clk with 5 ns edges through 50 Ω and vdd through 1 Ω, and holds rst_n low until 1.25 µs.

| Bench | What it does | Prints |
|---|---|---|
| convert | one conversion of vin_lsb | code, code_error_lsb, top_min_v, top_max_v |
| power | four conversions of a ramp, power over the last three | power_uw, and each source's share |
| offset | bisects the flip point of the MSB decision on the front end with alter on vin, then repeats the first trial | offset_lsb, repeat_delta_uv |
| noise | .noise at the start of the comparator's integration, weighted by its measured integration time | noise_lsb |

The benches that run sar_ctrl include `benches/timepoints.inc`, which keeps the solver's steps at 0.25 ns or less for 6 ns after every clock edge. Without it, the solver flips the kit cells' latches through a clock edge, as `doc/failures.rst` describes.
