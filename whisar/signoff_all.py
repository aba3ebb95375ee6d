"""Run signoff on several configurations side by side."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from whisar.blocks import ROOT

def start(config, folder):
    """Start one signoff run with its output in a log of its own."""
    name = Path(config).stem
    log_path = folder / f"{name}.log"
    log = open(log_path, "w")
    process = subprocess.Popen(["signoff", "run", config], cwd=ROOT, stdout=log,
                               stderr=subprocess.STDOUT)
    print(f"signoff: started {config}, log in {log_path}", flush=True)
    return {"config": config, "name": name, "log": log, "log_path": log_path,
            "process": process, "started": time.monotonic()}


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "(empty log)"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", default="build/signoff_logs")
    parser.add_argument("configs", nargs="+")
    arguments = parser.parse_args(argv)

    folder = ROOT / arguments.logs
    folder.mkdir(parents=True, exist_ok=True)
    for config in arguments.configs:
        if not (ROOT / config).is_file():
            print(f"error: {config}: no such configuration", file=sys.stderr)
            return 1

    # Start every configuration, the first one given first
    runs = {}
    for config in arguments.configs:
        run = start(config, folder)
        runs[run["process"].pid] = run

    # Collect each exit status with the run's own CPU time
    # wait4 counts the CPU time of signoff and of every child that it waited for.
    finished = []
    while runs:
        pid, status, usage = os.wait4(-1, 0)
        run = runs.pop(pid, None)
        if run is None:
            continue
        run["log"].close()
        run["wall_s"] = time.monotonic() - run["started"]
        run["cpu_s"] = usage.ru_utime + usage.ru_stime
        run["status"] = os.waitstatus_to_exitcode(status)
        run["process"].returncode = run["status"]
        text = run["log_path"].read_text(errors="replace")
        print(f"\n===== signoff run {run['config']} =====", flush=True)
        print(text, end="" if text.endswith("\n") else "\n", flush=True)
        print(f"signoff: {run['config']} exited with {run['status']} after {run['wall_s']:.0f} s, "
              f"{run['cpu_s'] / 60:.1f} CPU minutes", flush=True)
        finished.append(run)

    # Summarise, in the order given
    finished.sort(key=lambda run: arguments.configs.index(run["config"]))
    rows = ["config\tstatus\twall_s\tcpu_s\tlast_line"]
    print("\nsignoff: configurations side by side")
    for run in finished:
        verdict = last_line(run["log_path"].read_text(errors="replace"))
        rows.append(f"{run['config']}\t{run['status']}\t{run['wall_s']:.0f}\t{run['cpu_s']:.0f}\t{verdict}")
        print(f"  {run['config']}: exit {run['status']}, {run['wall_s']:.0f} s wall, "
              f"{run['cpu_s']:.0f} s CPU, {verdict}")
    (folder / "times.tsv").write_text("\n".join(rows) + "\n")
    failed = [run["config"] for run in finished if run["status"] != 0]
    if failed:
        print(f"signoff: failed: {', '.join(failed)}")
        return 1
    print(f"signoff: all {len(finished)} configurations exited 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
