#!/usr/bin/env python3
"""Datasheet plots from the sign-off runs"""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from crestcolumn.spectrum import measure_sine

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TRIM_CODES = (0, 16, 31)
FIGURE_SIZE = (6.4, 3.6)
DPI = 100


def worst_corner(values_csv, row, largest=True):
    """Corner at which a row's figure is worst, from a signoff values.csv."""
    figures = {}
    with open(values_csv) as table:
        for entry in csv.DictReader(table):
            if entry["row"] == row and entry["where"] in CORNERS:
                figures[entry["where"]] = float(entry["value"])
    if not figures:
        raise SystemExit(f"plots: {values_csv} has no figures of {row}")
    pick = max if largest else min
    return pick(figures, key=figures.get)


def linearity(runs, output):
    config = os.path.join(runs, "crestcolumn", "spec")
    corner = worst_corner(os.path.join(config, "values.csv"), "dnl")
    path = os.path.join(config, "model", corner, "model_linearity.csv")
    print(f"plots: DNL and INL from {path}")
    data = np.genfromtxt(path, delimiter=",", names=True)

    # Draw DNL above INL, against code
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.step(data["code"], data["dnl_lsb"], where="mid", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.step(data["code"], data["inl_lsb"], where="mid", linewidth=0.8, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    for axis, limit in ((upper, 0.5), (lower, 1.0)):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.6)
        axis.axhline(-limit, color="grey", linestyle="--", linewidth=0.6)
        axis.set_ylim(-1.2 * limit, 1.2 * limit)
        axis.grid(alpha=0.3)
    upper.set_title(f"Model at {corner}, worst of the mismatch draws")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    print(f"plots: wrote {output}")


def spectrum(runs, output):
    config = os.path.join(runs, "crestcolumn", "spec")
    corner = worst_corner(os.path.join(config, "values.csv"), "sndr", largest=False)
    path = os.path.join(config, "model", corner, "model_sine.csv")
    print(f"plots: sine record from {path}")
    with open(path) as record:
        header = record.readline()
        match = re.match(r"^# cycles (\d+)$", header.strip())
        if not match:
            raise SystemExit(f"plots: {path} does not start with its cycle count")
        cycles = int(match.group(1))
        codes = np.array([int(line) for line in record if line.strip()])
    result = measure_sine(codes, cycles)

    # Draw the one-sided spectrum in dB below the signal
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:] *= 2
    relative = 10 * np.log10(np.maximum(power / power[cycles], 1e-12))
    frequency = np.arange(power.size) / codes.size
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(frequency[1:], relative[1:], linewidth=0.6)
    axis.set_xlabel("Frequency (fraction of the sample rate)")
    axis.set_ylabel("dB below the signal")
    axis.set_ylim(-110, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model at {corner}: {codes.size} samples, SNDR {result.sndr_db:.1f} dB")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    print(f"plots: wrote {output}")


def decision_times(runs, output):
    times = {}
    for corner in CORNERS:
        path = os.path.join(runs, "comparator_unit", "spec", "comparator_decision", corner, "run.log")
        print(f"plots: decision times from {path}")
        text = open(path).read()
        for code in TRIM_CODES:
            edges = [float(value) for value in
                     re.findall(rf"^(?:rise|fall)_ns_code{code}\s*=\s*(\S+)$", text, re.MULTILINE)]
            if len(edges) != 2:
                raise SystemExit(f"plots: {path} lacks the decision times of trim code {code}")
            times[corner, code] = max(edges)

    # Draw one group of bars a corner, one bar a trim code
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    width = 0.25
    positions = np.arange(len(CORNERS))
    for offset, code in enumerate(TRIM_CODES):
        axis.bar(positions + (offset - 1) * width, [times[corner, code] for corner in CORNERS], width,
                 label=f"trim code {code}")
    axis.axhline(2.5, color="grey", linestyle="--", linewidth=0.8, label="limit")
    axis.set_xticks(positions, CORNERS)
    axis.set_ylabel("Decision time at 1 mV (ns)")
    axis.set_title("Extracted comparator unit")
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the sign-off runs.")
    parser.add_argument("--runs", default="build/signoff", help="folder of the signoff reports")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    linearity(arguments.runs, os.path.join(arguments.out, "model_linearity.png"))
    spectrum(arguments.runs, os.path.join(arguments.out, "model_spectrum.png"))
    decision_times(arguments.runs, os.path.join(arguments.out, "decision_time.png"))


if __name__ == "__main__":
    main()
