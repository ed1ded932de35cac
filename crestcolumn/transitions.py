"""Code edges on transistors against the model's"""

import argparse
import re
import sys

from crestcolumn.levels import LSB, MeasurementError
from crestcolumn.stepcheck import read_figures

SEARCH = re.compile(r"^transition_(\d+)_v$")
MODEL = re.compile(r"^model_transition_(\d+)_v$")


def read_edges(path, pattern):
    """Edges by code from the figures of a log whose names match pattern."""
    edges = {}
    for name, value in read_figures(path).items():
        match = pattern.match(name)
        if match:
            edges[int(match.group(1))] = value
    if not edges:
        raise MeasurementError(f"{path} holds no code edges")
    return edges


def compare(transistors, model):
    """Rows of (code, transistors V, model V, model less transistors in mV) for every searched code."""
    missing = sorted(set(transistors) - set(model))
    if missing:
        raise MeasurementError(f"the model gives no edge of code {', '.join(map(str, missing))}")
    return [(code, transistors[code], model[code], (model[code] - transistors[code]) * 1e3)
            for code in sorted(transistors)]


def main():
    parser = argparse.ArgumentParser(description="Compare code edges on transistors with the model's")
    parser.add_argument("--search", required=True, help="log of the fine search")
    parser.add_argument("--model", required=True, help="log of the model bench at tt")
    arguments = parser.parse_args()
    rows = compare(read_edges(arguments.search, SEARCH), read_edges(arguments.model, MODEL))
    print("| Code | Transistors V | Model V | Model less transistors mV | LSB |")
    print("|---|---|---|---|---|")
    for code, found, predicted, difference in rows:
        print(f"| {code} | {found:.6f} | {predicted:.6f} | {difference:+.3f} | {difference * 1e-3 / LSB:+.3f} |")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"transitions: {error}", file=sys.stderr)
        sys.exit(1)
