"""Comparator trim: trip points, offsets and code choice"""

import dataclasses
import math
import re

from crestcolumn.bench import NUMBER, SIMULATOR_ERROR
from crestcolumn.levels import MeasurementError

CODES = 32
UNTRIMMED = (15, 16)
ENDS = (0, CODES - 1)
RESOLUTION_V = 0.1e-3
TEMPERATURES = {"cold": -20.0, "hot": 85.0}

TRIP = re.compile(rf"^trip (\d+) {NUMBER} {NUMBER} {NUMBER} {NUMBER}$")
HELD = re.compile(rf"^held {NUMBER} (\d+) {NUMBER} {NUMBER} {NUMBER} {NUMBER}$")
MIDPOINT = re.compile(r"^midpoint (\d+) ([-+]?\d+)$")
COUNT = re.compile(rf"^(undecided|failed) {NUMBER}$")
DONE = "trim search done"


@dataclasses.dataclass
class Search:
    """Trip points by code, the offset's sign by code from one decision at the midpoint, and
    the trip point by temperature with one code held."""

    trips: dict = dataclasses.field(default_factory=dict)
    sides: dict = dataclasses.field(default_factory=dict)
    held: dict = dataclasses.field(default_factory=dict)


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{what} is not a number: '{text}'") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite: '{text}'")
    return value


def trim_code(text):
    code = int(text)
    if code >= CODES:
        raise MeasurementError(f"trim code {code} is out of range")
    return code


def bracket(texts, what):
    """Trip point from a window and its final bracket, in V."""
    window_low, window_high, low, high = (number(text, what) for text in texts)
    if not window_low <= low < high <= window_high:
        raise MeasurementError(f"{what}: bracket {low}..{high} V is not inside its window")
    if high - low > RESOLUTION_V * 1.001:
        raise MeasurementError(f"{what}: bracket of {(high - low) * 1e3:.3f} mV is too wide")

    # A bracket at a window edge never saw the decision change sign
    if math.isclose(low, window_low, abs_tol=1e-6):
        raise MeasurementError(f"{what} lies below its window {window_low}..{window_high} V")
    if math.isclose(high, window_high, abs_tol=1e-6):
        raise MeasurementError(f"{what} lies above its window {window_low}..{window_high} V")
    return 0.5 * (low + high)


def parse_trip(line):
    """(code, trip point) from one bisection record, checked against its window."""
    match = TRIP.match(line)
    if not match:
        raise MeasurementError(f"garbled trip record '{line}'")
    code = trim_code(match.group(1))
    return code, bracket(match.groups()[1:], f"trip of code {code}")


def parse_held(line):
    """(temperature, code, trip point) from one bisection with the code held."""
    match = HELD.match(line)
    if not match:
        raise MeasurementError(f"garbled held-code record '{line}'")
    temperature = number(match.group(1), "temperature")
    code = trim_code(match.group(2))
    return temperature, code, bracket(match.groups()[2:], f"trip of code {code} at {temperature:g} C")


def parse_midpoint(line):
    """(code, sign of the offset) from one decision at the rails' midpoint."""
    match = MIDPOINT.match(line)
    if not match:
        raise MeasurementError(f"garbled midpoint decision '{line}'")
    code = trim_code(match.group(1))
    state = int(match.group(2))
    if state not in (-1, 1):
        raise MeasurementError(f"code {code} left the decision at the midpoint undecided")

    # A high output puts the input above the trip point, so the offset is negative
    return code, -state


def parse_search(text):
    """The search's records from the simulator's log, failing on anything missing or garbled."""
    found = Search()
    counts = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if SIMULATOR_ERROR.search(line):
            raise MeasurementError(f"the simulation failed: '{line}'")
        if line.startswith("trip"):
            code, trip = parse_trip(line)
            if code in found.trips:
                raise MeasurementError(f"code {code} was measured twice")
            found.trips[code] = trip
        elif line.startswith("held"):
            temperature, code, trip = parse_held(line)
            if temperature in found.held:
                raise MeasurementError(f"the held code was measured twice at {temperature:g} C")
            found.held[temperature] = (code, trip)
        elif line.startswith("midpoint"):
            code, side = parse_midpoint(line)
            if code in found.sides:
                raise MeasurementError(f"code {code} was decided twice at the midpoint")
            found.sides[code] = side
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
    return found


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


def is_covered(ends):
    """Whether the offsets at the two ends of the code range, or only their signs, bracket zero."""
    require(ends, ENDS)
    return min(ends[code] for code in ENDS) <= 0.0 <= max(ends[code] for code in ENDS)


def figures(text, vrefp, vrefn):
    """The bench's figures from the simulator's log."""
    return figures_from_search(parse_search(text), vrefp, vrefn)


def figures_from_search(found, vrefp, vrefn):
    """The bench's figures from parsed records, with those of the held code where it was measured."""
    offsets = offsets_mv(found.trips, vrefp, vrefn)
    values = figures_from_offsets(offsets, found.sides)
    for name, temperature in TEMPERATURES.items():
        if temperature not in found.held:
            continue
        code, trip = found.held[temperature]
        if code != values["trim_code"]:
            raise MeasurementError(f"code {code} was held at {temperature:g} C, not the trim code {values['trim_code']}")
        values[f"offset_trimmed_{name}_mv"] = abs(offsets_mv({code: trip}, vrefp, vrefn)[code])
    unknown = sorted(set(found.held) - set(TEMPERATURES.values()))
    if unknown:
        raise MeasurementError(f"a code was held at {', '.join(f'{value:g}' for value in unknown)} C, which no figure names")
    return values


def figures_from_offsets(offsets, sides=None):
    """The bench's figures from the offsets by code in mV, and the offset's sign at the ends where
    no trip point was measured there."""
    code = best_code(offsets)
    ends = {end: offsets[end] for end in ENDS if end in offsets} | (sides or {})
    return {
        "offset_untrimmed_mv": untrimmed_offset_mv(offsets),
        "trim_code": code,
        "offset_trimmed_mv": abs(offsets[code]),
        "covered": int(is_covered(ends)),
    }
