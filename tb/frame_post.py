#!/usr/bin/env python3
"""converter_frame: sampled error and top minus ref at each decision"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from crestcolumn.frames import DECISIONS, frame_decisions
from crestcolumn.levels import MeasurementError, read_wrdata

NAMES = ["vsrc", "top", "ref", "clk", "track", "comp_en"]
FRAMES = 2


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    middle = 0.5 * (float(os.environ["SIGNOFF_VREFP"]) + float(os.environ["SIGNOFF_VREFN"]))
    frames = frame_decisions(read_wrdata(os.path.join(folder, "frame.dat"), NAMES), vdd)
    if len(frames) != FRAMES:
        raise MeasurementError(f"expected {FRAMES} frames, found {len(frames)}")

    # Print each frame's figures in mV, decisions from C7 down, ref from the rails' midpoint
    for number, frame in enumerate(frames, start=1):
        print(f"frame {number}: input {frame.vin:.4f} V")
        print(f"sampled_error_f{number}_mv = {frame.sampling_error_v * 1e3:.4f}")
        for index, value in enumerate(frame.top_minus_ref_v):
            print(f"top_ref_f{number}_c{DECISIONS - 1 - index}_mv = {value * 1e3:.4f}")
        for index, value in enumerate(frame.ref_v):
            print(f"ref_f{number}_c{DECISIONS - 1 - index}_mv = {(value - middle) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"converter_frame: {error}", file=sys.stderr)
        sys.exit(1)
