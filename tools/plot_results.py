#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}


def fail(message):
    print(f"plot_results: {message}", file=sys.stderr)
    sys.exit(1)


def read_rows(path):
    if not path.is_file():
        fail(f"no {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "row" not in rows[0] or "value" not in rows[0]:
        fail(f"{path} has no row and value columns")
    return rows


def number(text, where):
    try:
        return float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")


# Plot the dead time at every corner and point
def plot_dead_time(rows, out):
    groups = [
        ("dead_time", "corners\nvex, VDDH"),
        ("dead_time_ss_hot", "ss\n70 C"),
        ("dead_time_ff_cold", "ff\n0 C"),
        ("dead_time_supply_temperature", "tt\nVDD, temp."),
        ("dead_time_mismatch", "tt, mismatch\n30 samples"),
        ("dead_time_mismatch_corners", "ss, ff, mismatch\n30 samples each"),
        ("dead_time_mismatch_ff_cold", "ff 0 C, mismatch\n30 samples"),
        ("dead_time_after_rearm", "second arrival\n0.5, 1, 3 ns"),
        ("dead_time_after_ready", "after READY\nten counts"),
        ("dead_time_after_ready_ff_cold", "ff 0 C"),
    ]
    figure, axes = plt.subplots(figsize=(9.6, 3.6), dpi=100)
    position = 0
    ticks = []
    for name, label in groups:
        points = [r for r in rows if r["row"] == name]
        if not points:
            fail(f"no {name} rows in the values")
        start = position
        for point in points:
            corner = point["where"].split()[0]
            value = number(point["value"], name)
            axes.plot(position, value, "o", ms=4, color=COLOURS.get(corner, "black"))
            position += 1
        ticks.append(((start + position - 1) / 2, label))
        position += 3
    axes.axhspan(20, 30, color="0.92", zorder=0)
    axes.axhline(25, color="0.6", lw=0.8)
    axes.set_ylim(18, 32)
    axes.set_ylabel("dead time (ns)")
    axes.set_xticks([t for t, _ in ticks])
    axes.set_xticklabels([label for _, label in ticks], fontsize=7)
    for corner in CORNERS:
        axes.plot([], [], "o", ms=4, color=COLOURS[corner], label=corner)
    axes.legend(fontsize=7, loc="upper right", ncol=3)
    axes.set_title("Dead time, extracted core, 20 to 30 ns shaded", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_results: wrote {out}")


# Plot the measured and corrected count rate
def plot_count_rate(run, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    found = 0
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "model.sweep.csv"
        if not path.is_file():
            fail(f"no {path}")
        with path.open() as handle:
            points = list(csv.DictReader(handle))
        if not points:
            fail(f"{path} is empty")
        rate = [number(p["rate_hz"], path) for p in points]
        measured = [number(p["measured_hz"], path) for p in points]
        corrected = [number(p["corrected_hz"], path) for p in points]
        error = [number(p["error_pct"], path) for p in points]
        sigma = [number(p["sigma_pct"], path) for p in points]
        colour = COLOURS[corner]
        top.loglog(rate, measured, "o--", ms=3, lw=0.8, color=colour, label=f"{corner} measured")
        top.loglog(rate, corrected, "s-", ms=3, lw=0.8, color=colour, mfc="none",
                   label=f"{corner} corrected")
        bottom.errorbar(rate, error, yerr=sigma, fmt="o", ms=3, capsize=2, color=colour, label=corner)
        found += 1
    top.loglog([1e3, 5e7], [1e3, 5e7], color="0.6", lw=0.8)
    top.set_ylabel("count rate (Hz)")
    top.legend(fontsize=6, ncol=3)
    top.set_title("Count rate on the model, gate open", fontsize=9)
    bottom.set_xscale("log")
    bottom.axhspan(-2, 2, color="0.92", zorder=0)
    bottom.axhline(0, color="0.6", lw=0.8)
    bottom.axvline(30e6, color="0.6", lw=0.8, ls=":")
    bottom.set_ylim(-3, 3)
    bottom.set_xlabel("input rate (Hz)")
    bottom.set_ylabel("corrected error (%)")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_results: wrote {out} from {found} corners")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("--run", required=True, help="the run folder, build/signoff/channel")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    run = pathlib.Path(arguments.run)
    out = pathlib.Path(arguments.out)
    rows = read_rows(run / "spec" / "values.csv")
    plot_dead_time(rows, out / "dead_time.png")
    plot_count_rate(run, out / "count_rate.png")


if __name__ == "__main__":
    main()
