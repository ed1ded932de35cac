"""Ramp histogram linearity"""

import re
from dataclasses import dataclass

import numpy as np

BITS = 8

# Each transition is known to one sample, so 16 samples a code resolve DNL to 1/16 LSB
MIN_SAMPLES_PER_CODE = 16

CODE_LINE = re.compile(r"[+-]?\d+")


class LinearityError(ValueError):
    pass


@dataclass(frozen=True)
class Linearity:
    """Linearity of one ramp record.

    Arrays are indexed by code. transitions[k] and inl[k] belong to the lower edge of code k,
    dnl[k] to the width of code k. Entries that do not exist (the open end codes, the edge
    below code 0) are NaN. width, offset and transitions are in samples, or in volts when the
    ramp's start and step were given. gain_error_pct is None without an ideal width.
    """

    transitions: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    width: float
    offset: float
    gain_error_pct: float | None
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_code: int
    samples_per_code: float


def code_array(record, bits=BITS, error=LinearityError):
    """Check a record of output codes and return it as an integer array."""
    try:
        values = np.asarray(record)
    except (ValueError, TypeError) as failure:
        raise error(f"garbled record: {failure}") from failure
    if values.size == 0:
        raise error("empty record")
    if values.ndim != 1:
        raise error(f"garbled record: expected a flat sequence of codes, found shape {values.shape}")
    if values.dtype.kind not in "iuf":
        raise error(f"garbled record: entries of type {values.dtype} are not integer codes")

    # Accept whole-valued floats, but nothing fractional or undefined
    if values.dtype.kind == "f":
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise error(f"garbled record: {values[bad[0]]} at sample {bad[0]}")
        bad = np.flatnonzero(values != np.round(values))
        if bad.size:
            raise error(f"garbled record: non-integer code {values[bad[0]]} at sample {bad[0]}")

    top = 2**bits - 1
    bad = np.flatnonzero((values < 0) | (values > top))
    if bad.size:
        raise error(f"garbled record: code {values[bad[0]]} at sample {bad[0]} lies outside 0 to {top}")
    return values.astype(np.int64)


def read_record(path):
    """Read a record file of one integer code a line, skipping blank lines."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except (OSError, UnicodeDecodeError) as failure:
        raise LinearityError(f"cannot read {path}: {failure}") from failure
    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        if not CODE_LINE.fullmatch(text):
            raise LinearityError(f"{path} line {number}: '{text}' is not an integer code")
        codes.append(int(text))
    if not codes:
        raise LinearityError(f"{path}: empty record, no codes")
    return np.array(codes, dtype=np.int64)


def ramp_linearity(record, bits=BITS, start=None, step=None, ideal_width=None, expected_samples=None):
    """DNL and INL of a slow-ramp record against the least-squares line through all transitions.

    The ramp must rise linearly with sample index and overrange both ends of the span. With
    start and step (volts of sample 0 and volts a sample), transition k is given as the input
    of the first sample at or above it, start + step * count, which lies up to one step above
    the true edge. ideal_width is in the same unit as the result's width.
    """
    codes = code_array(record, bits)
    count = 2**bits
    top = count - 1

    # Check the record reaches both end codes and is complete
    if expected_samples is not None and codes.size < expected_samples:
        raise LinearityError(
            f"truncated record: {codes.size} samples, the ramp must hold {expected_samples}")
    histogram = np.bincount(codes, minlength=count)
    if histogram[0] == 0:
        raise LinearityError("truncated record: the ramp does not reach the bottom code 0")
    if histogram[top] == 0:
        raise LinearityError(f"truncated record: the ramp does not reach the top code {top}")
    if (start is None) != (step is None):
        raise LinearityError("give both the ramp's start and its step, or neither")
    if step is not None and not (np.isfinite(step) and step > 0 and np.isfinite(start)):
        raise LinearityError(f"the ramp needs a finite start and a positive step, not {start} and {step}")

    # Find transitions from the cumulative histogram
    edges = np.cumsum(histogram)[:-1].astype(float)
    per_code = (edges[-1] - edges[0]) / (count - 2)
    if per_code < MIN_SAMPLES_PER_CODE:
        raise LinearityError(
            f"too few samples: {per_code:.3g} a code on average between the end codes, "
            f"at least {MIN_SAMPLES_PER_CODE} are needed to resolve the transitions")
    if step is not None:
        edges = start + step * edges

    # Fit a straight line over every transition
    index = np.arange(1, count)
    width, offset = np.polyfit(index, edges, 1)
    gain_error = None if ideal_width is None else float((ideal_width / width - 1.0) * 100.0)

    # Express both errors in LSB of the fit
    transitions = np.full(count, np.nan)
    transitions[1:] = edges
    dnl = np.full(count, np.nan)
    dnl[1:top] = np.diff(edges) / width - 1.0
    inl = np.full(count, np.nan)
    inl[1:] = (edges - offset - width * index) / width

    # Take the largest magnitudes, the lower code on a tie
    dnl_code = int(np.nanargmax(np.abs(dnl)))
    inl_code = int(np.nanargmax(np.abs(inl)))
    return Linearity(transitions=transitions, dnl=dnl, inl=inl, width=float(width), offset=float(offset),
                     gain_error_pct=gain_error, worst_dnl=float(abs(dnl[dnl_code])), worst_dnl_code=dnl_code,
                     worst_inl=float(abs(inl[inl_code])), worst_inl_code=inl_code,
                     samples_per_code=float(per_code))
