"""Plot the model's output spectrum."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from whisar.linearity import LinearityError, read_codes
from whisar.spectrum import SpectrumError, enob, sndr_db

RUN = "build/signoff/whisar/spec/model/tt_sample_1"
RECORD = "sine.codes"
PNG = "doc/spectrum.png"
CYCLES = 2039
SAMPLE_RATE = 100e3
FULL_SCALE = 128
FLOOR_DB = -140
WIDTH = 8
HEIGHT = 5
DPI = 100


def record_path(given):
    """The sine record itself, or the one inside a run folder."""
    path = Path(given)
    return path / RECORD if path.is_dir() else path


def spectrum_dbfs(codes):
    """One-sided power of every bin but DC, against a sine of FULL_SCALE codes."""
    samples = np.asarray(codes, dtype=float)
    length = len(samples)

    # Fold into one-sided power as sndr_db does
    power = np.abs(np.fft.rfft(samples)) ** 2 / length**2
    power[1:(length + 1) // 2] *= 2

    # Refer to the power of a full-scale sine, A**2 / 2
    level = 10 * np.log10(np.maximum(power[1:] / (FULL_SCALE**2 / 2), 10 ** (FLOOR_DB / 10)))
    frequency = np.arange(1, len(power)) * SAMPLE_RATE / length
    return frequency, level


def main():
    parser = argparse.ArgumentParser(description="Plot the spectrum of a model sine record.")
    parser.add_argument("run", nargs="?", default=RUN, help=f"run folder or {RECORD} (default {RUN})")
    parser.add_argument("png", nargs="?", default=PNG, help=f"output picture (default {PNG})")
    arguments = parser.parse_args()

    # Take SNDR from the sine
    record = record_path(arguments.run)
    print(f"plot_spectrum: reading {record}", file=sys.stderr)
    try:
        codes = read_codes(record)
        sndr = sndr_db(codes, CYCLES)
    except (LinearityError, SpectrumError) as error:
        print(f"plot_spectrum: error: {error}", file=sys.stderr)
        return 1
    bits = enob(sndr)
    frequency, level = spectrum_dbfs(codes)
    signal = level[CYCLES - 1]
    signal_khz = frequency[CYCLES - 1] / 1e3
    print(f"plot_spectrum: {len(codes)} codes, signal {signal:.2f} dBFS at {signal_khz:.3f} kHz, "
          f"SNDR {sndr:.2f} dB, ENOB {bits:.2f} bits", file=sys.stderr)

    # Draw every bin but DC and name the signal
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.plot(frequency / 1e3, level, linewidth=0.5, color="tab:blue")
    axes.annotate(f"signal {signal:.2f} dBFS\nat {signal_khz:.2f} kHz", xy=(signal_khz, signal),
                  xytext=(-12, -4), textcoords="offset points", ha="right", va="top", fontsize=8)
    axes.set_xlim(0, SAMPLE_RATE / 2e3)
    axes.set_ylim(max(FLOOR_DB, np.floor(level.min() / 10) * 10 - 10), 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.grid(alpha=0.3)
    axes.set_title(f"whisar model: spectrum of {len(codes)} codes at {SAMPLE_RATE / 1e3:g} kS/s, "
                   f"SNDR {sndr:.2f} dB, ENOB {bits:.2f} bits", fontsize=11)
    figure.text(0.01, 0.01, f"made by doc/{Path(__file__).name} from {record}, rectangular window, "
                f"0 dBFS is a sine of ±{FULL_SCALE} codes", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.png)
    print(f"plot_spectrum: wrote {arguments.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
