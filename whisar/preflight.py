"""Tool, kit and source checks before a build."""

import argparse
import os
import shutil
import sys
from pathlib import Path

TOOLS = ["xschem", "yosys", "magic", "ngspice", "signoff", "iverilog"]

KIT_FILES = [
    "libs.tech/combined/sky130.lib.spice",
    "libs.tech/xschem/xschemrc",
    "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
    "libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
    "libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v",
]

SOURCES = [
    "xschemrc",
    "xschem/gen_cap_array.py",
    "xschem/cap_array.sym",
    "xschem/bp_bank.sch", "xschem/bp_bank.sym",
    "xschem/tp_switch.sch", "xschem/tp_switch.sym",
    "xschem/cap_hold.sch", "xschem/cap_hold.sym",
    "xschem/cap_top.sch", "xschem/cap_top.sym",
    "xschem/comparator.sch", "xschem/comparator.sym",
    "rtl/sar_ctrl.sv",
    "flow/synth.sh", "flow/synth.ys",
    "spice/whisar_frontend.spice", "spice/whisar_adc.spice",
    "layout/cap_array.tcl", "layout/comparator.tcl", "layout/tp_switch.tcl", "layout/cap_hold.tcl",
    "layout/cap_top.tcl", "layout/bp_bank.tcl",
    "benches/convert.sp", "benches/power.sp", "benches/offset.sp", "benches/noise.sp",
    "benches/reference.sp", "benches/reference_code.sp", "benches/step.sp",
    "benches/cap_weights.sp", "benches/hold_cap.sp", "benches/model_bench.sv", "benches/logic_bench.sv", "benches/reset_test.sv",
    "model/whisar_model.sv",
    "benches/comparator_flip.sp", "benches/tp_switch_step.sp", "benches/cap_hold_value.sp",
    "benches/cap_top_value.sp", "benches/bp_bank_tau.sp",
    "signoff/whisar.toml", "signoff/whisar.limits.toml", "signoff/cap_array.toml", "signoff/comparator.toml",
    "signoff/tp_switch.toml", "signoff/cap_hold.toml", "signoff/cap_top.toml", "signoff/bp_bank.toml", "signoff/pending",
]


def missing_items(root, pdk_root, kit, tools=TOOLS, sources=SOURCES):
    """Names of every missing tool, kit file and source file."""
    missing = [f"tool {tool}" for tool in tools if shutil.which(tool) is None]
    if not pdk_root:
        missing.append("PDK_ROOT is not set")
    else:
        kit_root = Path(pdk_root) / kit
        if not kit_root.is_dir():
            missing.append(f"kit {kit} under {pdk_root}")
        else:
            missing += [f"kit file {kit_root / name}" for name in KIT_FILES
                        if not (kit_root / name).is_file()]
    missing += [f"source {name}" for name in sources if not (Path(root) / name).is_file()]
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".")
    parser.add_argument("--kit", default=os.environ.get("PDK", "sky130A"))
    arguments = parser.parse_args(argv)

    print(f"preflight: tools, kit {arguments.kit} and sources", file=sys.stderr)
    missing = missing_items(arguments.root, os.environ.get("PDK_ROOT"), arguments.kit)
    for item in missing:
        print(f"missing: {item}", file=sys.stderr)
    if missing:
        print(f"preflight: {len(missing)} missing, stopping", file=sys.stderr)
        return 1
    print("preflight: all present", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
