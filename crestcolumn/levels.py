"""Eight-level conversion: frame decoding and error"""

import numpy as np

VREFN = 0.3
SPAN = 1.0
CODES = 256
LSB = SPAN / CODES
BITS = ["dout7", "dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]


class MeasurementError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file of (time, value) column pairs."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: expected {2 * len(names)} columns of data, found {table.shape[1]} "
            f"in {table.shape[0]} rows")
    waves = {"time": table[:, 0]}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    return waves


def crossings(time, value, level, rising):
    """Times where value crosses level, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decode_frames(waves, vdd):
    """Pair each valid strobe with the input sampled at the last track fall before it."""
    half = vdd / 2
    time = waves["time"]
    valid_rise = crossings(time, waves["valid"], half, rising=True)
    valid_fall = crossings(time, waves["valid"], half, rising=False)
    samples = crossings(time, waves["track"], half, rising=False)
    frames = []
    for rise in valid_rise:
        falls = valid_fall[valid_fall > rise]
        if falls.size == 0:
            raise MeasurementError(f"valid rose at {rise:.4g} s and never fell")
        before = samples[samples < rise]
        if before.size == 0:
            raise MeasurementError(f"valid rose at {rise:.4g} s with no sampling edge before it")

        # Read the word in the middle of the strobe
        middle = 0.5 * (rise + falls[0])
        code = 0
        for bit in BITS:
            code = 2 * code + int(np.interp(middle, time, waves[bit]) > half)
        vin = float(np.interp(before[-1], time, waves["vsrc"]))
        frames.append((vin, code))
    return frames


def ideal_code(vin):
    """Code of an ideal converter over the 0.3 to 1.3 V span."""
    return int(min(max(np.floor((vin - VREFN) / LSB), 0), CODES - 1))


def corrected_voltage(code, correction):
    """Input voltage at the centre of a code, through the two-point correction."""
    low, high = correction["low_code"], correction["high_code"]
    step = (correction["high_transition_v"] - correction["low_transition_v"]) / (high - low)
    return correction["low_transition_v"] + (code - low + 0.5) * step


def error_lsb(vin, code, correction):
    """Distance of the corrected code centre from the input, in ideal LSB."""
    return abs(corrected_voltage(code, correction) - vin) / LSB


def code_fit(frames):
    """Slope in codes per volt and intercept of a straight line through the frames."""
    if len(frames) < 2:
        raise MeasurementError("a fit needs at least two frames")
    vins = np.array([vin for vin, _ in frames])
    codes = np.array([code for _, code in frames], dtype=float)
    if np.ptp(vins) < 10 * LSB:
        raise MeasurementError("the input levels are too close together for a fit")
    slope, intercept = np.polyfit(vins, codes, 1)
    return slope, intercept


def covered_span(frames):
    """Estimated inputs at the lower edges of code 1 and code 255, from the straight-line fit.

    A code k is read for inputs from its lower edge to the next, so the fitted line,
    which passes through code centres, reaches k - 0.5 at that edge.
    """
    slope, intercept = code_fit(frames)
    return tuple((code - 0.5 - intercept) / slope for code in (1, CODES - 1))


def gain_error_pct(frames):
    """Raw gain error, from a straight-line fit of code against input."""
    slope, _ = code_fit(frames)
    return (slope / (CODES / SPAN) - 1.0) * 100.0
