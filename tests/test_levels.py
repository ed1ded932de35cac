"""Level decoding, correction and gain"""

import os

import numpy as np
import pytest

from crestcolumn.correction import parse_sweep, read_correction, transition_from_sweep
from crestcolumn.levels import (LSB, MeasurementError, corrected_voltage, covered_span, decode_frames, error_lsb,
                                gain_error_pct, ideal_code, read_wrdata)

CASES = os.path.join(os.path.dirname(__file__), "cases")
NAMES = ["vsrc", "track", "valid", "dout7", "dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]
VDD = 1.8
IDEAL = {"low_code": 13, "low_transition_v": 0.3 + 13 * LSB,
         "high_code": 243, "high_transition_v": 0.3 + 243 * LSB}


def synthetic_frames(frames, step=0.1e-9):
    """Waveforms of consecutive 200 ns frames: track falls at 60 ns, valid strobes at 190 ns."""
    time = np.arange(0, 200e-9 * len(frames) + 50e-9, step)
    waves = {"time": time, "vsrc": np.zeros_like(time), "track": np.full_like(time, VDD),
             "valid": np.zeros_like(time)}
    for bit in range(8):
        waves[f"dout{bit}"] = np.zeros_like(time)
    for index, (vin, code) in enumerate(frames):
        start = 200e-9 * index
        waves["vsrc"][(time >= start) & (time < start + 200e-9)] = vin
        waves["track"][(time >= start + 60e-9) & (time < start + 190e-9)] = 0.0
        strobe = (time >= start + 190e-9) & (time < start + 207e-9)
        waves["valid"][strobe] = VDD
        for bit in range(8):
            waves[f"dout{bit}"][time >= start + 190e-9] = VDD * ((code >> bit) & 1)
    return waves


def write_wrdata(path, waves):
    columns = []
    for name in NAMES:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_decode_known_codes(tmp_path):
    print("decoding two synthetic frames")
    path = tmp_path / "levels.dat"
    write_wrdata(path, synthetic_frames([(1.0, 179), (0.35, 13)]))
    frames = decode_frames(read_wrdata(path, NAMES), VDD)
    assert frames == [(pytest.approx(1.0), 179), (pytest.approx(0.35), 13)]


def test_decode_fails_on_open_strobe():
    waves = synthetic_frames([(1.0, 179)])
    waves["valid"][waves["time"] > 195e-9] = VDD
    with pytest.raises(MeasurementError):
        decode_frames(waves, VDD)


def test_error_from_code_centre():
    print("checking the corrected error against code centres")
    centre = 0.3 + 100.5 * LSB
    assert error_lsb(centre, 100, IDEAL) == pytest.approx(0.0, abs=1e-9)
    assert error_lsb(centre + 0.4 * LSB, 100, IDEAL) == pytest.approx(0.4)
    assert error_lsb(centre - 0.4 * LSB, 100, IDEAL) == pytest.approx(0.4)

    # A correction of twice the gain must show
    doubled = dict(IDEAL, high_transition_v=IDEAL["low_transition_v"] + 2 * 230 * LSB)
    assert error_lsb(centre, 100, doubled) == pytest.approx(87.5)
    assert corrected_voltage(13, IDEAL) == pytest.approx(0.3 + 13.5 * LSB)


def test_gain_error_sign():
    vins = np.linspace(0.35, 1.25, 8)
    for gain, expected in ((1.02, 2.0), (0.98, -2.0)):
        frames = [(vin, (vin - 0.3) * 256 * gain) for vin in vins]
        assert gain_error_pct(frames) == pytest.approx(expected, abs=1e-6)
    with pytest.raises(MeasurementError):
        gain_error_pct([(0.5, 51)])


def test_transition_bracket_in_either_order():
    points = [(0.3500, 12), (0.3505, 12), (0.3510, 13), (0.3515, 13)]
    assert transition_from_sweep(points, 13) == (0.3505, 0.3510)
    assert transition_from_sweep(points[::-1], 13) == (0.3505, 0.3510)
    with pytest.raises(MeasurementError):
        transition_from_sweep([(0.35, 13), (0.36, 14)], 13)
    with pytest.raises(MeasurementError):
        transition_from_sweep([(0.350, 12), (0.351, 13), (0.352, 12), (0.353, 13)], 13)


def test_parse_sweep_lines():
    text = ("correction_search tt vin_level=0.350100: tvalid=4.3e-07, code=12\n"
            "correction_search tt vin_level=0.351000: tvalid=4.3e-07, code=13\n"
            "Not a sign-off.\n")
    assert parse_sweep(text) == [(0.3501, 12), (0.351, 13)]


def test_committed_correction_reads():
    values = read_correction("tb/correction_tt.txt")
    assert values["low_code"] < values["high_code"]


def test_bad_inputs_fail():
    print("reading missing, garbled and truncated inputs")
    for name in ("correction_garbled.txt", "correction_missing.txt", "no_such_file.txt"):
        with pytest.raises(MeasurementError):
            read_correction(os.path.join(CASES, name))
    with pytest.raises(MeasurementError):
        read_wrdata(os.path.join(CASES, "levels_truncated.dat"), NAMES)
    with pytest.raises(MeasurementError):
        read_wrdata(os.path.join(CASES, "no_such_file.dat"), NAMES)


def test_ideal_code_edges():
    print("checking ideal codes at the span's ends and one code edge")
    assert ideal_code(0.35) == 12
    assert ideal_code(0.3 + 13 * LSB + 1e-6) == 13
    assert ideal_code(0.3 + 13 * LSB - 1e-6) == 12
    assert ideal_code(0.2) == 0
    assert ideal_code(1.3) == 255


def test_covered_span_of_ideal_and_gained_converters():
    print("checking the covered span of an ideal converter and of one with 2% gain")
    levels = [0.35, 0.45, 0.55, 0.65, 0.95, 1.05, 1.15, 1.25]
    ideal = [(vin, (vin - 0.3) / LSB - 0.5) for vin in levels]
    low, high = covered_span(ideal)
    assert low == pytest.approx(0.3 + LSB, abs=1e-9)
    assert high == pytest.approx(0.3 + 255 * LSB, abs=1e-9)

    # A 2% gain about 0.8 V narrows the span by 2% on each side
    gained = [(vin, (0.5 + 1.02 * (vin - 0.8)) / LSB - 0.5) for vin in levels]
    low, high = covered_span(gained)
    assert low == pytest.approx(0.8 + (LSB - 0.5) / 1.02, abs=1e-9)
    assert high == pytest.approx(0.8 + (255 * LSB - 0.5) / 1.02, abs=1e-9)
    assert high - low < 0.99


def test_covered_span_needs_spread_levels():
    with pytest.raises(MeasurementError):
        covered_span([(0.8, 128), (0.801, 128)])
