"""Typical two-point correction: transition search and file"""

import argparse
import re
import subprocess
import sys

import numpy as np

from crestcolumn.levels import LSB, VREFN, MeasurementError

KEYS = ("low_code", "low_transition_v", "high_code", "high_transition_v")
TARGETS_V = (0.35, 1.25)

# Lowest and highest code edges, which bound the input span that the converter covers
SPAN_CODES = (1, 255)

# Half-width of the first grid, wide enough for the raw gain and offset of every corner
WINDOW_LSB = 16
RESULT = re.compile(r"^correction_search (\S+) (?:\S+ )*?vin_level=([0-9.eE+-]+)(?: \S+)*: .*\bcode=([0-9.eE+-]+)")


def read_correction(path):
    """Read the committed correction, failing on any missing or garbled entry."""
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for line in lines:
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, sep, text = line.partition("=")
        key = key.strip()
        if not sep or key not in KEYS:
            raise MeasurementError(f"{path}: unexpected line '{line}'")
        try:
            values[key] = float(text)
        except ValueError as error:
            raise MeasurementError(f"{path}: '{key}' is not a number") from error
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    if values["high_code"] <= values["low_code"]:
        raise MeasurementError(f"{path}: high_code must lie above low_code")
    if values["high_transition_v"] <= values["low_transition_v"]:
        raise MeasurementError(f"{path}: the transitions are not increasing")
    return values


def nearest_transition(target_v):
    """The code whose ideal lower edge lies nearest the target voltage."""
    return int(round((target_v - VREFN) / LSB))


def transition_from_sweep(points, code):
    """Edge of code from (level, code) pairs: midway between the last level below it and the first at or above."""
    if not points:
        raise MeasurementError("no sweep points")
    points = sorted(points)
    below = [level for level, found in points if found < code]
    above = [level for level, found in points if found >= code]
    if not below or not above:
        raise MeasurementError(f"the sweep does not bracket the edge of code {code}")
    if max(below) > min(above):
        raise MeasurementError(f"codes around the edge of code {code} are not monotonic")
    return max(below), min(above)


def parse_sweep(text):
    """(level, code) pairs from the lines that signoff sim prints."""
    points = []
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            points.append((float(match.group(2)), int(round(float(match.group(3))))))
    return points


def run_sweep(levels, jobs, corner, step_halved=False):
    """Convert each level once at the corner, with every step limit halved if asked."""
    listing = ",".join(f"{level:.6f}" for level in levels)
    folder = f"build/correction/{corner}" + ("_step_halved" if step_halved else "")
    command = ["signoff", "sim", "signoff/crestcolumn.toml", "correction_search", "--corner", corner,
               "--at", f"vin_level={listing}", "-j", str(jobs), "--out", folder]
    if step_halved:
        command += ["--at", "step_halved=1"]
    print("running", " ".join(command[:6]), f"at {len(levels)} levels", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    points = parse_sweep(result.stdout)
    if result.returncode != 0 or len(points) != len(levels):
        sys.stdout.write(result.stdout + result.stderr)
        raise MeasurementError(f"the sweep returned {len(points)} of {len(levels)} codes")
    return points


def search_transitions(centres, jobs, steps, corner="tt", resolution_lsb=0.05, window_lsb=4, step_halved=False):
    """Narrow the edges of several codes together by repeated grids, each 1/steps of the last.

    centres maps each code to the input voltage where its edge is expected. A grid that
    does not bracket an edge is widened, up to WINDOW_LSB either side of the centre.
    """
    windows = {code: (centre - window_lsb * LSB, centre + window_lsb * LSB, window_lsb)
               for code, centre in centres.items()}
    found = {}
    while len(found) < len(centres):
        levels = np.concatenate([np.linspace(low, high, steps + 1)
                                 for code, (low, high, _) in windows.items() if code not in found])
        points = run_sweep(levels, jobs, corner, step_halved)
        for code, (low, high, width) in list(windows.items()):
            if code in found:
                continue

            # Widen a grid that missed its edge, keeping its centre
            own = [(level, value) for level, value in points if low - 1e-6 <= level <= high + 1e-6]
            try:
                low, high = transition_from_sweep(own, code)
            except MeasurementError:
                if width >= WINDOW_LSB:
                    raise
                width = min(2 * width, WINDOW_LSB)
                centre = centres[code]
                windows[code] = (centre - width * LSB, centre + width * LSB, width)
                print(f"edge of code {code} not bracketed, widening to {width} LSB", flush=True)
                continue
            print(f"edge of code {code} between {low:.6f} and {high:.6f} V", flush=True)
            windows[code] = (low, high, width)
            if high - low <= resolution_lsb * LSB:
                found[code] = 0.5 * (low + high)
    return found


def write_correction(path, values, command):
    with open(path, "w") as out:
        out.write("# Typical two-point correction of crestcolumn\n")
        out.write(f"# Generated by '{command}'; do not edit.\n")
        out.write("# Code transition voltages found by a fine input search at tt, with the comparator\n")
        out.write("# unit's extraction (bench correction_search, one conversion a level).\n")
        for key in KEYS:
            value = values[key]
            out.write(f"{key} = {int(value)}\n" if key.endswith("code") else f"{key} = {value:.6f}\n")


def committed_centre(path, code):
    """Where the committed correction puts the edge of code, or its ideal edge."""
    try:
        previous = read_correction(path)
    except MeasurementError:
        return VREFN + code * LSB
    for name in ("low", "high"):
        if previous[f"{name}_code"] == code:
            return previous[f"{name}_transition_v"]
    return VREFN + code * LSB


def measure_span(corner, jobs, steps):
    """Input voltages of the edges of code 1 and code 255 at one corner, to a quarter LSB."""
    print(f"searching the edges of codes {SPAN_CODES[0]} and {SPAN_CODES[1]} at {corner}", flush=True)
    centres = {code: VREFN + code * LSB for code in SPAN_CODES}
    edges = search_transitions(centres, jobs, steps, corner, resolution_lsb=0.25, window_lsb=8)
    return [edges[code] for code in SPAN_CODES]


def main():
    parser = argparse.ArgumentParser(description="Fit the typical two-point correction")
    parser.add_argument("--out", default="tb/correction_tt.txt")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--steps", type=int, default=16)
    parser.add_argument("--span", metavar="CORNER",
                        help="measure the covered input span at CORNER instead of fitting the correction")
    parser.add_argument("--codes", help="find these codes' edges at tt, with commas between them; the "
                                        "correction is written only when they include both of its codes")
    parser.add_argument("--resolution", type=float, default=0.05, help="bracket of each edge in LSB")
    parser.add_argument("--window", type=float, default=4, help="first grid's half-width in LSB")
    parser.add_argument("--step-halved", action="store_true", help="halve every step limit of the benches")
    arguments = parser.parse_args()

    if arguments.span:
        low, high = measure_span(arguments.span, arguments.jobs, arguments.steps)
        print(f"span_low_v = {low:.4f}")
        print(f"span_high_v = {high:.4f}")
        return

    # Start from the committed edges, which move little from one netlist to the next
    correction_codes = [nearest_transition(target) for target in TARGETS_V]
    codes = [int(code) for code in arguments.codes.split(",")] if arguments.codes else correction_codes
    centres = {code: committed_centre(arguments.out, code) for code in codes}
    print(f"searching the edges of codes {', '.join(map(str, codes))} at tt"
          + (" with every step limit halved" if arguments.step_halved else ""), flush=True)
    edges = search_transitions(centres, arguments.jobs, arguments.steps, resolution_lsb=arguments.resolution,
                               window_lsb=arguments.window, step_halved=arguments.step_halved)
    for code in codes:
        print(f"transition_{code}_v = {edges[code]:.7f}")

    # Write the correction from a search at the benches' own step that found both its edges
    if arguments.step_halved or not set(correction_codes) <= set(codes):
        return
    values = {}
    for name, code in zip(("low", "high"), correction_codes):
        values[f"{name}_code"] = code
        values[f"{name}_transition_v"] = edges[code]
    write_correction(arguments.out, values, " ".join(["python3 -m crestcolumn.correction", *sys.argv[1:]]))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
