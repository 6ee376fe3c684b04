#!/usr/bin/env python3
# Datasheet plots from the last sign-off run

import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "kloslope" / "spec"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot_highrc"]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# count 0 of the third frame of the ramp bench
RAMP_START, PERIOD, COUNTS = 12.51e-6, 5e-9, 1024


def ramp_deviation(axes):
    for corner in CORNERS:
        table = measure.Table(RUN / "ramp" / corner / "ramp.txt")
        samples = measure.ramp_samples(table, "v(xdut.ramp)", RAMP_START, PERIOD, COUNTS)
        slope, residuals = measure.fit_line(samples)
        axes.plot(np.arange(COUNTS), residuals * 1e3, label=f"{corner}, {slope * 1e3:.3f} mV/count")
    axes.axhline(0.35, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.35, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("count")
    axes.set_ylabel("deviation from best-fit line (mV)")
    axes.set_title("Ramp linearity, extracted integrator, third frame")
    axes.legend(fontsize=8)


def loop_gain(magnitude, phase):
    for corner in CORNERS:
        for mode, style in (("reset", "-"), ("ramp", "--")):
            table = measure.Table(RUN / "stability" / corner / f"{mode}_loop.txt")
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


def main():
    print("plotting ramp deviation")
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    ramp_deviation(axes)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ramp_deviation.png", dpi=100)

    print("plotting loop gain")
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    loop_gain(magnitude, phase)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loop_gain.png", dpi=100)


if __name__ == "__main__":
    main()
