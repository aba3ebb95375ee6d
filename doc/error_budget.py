"""Type out the datasheet's error budget from the model bench's runs."""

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
    needed = [f"c_{unit}_ff" for unit in UNITS] + ["c_parasitic_ff", "noise_lsb", "offset_lsb", "temp", "vdd"]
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
    alpha = c_array / c_total
    lsb = first["vdd"] / 256
    kelvin = first["temp"] + 273.15

    # Sample the top plate and the hold node, each with its kT/C
    ktc_lsb = math.sqrt(2 * BOLTZMANN * kelvin / c_total) / alpha / lsb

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


def table(budgets, source):
    corners = list(budgets)
    rows = [
        ("Attenuation alpha", "alpha", "{:.3f}"),
        ("Array capacitance, mean (pF)", "c_array_pf", "{:.3f}"),
        ("Top-plate parasitic, mean (fF)", "c_parasitic_ff", "{:.0f}"),
        ("kT/C of top plate and hold node (LSB rms)", "ktc_lsb", "{:.4f}"),
        ("Unit mismatch: DNL sigma at the MSB transition (LSB)", "msb_dnl_sigma", "{:.3f}"),
        ("Unit mismatch: INL sigma at mid-scale (LSB)", "inl_sigma", "{:.3f}"),
        ("Comparator noise, largest (LSB rms)", "noise_lsb", "{:.3f}"),
        ("Comparator offset, mean over the samples (LSB)", "offset_mean", "{:+.3f}"),
        ("Comparator offset sigma over the samples (LSB)", "offset_sigma", "{:.3f}"),
        ("SNDR from quantisation, noise and mismatch (dB)", "sndr_db", "{:.2f}"),
        ("Measured largest abs(DNL) (LSB)", "dnl_lsb", "{:.3f}"),
        ("Measured largest abs(INL) (LSB)", "inl_lsb", "{:.3f}"),
        ("Measured lowest SNDR (dB)", "measured_sndr_db", "{:.2f}"),
    ]
    lines = [f".. Typed out by doc/error_budget.py from {source}. Rerun it rather than editing this file.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Term"]
    lines += [f"     - {corner}" for corner in corners]
    for label, key, style in rows:
        lines.append(f"   * - {label}")
        lines += [f"     - {style.format(budgets[corner][key])}" for corner in corners]
    return "\n".join(lines) + "\n"


def area_table(budgets, source):
    """Unit mismatch and kT/C against the unit's side, scaled from the typical corner."""
    reference = budgets.get("tt", next(iter(budgets.values())))
    lines = [f".. Typed out by doc/error_budget.py from {source}. Rerun it rather than editing this file.", "",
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
    parser.add_argument("runs", type=Path, help="the model bench's run folders, as spec/model in a signoff run")
    parser.add_argument("--area", action="store_true", help="type out the unit-area table instead")
    arguments = parser.parse_args(argv)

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
    except (OSError, ValueError) as error:
        print(f"error_budget: {error}", file=sys.stderr)
        return 1

    print(f"error_budget: {len(folders)} runs at {', '.join(budgets)} from {arguments.runs}", file=sys.stderr)
    sys.stdout.write(area_table(budgets, arguments.runs) if arguments.area else table(budgets, arguments.runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
