"""Type out the tables of doc/crossings.rst from the printouts of the sweeps.

Reads what ``make crossings`` and ``make mismatch`` left in build/crossings
and build/mismatch (the lines that ``signoff sim`` prints for each run) and
prints reStructuredText list tables on standard output. A run line without
figures, or a missing printout, stops the script with an error.

Usage: python3 doc/crossings_tables.py [BUILD]
"""

import re
import sys
from pathlib import Path

CROSSINGS = ["ss_cold_1v98", "ff_hot_1v62", "ff_rc_high", "ss_rc_low"]
MISMATCH_CORNERS = ["ss_cold", "ff_hot"]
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
    match = re.search(r"\bsample[ =_]?(\d+)", where)
    return int(match[1]) if match else 0


def table(header, rows):
    """A list table with a header row."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for position, cell in enumerate(row):
            lead = "   * - " if position == 0 else "     - "
            out.append((lead + str(cell)).rstrip())
    return "\n".join(out) + "\n"


def volts(value):
    return f"{float(value):.3f}"


def main():
    build = Path(sys.argv[1] if len(sys.argv) > 1 else "build")
    print("Conversions\n")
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
    print(table(["Crossing", "Input (LSB)", "Code", "Code error (LSB)",
                 "Lowest top plate (V)", "Top over vdd (V)",
                 "Lowest plate (V)", "Plate over vdd (V)"], rows))

    print("Comparator\n")
    rows = []
    for crossing in CROSSINGS:
        path = build / "crossings" / crossing / "blocks.txt"
        offset = runs(path, "offset")[0][1]
        noise = runs(path, "noise")[0][1]
        rows.append([crossing, f"{float(offset['offset_lsb']):.3f}",
                     f"{float(noise['noise_lsb']):.3f}",
                     f"{float(noise['alpha']):.3f}"])
    print(table(["Crossing", "Flip point (LSB)", "Noise (LSB rms)", "alpha"], rows))

    print("Over-range\n")
    rows = []
    overrange = runs(build / "crossings" / "overrange.txt", "overrange")
    overrange.sort(key=lambda run: parameter(run[0], "side"))
    for where, figures in overrange:
        side = parameter(where, "side")
        rows.append(["50 mV below vss" if side < 0 else "50 mV above vref",
                     figures["first_code"], figures["next_code"],
                     figures["next_error_lsb"], volts(figures["top_min_v"]),
                     volts(figures["top_over_vdd_v"])])
    print(table(["Input", "First code", "Next code", "Next error (LSB)",
                 "Lowest top plate (V)", "Top over vdd (V)"], rows))

    print("Mismatch\n")
    rows = []
    for corner in MISMATCH_CORNERS:
        converts = runs(build / "mismatch" / f"{corner}.txt", "convert")
        codes = {}
        for where, figures in converts:
            key = parameter(where, "vin_lsb")
            codes.setdefault(key, {})[sample(where)] = figures
        for index, vin in enumerate(sorted(codes)):
            by_sample = codes[vin]
            numbers = sorted(by_sample)
            errors = [int(float(by_sample[n]["code_error_lsb"])) for n in numbers]
            rows.append([corner if index == 0 else "", f"{vin:g}"]
                        + [by_sample[n]["code"] for n in numbers]
                        + [f"{min(errors)} to {max(errors)}"])
    width = max(len(row) for row in rows)
    header = ["Corner", "Input (LSB)", "Nominal"] + [
        f"Sample {n}" for n in range(1, width - 3)] + ["Code error (LSB)"]
    print(table(header, rows))


if __name__ == "__main__":
    main()
