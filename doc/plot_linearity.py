"""Plot the model's DNL and INL."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from whisar.linearity import LinearityError, linearity, read_codes

RUN = "build/signoff/whisar/spec/model/tt_sample_1"
RECORD = "ramp.codes"
PNG = "doc/linearity.png"
DNL_LIMIT = 0.5
INL_LIMIT = 0.75
WIDTH = 8
HEIGHT = 5
DPI = 100


def record_path(given):
    """The ramp record itself, or the one inside a run folder."""
    path = Path(given)
    return path / RECORD if path.is_dir() else path


def main():
    parser = argparse.ArgumentParser(description="Plot DNL and INL of a model ramp record.")
    parser.add_argument("run", nargs="?", default=RUN, help=f"run folder or {RECORD} (default {RUN})")
    parser.add_argument("png", nargs="?", default=PNG, help=f"output picture (default {PNG})")
    arguments = parser.parse_args()

    # Take the figures from the ramp
    record = record_path(arguments.run)
    print(f"plot_linearity: reading {record}", file=sys.stderr)
    try:
        codes = read_codes(record)
        result = linearity(codes)
    except LinearityError as error:
        print(f"plot_linearity: error: {error}", file=sys.stderr)
        return 1
    print(f"plot_linearity: {len(codes)} codes, DNL {result.dnl_lsb:.3f} LSB at code {result.dnl_code}, "
          f"INL {result.inl_lsb:.3f} LSB at code {result.inl_code}", file=sys.stderr)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT), dpi=DPI)
    code = np.arange(len(result.dnl))
    panels = [
        (upper, result.dnl, "DNL", result.dnl_lsb, result.dnl_code, DNL_LIMIT, "tab:blue"),
        (lower, result.inl, "INL", result.inl_lsb, result.inl_code, INL_LIMIT, "tab:red"),
    ]

    # Draw each figure against its limits
    for axes, values, name, worst, worst_code, limit, colour in panels:
        axes.plot(code, values, drawstyle="steps-mid", linewidth=1, color=colour,
                  label=f"{name}, largest {worst:.3f} LSB at code {worst_code}")
        axes.plot(worst_code, values[worst_code], "o", color=colour, markersize=4)
        for sign in (1, -1):
            axes.axhline(sign * limit, linestyle="--", linewidth=1, color="0.3",
                         label=f"limit ±{limit:g} LSB" if sign > 0 else None)
        span = 2 * max(limit, worst)
        axes.set_ylim(-span, span)
        axes.set_ylabel(f"{name} (LSB)")
        axes.grid(alpha=0.3)
        axes.legend(loc="upper right", fontsize=8, ncol=2)

    lower.set_xlim(0, len(code) - 1)
    lower.set_xticks(range(0, len(code), 32))
    lower.set_xlabel("code")
    upper.set_title(f"whisar model: DNL and INL from a ramp of {len(codes)} conversions")
    figure.text(0.01, 0.01, f"made by doc/{Path(__file__).name} from {record}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.png)
    print(f"plot_linearity: wrote {arguments.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
