"""Comparator trim: trip points, offsets and code choice"""

import math
import re

from crestcolumn.bench import NUMBER, SIMULATOR_ERROR
from crestcolumn.levels import MeasurementError

CODES = 32
UNTRIMMED = (15, 16)
RESOLUTION_V = 0.1e-3

TRIP = re.compile(rf"^trip (\d+) {NUMBER} {NUMBER} {NUMBER} {NUMBER}$")
COUNT = re.compile(rf"^(undecided|failed) {NUMBER}$")
DONE = "trim search done"


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{what} is not a number: '{text}'") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite: '{text}'")
    return value


def parse_trip(line):
    """(code, trip point) from one bisection record, checked against its window."""
    match = TRIP.match(line)
    if not match:
        raise MeasurementError(f"garbled trip record '{line}'")
    code = int(match.group(1))
    if code >= CODES:
        raise MeasurementError(f"trim code {code} is out of range")
    window_low, window_high, low, high = (number(text, f"trip of code {code}") for text in match.groups()[1:])
    if not window_low <= low < high <= window_high:
        raise MeasurementError(f"trip of code {code}: bracket {low}..{high} V is not inside its window")
    if high - low > RESOLUTION_V * 1.001:
        raise MeasurementError(f"trip of code {code}: bracket of {(high - low) * 1e3:.3f} mV is too wide")

    # A bracket at a window edge never saw the decision change sign
    if math.isclose(low, window_low, abs_tol=1e-6):
        raise MeasurementError(f"trip of code {code} lies below its window {window_low}..{window_high} V")
    if math.isclose(high, window_high, abs_tol=1e-6):
        raise MeasurementError(f"trip of code {code} lies above its window {window_low}..{window_high} V")
    return code, 0.5 * (low + high)


def parse_search(text):
    """Trip points by code from the simulator's log, failing on anything missing or garbled."""
    trips = {}
    counts = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if SIMULATOR_ERROR.search(line):
            raise MeasurementError(f"the simulation failed: '{line}'")
        if line.startswith("trip"):
            code, trip = parse_trip(line)
            if code in trips:
                raise MeasurementError(f"code {code} was measured twice")
            trips[code] = trip
        elif line.startswith(("undecided", "failed")):
            match = COUNT.match(line)
            if not match:
                raise MeasurementError(f"garbled count '{line}'")
            counts[match.group(1)] = number(match.group(2), match.group(1))
        elif line == DONE:
            done = True
    if not done:
        raise MeasurementError("the search did not finish")
    for name in ("undecided", "failed"):
        if name not in counts:
            raise MeasurementError(f"the count of {name} decisions is missing")
        if counts[name] != 0:
            raise MeasurementError(f"{int(counts[name])} decisions {name}")
    return trips


def offsets_mv(trips, vrefp, vrefn):
    """Offset of each trip point from the rails' midpoint, in mV."""
    midpoint = 0.5 * (vrefp + vrefn)
    return {code: (trip - midpoint) * 1e3 for code, trip in trips.items()}


def require(offsets, codes):
    missing = [code for code in codes if code not in offsets]
    if missing:
        raise MeasurementError(f"no trip point at code {', '.join(map(str, missing))}")


def untrimmed_offset_mv(offsets):
    """Offset at code 15.5, the mean of its two neighbours."""
    require(offsets, UNTRIMMED)
    return sum(offsets[code] for code in UNTRIMMED) / len(UNTRIMMED)


def best_code(offsets):
    """The measured code nearest zero offset, whose neighbours must also have been measured."""
    if not offsets:
        raise MeasurementError("no trip points")
    code = min(sorted(offsets), key=lambda candidate: abs(offsets[candidate]))
    require(offsets, [neighbour for neighbour in (code - 1, code + 1) if 0 <= neighbour < CODES])
    return code


def is_covered(offsets):
    """Whether the offsets at the two ends of the code range bracket zero."""
    require(offsets, (0, CODES - 1))
    return min(offsets[0], offsets[CODES - 1]) <= 0.0 <= max(offsets[0], offsets[CODES - 1])


def figures(text, vrefp, vrefn):
    """The bench's figures from the simulator's log."""
    return figures_from_offsets(offsets_mv(parse_search(text), vrefp, vrefn))


def figures_from_offsets(offsets):
    """The bench's figures from the offsets by code, in mV."""
    code = best_code(offsets)
    return {
        "offset_untrimmed_mv": untrimmed_offset_mv(offsets),
        "trim_code": code,
        "offset_trimmed_mv": abs(offsets[code]),
        "covered": int(is_covered(offsets)),
    }
