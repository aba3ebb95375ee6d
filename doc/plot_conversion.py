"""Plot one conversion on transistors."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import MultipleLocator

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from whisar.convert_post import BITS
from whisar.measure import MeasureError, decode_code, rising_edges
from plot_common import deck_parameter
from whisar.wrdata import TableError, column, read_table

RUN = "build/signoff/whisar/spec/convert/tt_vin_lsb_127.5"
TABLE = "convert.dat"
HEADER = "header.spice"
PNG = "doc/conversion.png"
CLOCK = 1e-6
CLOCKS = 10
STRONG = [("7", "tab:red"), ("6", "tab:orange"), ("5", "tab:green"), ("4", "tab:blue")]
LIGHT = ["3", "2", "1", "0", "t"]
WIDTH = 8
HEIGHT = 5
DPI = 100


def main():
    parser = argparse.ArgumentParser(description="Plot one conversion of the convert bench.")
    parser.add_argument("run", nargs="?", default=RUN, help=f"run folder or its {TABLE} (default {RUN})")
    parser.add_argument("png", nargs="?", default=PNG, help=f"output picture (default {PNG})")
    arguments = parser.parse_args()
    given = Path(arguments.run)
    table_path = given / TABLE if given.is_dir() else given
    header = table_path.parent / HEADER

    # Read the waveforms and decode the code
    print(f"plot_conversion: reading {table_path} and {header}", file=sys.stderr)
    try:
        table = read_table(table_path)
        vdd = deck_parameter(header, "vdd")
        vin_lsb = deck_parameter(header, "vin_lsb")
        time = np.array(column(table, "time"))
        done = column(table, "done")
        code = decode_code(time, done, [column(table, bit) for bit in BITS], vdd)
        done_rise = rising_edges(time, done, vdd / 2)[0]
        top = np.array(column(table, "top"))
        hold = np.array(column(table, "hold"))
        plates = {bit: np.array(column(table, f"xadc.xfront.b{bit}")) for bit, _ in STRONG}
        plates.update({bit: np.array(column(table, f"xadc.xfront.b{bit}")) for bit in LIGHT})
    except (MeasureError, TableError) as error:
        print(f"plot_conversion: error: {error}", file=sys.stderr)
        return 1
    vin = vin_lsb * vdd / 256
    print(f"plot_conversion: vdd {vdd:g} V, input {vin_lsb:g} LSB, code {code}, "
          f"done rises at {done_rise * 1e6:.3f} us", file=sys.stderr)

    # Keep the ten clocks up to done
    start = max(time[0], done_rise - CLOCKS * CLOCK)
    shown = time >= start
    micro = time[shown] * 1e6
    lowest = min(plate[shown].min() for plate in plates.values())
    highest = max(plate[shown].max() for plate in plates.values())
    print(f"plot_conversion: from {start * 1e6:.2f} us, top {top[shown].min():.3f} V to "
          f"{top[shown].max():.3f} V, hold {hold[shown].min():.3f} V to {hold[shown].max():.3f} V, "
          f"plates {lowest:.3f} V to {highest:.3f} V", file=sys.stderr)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT), dpi=DPI,
                                          gridspec_kw={"height_ratios": [1, 1.3]})

    # Draw the comparator's inputs
    upper.plot(micro, top[shown], linewidth=0.9, color="tab:purple", label="top plate")
    upper.plot(micro, hold[shown], linewidth=0.9, color="0.2", label="hold")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=8, ncol=2)

    # Draw the bottom plates, bits 7 to 4 strong and the rest light
    for bit in LIGHT:
        lower.plot(micro, plates[bit][shown], linewidth=0.6, color="0.75",
                   label="b3 to b0, bt" if bit == LIGHT[0] else None)
    for bit, colour in STRONG:
        lower.plot(micro, plates[bit][shown], linewidth=1, color=colour, label=f"b{bit}")
    for rail in (0, vdd):
        lower.axhline(rail, linestyle=":", linewidth=0.8, color="0.4", label="vss, vdd" if rail else None)
    lower.set_ylim(min(-0.2, lowest) - 0.1, max(vdd, highest) + 0.9)
    lower.set_ylabel("V")
    lower.legend(loc="upper left", fontsize=8, ncol=6)

    # Label each bit's trial where its plate rises to vref
    colours = dict(STRONG)
    for bit in [bit for bit, _ in STRONG] + LIGHT:
        trials = [when for when in rising_edges(time, plates[bit], 0.75 * vdd) if when >= start]
        if trials:
            lower.annotate(f"b{bit}", xy=(trials[0] * 1e6, max(vdd, highest)), xytext=(3, 2),
                           textcoords="offset points", fontsize=8, color=colours.get(bit, "0.45"))

    # Mark done
    for axes in (upper, lower):
        axes.axvline(done_rise * 1e6, linestyle="--", linewidth=0.8, color="0.3")
        axes.grid(alpha=0.3)
    upper.annotate(f"done rises\n{done_rise * 1e6:.2f} µs", xy=(done_rise * 1e6, 1),
                   xycoords=("data", "axes fraction"), xytext=(-4, -4), textcoords="offset points",
                   ha="right", va="top", fontsize=8)

    lower.set_xlim(micro[0], micro[-1])
    lower.xaxis.set_major_locator(MultipleLocator(CLOCK * 1e6))
    lower.set_xlabel("time (µs)")
    upper.set_title(f"whisar on transistors: one conversion of {vin_lsb:g} LSB ({vin:.4f} V), "
                    f"code {code}", fontsize=11)
    figure.text(0.01, 0.01, f"made by doc/{Path(__file__).name} from {table_path}, vdd {vdd:g} V",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.png)
    print(f"plot_conversion: wrote {arguments.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
