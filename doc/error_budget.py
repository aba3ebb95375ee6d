"""Type out the datasheet's error budget from the model bench's runs and the reset leakage runs."""

import argparse
import math
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

BOLTZMANN = 1.380649e-23
UNITS = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt"]

# cap_mim_m3_1 area mismatch of the kit's combined models, 0.0047 / sqrt(W L)
# with W and L in um, and the drawn 3 x 3 um unit
MISMATCH_UM = 0.0047
UNIT_SIDE_UM = 3.0
UNIT_SIGMA = MISMATCH_UM / UNIT_SIDE_UM

# Unit sides to set against the drawn one
SIDES_UM = [2.0, 3.0, 4.0, 6.0]

# The model bench's sine, 124 LSB in amplitude
SINE_AMPLITUDE_LSB = 124

SETTING = re.compile(r"^model setting (\w+) = (\S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ORDER = ["tt", "ss_cold", "ff_hot"]
RUN = re.compile(r"^(?P<corner>[a-z_]+?)(_sample_(?P<sample>\d+))?$")

# The reset_leakage runs, one signoff sim --out folder for each corner
LEAKAGE_LOGS = "*/spec/reset_leakage/*/run.log"
LEAKAGE_RUN = re.compile(r"^(?P<corner>[a-z0-9_]+?)(_alpha_[0-9.]+)?$")
TRIAL_BITS = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]
LEAKAGE_FIGURES = (["vdd", "alpha", "leak_vcm_na", "unsettled_na"]
                   + [f"leak_{side}_{bit}_na" for side in ("high", "low") for bit in TRIAL_BITS])

# Checks on each leakage run
ALPHA_TOLERANCE = 0.001
UNSETTLED_SHARE = 0.01
UNSETTLED_FLOOR_NA = 1e-6

# The MSB trial runs from just after F1 to R3, a period and a half, each later
# trial one period, and bit 0 is decided at F9, half a period into its own trial
CLOCK_SECONDS = 1e-6
TRIAL_SECONDS = [1.5 * CLOCK_SECONDS] + [CLOCK_SECONDS] * 6 + [CLOCK_SECONDS / 2]

ROWS = [
    ("Attenuation alpha", "alpha", "{:.3f}"),
    ("Array capacitance, mean (pF)", "c_array_pf", "{:.3f}"),
    ("Top-plate parasitic, mean (fF)", "c_parasitic_ff", "{:.0f}"),
    ("Hold node, mean (fF)", "c_hold_ff", "{:.0f}"),
    ("kT/C of top plate and hold node (LSB rms)", "ktc_lsb", "{:.4f}"),
    ("Unit mismatch: DNL sigma at the MSB transition (LSB)", "msb_dnl_sigma", "{:.3f}"),
    ("Unit mismatch: INL sigma at mid-scale (LSB)", "inl_sigma", "{:.3f}"),
    ("Comparator noise, largest (LSB rms)", "noise_lsb", "{:.3f}"),
    ("Comparator offset, mean over the samples (LSB)", "offset_mean", "{:+.3f}"),
    ("Comparator offset sigma over the samples (LSB)", "offset_sigma", "{:.3f}"),
    ("Reset leakage over the trials, input near vss (LSB)", "leakage_vss_lsb", "{:+.4f}"),
    ("Reset leakage over the trials, input near vref (LSB)", "leakage_vref_lsb", "{:+.4f}"),
    ("SNDR from quantisation, noise and mismatch (dB)", "sndr_db", "{:.2f}"),
    ("Measured largest abs(DNL) (LSB)", "dnl_lsb", "{:.3f}"),
    ("Measured largest abs(INL) (LSB)", "inl_lsb", "{:.3f}"),
    ("Measured lowest SNDR (dB)", "measured_sndr_db", "{:.2f}"),
]
LEAKAGE_KEYS = ("leakage_vss_lsb", "leakage_vref_lsb")

HEADER = ".. Typed out by doc/error_budget.py from {source}. Rerun it rather than editing this file."
TYPED_FROM = re.compile(r"^\.\. Typed out by doc/error_budget\.py from (?P<source>\S+?)"
                        r"(, the reset leakage rows from \S+)?\. Rerun it rather than editing this file\.$")


def read_run(folder):
    """Settings and figures of one model run, from its command log."""
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"{log}: no such log")
    settings, figures = {}, {}
    for line in log.read_text().splitlines():
        match = SETTING.match(line)
        if match:
            settings[match.group(1)] = float(match.group(2))
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = [f"c_{unit}_ff" for unit in UNITS] + ["c_parasitic_ff", "c_hold_ff", "noise_lsb", "offset_lsb",
                                                    "temp", "vdd"]
    missing = [name for name in needed if name not in settings]
    missing += [name for name in ("dnl_lsb", "inl_lsb", "sndr_db") if name not in figures]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return settings, figures


def budget(runs):
    """One corner's budget from its runs, the nominal one and the samples alike."""
    everything = [settings for pairs in runs.values() for settings, _ in pairs]
    first = everything[0]
    c_array = statistics.mean(sum(settings[f"c_{unit}_ff"] for unit in UNITS) for settings in everything) * 1e-15
    c_total = c_array + statistics.mean(settings["c_parasitic_ff"] for settings in everything) * 1e-15
    c_hold = statistics.mean(settings["c_hold_ff"] for settings in everything) * 1e-15
    alpha = c_array / c_total
    lsb = first["vdd"] / 256
    kelvin = first["temp"] + 273.15

    # Sample the top plate and the hold node, each with its kT/C
    ktc_lsb = math.sqrt(BOLTZMANN * kelvin / c_total + BOLTZMANN * kelvin / c_hold) / alpha / lsb

    # Add the unit mismatch of the 255 units that switch at the MSB transition
    msb_dnl_sigma = UNIT_SIGMA * math.sqrt(255)
    inl_sigma = UNIT_SIGMA * math.sqrt(64)

    samples = [settings for sample, pairs in runs.items() if sample is not None for settings, _ in pairs]
    offsets = [settings["offset_lsb"] for settings in samples]
    if len(offsets) < 2:
        raise ValueError(f"{len(offsets)} mismatch samples, at least 2 are needed for a sigma")
    noise_lsb = max(settings["noise_lsb"] for settings in everything)

    # Set quantisation, comparator noise and kT/C against the sine
    noise_power = 1 / 12 + noise_lsb**2 + ktc_lsb**2 + inl_sigma**2
    sndr_db = 10 * math.log10(SINE_AMPLITUDE_LSB**2 / 2 / noise_power)

    figures = [figure for pairs in runs.values() for _, figure in pairs]
    return {
        "alpha": alpha,
        "c_array_pf": c_array * 1e12,
        "c_parasitic_ff": (c_total - c_array) * 1e15,
        "c_hold_ff": c_hold * 1e15,
        "ktc_lsb": ktc_lsb,
        "msb_dnl_sigma": msb_dnl_sigma,
        "inl_sigma": inl_sigma,
        "noise_lsb": noise_lsb,
        "offset_mean": statistics.mean(offsets),
        "offset_sigma": statistics.stdev(offsets),
        "samples": len(samples),
        "sndr_db": sndr_db,
        "dnl_lsb": max(figure["dnl_lsb"] for figure in figures),
        "inl_lsb": max(figure["inl_lsb"] for figure in figures),
        "measured_sndr_db": min(figure["sndr_db"] for figure in figures),
    }


def read_leakage(folder):
    """Out folder and figures of each reset_leakage run, by corner."""
    logs = sorted(folder.glob(LEAKAGE_LOGS))
    if not logs:
        raise ValueError(f"{folder}: no reset_leakage runs under {LEAKAGE_LOGS}")
    runs = {}
    for log in logs:
        match = LEAKAGE_RUN.match(log.parent.name)
        if not match:
            raise ValueError(f"{log.parent}: not a leakage run folder name")
        corner = match.group("corner")
        if corner in runs:
            raise ValueError(f"{log.parent}: a second leakage run at {corner}")
        figures = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            name, printed = match.groups()
            if name in figures:
                raise ValueError(f"{log}: {name} printed twice")
            try:
                value = float(printed)
            except ValueError:
                raise ValueError(f"{log}: {name} = {printed} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{log}: {name} = {printed}")
            figures[name] = value
        missing = [name for name in LEAKAGE_FIGURES if name not in figures]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)}")
        runs[corner] = (log.parents[3], figures)
    return runs


def leakage_lsb(currents_na, vcm_na, c_total, alpha, vdd):
    """Input-referred error in LSB from the plate currents at the trials of bits 7 to 0.

    The hold node's switch carries the vcm current throughout, so only the
    difference moves the comparison. Charge into the top plate reads the code low.
    """
    if len(currents_na) != len(TRIAL_SECONDS):
        raise ValueError(f"{len(currents_na)} trial currents, {len(TRIAL_SECONDS)} are needed")
    if c_total <= 0 or alpha <= 0 or vdd <= 0:
        raise ValueError(f"capacitance {c_total}, alpha {alpha} and vdd {vdd} must be positive")
    charge = sum((current - vcm_na) * 1e-9 * seconds for current, seconds in zip(currents_na, TRIAL_SECONDS))
    return -charge / c_total / alpha / (vdd / 256)


def leakage_budget(figures, alpha, c_total, where):
    """Leakage rows of one corner, from its run and the corner's alpha and capacitance."""
    if abs(figures["alpha"] - alpha) > ALPHA_TOLERANCE:
        raise ValueError(f"{where}: the leakage run has alpha {figures['alpha']:g}, "
                         f"rerun it with --at alpha={alpha:.3f}")
    largest = max(abs(figures[f"leak_{side}_{bit}_na"]) for side in ("high", "low") for bit in TRIAL_BITS)
    if figures["unsettled_na"] > max(UNSETTLED_SHARE * largest, UNSETTLED_FLOOR_NA):
        raise ValueError(f"{where}: the leakage current moved {figures['unsettled_na']:g} nA within a level")
    result = {}
    for key, side in zip(LEAKAGE_KEYS, ("high", "low")):
        currents = [figures[f"leak_{side}_{bit}_na"] for bit in TRIAL_BITS]
        result[key] = leakage_lsb(currents, figures["leak_vcm_na"], c_total, alpha, figures["vdd"])
    return result


def leakage_cells(budgets, runs):
    """Leakage rows' cells for each corner of the budgets."""
    if set(runs) != set(budgets):
        raise ValueError(f"leakage runs at {', '.join(sorted(runs))}, budget corners {', '.join(budgets)}")
    cells = {}
    for corner, terms in budgets.items():
        c_total = terms["c_array_pf"] * 1e-12 + terms["c_parasitic_ff"] * 1e-15
        figures = leakage_budget(runs[corner][1], terms["alpha"], c_total, corner)
        cells[corner] = {key: styled(key, value) for key, value in figures.items()}
    return cells


def styled(key, value):
    text = next(style for _, name, style in ROWS if name == key).format(value)
    return text.lstrip("+-") if float(text) == 0 else text


def leakage_note(corners, runs):
    commands = [f"``signoff sim sweeps/crossings.toml reset_leakage --corner {corner} --samples 0 -j 1 "
                f"--at alpha={runs[corner][1]['alpha']:g} --out {runs[corner][0]}``" for corner in corners]
    return ["", "The reset leakage rows come from the reset_leakage bench of ``sweeps/crossings.toml``, "
            "which is not in CI, with each corner's α from this table (" + ", ".join(commands) + "). "
            "A row sums the current of the top plate's off reset switch over the bit trials of an input at that "
            "rail, up to the decision of bit 0, less the current at vcm that the hold node's switch also carries, "
            "and refers the charge to the input. A positive figure reads the code high."]


def render(corners, cells, source, runs, leakage_source):
    """The typed table, with cells[label] holding one typed cell for each corner."""
    lines = [HEADER.format(source=f"{source}, the reset leakage rows from {leakage_source}"), "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Term"]
    lines += [f"     - {corner}" for corner in corners]
    for label, _, _ in ROWS:
        lines.append(f"   * - {label}")
        lines += [f"     - {cell}" for cell in cells[label]]
    lines += leakage_note(corners, runs)
    return "\n".join(lines) + "\n"


def table(budgets, source, runs, leakage_source):
    corners = list(budgets)
    typed = leakage_cells(budgets, runs)
    cells = {}
    for label, key, style in ROWS:
        if key in LEAKAGE_KEYS:
            cells[label] = [typed[corner][key] for corner in corners]
        else:
            cells[label] = [style.format(budgets[corner][key]) for corner in corners]
    return render(corners, cells, source, runs, leakage_source)


def read_table(text):
    """Source, corners and cells of a typed budget table."""
    lines = text.splitlines()
    match = TYPED_FROM.match(lines[0]) if lines else None
    if not match:
        raise ValueError("the first line does not name the table's source")
    rows = []
    for line in lines[1:]:
        if line.startswith("   * - "):
            rows.append((line[7:], []))
        elif line.startswith("     - "):
            if not rows:
                raise ValueError("a cell before the first row")
            rows[-1][1].append(line[7:])
    if not rows or rows[0][0] != "Term":
        raise ValueError("no Term row")
    corners = rows[0][1]
    labels = {label for label, _, _ in ROWS}
    cells = {}
    for label, row in rows[1:]:
        if label not in labels:
            raise ValueError(f"unknown row {label}")
        if len(row) != len(corners):
            raise ValueError(f"row {label} has {len(row)} cells for {len(corners)} corners")
        cells[label] = row
    return match.group("source"), corners, cells


def update_leakage(text, runs, leakage_source):
    """The typed table with its leakage rows typed afresh, and the rest as it stands.

    Alpha and the capacitances come from the table's own rows, as typed.
    """
    source, corners, cells = read_table(text)
    needed = {"alpha": "Attenuation alpha", "c_array_pf": "Array capacitance, mean (pF)",
              "c_parasitic_ff": "Top-plate parasitic, mean (fF)"}
    missing = [label for label in needed.values() if label not in cells]
    missing += [label for label, key, _ in ROWS if key not in LEAKAGE_KEYS and label not in cells]
    if missing:
        raise ValueError(f"no row {', '.join(dict.fromkeys(missing))}")
    try:
        budgets = {corner: {key: float(cells[label][index]) for key, label in needed.items()}
                   for index, corner in enumerate(corners)}
    except ValueError as error:
        raise ValueError(f"a garbled cell: {error}") from None
    typed = leakage_cells(budgets, runs)
    for label, key, _ in ROWS:
        if key in LEAKAGE_KEYS:
            cells[label] = [typed[corner][key] for corner in corners]
    return render(corners, cells, source, runs, leakage_source)


def area_table(budgets, source):
    """Unit mismatch and kT/C against the unit's side, scaled from the typical corner."""
    reference = budgets.get("tt", next(iter(budgets.values())))
    lines = [HEADER.format(source=source), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Unit side (um)", "     - Unit sigma (%)", "     - DNL sigma at the MSB transition (LSB)",
             "     - INL sigma at mid-scale (LSB)", "     - kT/C (LSB rms)"]
    for side in SIDES_UM:
        sigma = MISMATCH_UM / side
        scale = UNIT_SIDE_UM / side
        ktc = reference["ktc_lsb"] * scale
        marker = " (drawn)" if side == UNIT_SIDE_UM else ""
        lines += [f"   * - {side:g}{marker}", f"     - {100 * sigma:.3f}", f"     - {sigma * math.sqrt(255):.3f}",
                  f"     - {sigma * math.sqrt(64):.3f}", f"     - {ktc:.4f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="?", help="the model bench's run folders, as spec/model in a signoff run")
    parser.add_argument("--area", action="store_true", help="type out the unit-area table instead")
    parser.add_argument("--leakage", type=Path,
                        help="a folder with one reset_leakage signoff sim --out folder for each corner")
    parser.add_argument("--update", type=Path, metavar="RST",
                        help="type out only the leakage rows of this typed table, with its own alpha and capacitances")
    arguments = parser.parse_args(argv)
    if arguments.update is not None:
        if arguments.runs is not None or arguments.area or arguments.leakage is None:
            parser.error("--update takes --leakage and neither the model runs nor --area")
        return update(arguments.update, arguments.leakage)
    if arguments.runs is None:
        parser.error("the model runs are needed")
    if arguments.leakage is None and not arguments.area:
        parser.error("the budget table needs --leakage")

    grouped = defaultdict(lambda: defaultdict(list))
    try:
        folders = sorted(path for path in arguments.runs.iterdir() if path.is_dir())
        if not folders:
            raise ValueError(f"{arguments.runs}: no run folders")
        for folder in folders:
            match = RUN.match(folder.name)
            if not match:
                raise ValueError(f"{folder}: not a run folder name")
            sample = int(match.group("sample")) if match.group("sample") else None
            grouped[match.group("corner")][sample].append(read_run(folder))
        budgets = {}
        for corner, runs in sorted(grouped.items(), key=lambda item: (ORDER + [item[0]]).index(item[0])):
            budgets[corner] = budget(runs)
        if arguments.area:
            typed = area_table(budgets, arguments.runs)
        else:
            leakage = read_leakage(arguments.leakage)
            print(f"error_budget: {len(leakage)} leakage runs from {arguments.leakage}", file=sys.stderr)
            typed = table(budgets, arguments.runs, leakage, arguments.leakage)
    except (OSError, ValueError) as error:
        print(f"error_budget: {error}", file=sys.stderr)
        return 1

    print(f"error_budget: {len(folders)} runs at {', '.join(budgets)} from {arguments.runs}", file=sys.stderr)
    sys.stdout.write(typed)
    return 0


def update(path, leakage_folder):
    """Rewrite the leakage rows of a typed table in place."""
    try:
        runs = read_leakage(leakage_folder)
        print(f"error_budget: {len(runs)} leakage runs at {', '.join(runs)} from {leakage_folder}", file=sys.stderr)
        typed = update_leakage(path.read_text(), runs, leakage_folder)
    except (OSError, ValueError) as error:
        print(f"error_budget: {path}: {error}", file=sys.stderr)
        return 1
    path.write_text(typed)
    print(f"error_budget: leakage rows of {path} typed out", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
