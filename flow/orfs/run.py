#!/usr/bin/env python3
# sar_ctrl through the stock OpenROAD flow

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl" / "sar_ctrl.sv"
STAGE = Path("sky130hd") / "sar_ctrl" / "base"
CORNERS = {
    "slow": ["ss_n40C_1v60", "ss_100C_1v60"],
    "fast": ["ff_n40C_1v95", "ff_100C_1v95"],
}
CELL_LINE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\\?(\S+)\s*\(")
FIGURE_LINE = re.compile(r"^(setup|hold)_slack_ns = (\S+)$", re.MULTILINE)


def say(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def fail(message):
    say(f"error: {message}")
    sys.exit(1)


def run(command, log, cwd, env=None, progress=None):
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            if progress and progress.match(line):
                say(line.strip())
        process.wait()
    if process.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {process.returncode}, see {log}")


def kit_cells(netlist):
    if not netlist.is_file():
        fail(f"missing netlist {netlist}")
    cells = {}
    for line in netlist.read_text().splitlines():
        match = CELL_LINE.match(line)
        if match:
            cells[match.group(2)] = match.group(1)
    return cells


def view_slack(log):
    """Return the setup and hold slack that timing.tcl printed for one view."""
    figures = dict(FIGURE_LINE.findall(log.read_text()))
    if set(figures) != {"setup", "hold"}:
        fail(f"no slack figures in {log}")
    slack = {}
    for check, text in figures.items():
        try:
            value = float(text)
        except ValueError:
            fail(f"unreadable {check} slack {text} in {log}")
        if not math.isfinite(value) or abs(value) > 1e4:
            fail(f"{check} slack {text} in {log} is no path's slack")
        slack[check] = value
    return slack


def keep_worse(slack, corner, figures):
    """Fold one view's slack into the worst of its corner."""
    for check, value in figures.items():
        key = (check, corner)
        slack[key] = min(value, slack.get(key, math.inf))


def main():
    # Check the tools and the kit
    for tool in ("yosys", "openroad", "make"):
        if shutil.which(tool) is None:
            fail(f"missing tool {tool}")
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not point at the ORFS flow")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    lib_dir = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for view in ["tt_025C_1v80"] + CORNERS["slow"] + CORNERS["fast"]:
        if not (lib_dir / f"sky130_fd_sc_hd__{view}.lib").is_file():
            fail(f"missing Liberty view {view}")

    # Clear the flow's folders of an earlier run
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    say(f"work folder {work}")

    # List the kit cells that the RTL instantiates
    # slang elaborates them apart from the flow's own reader, so a cell that
    # synthesis loses still shows.
    elaborated = work / "rtl_cells.v"
    script = (f"read_liberty -lib {lib_dir}/sky130_fd_sc_hd__tt_025C_1v80.lib; "
              f"read_slang {RTL} --top sar_ctrl; hierarchy -check -top sar_ctrl; "
              f"flatten; write_verilog -noattr {elaborated}")
    run(["yosys", "-q", "-p", script], work / "rtl_cells.log", work)
    expected = kit_cells(elaborated)
    if not expected:
        fail(f"no kit cells found in {elaborated}")
    (work / "hand_cells.txt").write_text(
        "".join(f"{name} {master}\n" for name, master in sorted(expected.items())))
    say(f"{len(expected)} kit cells instantiated in {RTL.name}")

    # Run the flow from synthesis to the final layout
    # abc hangs where TMPDIR is long, so it is set to /tmp.
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={HERE}/config.mk",
               f"WORK_HOME={work}"]
    say(f"ORFS from RTL to 6_final, log in {work}/flow.log")
    run(command, work / "flow.log", work, env, re.compile(r"^Running \S+\.tcl"))
    results = work / "results" / STAGE

    # Check the kit cells in the final netlist
    final = kit_cells(results / "6_final.v")
    for name, master in sorted(expected.items()):
        if name not in final:
            fail(f"{name} ({master}) is missing from 6_final.v")
        if final[name] != master:
            fail(f"{name} is {final[name]} in 6_final.v, not {master}")
    say(f"{len(expected)} kit cells checked, all present with their masters in 6_final.v")

    # Count the routing violations
    metrics = work / "logs" / STAGE / "5_2_route.json"
    if not metrics.is_file() or not (work / "reports" / STAGE / "5_route_drc.rpt").is_file():
        fail("the detailed router left no metrics or no DRC report")
    violations = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(violations, int):
        fail(f"no detailedroute__route__drc_errors in {metrics}")

    # Time each view alone, and keep the worse of each pair
    slack = {}
    for corner, views in CORNERS.items():
        for view in views:
            log = work / f"timing_{view}.log"
            env = dict(os.environ, TIMING_LIB=f"{lib_dir}/sky130_fd_sc_hd__{view}.lib",
                       TIMING_ODB=f"{results}/6_final.odb",
                       TIMING_SPEF=f"{results}/6_final.spef",
                       TIMING_SDC=f"{HERE}/sar_ctrl.sdc")
            run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit",
                 f"{HERE}/timing.tcl"], log, work, env)
            figures = view_slack(log)
            keep_worse(slack, corner, figures)
            say(f"{view}: setup {figures['setup']:.4f} ns, hold {figures['hold']:.4f} ns, "
                f"paths in {log}")

    # Print the figures
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slack[(check, corner)]:.4f}")


if __name__ == "__main__":
    main()
