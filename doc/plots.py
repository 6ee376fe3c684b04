#!/usr/bin/env python3
# Datasheet plots from the last sign-off run

import argparse
import csv
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "kloslope" / "spec"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot_highrc"]
sys.path.insert(0, str(ROOT / "benches"))
import linearity  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

# count 0 of the third frame of the ramp bench
RAMP_START, PERIOD, COUNTS = 12.51e-6, 5e-9, 1024

# model linearity limits and the linear part of its symmetric log scale, in LSB
INL_LIMIT, DNL_LIMIT = 1.0, 0.5
LINEAR_RANGE = 0.01
SPECTRUM_CORNER = "tt"

PLOTS = ["ramp_deviation", "loop_gain", "model_linearity", "model_spectrum"]


class PlotError(Exception):
    pass


def read_columns(path, names):
    """Named columns of a CSV file as float arrays, with empty fields as NaN."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if not rows:
        raise PlotError(f"{path}: no data rows")
    missing = [name for name in names if name not in rows[0]]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    try:
        return [np.array([float(row[name]) if row[name] else np.nan for row in rows]) for name in names]
    except (TypeError, ValueError):
        raise PlotError(f"{path}: a non-numeric field in {', '.join(names)}") from None


def ramp_deviation(axes, run, corners):
    for corner in corners:
        table = measure.Table(run / "ramp" / corner / "ramp.txt")
        samples = measure.ramp_samples(table, "v(xdut.ramp)", RAMP_START, PERIOD, COUNTS)
        slope, residuals = measure.fit_line(samples)
        axes.plot(np.arange(COUNTS), residuals * 1e3, label=f"{corner}, {slope * 1e3:.3f} mV/count")
    axes.axhline(0.35, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.35, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("count")
    axes.set_ylabel("deviation from best-fit line (mV)")
    axes.set_title("Ramp linearity, extracted integrator, third frame")
    axes.legend(fontsize=8)


def loop_gain(magnitude, phase, run, corners):
    for corner in corners:
        for mode, style in (("reset", "-"), ("ramp", "--")):
            table = measure.Table(run / "stability" / corner / f"{mode}_loop.txt")
            loop = table.column(f"{mode}_re") + 1j * table.column(f"{mode}_im")
            magnitude.semilogx(table.scale, 20 * np.log10(np.abs(loop)), style, label=f"{corner} {mode}")
            phase.semilogx(table.scale, np.degrees(np.unwrap(np.angle(loop))), style)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Integrator loop gain, extracted integrator")
    magnitude.legend(fontsize=7, ncol=3)
    phase.axhline(-120, color="grey", linestyle="--", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")


def model_linearity(inl_axes, dnl_axes, run, corners):
    for corner in corners:
        codes, inl, dnl = read_columns(run / "model" / corner / "inl_dnl.csv", ["code", "inl_lsb", "dnl_lsb"])
        inl_axes.plot(codes, inl, linewidth=0.6, label=f"{corner}, {np.nanmax(np.abs(inl)):.3f}")
        dnl_axes.plot(codes, dnl, linewidth=0.6, label=f"{corner}, {np.nanmax(np.abs(dnl)):.3f}")

    # Mark the limits
    # Use a symmetric log scale because the model sits far inside the limits, where a linear scale
    # flattens its curves.
    for axes, limit, name in ((inl_axes, INL_LIMIT, "INL"), (dnl_axes, DNL_LIMIT, "DNL")):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axes.axhline(-limit, color="grey", linestyle="--", linewidth=0.8)
        axes.set_yscale("symlog", linthresh=LINEAR_RANGE, linscale=1.5)
        axes.set_ylim(-2 * limit, 2 * limit)
        axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
        axes.grid(True, which="major", axis="y", color="0.9", linewidth=0.5)
        legend = axes.legend(title=f"worst |{name}| (LSB)", fontsize=7, title_fontsize=7, ncol=4,
                             loc="lower center")
        for handle in legend.legend_handles:
            handle.set_linewidth(2)
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_title("INL and DNL of the real-number model, noise off, by transition search", fontsize=10)
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("code")


def model_spectrum(spectrum_axes, histogram_axes, run):
    folder = run / "model" / SPECTRUM_CORNER
    cycles, conversions = model_bench.SINE_CYCLES, model_bench.SINE_CONVERSIONS
    codes = linearity.read_codes(folder / "sine.txt")
    result = linearity.sfdr_db(codes, cycles, conversions)

    power = linearity.one_sided_power(codes)
    relative = 10 * np.log10(np.maximum(power / power[cycles], 1e-20))

    # Plot without the DC bin
    rate = 1 / (model_bench.FRAME_CYCLES * model_bench.CLOCK)
    frequency = np.arange(power.size) * rate / conversions / 1e3
    spectrum_axes.plot(frequency[1:], relative[1:], linewidth=0.6)
    spectrum_axes.plot(frequency[result.spur_bin], relative[result.spur_bin], "v", color="tab:red",
                       label=f"largest spur, bin {result.spur_bin}")
    spectrum_axes.set_ylim(max(relative[1:].min(), -160) - 5, 5)
    spectrum_axes.set_xlim(0, frequency[-1])
    spectrum_axes.set_xlabel("frequency (kHz)")
    spectrum_axes.set_ylabel("power (dBc)")
    spectrum_axes.set_title(f"Model sine at {SPECTRUM_CORNER}, noise on, {cycles} cycles in {conversions} "
                            f"conversions, SFDR {result.sfdr_db:.1f} dB", fontsize=10)
    spectrum_axes.legend(fontsize=7, loc="upper right")

    # Add the histogram DNL
    codes, dnl = read_columns(folder / "histogram.csv", ["code", "dnl_lsb"])
    histogram_axes.plot(codes, dnl, linewidth=0.6)
    histogram_axes.axhline(DNL_LIMIT, color="grey", linestyle="--", linewidth=0.8)
    histogram_axes.axhline(-DNL_LIMIT, color="grey", linestyle="--", linewidth=0.8)
    histogram_axes.set_xlabel("code")
    histogram_axes.set_ylabel("DNL (LSB)")
    histogram_axes.set_title(f"Histogram DNL at {SPECTRUM_CORNER}, noise on, "
                             f"worst {np.nanmax(np.abs(dnl)):.3f} LSB", fontsize=10)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def plot(name, out, run, corners):
    if name == "ramp_deviation":
        figure, axes = plt.subplots(figsize=(6.4, 3.6))
        ramp_deviation(axes, run, corners)
    elif name == "loop_gain":
        figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
        loop_gain(magnitude, phase, run, corners)
    elif name == "model_linearity":
        figure, (inl, dnl) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
        model_linearity(inl, dnl, run, corners)
    else:
        figure, (spectrum, histogram) = plt.subplots(2, 1, figsize=(6.4, 5.2))
        model_spectrum(spectrum, histogram, run)
    save(figure, out / f"{name}.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots from a sign-off run.")
    parser.add_argument("--run", type=Path, default=RUN, help="spec folder of the run (default: %(default)s)")
    parser.add_argument("--corners", nargs="+", default=CORNERS,
                        help=f"corners to plot, the spectrum is always {SPECTRUM_CORNER} (default: all four)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files (default: doc)")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=PLOTS, help="plots to write (default: all)")
    args = parser.parse_args(argv)
    if not args.out.is_dir():
        parser.error(f"no folder {args.out}")

    # Stop at the first missing or bad file rather than draw a plot with a corner left out
    for name in args.plots:
        print(f"plotting {name.replace('_', ' ')}")
        try:
            plot(name, args.out, args.run, args.corners)
        except (PlotError, measure.MeasureError, linearity.LinearityError) as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
