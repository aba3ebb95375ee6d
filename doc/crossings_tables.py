"""Type out the tables of doc/crossings.rst from the printouts of the sweeps.

Reads what ``make crossings``, ``make mismatch`` and ``make steps`` left in
build/crossings, build/mismatch and build/steps (the lines that ``signoff
sim`` prints for each run, and the values.csv of each mismatch corner) and
prints reStructuredText list tables on standard output. A run line without
figures, a missing printout or an input without a value stops the script
with an error.

Usage: python3 doc/crossings_tables.py [--build BUILD] [SECTION ...]
where SECTION is conversions, comparator, steps, overrange, mismatch or
step_times (all of them when none is named).
"""

import csv
import re
import sys
from pathlib import Path

CROSSINGS = ["ss_cold_1v98", "ff_hot_1v62", "ff_rc_high", "ss_rc_low"]
MISMATCH_CORNERS = ["ss_cold", "ff_hot"]
VREF_SOURCES = [1.0, 100.0]
DEFAULT_DELAY_US = -0.75
SAMPLES = 3
STEP_SWEEPS = [("ff_hot_50", "ff_hot, 50 Ohm"), ("tt_10k", "tt, 10 kOhm")]
STEP_TIMES = 20
RUN_LINE = re.compile(r"^(?P<bench>[a-z_]+) (?P<where>[^:]*): (?P<figures>.*)$")


def runs(path, bench):
    """Return (where, figures) for every run line of one bench in a printout."""
    if not path.is_file():
        sys.exit(f"error: {path} is missing")
    found = []
    for line in path.read_text().splitlines():
        match = RUN_LINE.match(line)
        if not match or match["bench"] != bench:
            continue
        figures = {}
        for item in match["figures"].split(", "):
            name, sep, value = item.partition("=")
            if not sep:
                sys.exit(f"error: run without figures in {path}: {line}")
            figures[name] = value
        found.append((match["where"], figures))
    if not found:
        sys.exit(f"error: no {bench} run in {path}")
    return found


def parameter(where, name):
    """The value of NAME=VALUE in a run's description, as a float."""
    match = re.search(rf"\b{name}=([-0-9.eE+]+)", where)
    if not match:
        sys.exit(f"error: no {name} in '{where}'")
    return float(match[1])


def sample(where):
    """The sample number of a run, or 0 for the nominal run."""
    match = re.search(r"\bsample (\d+)", where)
    return int(match[1]) if match else 0


def table(header, rows):
    """A list table with a header row."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for position, cell in enumerate(row):
            prefix = "   * - " if position == 0 else "     - "
            out.append((prefix + str(cell)).rstrip())
    return "\n".join(out) + "\n"


def volts(value):
    return f"{float(value):.3f}"


def conversions(build):
    rows = []
    for crossing in CROSSINGS:
        converts = runs(build / "crossings" / crossing / "convert.txt", "convert")
        converts.sort(key=lambda run: parameter(run[0], "vin_lsb"))
        for index, (where, figures) in enumerate(converts):
            rows.append([
                crossing if index == 0 else "",
                f"{parameter(where, 'vin_lsb'):g}",
                figures["code"],
                figures["code_error_lsb"],
                volts(figures["top_min_v"]),
                volts(figures["top_over_vdd_v"]),
                volts(figures["plate_min_v"]),
                volts(figures["plate_over_vdd_v"]),
            ])
    return table(["Crossing", "Input (LSB)", "Code", "Code error (LSB)",
                  "Lowest top plate (V)", "Top over vdd (V)",
                  "Lowest plate (V)", "Plate over vdd (V)"], rows)


def comparator(build):
    rows = []
    for crossing in CROSSINGS:
        offsets = runs(build / "crossings" / crossing / "offset.txt", "offset")
        by_source = {parameter(where, "vref_ohms"): figures for where, figures in offsets}
        missing = [ohms for ohms in VREF_SOURCES if ohms not in by_source]
        if missing:
            sys.exit(f"error: {crossing} has no offset run with vref from {missing} Ohm")
        noise = runs(build / "crossings" / crossing / "noise.txt", "noise")[0][1]
        rows.append([crossing]
                    + [f"{float(by_source[ohms]['offset_lsb']):.3f}" for ohms in VREF_SOURCES]
                    + [f"{float(noise['noise_lsb']):.3f}", f"{float(noise['alpha']):.3f}"])
    return table(["Crossing"] + [f"Flip point, vref from {ohms:g} Ohm (LSB)" for ohms in VREF_SOURCES]
                 + ["Noise (LSB rms)", "alpha"], rows)


def steps(build):
    rows = []
    for crossing in CROSSINGS:
        # Keep the default delay, since signoff sim adds step_latest's to points that omit it
        found = [run for run in runs(build / "crossings" / crossing / "step.txt", "step")
                 if "step_delay_us" not in run[0] or parameter(run[0], "step_delay_us") == DEFAULT_DELAY_US]
        if len(found) != 4:
            sys.exit(f"error: {crossing} has {len(found)} step runs at the default delay, expected 4")
        found.sort(key=lambda run: (parameter(run[0], "idle"), parameter(run[0], "direction")))
        for index, (where, figures) in enumerate(found):
            rows.append([
                crossing if index == 0 else "",
                "while idle" if parameter(where, "idle") else "at R0",
                "up" if parameter(where, "direction") > 0 else "down",
                volts(figures["top_min_v"]),
                volts(figures["top_over_vdd_v"]),
                volts(figures["hold_min_v"]),
                volts(figures["hold_over_vdd_v"]),
            ])
    return table(["Crossing", "Step", "Direction", "Lowest top plate (V)", "Top over vdd (V)",
                  "Lowest hold node (V)", "Hold over vdd (V)"], rows)


def phase(delay_us):
    """Where a step that many microseconds after R0 lands in the conversion."""
    if delay_us < 1.5:
        return "tracking"
    if delay_us < 2:
        return "F1 to R2"
    return f"bit {9 - int(delay_us)} trial"


def step_times(build):
    rows = []
    for name, label in STEP_SWEEPS:
        found = runs(build / "steps" / f"{name}.txt", "step")
        if len(found) != 2 * STEP_TIMES:
            sys.exit(f"error: {name} has {len(found)} step runs, expected {2 * STEP_TIMES}")
        found.sort(key=lambda run: (parameter(run[0], "step_delay_us"), parameter(run[0], "direction")))
        for index, (where, figures) in enumerate(found):
            delay = parameter(where, "step_delay_us")
            progress = "none"
            if "progress_code" in figures:
                progress = f"{figures['progress_code']} ({int(float(figures['progress_code_error_lsb'])):+d})"
            rows.append([
                label if index == 0 else "",
                f"{delay:g}",
                phase(delay),
                "up" if parameter(where, "direction") > 0 else "down",
                volts(figures["top_min_v"]),
                volts(figures["top_over_vdd_v"]),
                volts(figures["hold_min_v"]),
                volts(figures["hold_over_vdd_v"]),
                volts(figures["plate_min_v"]),
                volts(figures["plate_over_vdd_v"]),
                progress,
                f"{float(figures['tracking_error_lsb']):+.3f}",
                f"{figures['code']} ({int(float(figures['code_error_lsb'])):+d})",
            ])
    return table(["Corner, source", "Step after R0 (us)", "Phase", "Direction",
                  "Lowest top plate (V)", "Top over vdd (V)", "Lowest hold node (V)", "Hold over vdd (V)",
                  "Lowest plate (V)", "Plate over vdd (V)", "Code in progress (error)",
                  "Tracking error before the next F1 (LSB)", "Next code (error)"], rows)


def overrange(build):
    rows = []
    found = runs(build / "crossings" / "overrange.txt", "overrange")
    found.sort(key=lambda run: parameter(run[0], "side"))
    for where, figures in found:
        side = parameter(where, "side")
        rows.append(["50 mV below vss" if side < 0 else "50 mV above vref",
                     figures["first_code"], figures["next_code"],
                     figures["next_error_lsb"], volts(figures["top_min_v"]),
                     volts(figures["top_over_vdd_v"])])
    return table(["Input", "First code", "Next code", "Next error (LSB)",
                  "Lowest top plate (V)", "Top over vdd (V)"], rows)


def mismatch(build):
    """Code errors per input and sample, from the values.csv of each corner.

    The nominal run's error is its codes_corners value, and each sample's is
    its codes_mismatch value.
    """
    rows = []
    for corner in MISMATCH_CORNERS:
        path = build / "mismatch" / corner / "spec" / "values.csv"
        if not path.is_file():
            sys.exit(f"error: {path} is missing")
        errors = {}
        with path.open() as handle:
            for record in csv.DictReader(handle):
                if record["row"] == "codes_corners":
                    number = 0
                elif record["row"] == "codes_mismatch":
                    number = sample(record["where"])
                    if number == 0:
                        sys.exit(f"error: no sample number in '{record['where']}' of {path}")
                else:
                    continue
                vin = parameter(record["where"], "vin_lsb")
                errors.setdefault(vin, {})[number] = int(float(record["value"]))
        if not errors:
            sys.exit(f"error: no code errors in {path}")
        for index, vin in enumerate(sorted(errors)):
            by_sample = errors[vin]
            missing = [n for n in range(SAMPLES + 1) if n not in by_sample]
            if missing:
                sys.exit(f"error: {corner} at {vin:g} LSB has no value for run {missing} in {path}")
            cells = [f"{by_sample[n]:+d}" for n in range(SAMPLES + 1)]
            rows.append([corner if index == 0 else "", f"{vin:g}"] + cells)
    header = ["Corner", "Input (LSB)", "Nominal"] + [f"Sample {n}" for n in range(1, SAMPLES + 1)]
    return table(header, rows)


SECTIONS = {"conversions": conversions, "comparator": comparator, "steps": steps,
            "overrange": overrange, "mismatch": mismatch, "step_times": step_times}


def main():
    arguments = sys.argv[1:]
    build = Path("build")
    if arguments[:1] == ["--build"]:
        build = Path(arguments[1])
        arguments = arguments[2:]
    for name in arguments or list(SECTIONS):
        if name not in SECTIONS:
            sys.exit(f"error: no section {name}")
        print(SECTIONS[name](build))


if __name__ == "__main__":
    main()
