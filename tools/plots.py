#!/usr/bin/env python3
"""Datasheet plots from transient records"""

import argparse
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tones import Failure, read_record  # noqa: E402

FC = 915e6
LOAD = 50.0
BANKS = ("d0_2", "d1_2", "d2_2")


def progress(text):
    print(f"plots: {text}", flush=True)


def line_spectrum(record, periods):
    """Power of each Fc/6 line over the last whole Fc/3 periods, dBm at the load."""
    span = periods * 3.0 / FC
    stop = record["time"][-1]
    start = stop - span
    if start < record["time"][0]:
        raise Failure(f"record is shorter than {periods} Fc/3 periods")

    # Resample on a uniform grid and take the lines of the window
    points = 4096 * periods
    grid = start + np.arange(points) * span / points
    voltage = np.interp(grid, record["time"], record["vload"])
    lines = np.fft.rfft(voltage) / points
    frequency = np.arange(len(lines)) / span
    amplitude = 2.0 * np.abs(lines)
    with np.errstate(divide="ignore"):
        power = 10.0 * np.log10(amplitude ** 2 / (2.0 * LOAD) / 1e-3)
    return frequency, power


def plot_spectra(records, labels, output, periods):
    figure, axes = plt.subplots(len(records), 1, figsize=(7.0, 2.4 * len(records)), sharex=True)
    for axis, record, label in zip(np.atleast_1d(axes), records, labels):
        frequency, power = line_spectrum(record, periods)
        keep = (frequency > 0) & (frequency <= 4.0 * FC) & (power > -80.0)
        axis.vlines(frequency[keep] / 1e9, -80.0, power[keep], color="tab:blue")
        axis.plot(frequency[keep] / 1e9, power[keep], "o", color="tab:blue", markersize=3)
        carrier = power[np.argmin(np.abs(frequency - FC))]
        axis.set_title(f"{label}: carrier {carrier:.2f} dBm", fontsize=9)
        axis.set_ylim(-80.0, 25.0)
        axis.set_ylabel("dBm at 50 ohm")
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[-1].set_xlabel("frequency (GHz), lines every Fc/6")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    progress(f"wrote {output}")


def plot_wake(record, output, release, label):
    time_ns = record["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True)
    top.plot(time_ns, record["vload"], linewidth=0.5)
    top.axvline(release * 1e9, color="grey", linestyle=":")
    top.set_ylabel("load voltage (V)")
    top.set_title(label, fontsize=9)
    top.grid(alpha=0.3)
    for name in BANKS:
        bottom.plot(time_ns, record[name], linewidth=0.5, label=f"bank {name[1]}, position 2 (Fc/3)")
    bottom.axvline(release * 1e9, color="grey", linestyle=":")
    bottom.set_ylabel("bottom plate (V)")
    bottom.set_xlabel("time (ns), pd released at the dotted line")
    bottom.legend(fontsize=7, loc="upper left")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    progress(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--peak", required=True, help="tones.dat of the peak bench")
    parser.add_argument("--fc3", required=True, help="tones.dat of the fc3 bench")
    parser.add_argument("--wake", required=True, help="tones.dat of the wake bench")
    parser.add_argument("--label", required=True, help="which runs made the records")
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--release", type=float, default=2e-9)
    parser.add_argument("--outdir", default="doc")
    arguments = parser.parse_args(argv)

    try:
        # Read the records
        records = {}
        for name in ("peak", "fc3", "wake"):
            progress(f"reading {getattr(arguments, name)}")
            records[name] = read_record(getattr(arguments, name))

        # Draw the spectra and the wake-up
        plot_spectra([records["peak"], records["fc3"]],
                     [f"all cells at Fc ({arguments.label})", f"all cells at Fc/3 ({arguments.label})"],
                     os.path.join(arguments.outdir, "spectrum.png"), arguments.periods)
        plot_wake(records["wake"], os.path.join(arguments.outdir, "wake.png"), arguments.release,
                  f"wake-up, positions 0 and 1 at Fc, 2 and 3 at Fc/3 ({arguments.label})")
    except Failure as error:
        print(f"plots: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
