"""Plot the converter's power by source."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from whisar import power_post
from whisar.measure import MeasureError
from plot_common import deck_parameter
from whisar.wrdata import TableError, read_table

RUN = "build/signoff/whisar/spec/power/tt"
TABLE = "power.dat"
DECK = "run.sp"
PNG = "doc/power.png"
COUNTED = [("vdd", "power_vdd_uw", "tab:blue"), ("vref", "power_vref_uw", "tab:orange"),
           ("vdd + vref", "power_uw", "tab:green")]
APART = ("vcm\n(not counted)", "power_vcm_uw", "0.7")
WIDTH = 8
HEIGHT = 5
DPI = 100


def main():
    parser = argparse.ArgumentParser(description="Plot the average power of the power bench by source.")
    parser.add_argument("run", nargs="?", default=RUN, help=f"run folder or its {TABLE} (default {RUN})")
    parser.add_argument("png", nargs="?", default=PNG, help=f"output picture (default {PNG})")
    arguments = parser.parse_args()
    given = Path(arguments.run)
    table_path = given / TABLE if given.is_dir() else given
    deck = table_path.parent / DECK

    # Average each source as the bench's post step does
    print(f"plot_power: reading {table_path} and {deck}", file=sys.stderr)
    try:
        table = read_table(table_path)
        vdd = deck_parameter(deck, "vdd")
        figures = dict(power_post.figures(table, vdd))
    except (MeasureError, TableError) as error:
        print(f"plot_power: error: {error}", file=sys.stderr)
        return 1
    summary = ", ".join(f"{name} {value:.3f}" for name, value in figures.items())
    print(f"plot_power: {summary}", file=sys.stderr)

    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    bars = COUNTED + [APART]
    positions = [0, 1, 2, 3.5]
    values = [figures[key] for _, key, _ in bars]
    drawn = axes.bar(positions, values, width=0.6, color=[colour for _, _, colour in bars])
    drawn[-1].set_hatch("//")

    # Write each figure at its bar's end
    for bar, value in zip(drawn, values):
        axes.annotate(f"{value:.2f} µW", xy=(bar.get_x() + bar.get_width() / 2, value),
                      xytext=(0, 3 if value >= 0 else -3), textcoords="offset points",
                      ha="center", va="bottom" if value >= 0 else "top", fontsize=9)

    axes.axhline(0, linewidth=0.8, color="0.2")
    axes.axvline(2.75, linestyle=":", linewidth=0.8, color="0.4")
    axes.set_xticks(positions, [label for label, _, _ in bars])
    top = max(values)
    bottom = min(0, min(values))
    axes.set_ylim(bottom - 0.15 * top, 1.15 * top)
    axes.set_ylabel("average power (µW)")
    axes.grid(axis="y", alpha=0.3)
    axes.set_title(f"whisar on transistors: power over {figures['window_us']:g} µs of a ramp, "
                   f"{power_post.CONVERSIONS} conversions, {figures['power_uw']:.2f} µW", fontsize=11)
    figure.text(0.01, 0.01, f"made by doc/{Path(__file__).name} from {table_path}, vdd {vdd:g} V",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.png)
    print(f"plot_power: wrote {arguments.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
