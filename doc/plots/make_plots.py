"""Plots of the datasheet from recorded bench runs"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from meas import benches  # noqa: E402
from meas.waveform import fourier  # noqa: E402


def spectrum(folder, out, label):
    """Spectrum of the fs/10 tone, bins from the time integral of the differential output."""
    run = benches.Run("sfdr13", folder, log="sfdr13.log")
    first = int(run.header["first"])
    periods = len(run.codes) - first
    start = run.switch_time(first)
    amplitudes = np.abs(fourier(run.time, run.diff, start, start + periods * run.period, periods // 2))
    bins = np.arange(len(amplitudes))
    dbc = 20 * np.log10(np.maximum(amplitudes, 1e-12) / amplitudes[13])
    figure, axes = plt.subplots(figsize=(6, 3.2))
    frequency = bins[1:] / (periods * run.period) / 1e6
    axes.vlines(frequency, -100, dbc[1:], linewidth=1.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-100, 5)
    axes.set_title(label, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}")


def transfer(folder, out, label):
    """Settled output of the convert record against its code."""
    run = benches.Run("convert", folder, signals=["i(vterm)", "v(vterm)"])
    table = run.code_table()
    codes = np.array(sorted(table))
    levels = np.array([table[code] for code in codes])
    lsb = (table[255] - table[0]) / 255
    error = (levels - (table[0] + codes * lsb)) / lsb
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    axes[0].plot(codes, levels * 1e3, "o", markersize=3)
    axes[0].set_ylabel("v(OUTN) - v(OUTP) (mV)")
    axes[1].plot(codes, error, "o", markersize=3)
    axes[1].set_ylabel("error (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(label, fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sfdr", required=True, help="run folder of the sfdr command")
    parser.add_argument("--convert", required=True, help="run folder of the convert bench")
    parser.add_argument("--label", required=True, help="the run, corner and netlist")
    args = parser.parse_args(argv)
    out = Path(__file__).resolve().parent
    spectrum(args.sfdr, out / "sfdr_tt.png", f"fs/10 tone, {args.label}")
    transfer(args.convert, out / "convert_tt.png", f"convert record, {args.label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
