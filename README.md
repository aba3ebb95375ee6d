# whisar

whisar is an 8-bit charge-redistribution SAR ADC macro on SKY130 for slow housekeeping inputs such as a battery or a supply. It samples the input on the bottom plates of a binary array of 256 MIM units while the top plate is held at vcm, then finds the code in eight bit trials, one a clock. A StrongARM comparator compares the top plate with a hold capacitor that matches it, in capacitance and in the switch paths behind its plates, so kickback and charge injection are common mode. The control logic is SystemVerilog synthesised to sky130_fd_sc_hd and simulated as the kit's own cells. It converts at 100 kS/s from a 1 MHz clock, ten clocks a conversion, and is designed to draw under 10 µW.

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

The capacitor array is drawn in Magic (`layout/cap_array.tcl`) as 16 × 16 units in common centroid inside a ring of dummies, and every converter bench simulates its extraction (capacitance only). The other blocks are still schematics with estimated wire loads, and the real-number model does not exist yet. The figures below come from one CI run, `.ci/run` in a clean clone on 2026-12-25 (commit 6099853; an earlier run of commit 3417c6a, with the same circuit, gave the same figures), which ended SIGNOFF OPEN on signoff/whisar.toml and SIGNOFF PASS on signoff/cap_array.toml.

![cap_array as drawn](doc/cap_array.png)

| Row | Limit | Figure | Source |
|---|---|---|---|
| codes_typical | ±1 LSB, 16 inputs at tt | 0 LSB at every input | extracted array, other blocks schematic |
| codes_corners | ±2 LSB, 16 inputs at tt, ss_cold and ff_hot | 0 LSB at all 48 runs | extracted array, other blocks schematic |
| top_plate_floor | at least 0 V, on the 48 convert runs | 0.111 V (ss_cold, 254.5 LSB) | extracted array, other blocks schematic |
| top_plate_ceiling | at most 0 V above vdd, on the 48 convert runs | -0.104 V (ss_cold, 1.5 LSB) | extracted array, other blocks schematic |
| codes_mismatch | ±2 LSB, 127.5 and 128.5 LSB at tt, 3 mismatch samples | 0 to +1 LSB (+1 at 127.5 LSB, sample 3) | extracted array, other blocks schematic |
| power_typical | at most 10 µW at tt | 2.78 µW: vdd 1.26 µW, vref 1.52 µW (vcm -0.21 µW apart) | extracted array, other blocks schematic |
| power_stretch (stretch) | at most 6 µW at tt | 2.78 µW | extracted array, other blocks schematic |
| comparator_offset | sigma at most 1 LSB, 30 samples at 1.62 V | 0.49 LSB (tt) | front end with the extracted array, other blocks schematic |
| comparator_noise | at most 0.25 LSB rms, an estimate from .noise | 0.053 LSB rms (ff_hot), 0.031 at the least | front end with the extracted array, other blocks schematic |
| offset_systematic | ±0.2 LSB without mismatch | +0.117 LSB (ss_cold), -0.070 at the least | front end with the extracted array, other blocks schematic |
| offset_repeat | at most 1 µV | 0 µV in every sample | front end with the extracted array, other blocks schematic |
| bit_weights (cap_array.toml) | at most 0.25 LSB, 30 samples at each corner | 0.059 LSB (ff_hot, sample 23) | extracted array alone |
| model_agreement, model_dnl, model_inl, model_sndr | see the limits file | not measured: the model is not built | |
| logic_bench, logic_reset and the five flow rows | see the limits file | not measured: not built | |

The power was 2.46 µW (vref 1.20 µW) with the schematic array at commit ee1ad06 (`signoff sim signoff/whisar.toml power --corner tt`, 2026-12-25). vref's share rose to 1.52 µW with the drawn array's extraction and the narrower bit-7 PMOS; the same bench with the hold node's former single NMOS gave 2.779 µW, so the hold node's paths did not move it.

Every row that is not met stands in `signoff/pending`, which CI prints, with the datasheet and the two planted faults of the model and the logic. The planted faults comparator_pair (the comparator's input pair at minimum size, caught by comparator_offset) and fault_layout_bit_line (one unit on the wrong bit line, caught by LVS of cap_array) ran in the same CI run and were caught. The same conversions put a bottom plate held at ground as low as -0.41 V, below -0.2 V for 0.6 ns, when the dropped MSB falls (bit 6 at R3, 127.5 LSB at ff_hot), and a plate at vref up to 0.12 V above vdd when the next bit lifts the top plate. No row bounds the bottom plates; `doc/failures.rst` and `doc/crossings.rst` explain both.

The crossings of the specification's ranges and the mismatch sweep run outside CI, as `make crossings` and `make mismatch`, and `doc/crossings.rst` records them.

### Run time

One conversion at tt takes about 67 s of CPU on one thread: `signoff sim signoff/whisar.toml convert --corner tt --at vin_lsb=127.5 -j 1`, alone on the machine on 2026-12-25, ran the nominal conversion and codes_mismatch's three samples on the extracted array in 267 s of CPU and 269 s of wall time. That is short of the 60 s aimed at. The first cut took 107 s to 144 s. ngspice's `rusage` showed that the transient spent most of its time in device evaluation at 6,028 timepoints, nearly half of them forced by the 5 ns tmax between clock edges where nothing switches, and that subcircuit expansion and parsing scale with the 1,466 transistors of sar_ctrl's kit cells. The timepoint source already keeps the steps short through every clock edge, so tmax went to 20 ns, which took the timepoints to about 3,900 and moved the top plate at each decision by less than 10 µV (a copy of the deck at 5 ns and 25 ns). The logic was left as it is, because its delay chains set the order in which the switches close.

The same CI run took 756 s of wall time (12.6 minutes) and 90 CPU minutes (5300 s user and 87 s system, from `/usr/bin/time -v` around `.ci/run`) on this machine's 8 cores, with an empty HOME; the run of 3417c6a took 726 s and 83 CPU minutes. The 54 conversions of the convert bench (48 for the code rows, 6 for codes_mismatch) take about 84 of those minutes, about 93 s each with eight running at once (from the times of each run folder's files). The power bench takes about 3 minutes; it started at 551 s, so its last 57 s ran alone. Everything else (installation, synthesis, tests, the offset, noise and comparator-offset runs, the planted faults and signoff/cap_array.toml, whose phases report 13 s) takes the remaining 3 minutes. On 2 cores the same work would take about 45 minutes of wall time if the runs kept both cores busy, inside CI's two hours, and it leaves about 110 of the 200 CPU minutes for the model and the logic.

## Setting up

You need the SKY130 kit (sky130A) under `PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog, Python 3 and `signoff`. `signoff` is the project's sign-off tool and is needed for `make sim` and `make check`. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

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
| layout | the Magic script that draws the capacitor array, and `doc/plot_layout.py` draws its picture |
| spice | whisar_frontend and whisar_adc, the hand-written levels above the leaves |
| rtl, flow | sar_ctrl and its synthesis to kit cells |
| benches | the ngspice decks that signoff runs, and the generated timepoint source |
| whisar | measurement code for the benches, the netlist writer and the preflight check |
| signoff | the sign-off configurations (whisar.toml, cap_array.toml, and crossings/ for `make crossings`), the locked limits and the pending list |
| doc | the design review table, the notes on design failures and the crossings |
| tests | pytest tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |

## Benches

Each bench feeds vin through 10 kΩ, vref through 100 Ω, vcm through 1 kΩ, clk with 5 ns edges through 50 Ω and vdd through 1 Ω, and holds rst_n low until 1.25 µs.

| Bench | What it does | Prints |
|---|---|---|
| convert | one conversion of vin_lsb | code, code_error_lsb, the top plate's extremes (top_min_v, top_over_vdd_v), the hold node's and the bottom plates' |
| power | three conversions of a ramp, power over the last two | power_uw from vdd and vref, each share, and power_vcm_uw apart |
| offset | bisects the flip point of the MSB decision on the front end with alter on vin, then repeats the first trial | offset_lsb, repeat_delta_uv |
| noise | .noise on the front end held at a decision, weighted by the measured integration time and divided by the alpha that the deck measures | noise_lsb, alpha |
| cap_weights | the extracted array alone, by AC analysis (signoff/cap_array.toml) | each bit's capacitance and weight error, weight_error_lsb |
| overrange | an input 50 mV past a rail, then a normal one (`make crossings` only) | first_code, next_code, next_error_lsb and the top plate's extremes |

The benches that run sar_ctrl include `benches/timepoints.inc`, which keeps the solver's steps at 0.25 ns or less for 6 ns after every clock edge. Without it, the solver flips the kit cells' latches through a clock edge, as `doc/failures.rst` describes.
