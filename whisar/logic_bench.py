"""The logic bench and the reset test of sar_ctrl, in Icarus around the real-number model."""

import os
import re
import subprocess
import sys
from pathlib import Path

from whisar import model
from whisar.blocks import ROOT, BlockError

# Bench top, and the count that it prints last
BENCHES = [("logic_bench", "failures"), ("reset_test", "unknown_outputs")]

# Either bench takes under a second, so a run past this has hung
TIMEOUT_S = 300

SHOWN_LINES = 20

# Nominal model settings of both benches
# They check the control logic, so the front end converts ideally at the typical corner.
NOMINAL = {
    # Typical corner's supply and temperature
    "vdd": 1.8,
    "temp": 27,
    # vref and vcm tied to the supply as in the convert deck
    "vref": 1.8,
    "vcm": 0.9,
    # Ideal binary units of the drawn array's size
    **{f"c_b{bit}_ff": 21.1 * 2**bit for bit in range(8)},
    "c_bt_ff": 21.1,
    # Top-plate parasitic that gives the typical alpha of 0.862
    "c_parasitic_ff": 865,
    # Hold node's capacitance as sampled at the typical corner
    "c_hold_ff": 4770,
    # No comparator offset, so each code is floor(vin / LSB)
    "offset_lsb": 0,
    # No comparator noise, so a code centre converts the same every time
    "noise_lsb": 0,
    # Decision delay at the typical corner, 1 LSB past the flip point
    "decision_ns": 1.5,
    # One fixed seed for the kT/C draws
    "seed": 1,
}


def read_count(text, name):
    """Return N from the one line `name = N` of a bench's output.

    A line that starts with the name but is not a whole count, or a second
    such line, is an error, as is none.
    """
    start = re.compile(rf"^\s*{re.escape(name)}\s*=")
    whole = re.compile(rf"^\s*{re.escape(name)} = (\d+)\s*$")
    lines = [line for line in text.splitlines() if start.match(line)]
    if not lines:
        raise BlockError(f"no line {name} = N")
    if len(lines) > 1:
        raise BlockError(f"{len(lines)} lines {name} = N")
    match = whole.match(lines[0])
    if not match:
        raise BlockError(f"garbled figure line {lines[0].strip()!r}")
    return int(match.group(1))


def run_bench(command, log, figure, timeout=TIMEOUT_S, cwd=None):
    """Run one simulation into its log and return the count that it printed."""
    log = Path(log)
    print(f"logic: {' '.join(map(str, command))}, log in {log}", file=sys.stderr)
    try:
        with open(log, "w") as output:
            result = subprocess.run(list(map(str, command)), cwd=cwd, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{log.stem} ran past {timeout} s, see {log}") from None
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"{log.stem} exited with {result.returncode}, see {log}")
    try:
        count = read_count(text, figure)
    except BlockError as error:
        raise BlockError(f"{log.stem}: {error}, see {log}") from None

    # Show the first findings
    findings = [line for line in text.splitlines() if line.startswith(("failure at", "unknown output"))]
    for line in findings[:SHOWN_LINES]:
        print(f"{log.stem}: {line}", file=sys.stderr)
    if len(findings) > SHOWN_LINES:
        print(f"{log.stem}: {len(findings) - SHOWN_LINES} more in {log}", file=sys.stderr)
    return count


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    figures = {}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for top, figure in BENCHES:
            program = model.build(folder, top)
            settings = [f"+{key}={value}" for key, value in NOMINAL.items()]
            figures[figure] = run_bench(["vvp", "-n", program.name, *settings], folder / f"{top}.log", figure,
                                        cwd=folder)
            print(f"logic: {top} gave {figure} = {figures[figure]}", file=sys.stderr)
    except (BlockError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for figure, count in figures.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
