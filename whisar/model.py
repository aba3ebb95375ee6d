"""The real-number model: its settings from the block simulations, and its runs in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

from whisar.blocks import ROOT, BlockError, run_deck
from whisar.linearity import read_codes

UNITS = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt"]
SOURCES = ["rtl/sar_ctrl.sv", "model/whisar_model.sv"]

# Every plusarg that the front-end model reads, none of which has a default
SETTINGS = ["vdd", "vref", "vcm", "temp", *(f"c_{unit}_ff" for unit in UNITS), "c_parasitic_ff",
            "c_hold_ff", "offset_lsb", "noise_lsb", "decision_ns", "seed"]


def block_figures(context):
    """Run the block simulations that the model takes its settings from."""
    return {
        "weights": run_deck(context, "benches/cap_weights.sp", "cap_weights",
                            [f"c_{unit}_ff" for unit in UNITS]),
        "hold": run_deck(context, "benches/hold_cap.sp", "hold_cap", ["c_hold_ff"]),
        "offset": run_deck(context, "benches/offset.sp", "offset", ["offset_lsb", "decision_ns"]),
        "noise": run_deck(context, "benches/noise.sp", "noise", ["noise_lsb", "alpha"]),
    }


def settings(blocks, vdd, temp, seed):
    """The model's plusargs from the block figures.

    The top plate's parasitic follows from the measured attenuation,
    alpha = C_array / (C_array + C_p). The offset bench's flip point holds the
    comparator's offset and bit 7's share of the array, 256 C_b7 / C_array - 128
    LSB, which the model adds from its own capacitances, so that share is
    taken out.
    """
    capacitance = {unit: blocks["weights"][f"c_{unit}_ff"] for unit in UNITS}
    if min(capacitance.values()) <= 0:
        raise BlockError(f"a bit capacitance is not positive: {capacitance}")
    c_array = sum(capacitance.values())
    alpha = blocks["noise"]["alpha"]
    if not 0 < alpha < 1:
        raise BlockError(f"alpha = {alpha:g} is outside 0 to 1")
    noise_lsb = blocks["noise"]["noise_lsb"]
    if noise_lsb < 0:
        raise BlockError(f"noise_lsb = {noise_lsb:g} is negative")
    c_hold = blocks["hold"]["c_hold_ff"]
    if c_hold <= 0:
        raise BlockError(f"c_hold_ff = {c_hold:g} is not positive")
    decision_ns = blocks["offset"]["decision_ns"]
    if decision_ns <= 0:
        raise BlockError(f"decision_ns = {decision_ns:g} is not positive")

    values = {f"c_{unit}_ff": capacitance[unit] for unit in UNITS}
    values["c_parasitic_ff"] = c_array * (1 / alpha - 1)
    values["c_hold_ff"] = c_hold
    values["offset_lsb"] = blocks["offset"]["offset_lsb"] - (256 * capacitance["b7"] / c_array - 128)
    values["noise_lsb"] = noise_lsb
    values["decision_ns"] = decision_ns
    values["vdd"] = vdd

    # Take vref and vcm from the supply
    # The convert deck ties vref to vdd through 100 Ohm and vcm to vdd/2 through
    # 1 kOhm, and neither resistor carries current once the plates settle.
    values["vref"] = vdd
    values["vcm"] = vdd / 2
    values["temp"] = temp
    values["seed"] = seed
    return values


def build(folder, top="model_bench"):
    """Compile a bench of benches/ with sar_ctrl, the model and the kit's cell models."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A")
    cells = kit / "libs.ref/sky130_fd_sc_hd/verilog"
    sources = [*SOURCES, f"benches/{top}.sv"]
    files = [cells / "primitives.v", cells / "sky130_fd_sc_hd.v", *(ROOT / source for source in sources)]
    for file in files:
        if not file.is_file():
            raise BlockError(f"{file}: no such file")
    program = Path(folder) / f"{top}.vvp"
    program.unlink(missing_ok=True)
    log = Path(folder) / f"{top}_build.log"
    print(f"model: iverilog to {program}", file=sys.stderr)
    with open(log, "w") as output:
        result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                                 "-o", str(program), "-s", top, *map(str, files)],
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not program.is_file():
        raise BlockError(f"iverilog exited with {result.returncode} on {top}, see {log}")
    return program


def run(program, values, name, **record):
    """Run one record of the model bench and return its codes."""
    folder = Path(program).parent
    codes = folder / f"{name}.codes"
    codes.unlink(missing_ok=True)
    arguments = [f"+{key}={value}" for key, value in {**values, **record}.items()]
    log = folder / f"{name}.log"
    print(f"model: {name}, {record}, log in {log}", file=sys.stderr)
    with open(log, "w") as output:
        result = subprocess.run(["vvp", "-n", str(program), f"+codes={codes.name}", *arguments],
                                cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower():
        raise BlockError(f"model {name} failed with status {result.returncode}, see {log}")
    found = read_codes(codes)
    if len(found) != record.get("conversions", 1):
        raise BlockError(f"model {name} wrote {len(found)} codes, not {record.get('conversions', 1)}")
    return found
