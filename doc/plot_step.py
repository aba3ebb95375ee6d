"""Plot an input step on transistors."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from whisar.measure import MeasureError, falling_edges, step_time
from plot_common import deck_parameter
from whisar.step_post import step_levels
from whisar.wrdata import TableError, column, read_table

RUN = "build/signoff/whisar/spec/step/ss_cold_direction_1_idle_1_step_ohms_50_until_done_0"
TABLE = "step.dat"
DECK = "run.sp"
PNG = "doc/step.png"
BEFORE = 0.1e-6
AFTER = 1.5e-6
WIDTH = 8
HEIGHT = 4.5
DPI = 100


def main():
    parser = argparse.ArgumentParser(description="Plot one run of the step bench.")
    parser.add_argument("run", nargs="?", default=RUN, help=f"run folder (default {RUN})")
    parser.add_argument("png", nargs="?", default=PNG, help=f"output picture (default {PNG})")
    parser.add_argument("--after", type=float, default=AFTER * 1e6, help="microseconds shown after the step")
    arguments = parser.parse_args()
    after = arguments.after * 1e-6
    folder = Path(arguments.run)
    table_path = folder / TABLE

    # Read the waveforms and find the step
    print(f"plot_step: reading {table_path} and {folder / DECK}", file=sys.stderr)
    try:
        table = read_table(table_path)
        deck = folder / DECK
        vdd = deck_parameter(deck, "vdd")
        direction = deck_parameter(deck, "direction")
        ohms = deck_parameter(deck, "step_ohms")
        idle = deck_parameter(deck, "idle")
        when = "while idle" if idle else "between conversions"
        if not idle and f".param step_delay_us=" in deck.read_text():
            when = f"{deck_parameter(deck, 'step_delay_us'):g} µs after done"
        old, new, new_lsb = step_levels(vdd, direction)
        time = np.array(column(table, "time"))
        source = column(table, "input")
        stepped = step_time(list(time), source, old, new)
        samples = [edge for edge in falling_edges(list(time), column(table, "tp_on"), vdd / 2) if edge > stepped]
        nodes = {name: np.array(column(table, name)) for name in ("input", "vin", "b7", "b0", "top", "hold", "common")}
    except (MeasureError, TableError) as error:
        print(f"plot_step: error: {error}", file=sys.stderr)
        return 1
    print(f"plot_step: vdd {vdd:g} V, step at {stepped * 1e6:.3f} us to {new_lsb:g} LSB from {ohms:g} Ohm",
          file=sys.stderr)

    # Keep the step and the tracking after it
    shown = (time >= stepped - BEFORE) & (time <= stepped + after)
    micro = (time[shown] - stepped) * 1e6
    print(f"plot_step: top {nodes['top'][shown].min():.3f} V to {nodes['top'][shown].max():.3f} V, "
          f"hold {nodes['hold'][shown].min():.3f} V to {nodes['hold'][shown].max():.3f} V", file=sys.stderr)

    # Draw the source, a plate, the comparator's inputs and vcm
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    styles = [("input", "input source", "0.6", "--"), ("b7", "b7 plate", "tab:red", "-"),
              ("b0", "b0 plate", "tab:orange", "-"),
              ("top", "top plate", "tab:purple", "-"), ("hold", "hold node", "0.2", "-"),
              ("common", "vcm source", "tab:green", ":")]
    for name, label, colour, line in styles:
        axes.plot(micro, nodes[name][shown], linestyle=line, linewidth=1, color=colour, label=label)
    for rail in (0, vdd):
        axes.axhline(rail, linestyle=":", linewidth=0.8, color="0.4")
    for edge in samples:
        if edge <= stepped + after:
            axes.axvline((edge - stepped) * 1e6, linestyle="--", linewidth=0.8, color="0.3")
            axes.annotate("F1", xy=((edge - stepped) * 1e6, 0.02), xycoords=("data", "axes fraction"),
                          xytext=(3, 0), textcoords="offset points", fontsize=8)
    axes.set_xlim(micro[0], micro[-1])
    axes.set_ylim(-0.15, vdd + 0.15)
    axes.set_xlabel("time after the step (µs)")
    axes.set_ylabel("V")
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    axes.set_title(f"whisar on transistors: input step to {new_lsb:g} LSB from {ohms:g} Ω {when}", fontsize=11)
    figure.text(0.01, 0.01, f"made by doc/{Path(__file__).name} from {table_path}, vdd {vdd:g} V",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.png)
    print(f"plot_step: wrote {arguments.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
