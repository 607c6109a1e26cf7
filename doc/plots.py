#!/usr/bin/env python3
"""Plots for the datasheet, drawn from the run folders that signoff leaves (the PNGs are generated)."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def lock(folder, output, label):
    """vctrl and the reference-to-feedback offset of the settling run."""
    wave = measure.read_wrdata(folder / "settle.data", ["v(xcore.vctrl)"])
    offsets = np.loadtxt(folder / "offsets.csv", delimiter=",", ndmin=2)
    start = offsets[0, 0]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot((wave["time"] - start) * 1e6, wave["v(xcore.vctrl)"] * 1e3, linewidth=0.6)
    top.set_ylabel("vctrl (mV)")
    bottom.plot((offsets[:, 0] - start) * 1e6, offsets[:, 1] * 1e12, ".-", markersize=2, linewidth=0.6)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("feedback lag (ps)")
    bottom.set_xlabel("time from the first compared edge (us)")
    low, high = offsets[:, 1].min() * 1e12, offsets[:, 1].max() * 1e12
    bottom.set_ylim(min(low, -100) * 1.05, max(high, 100) * 1.05)
    top.set_title(textwrap.fill(label, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def tuning(table, output, label):
    """Each band's frequency against vctrl, from a CSV of band, vctrl, frequency."""
    data = np.loadtxt(table, delimiter=",", ndmin=2)
    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    for band in np.unique(data[:, 0]):
        rows = data[data[:, 0] == band]
        axes.plot(rows[:, 1], rows[:, 2] / 1e6, linewidth=0.8)
        axes.annotate(f"{int(band)}", (rows[-1, 1], rows[-1, 2] / 1e6), fontsize=6)
    for limit in (400, 750):
        axes.axhline(limit, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(textwrap.fill(label, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def noise(table, output, label):
    """Phase noise at the output by source, from the noise bench's CSV (frequency, then each source's L(f))."""
    with open(table) as handle:
        names = handle.readline().strip().split(",")
    data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    if len(names) < 3 or names[0] != "frequency_hz" or data.shape[1] != len(names):
        raise SystemExit(f"{table} is not a noise table")
    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    for column, name in enumerate(names[1:], 1):
        total = name == "total_dbc"
        axes.semilogx(data[:, 0], data[:, column], linewidth=1.6 if total else 0.9, color="black" if total else None,
                      label=name.removesuffix("_dbc"))
    axes.set_xlabel("offset from 750 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(textwrap.fill(label, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def cold_start(table, output, label):
    """vctrl, the frequency error and locked of a real-number cold start, from its lock.csv."""
    data = np.genfromtxt(table, delimiter=",", names=True)
    needed = ("time_us", "vctrl_v", "freq_error_pct", "locked")
    missing = [name for name in needed if name not in (data.dtype.names or ())]
    if missing or data.size < 2:
        raise SystemExit(f"{table} has no {', '.join(missing) or 'rows'}")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(data["time_us"], data["vctrl_v"] * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(data["time_us"], np.clip(data["freq_error_pct"], -30, 30), linewidth=0.8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("frequency error (%)")
    bottom.set_xlabel("time from the enabling write (us)")
    bottom.set_ylim(-30, 30)
    locked = data["time_us"][data["locked"] > 0]
    if locked.size:
        for axes in (top, bottom):
            axes.axvline(locked[0], color="grey", linewidth=0.5, linestyle="--")
        bottom.annotate("locked", (locked[0], 20), fontsize=7, xytext=(4, 0),
                        textcoords="offset points")
    top.set_title(textwrap.fill(label, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["lock", "tuning", "noise", "cold_start"])
    parser.add_argument("source", type=Path, help="the loop run's folder, the tuning CSV, the noise CSV or the model run's lock.csv")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", required=True, help="the run that made the data, printed as the title")
    arguments = parser.parse_args()
    plot = {"lock": lock, "tuning": tuning, "noise": noise, "cold_start": cold_start}[arguments.kind]
    plot(arguments.source, arguments.output, arguments.label)


if __name__ == "__main__":
    main()
