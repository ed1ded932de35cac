"""Converter frames: the top plate and the reference at each decision"""

from dataclasses import dataclass

import numpy as np

from crestcolumn.levels import MeasurementError, crossings

DECISIONS = 8


@dataclass(frozen=True)
class Frame:
    """One conversion: the input at the sampling edge, the sampled top plate's error, and
    top minus ref at each evaluating edge, C7 first."""
    vin: float
    sampling_error_v: float
    top_minus_ref_v: tuple
    ref_v: tuple


def frame_decisions(waves, vdd):
    """Frames from waveforms of vsrc, top, ref, clk, track and comp_en.

    The sampling edge is where track falls through mid-supply, the input there is the
    source's value, and each decision is read where the clock pin falls with comp_en high.
    The sampled error is the top plate at the first decision less the input, since the
    word does not change between the sampling edge and C7.
    """
    half = vdd / 2
    time = waves["time"]
    samples = crossings(time, waves["track"], half, rising=False)
    edges = crossings(time, waves["clk"], half, rising=False)
    if samples.size == 0:
        raise MeasurementError("track never fell")
    frames = []
    for number, sample in enumerate(samples):
        following = samples[number + 1] if number + 1 < samples.size else np.inf
        evaluating = [edge for edge in edges[(edges > sample) & (edges < following)]
                      if np.interp(edge, time, waves["comp_en"]) > half]
        if len(evaluating) < DECISIONS:
            raise MeasurementError(f"the frame sampled at {sample:.4g} s has {len(evaluating)} decisions "
                                   f"of {DECISIONS}")
        evaluating = evaluating[:DECISIONS]
        top = np.interp(evaluating, time, waves["top"])
        ref = np.interp(evaluating, time, waves["ref"])
        vin = float(np.interp(sample, time, waves["vsrc"]))
        frames.append(Frame(vin=vin, sampling_error_v=float(top[0] - vin),
                            top_minus_ref_v=tuple(float(value) for value in top - ref),
                            ref_v=tuple(float(value) for value in ref)))
    return frames
