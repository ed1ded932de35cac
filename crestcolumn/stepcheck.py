"""Step check: continuous figures at the benches' step and at half of it"""

import argparse
import csv
import os
import re
import sys
import tomllib

from crestcolumn.bench import NUMBER
from crestcolumn.correction import read_correction
from crestcolumn.levels import LSB, MeasurementError

FIGURE = re.compile(rf"^(\w+)\s*=\s*{NUMBER}\s*$")
LEVELS_FIGURE = "converter_levels.error_lsb"
LIMITS = "signoff/crestcolumn.limits.toml"


def read_figures(path):
    """The name = number lines of a bench's output."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise MeasurementError(f"{path} holds no figures")
    return figures


def moves(base, halved):
    """Each figure's move from the benches' step to half of it."""
    if set(base) != set(halved):
        raise MeasurementError(f"the two runs print different figures: {sorted(set(base) ^ set(halved))}")
    return {name: halved[name] - base[name] for name in base}


def margin_v(limits_path, values_path, corner):
    """Least margin, in volts, of the eight-level rows that hold at corner, from a run's values."""
    with open(limits_path, "rb") as source:
        limits = tomllib.load(source)
    rows = {row["name"]: row for row in limits.get("spec", []) if row.get("figure") == LEVELS_FIGURE
            and corner in row.get("corners", [c["name"] for c in limits["corner"]])}
    if not rows:
        raise MeasurementError(f"no row of {LEVELS_FIGURE} holds at {corner}")
    values = {}
    try:
        with open(values_path, newline="") as source:
            for record in csv.DictReader(source):
                values[(record["row"], record["where"])] = float(record["value"])
    except (OSError, KeyError, ValueError) as error:
        raise MeasurementError(f"cannot read {values_path}: {error}") from error
    margins = []
    for name, row in rows.items():
        if (name, corner) not in values:
            raise MeasurementError(f"{values_path} has no value of {name} at {corner}")
        margins.append(row["max"] - values[(name, corner)])
    return min(margins) * LSB


def frame_report(folder, corner, margin):
    """Rows of the frame figures at one corner, and whether every move is under a tenth of margin."""
    runs = [os.path.join(folder, "spec", "converter_frame", f"{corner}_step_halved_{value}", "post.log")
            for value in ("0.0", "1.0")]
    base, halved = (read_figures(path) for path in runs)
    rows, passed = [], True
    for name, move in sorted(moves(base, halved).items()):
        if not name.startswith(("top_ref_", "sampled_error_")):
            continue
        within = abs(move) * 1e-3 < margin / 10
        passed &= within
        rows.append(f"| {corner} | {name} | {base[name]:.4f} | {halved[name]:.4f} | {move:+.4f} | "
                    f"{margin / 10 * 1e3:.3f} | {'yes' if within else 'NO'} |")
    return rows, passed


def transition_from_log(path, code):
    figures = read_figures(path)
    key = f"transition_{code}_v"
    if key not in figures:
        raise MeasurementError(f"{path} has no {key}")
    return figures[key]


def main():
    parser = argparse.ArgumentParser(description="Compare continuous figures at the step and at half of it")
    parser.add_argument("--frames", required=True, help="signoff sim folder of converter_frame")
    parser.add_argument("--corners", default="tt,ff_hot")
    parser.add_argument("--values", required=True, help="values.csv of the last sign-off run")
    parser.add_argument("--correction", help="the committed correction, whose edges were found at the step")
    parser.add_argument("--transition", nargs=2, metavar=("CODE", "HALVED_LOG"),
                        help="a code of the correction and its edge from a fine search at half the step")
    arguments = parser.parse_args()

    print("| Corner | Figure | Step mV | Half step mV | Move mV | Tenth of margin mV | Within |")
    print("|---|---|---|---|---|---|---|")
    passed = True
    for corner in arguments.corners.split(","):
        margin = margin_v(LIMITS, arguments.values, corner)
        rows, within = frame_report(arguments.frames, corner, margin)
        print("\n".join(rows))
        passed &= within
    if arguments.transition:
        code, halved_log = int(arguments.transition[0]), arguments.transition[1]
        if not arguments.correction:
            raise MeasurementError("--transition needs --correction")
        correction = read_correction(arguments.correction)
        edges = {int(correction[f"{name}_code"]): correction[f"{name}_transition_v"] for name in ("low", "high")}
        if code not in edges:
            raise MeasurementError(f"the correction has no edge of code {code}")
        base = edges[code]
        halved = transition_from_log(halved_log, code)
        margin = margin_v(LIMITS, arguments.values, "tt")
        move = halved - base
        within = abs(move) < margin / 10
        passed &= within
        print(f"| tt | transition of code {code} | {base * 1e3:.4f} | {halved * 1e3:.4f} | {move * 1e3:+.4f} | "
              f"{margin / 10 * 1e3:.3f} | {'yes' if within else 'NO'} |")
    print(f"step_check: {'every move is under a tenth of its margin' if passed else 'a move exceeds its bound'}")
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"step_check: {error}", file=sys.stderr)
        sys.exit(1)
