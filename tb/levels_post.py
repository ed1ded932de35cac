#!/usr/bin/env python3
"""converter_levels: codes, corrected error and raw gain"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from crestcolumn.correction import read_correction
from crestcolumn.levels import (MeasurementError, covered_span, decode_frames, error_lsb, gain_error_pct,
                                ideal_code, read_wrdata)

NAMES = ["vsrc", "track", "valid", "dout7", "dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]
LEVELS = 8
CORRECTION = "tb/correction_tt.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    correction = read_correction(CORRECTION)
    frames = decode_frames(read_wrdata(os.path.join(folder, "levels.dat"), NAMES), vdd)
    if len(frames) != LEVELS:
        raise MeasurementError(f"expected {LEVELS} conversions, found {len(frames)}")

    # Tabulate each level, then print the worst
    errors = []
    print(f"{'level':>5}  {'input V':>8}  {'code':>4}  {'ideal':>5}  {'error LSB':>9}")
    for number, (vin, code) in enumerate(frames, start=1):
        errors.append(error_lsb(vin, code, correction))
        print(f"{number:>5}  {vin:>8.4f}  {code:>4}  {ideal_code(vin):>5}  {errors[-1]:>9.2f}")
    print(f"error_lsb = {max(errors):.4f}")
    print(f"gain_error_pct = {gain_error_pct(frames):.4f}")

    # Estimate the covered input span from the same fit
    low, high = covered_span(frames)
    print(f"span_low_v = {low:.4f}")
    print(f"span_high_v = {high:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"converter_levels: {error}", file=sys.stderr)
        sys.exit(1)
