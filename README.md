# whisar

whisar is an 8-bit charge-redistribution SAR ADC macro on SKY130 for slow housekeeping inputs such as a battery or a supply. It samples the input on the bottom plates of a binary array of 256 MIM units while the top plate is held at vcm, then finds the code in eight bit trials, one a clock. A StrongARM comparator compares the top plate with a hold capacitor that matches it, in capacitance and in the switch paths behind its plates, so kickback and charge injection are common mode. The hold capacitor's reference half returns to a copy of vref sampled with it, so a reference that moves during a conversion gives the ratiometric code. The reset switches of the top plate and the hold node each pair an LVT NMOS with a PMOS, and a 3.6 kΩ on-chip resistor feeds the input switches, so an input that steps by the full range while the macro tracks keeps both nodes inside the rails. The MSB trial starts a few nanoseconds after sampling, so no bottom plate follows the input or floats once it is sampled, and a step at any later point leaves the conversion in progress alone. The control logic is SystemVerilog synthesised to sky130_fd_sc_hd and simulated as the kit's own cells. It converts at 100 kS/s from a 1 MHz clock, ten clocks a conversion, and is designed to draw under 10 µW.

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

Six blocks are drawn in Magic, each by its own script in `layout/`: the capacitor array (16 × 16 units in common centroid inside a ring of dummies), the bottom-plate switch bank (one row a bit on the array's bit collectors, in a guard ring), the comparator (input pair in common centroid between dummies, latch and SR latch mirrored, in a guard ring), the reset switch, the hold capacitor (whose units and wiring mirror the array's top plate) and the fixed top-plate capacitor. Each is signed off alone by its own configuration, and every converter bench simulates their extraction (capacitance only). The logic is kit cells, and the routes between the blocks are estimated wire loads. A real-number model in SystemVerilog (`model/whisar_model.sv`) takes every setting from block simulations at the same corner and mismatch sample (the array's capacitances, the hold node's capacitance, the comparator's offset, noise and decision delay) or from the bench's supplies, and has no defaults, and gives the linearity and SNDR. The figures below come from one CI run, `.ci/run` in a clean clone of commit c4ffac3 on 2026-12-25, which ended SIGNOFF PASS on all seven configurations in `signoff/`. `doc/datasheet.rst` gives them by corner, with the error budget and the plots.

![cap_array as drawn](doc/cap_array.png)

| Row | Limit | Figure | Source |
|---|---|---|---|
| codes_typical | ±1 LSB, 16 inputs at tt | 0 LSB at every input | extracted blocks, estimated routes |
| codes_corners | ±2 LSB, 16 inputs at tt, ss_cold and ff_hot | 0 LSB at all 48 runs | extracted blocks, estimated routes |
| model_agreement | at most 1 LSB, the same 48 runs | 0 LSB at all 48 runs | model against the extracted blocks |
| top_plate_floor | at least 0 V, on the 48 convert runs | 0.112 V (ss_cold, 254.5 LSB) | extracted blocks, estimated routes |
| top_plate_ceiling | at most 0 V above vdd, on the 48 convert runs | -0.105 V (ss_cold, 1.5 LSB) | extracted blocks, estimated routes |
| codes_mismatch | ±2 LSB, 127.5 and 128.5 LSB at tt, 3 mismatch samples | 0 LSB in every sample | extracted blocks, estimated routes |
| power_typical | at most 10 µW at tt | 2.90 µW: vdd 1.35 µW, vref 1.55 µW (vcm -0.21 µW apart) | extracted blocks, estimated routes, logic as the kit's SPICE cell netlists without junction or wiring capacitance |
| power_stretch (stretch) | at most 6 µW at tt | 2.90 µW | extracted blocks, estimated routes, logic as the kit's SPICE cell netlists without junction or wiring capacitance |
| comparator_offset | sigma at most 1 LSB, 30 samples at 1.62 V | 0.52 LSB (tt) | front end, extracted blocks, estimated routes |
| comparator_noise | at most 0.25 LSB rms, an estimate from .noise | 0.047 LSB rms (ff_hot), 0.011 at the least | front end, extracted blocks, estimated routes |
| offset_systematic | ±0.2 LSB without mismatch, vref from 1 Ω and from 100 Ω | -0.070 LSB (tt and ss_cold, vref from 100 Ω) to +0.039 LSB (ff_hot, vref from 1 Ω) | front end, extracted blocks, estimated routes |
| offset_repeat | at most 1 µV | 0 µV in every sample | front end, extracted blocks, estimated routes |
| reference_shift | ±0.2 LSB against the ratiometric shift, vdd and vref stepped ±1% after F1, vref from 1 Ω and 100 Ω | -0.030 LSB (ff_hot, +1%, vref from 1 Ω) to +0.030 LSB (ff_hot, -1%, vref from 100 Ω) | front end, extracted blocks, estimated routes |
| reference_code | the ratiometric code, ±1% 0.25 µs after F1, in the MSB trial, at tt | the ratiometric code at both steps (63 and 65) | extracted blocks, estimated routes |
| step_top_floor, step_top_ceiling | the top plate inside the rails, a near full-scale input step from 50 Ω at R0 and while idle, every corner | 0.060 V above vss (ss_cold, step down at R0) and 0.053 V under vdd (ss_cold, step up at R0), both at the MSB trial of the over-range conversion before the step; from the step to F1 at least 0.551 V and 0.263 V | extracted blocks, estimated routes |
| step_hold_floor, step_hold_ceiling | the hold node inside the rails, the same steps | 0.668 V above vss (ss_cold) and 0.745 V under vdd (tt) | extracted blocks, estimated routes |
| step_tracking | ±0.05 LSB just before F1, a step at R0 from 10 kΩ, tt and ss_cold | -0.0079 LSB (ss_cold, step up) | extracted blocks, estimated routes |
| step_code | ±1 LSB, the conversion after that step | 0 LSB in all 4 runs | extracted blocks, estimated routes |
| step_latest | ±0.05 LSB, the step 0.2 µs after done from 10 kΩ at ss_cold | -0.035 LSB | extracted blocks, estimated routes |
| window_top_floor, window_top_ceiling | the top plate inside the rails, a near full-scale input step 0.25 µs after F1 from 50 Ω and 10 kΩ, every corner | 0.060 V above vss (ss_cold, step down) and 0.053 V under vdd (ss_cold, step up), at the MSB trials of the over-range conversion in progress and of the next | extracted blocks, estimated routes |
| window_code | the code of the conversion in progress exactly, the same steps | 0 LSB in all 12 runs (0 below the range, 255 above it) | extracted blocks, estimated routes |
| trial_code | the code of the conversion in progress exactly, the step from 50 Ω at R5, tt | 0 LSB in both runs | extracted blocks, estimated routes |
| model_dnl | at most 0.5 LSB, 10 samples at each corner | 0.187 LSB (ff_hot, sample 10) | model |
| model_inl | at most 0.75 LSB, 10 samples at each corner | 0.160 LSB (ff_hot, sample 8) | model |
| model_sndr | at least 46.9 dB, 10 samples at each corner | 49.36 dB (ff_hot, sample 9) | model |
| logic_bench | no failure | 0 failures | RTL and model in Icarus |
| logic_reset | no unknown output | 0 | RTL and model in Icarus |
| flow_routing | no violation | 0 | stock OpenROAD flow |
| flow_setup_slow, flow_hold_slow | at least 0 ns, 5% derate of cell and net delays | 38.31 ns, 0.27 ns | stock OpenROAD flow |
| flow_setup_fast, flow_hold_fast | at least 0 ns, 5% derate of cell and net delays | 45.97 ns, 0.12 ns | stock OpenROAD flow |
| bit_weights (cap_array.toml) | at most 0.25 LSB, 30 samples at each corner | 0.059 LSB (ff_hot, sample 23) | extracted array alone |
| tau_spread (bp_bank.toml) | at most 50% | 27.5% (ss_cold) | extracted bank alone |
| flip_point (comparator.toml) | ±0.1 LSB, no mismatch | -0.012 LSB (tt) | extracted comparator alone |
| reset_step (tp_switch.toml) | ±0.085 LSB on 6.2 pF | 0.069 LSB (ff_hot) | extracted reset switch alone |
| hold_value (cap_hold.toml) | ±2% of the extracted array's top plate | +0.85% (ff_hot) | extracted hold capacitor alone |
| cap_top_value (cap_top.toml) | ±1% of the kit's MIM of the same size | +0.73% (ff_hot) | extracted fixed capacitor alone |

The planted faults ran in the same CI run and were caught: comparator_pair (the input pair drawn 0.15 µm long, caught by comparator_offset at 1.023 LSB), cap_array_bit6 (bit 6 drawn and typed with 63 units, which LVS cannot see, caught by model_dnl at 0.94 to 1.00 LSB), sar_ctrl_edge (bit 3's register on the falling edge, caught by logic_bench with 139 failures), and one layout slip for each drawn block, each caught by its block's row or by LVS (`doc/datasheet.rst` gives them). `signoff/pending` is empty. The same conversions put a bottom plate held at ground as low as -0.39 V (ff_hot, 127.5 LSB) and a plate at vref up to 0.12 V above vdd, and the step runs a plate up to 0.148 V above vdd at R0 after an input 50 mV above vref (ff_hot), while the top plate and the hold node stay inside the rails in every run, read over the whole run with R0 included. No row bounds the bottom plates, and `doc/failures.rst` and `doc/crossings.rst` explain both.

## Setting up

You need the SKY130 kit (sky130A) under `PDK_ROOT`, ngspice, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with NumPy, and `signoff`. The plot scripts in `doc/` also need matplotlib, which nothing else imports. `signoff` is the project's sign-off tool and is needed for `make sim` and `make check`. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

To run one conversion at the typical corner on a fresh machine:

```
bash .ci/install && make sim
```

To build every netlist, pass the tests and run every sign-off configuration:

```
bash .ci/install && make check
```

`make sim` converts one input, 127.5 LSB unless you set `SIM_INPUT` (in LSB), at tt on transistors and in the model, on one core unless you set `SIM_JOBS`. It took 90 s in the clean clone of commit c4ffac3, where it converted 127.5 LSB to 127 and exited 0, and it leaves its logs in `build/sim/spec/convert`, prints every row that the convert bench feeds, and exits with an error when one of them is missed. The mismatch samples of codes_mismatch are left out. `make check` is the test command that CI runs. It runs the configurations in `signoff/` side by side, whisar.toml first, collects every exit status, and fails if any configuration fails. Each configuration's log is in `build/signoff_logs`, with the wall and CPU time of each in `times.tsv`.

If you have ngspice and the kit but not signoff, `make decks` (which itself needs signoff) writes the convert bench as plain ngspice decks into `build/decks/tt`, `build/decks/ss_cold` and `build/decks/ff_hot`. Each folder holds `convert.sp` with its own copies of the corner's model header, the cell netlists that signoff gives the convert bench, the front-end and converter netlists, the timepoint source, and a `.spiceinit` with the simulator settings of CI. The kit is named by its absolute path in `header.spice`, so edit that file if your kit lies elsewhere. Set the input with `.param vin_lsb=127.5` in `convert.sp` (in LSB of vref/256). To run a deck, change to its folder, so that ngspice reads the `.spiceinit`, and run `ngspice -b convert.sp -o convert.log`. In the clean clone of commit c4ffac3, the deck at tt took 61 s on one core and wrote the data bits, done and the plate voltages to `convert.dat`, the same table, byte for byte, as the convert bench of `make sim` there (code 127 for 127.5 LSB).

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf cells as schematics, and the generator of the capacitor array |
| layout | one Magic script for each drawn block (cap_array, bp_bank, comparator, tp_switch, cap_hold, cap_top), and `doc/plot_layout.py` draws their pictures |
| spice | whisar_frontend and whisar_adc, the hand-written levels above the leaves |
| rtl, flow | sar_ctrl, its synthesis to kit cells, and in flow/orfs its run through the stock OpenROAD flow |
| model | the real-number model of the converter |
| benches | the ngspice decks that signoff runs, the model bench, logic bench and reset test, and the generated timepoint source |
| whisar | the command benches, the histogram, transition and spectrum code, measurement code for the decks, the netlist writer and the preflight check |
| signoff | the sign-off configurations (whisar.toml, and one for each drawn block: cap_array.toml, bp_bank.toml, comparator.toml, tp_switch.toml, cap_hold.toml and cap_top.toml), the locked limits and the pending list |
| sweeps | configurations that serve `make crossings` (crossings.toml) and `make decks` (decks.toml); they include signoff/whisar.toml and are not sign-offs |
| doc | the datasheet with its plots and their scripts, the design review table, the notes on design failures and the crossings |
| tests | pytest tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |

## Benches

Each bench feeds vin through 10 kΩ (the step bench through 50 Ω or 10 kΩ), vref through 100 Ω (the offset and reference benches also through 1 Ω), vcm through 1 kΩ, clk with 5 ns edges through 50 Ω, and vdd and vss through 1 Ω each, and holds rst_n low until 0.25 µs, a quarter period from either clock edge. The reference benches feed vref from the vdd source.

| Bench | What it does | Prints |
|---|---|---|
| convert | a command: one conversion of vin_lsb on transistors, then the cap_weights, hold_cap, offset and noise decks and one conversion of the model with their figures, at the same corner and sample | code, code_error_lsb, the top plate's extremes (top_min_v, top_over_vdd_v), the hold node's and the bottom plates', model_code and model_gap_lsb |
| model | a command: the cap_weights, hold_cap, offset and noise decks, then the model in Icarus on a ramp of 8320 conversions and a coherent sine of 4096 | dnl_lsb, inl_lsb, sndr_db, the codes where DNL and INL are worst, and the model's alpha, offset and noise |
| logic | a command: the self-checking logic bench and the reset test, sar_ctrl's RTL around the model in Icarus with the kit's cell models | failures, unknown_outputs |
| flow | a command: sar_ctrl through the stock OpenROAD flow on sky130hd, timed at two slow and two fast Liberty views with a 5% derate | route_violations and the setup and hold slack at each corner |
| power | three conversions of a ramp, power over the last two | power_uw from vdd and vref, each share, and power_vcm_uw apart |
| offset | bisects the flip point of the MSB decision on the front end with alter on vin, then repeats the first trial, with vref from vref_ohms (100 Ω unless a row sets 1 Ω) and the comparator loaded by sar_ctrl's kit-cell inputs | offset_lsb, repeat_delta_uv, and decision_ns, the delay from the strobe to the later output 1 LSB above the flip point |
| step | conversions with start held high, or an idle time and a conversion, with an input step of nearly full scale from step_ohms at any point (direction, idle, step_delay_us after the first done), and restart = 1 or 2 for a reset or a falling start in mid-conversion | the extremes of the top plate, the hold node and every bottom plate against the rails over the whole run, tracking_error_lsb just before the F1 after the step, the code of the conversion that the step met (progress_code) and, with until_done = 1, the code of the new input |
| reference | the offset bench's bisection with vdd and vref on one source, once with the source stepped by vref_step after F1 and once without | flip_shift_lsb, ratiometric_shift_lsb, shift_error_lsb, hold_follow |
| reference_code | one conversion at tt with vdd and vref on one source stepped by vref_step 0.25 µs after F1, in the MSB trial before its decision, the input at the centre of the ratiometric code | code, ratiometric_code, code_error_lsb |
| noise | .noise on the front end held at a decision, weighted by the measured integration time and divided by the alpha that the deck measures | noise_lsb, alpha |
| cap_weights | the extracted array alone, by AC analysis (signoff/cap_array.toml) | each bit's capacitance and weight error, weight_error_lsb |
| comparator_flip | the extracted comparator alone, each input on 6 pF behind 10 kΩ, bisecting the flip point in 14 runs of three strobes (signoff/comparator.toml) | flip_mv, flip_lsb |
| tp_switch_step | the extracted reset switch alone on 6.2 pF, opened with 0.2 ns edges (signoff/tp_switch.toml) | step_mv, step_lsb |
| cap_hold_value | the extracted hold capacitor alone in the MSB trial, by one AC point at 1 MHz, against 256 kit units and the array's wiring (signoff/cap_hold.toml) | c_hold_ff, c_array_ff, hold_error_pct |
| bp_bank_tau | the extracted switch bank alone, each bit loaded with its share of the array, each trial path's time constant from one decade of its approach (signoff/bp_bank.toml) | each bit's time constants, tau_spread_pct over bits 7 to 4 |
| cap_top_value | the extracted fixed capacitor against the kit's MIM of the same size, by one AC point at 1 MHz (signoff/cap_top.toml) | cap_ff, reference_ff, error_pct |
| hold_cap | the front end as just after F1, by one AC point at 1 MHz, inside the convert and model commands | c_hold_ff, the hold node's capacitance with its reference copy floating, and c_top_ff |
| overrange | an input 50 mV past a rail, then a normal one (`make crossings` only) | first_code, next_code, next_error_lsb and the top plate's extremes |
| reset_leakage | the top plate's off reset switch with the plate held at each bit trial's level, for the error budget (sweeps/crossings.toml only) | the current at each level in nA, leak_vcm_na and unsettled_na |
| idle | the converter with start low for 14 µs, the clock running or stopped low or high after four periods (clock_stopped = 0, 1, 2; sweeps/crossings.toml only) | idle_vdd_na, idle_vref_na, idle_vcm_na and idle_power_nw, averaged from 6 µs to 14 µs |

The benches that run sar_ctrl include `benches/timepoints.inc`, which keeps the solver's steps at 0.25 ns or less for 6 ns after every clock edge. Without it, the solver flips the kit cells' latches through a clock edge, as `doc/failures.rst` describes.

## Sweeps outside CI

The crossings of the specification's ranges, the mismatch sweep and a sweep of input steps over a whole conversion run outside CI, as `make crossings`, `make mismatch` and `make steps`, and `doc/crossings.rst` records them. `make steps` ran on commit d0e0642 and took 40.2 minutes and 261 CPU minutes on 8 cores. Every step after F1 left the conversion in progress at its right code, and the misses are steps from 10 kΩ later than the datasheet's latest step time. `make crossings` ran on commit 49131f3, with the comparator, the reset switches and the hold and fixed capacitors drawn and extracted, and took 13.6 minutes and 40 CPU minutes on 8 cores: every code was right, every flip point within ±0.2 LSB (the worst -0.133 LSB) and both nodes inside the rails at every crossing. `make mismatch` ran the MSB-transition inputs on the same commit, every code exact in 8 runs at each of ss_cold and ff_hot, in 8.1 minutes and 21 CPU minutes beside it. The whole mismatch sweep of 16 inputs last ran on the circuit of commit 56d156d.

The configurations of these sweeps live in `sweeps/`, outside `signoff/`, because they are not sign-offs: `sweeps/crossings.toml` includes signoff/whisar.toml and adds two passive corners and the over-range bench for `make crossings`, and the reset leakage and idle benches that the error budget and the datasheet take figures from, and `sweeps/decks.toml` adds the deck writer of `make decks`. `make crossings` and `make mismatch` call `signoff sim` one run after another, and they judge its printout, because it exits with 0 when a bench without rows fails in ngspice.

## Tool versions

`.ci/run` prints the versions of the tools that it uses. The clean runs of commits df182cf and c4ffac3 printed these.

| Tool | Version |
|---|---|
| signoff | 1.6c |
| ngspice | ngspice-45 |
| xschem | 3.4.7 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 |
| Yosys | 0.69+post (v0.69) |
| Icarus Verilog | 13.0 (stable) |
| OpenROAD | 26Q2 |
| Python | 3.11.7 |
| sky130A | built by open_pdks 1.0.493 |

## Run time

`.ci/run` in a fresh clone of commit c4ffac3, with shared/ beside it and an empty HOME, ended SIGNOFF PASS on all seven configurations with signoff/pending empty in 1648 s (27.5 minutes) of wall time and 178 CPU minutes (10503 s user and 151 s system, from `/usr/bin/time -v` around `.ci/run`), alone on this machine's 8 cores on 2026-12-25. `make signoff` ran the configurations side by side, whisar.toml first, and `build/signoff_logs/times.tsv` gave each one's share:

| Configuration | Wall time | CPU |
|---|---|---|
| whisar.toml: 34 rows in 1236 s, then 3 planted faults in 396 s | 1633 s | 174.7 min |
| bp_bank.toml: DRC, LVS, extraction, tau_spread at three corners and its fault | 43 s | 68 s |
| cap_array.toml: the same for the array, with bit_weights in 30 samples at each corner | 24 s | 33 s |
| comparator.toml | 21 s | 23 s |
| cap_hold.toml | 21 s | 12 s |
| tp_switch.toml | 16 s | 10 s |
| cap_top.toml | 15 s | 9 s |
| installation, netlists, synthesis, layout and tests, before `make signoff` | about 15 s | about 1 min |

The block configurations finish within the first minute beside whisar.toml, so the wall time is that of whisar.toml alone. Within whisar.toml, from the times of each run folder's files in that run:

| Bench | Runs | Wall time a run | CPU minutes |
|---|---|---|---|
| convert: conversion, block decks and model | 54 | 92 s mean, 116 s at most | 83 |
| step: input steps from 50 Ω and 10 kΩ | 31 | 96 s mean, 138 s at most | 49 |
| model: block decks, ramp and sine | 30 | 24 s | 12 |
| offset | 36 | 9 s | 6 |
| power | 1 | 156 s | 3 |
| reference_code, reference, noise, flow, logic | 19 | 1 s to 69 s | 6 |
| planted faults, cap_array_bit6's 30 model runs among them, after the rows | 3 | 396 s in all | about 20 |

One run of the convert bench at tt, the conversion on transistors with the block decks and the model's conversion, takes about 80 s of CPU on one thread: `signoff sim signoff/whisar.toml convert --corner tt --at vin_lsb=127.5 --samples 0 -j 1` on commit a2a4e6e, with every drawn block extracted, alone on the machine, took 81.5 s of wall time, 79.7 s user and 2.4 s system. The benches release reset at 0.25 µs and let the solver take up to 50 ns between clock edges, while the timepoint source keeps its steps at 0.25 ns for 6 ns after each edge. Device evaluation in sar_ctrl's kit cells takes most of the time. The step bench runs at 31 points: 12 for the rails from 50 Ω at R0 and while idle, 4 from 10 kΩ at R0, 1 for the latest step, 12 for a step 0.25 µs after F1 and 2 for a step at R5.

On 2 cores this run would take about 90 minutes of wall time if the runs kept both cores busy, inside CI's two hours but with little to spare. The budget is 30 minutes on 8 cores and 200 CPU minutes, so this run leaves 2.5 minutes and 22 CPU minutes. The clean run of commit 7745028, which adds the datasheet's integration section and the SFDR code and its tests to the same circuit, ended the same way with the same figures in 1681 s (28.0 minutes) and 185 CPU minutes (10934 s user and 164 s system), whisar.toml taking 1666 s and 182 CPU minutes (its rows 1285 s, its faults 380 s) and every block configuration under 50 s. The clean run of commit 3a235af, which adds the front end's pending row and documents only, ended the same way with the same figures in 1526 s (25.4 minutes) and 165 CPU minutes (9774 s user and 147 s system), whisar.toml taking 1513 s and 163 CPU minutes. The clean run of commit 6afd0ed, which changes documents only, ended the same way with the same figures on 2026-12-26 in 2642 s (44.0 minutes) and 298 CPU minutes (17654 s user and 221 s system), whisar.toml taking 2615 s and 294 CPU minutes (its rows 2123 s, its faults 491 s) and every block configuration under 70 s. One conversion at tt, the command above run alone in that clone right after it, took 116.6 s of wall time and 114.8 s user against 79.7 s on commit a2a4e6e, so the machine ran about 1.4 times slower per thread that day. At that speed the run is over the budget of 30 minutes and 200 CPU minutes, and on 2 cores it would take about 150 minutes, over CI's two hours. This paragraph's last four sentences are the only change after that run. This machine has run the same work up to twice as fast or as slow from hour to hour: the clean run of commit df182cf, before the blocks were drawn, took 1613 s and 174 CPU minutes with three single-threaded layout jobs beside it, and those of commits 4d55404, 2bd33ca and 71a70b8, on the same circuit, took 1741 s and 194 CPU minutes, 1581 s and 173, and 1435 s and 155.
