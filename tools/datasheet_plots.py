#!/usr/bin/env python3
"""Datasheet curves from model_error and convert run folders: error against temperature, and the
reading's shift across the supply range. Prints the figures that the datasheet quotes.

    python3 tools/datasheet_plots.py --errors 'build/datasheet/errors/spec/model_error/*' \
        --supply build/datasheet/supply/spec/model_error --convert build/datasheet/convert/spec/convert --doc doc
"""

import argparse
import glob
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import transfer  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def conversions(path):
    results = transfer.parse_conversions(Path(path).read_text())
    if not results:
        raise SystemExit(f"{path}: no conversions")
    return results


def corner_of(folder):
    match = re.match(r"(tt|ss_cold|ff_hot)", Path(folder).name)
    if not match:
        raise SystemExit(f"{folder}: no corner in the folder name")
    return match[1]


def error_curves(folders):
    """{folder: (corner, sweep at 1024 cycles, trimmed errors, untrimmed errors)}"""
    curves = {}
    for folder in folders:
        results = conversions(Path(folder) / "jobs.log")
        nominal = conversions(Path(folder) / "nominal.log")
        low, high = results[0].reading, results[1].reading
        sweep = [conversion for conversion in results[2:] if conversion.osr == 3]
        trimmed = [transfer.trimmed(c.reading, low, high) - c.temperature for c in sweep]
        untrimmed = [transfer.trimmed(c.reading, nominal[0].reading, nominal[1].reading) - c.temperature for c in sweep]
        curves[folder] = (corner_of(folder), [c.temperature for c in sweep], trimmed, untrimmed, results)
    return curves


def plot_errors(curves, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=False)
    for corner, temperatures, trimmed, untrimmed, _ in curves.values():
        axes[0].plot(temperatures, trimmed, color=COLOURS[corner], linewidth=0.7, alpha=0.7)
        axes[1].plot(temperatures, untrimmed, color=COLOURS[corner], linewidth=0.7, alpha=0.7)
    for axis, title in zip(axes, ("after trim at 10 and 60 C", "nominal transfer, no trim")):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].axhline(2.0, color="black", linestyle="--", linewidth=0.8)
    axes[0].axhline(-2.0, color="black", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("error (C), 1024 cycles")
    for corner, colour in COLOURS.items():
        axes[1].plot([], [], color=colour, label=corner)
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def supply_shift(folders, reference="1.8"):
    """{vdd: (temperatures, shift in C)} at 4096 cycles, each read with the trim taken at 1.8 V."""
    runs = {}
    for folder in folders:
        match = re.search(r"vdd_([\d.]+)", Path(folder).name)
        if not match:
            raise SystemExit(f"{folder}: no supply in the folder name")
        runs[match[1]] = conversions(Path(folder) / "jobs.log")
    if reference not in runs:
        raise SystemExit(f"no run at {reference} V among {sorted(runs)}")
    low, high = runs[reference][0].reading, runs[reference][1].reading

    def read(results):
        return {c.temperature: transfer.trimmed(c.reading, low, high) for c in results[2:] if c.osr == 5}

    base = read(runs[reference])
    shifts = {}
    for vdd, results in sorted(runs.items()):
        reading = read(results)
        temperatures = sorted(reading)
        shifts[vdd] = (temperatures, [reading[t] - base[t] for t in temperatures])
    return shifts, (low, high)


def plot_shift(shifts, checks, path):
    figure, axis = plt.subplots(figsize=(4.6, 3.2))
    for vdd, (temperatures, shift) in shifts.items():
        axis.plot(temperatures, shift, label=f"model, {vdd} V", linewidth=1)
    for vdd, shift in checks.items():
        axis.plot([27.0], [shift], "o", label=f"transistors, {vdd} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("shift against 1.8 V (C), 4096 cycles")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def convert_code(folder):
    text = (Path(folder) / "run.log").read_text() if (Path(folder) / "run.log").exists() else ""
    text += "".join(path.read_text() for path in Path(folder).glob("*.log") if path.name != "run.log")
    match = re.search(r"^code\s*=\s*(\d+)", text, re.M)
    if not match:
        raise SystemExit(f"{folder}: no code printed")
    return int(match[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--errors", required=True, help="glob of model_error run folders")
    parser.add_argument("--supply", required=True, help="folder of model_error runs at tt and each vdd")
    parser.add_argument("--convert", required=True, nargs="+",
                        help="folders of convert runs at tt and each vdd, or VDD=FOLDER for one run")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args()

    curves = error_curves(sorted(glob.glob(args.errors)))
    plot_errors(curves, Path(args.doc) / "temperature_error.png")
    print("| corner | samples | trimmed, worst (C) | untrimmed, worst (C) |")
    print("|---|---|---|---|")
    for corner in COLOURS:
        chosen = [curve for curve in curves.values() if curve[0] == corner]
        if chosen:
            trimmed = max(max(map(abs, curve[2])) for curve in chosen)
            untrimmed = max(max(map(abs, curve[3])) for curve in chosen)
            print(f"| {corner} | {len(chosen)} | {trimmed:.2f} | {untrimmed:.2f} |")

    print()
    print("| osr | cycles | worst trimmed error over every corner and sample (C) |")
    print("|---|---|---|")
    for setting, length in transfer.LENGTHS.items():
        worst = 0.0
        for _, _, _, _, results in curves.values():
            worst = max(worst, transfer.errors([c for c in results[2:] if c.osr == setting],
                                               results[0].reading, results[1].reading)[setting])
        print(f"| {setting} | {length} | {worst:.2f} |")

    shifts, (low, high) = supply_shift(sorted(glob.glob(f"{args.supply}/tt*vdd_*")))
    slope = (high - low) / (transfer.TRIM[1] - transfer.TRIM[0])
    codes = {}
    for entry in args.convert:
        vdd, equals, folder = entry.partition("=")
        if equals:
            codes[vdd] = convert_code(folder)
        else:
            codes |= {re.search(r"vdd_([\d.]+)", Path(run).name)[1]: convert_code(run)
                      for run in sorted(glob.glob(f"{entry}/tt*vdd_*"))}
    checks = {}
    print()
    print("| vdd (V) | model shift, 0 to 70 C (C) | transistor code at 27 C |")
    print("|---|---|---|")
    for vdd, (temperatures, shift) in shifts.items():
        print(f"| {vdd} | {min(shift):+.2f} to {max(shift):+.2f} | {codes.get(vdd, '-')} |")
    if "1.8" in codes:
        for vdd, code in codes.items():
            if vdd != "1.8":
                checks[vdd] = (code - codes["1.8"]) / 1024 / slope
                print(f"transistor shift at {vdd} V, 27 C: {checks[vdd]:+.2f} C")
    plot_shift(shifts, checks, Path(args.doc) / "supply_shift.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
