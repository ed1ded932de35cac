"""Ramp histogram linearity"""

import os

import numpy as np
import pytest

from crestcolumn.linearity import LinearityError, ramp_linearity, read_record

CASES = os.path.join(os.path.dirname(__file__), "cases")
CODES = 256
CODE_INDEX = np.arange(1, CODES)
PER_CODE = 32
BELOW_SPAN = 40
TAIL = 50
LSB = 1.0 / 256


def ramp(edges, tail=TAIL):
    """Record whose code k begins at sample edges[k - 1]."""
    edges = np.asarray(edges)
    return np.searchsorted(edges, np.arange(int(edges[-1]) + tail), side="right")


def ideal_edges(per_code=PER_CODE):
    return BELOW_SPAN + per_code * CODE_INDEX


def floor_ramp(width, per_code, start, vrefn=0.3):
    """Codes of a floor quantiser with code width width, driven by a ramp of width / per_code a sample."""
    step = width / per_code
    length = int((vrefn + CODES * width + 5 * width - start) / step)
    vin = start + step * np.arange(length)
    return np.clip(np.floor((vin - vrefn) / width), 0, CODES - 1).astype(int), step


def test_ideal_ramp_equal_counts():
    print("measuring an ideal ramp of 32 samples a code")
    result = ramp_linearity(ramp(ideal_edges()))
    assert np.nanmax(np.abs(result.dnl)) < 0.01
    assert np.nanmax(np.abs(result.inl)) < 0.01
    assert result.width == pytest.approx(PER_CODE)
    assert result.offset == pytest.approx(BELOW_SPAN)
    assert result.samples_per_code == pytest.approx(PER_CODE)

    # Check the open entries
    assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[255]) and np.isnan(result.inl[0])
    assert not np.any(np.isnan(result.dnl[1:255])) and not np.any(np.isnan(result.inl[1:]))
    assert result.transitions[1] == BELOW_SPAN + PER_CODE
    assert result.transitions[255] == BELOW_SPAN + 255 * PER_CODE


def test_ideal_floor_quantised_ramp_in_volts():
    print("measuring a floor-quantised linear ramp of 100.37 samples a code, in volts")
    start = 0.3 - 5 * LSB
    codes, step = floor_ramp(LSB, 100.37, start)
    result = ramp_linearity(codes, start=start, step=step, ideal_width=LSB)
    assert np.nanmax(np.abs(result.dnl)) < 0.01
    assert np.nanmax(np.abs(result.inl)) < 0.01
    assert result.width == pytest.approx(LSB, rel=1e-4)

    # Each edge reads as the first sample at or above it, up to one step late
    assert 0.3 <= result.offset < 0.3 + step
    assert result.transitions[128] == pytest.approx(0.3 + 128 * LSB, abs=step)
    assert result.gain_error_pct == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("scale, expected_pct", [(0.98, 2.0408), (1.02, -1.9608)])
def test_gain_error_sign(scale, expected_pct):
    print(f"measuring a converter with code width {scale} of ideal")
    codes, _ = floor_ramp(scale * 100.0, 100.0 * scale, 0.0, vrefn=500.0)
    result = ramp_linearity(codes, ideal_width=100.0)
    assert result.gain_error_pct == pytest.approx(expected_pct, abs=0.001)
    assert result.width == pytest.approx(100.0 * scale, rel=1e-4)


def test_missing_code_split_between_neighbours():
    print("measuring a ramp without code 100, its width shared by codes 99 and 101")
    edges = ideal_edges().copy()
    edges[100 - 1] += PER_CODE // 2
    edges[101 - 1] -= PER_CODE // 2
    record = ramp(edges)
    assert not np.any(record == 100)
    result = ramp_linearity(record)
    assert result.dnl[99] == pytest.approx(0.5, abs=0.01)
    assert result.dnl[100] == -1.0
    assert result.dnl[101] == pytest.approx(0.5, abs=0.01)
    assert result.inl[100] == pytest.approx(0.5, abs=0.01)
    assert result.inl[101] == pytest.approx(-0.5, abs=0.01)
    assert result.worst_dnl == 1.0
    assert result.worst_dnl_code == 100


def test_missing_code_taken_by_next():
    print("measuring a ramp whose code 60 reads as 61")
    record = ramp(ideal_edges())
    record[record == 60] = 61
    result = ramp_linearity(record)
    assert result.dnl[59] == pytest.approx(0.0, abs=0.01)
    assert result.dnl[60] == -1.0
    assert result.dnl[61] == pytest.approx(1.0, abs=0.01)
    assert result.inl[61] == pytest.approx(-1.0, abs=0.01)
    assert result.worst_dnl_code == 60
    assert result.worst_inl_code == 61


# The fit tilts toward the moved edge, so of the two codes at |DNL| = 0.5 the one farther
# from mid-scale ends a few 1e-5 LSB worse and is the worst code
@pytest.mark.parametrize("code, widths, worst_code", [
    (200, (1.5, 0.5), 201), (200, (0.5, 1.5), 201), (40, (1.5, 0.5), 40), (40, (0.5, 1.5), 40)])
def test_swapped_step(code, widths, worst_code):
    print(f"measuring codes {code} and {code + 1} at {widths[0]} and {widths[1]} LSB")
    edges = ideal_edges().copy()
    edges[code + 1 - 1] += int((widths[0] - 1.0) * PER_CODE)
    result = ramp_linearity(ramp(edges))
    assert result.dnl[code] == pytest.approx(widths[0] - 1.0, abs=0.01)
    assert result.dnl[code + 1] == pytest.approx(widths[1] - 1.0, abs=0.01)
    assert result.inl[code + 1] == pytest.approx(widths[0] - 1.0, abs=0.01)
    assert result.inl[code] == pytest.approx(0.0, abs=0.01)
    assert result.inl[code + 2] == pytest.approx(0.0, abs=0.01)
    assert result.worst_dnl == pytest.approx(0.5, abs=0.01)
    assert result.worst_dnl_code == worst_code
    assert result.worst_inl == pytest.approx(0.5, abs=0.01)
    assert result.worst_inl_code == code + 1


def test_quadratic_bow():
    # Edges on a parabola: the fit removes its linear part and leaves (k - 128)^2 less its mean,
    # 5418.67 over k = 1 to 255, so the ends peak at 127^2 - 5418.67 = 10710.33 in those units
    print("measuring a parabolic bow scaled to +1 LSB INL at both ends")
    per_code = 128
    mean_square = (255**2 - 1) / 12
    curve = per_code / (127**2 - mean_square)
    edges = np.round(BELOW_SPAN + per_code * CODE_INDEX + curve * (CODE_INDEX - 128) ** 2).astype(int)
    result = ramp_linearity(ramp(edges, tail=4 * per_code))
    assert result.inl[1] == pytest.approx(1.0, abs=0.01)
    assert result.inl[255] == pytest.approx(1.0, abs=0.01)
    assert result.inl[128] == pytest.approx(-mean_square / (127**2 - mean_square), abs=0.01)
    assert result.worst_inl == pytest.approx(1.0, abs=0.01)
    assert result.worst_inl_code in (1, 255)
    assert result.dnl[1] == pytest.approx(-253 * curve / per_code, abs=0.01)
    assert result.dnl[254] == pytest.approx(253 * curve / per_code, abs=0.01)
    assert result.width == pytest.approx(per_code, rel=1e-4)


def test_truncated_records():
    print("measuring ramps cut at the top, at the bottom and short of the stated length")
    record = ramp(ideal_edges())
    with pytest.raises(LinearityError, match="truncated record: the ramp does not reach the top code 255"):
        ramp_linearity(record[:BELOW_SPAN + 200 * PER_CODE])
    with pytest.raises(LinearityError, match="truncated record: the ramp does not reach the bottom code 0"):
        ramp_linearity(record[BELOW_SPAN + 10 * PER_CODE:])
    with pytest.raises(LinearityError, match=f"truncated record: {record.size} samples, the ramp must hold"):
        ramp_linearity(record, expected_samples=record.size + 1)
    assert ramp_linearity(record, expected_samples=record.size).worst_dnl < 0.01


def test_too_few_samples_a_code():
    print("measuring a ramp of 8 samples a code")
    with pytest.raises(LinearityError, match="too few samples: 8 a code .* at least 16"):
        ramp_linearity(ramp(ideal_edges(per_code=8)))
    assert ramp_linearity(ramp(ideal_edges(per_code=16))).worst_inl < 0.01


@pytest.mark.parametrize("record, message", [
    ([], "empty record"),
    (np.array([], dtype=int), "empty record"),
    ([0, 1, 2.5, 255], "non-integer code 2.5 at sample 2"),
    ([0, np.nan, 255], "garbled record: nan at sample 1"),
    ([0, np.inf, 255], "garbled record: inf at sample 1"),
    ([0, 256, 255], "code 256 at sample 1 lies outside 0 to 255"),
    ([0, -1, 255], "code -1 at sample 1 lies outside 0 to 255"),
    (np.zeros((64, 2), dtype=int), r"found shape \(64, 2\)"),
    (["0", "1"], "are not integer codes"),
    ([0, None, 255], "are not integer codes"),
    ([[0, 1], [2]], "garbled record"),
])
def test_bad_records(record, message):
    with pytest.raises(LinearityError, match=message):
        ramp_linearity(record)


def test_ramp_start_and_step_checked():
    record = ramp(ideal_edges())
    with pytest.raises(LinearityError, match="both the ramp's start and its step"):
        ramp_linearity(record, start=0.3)
    with pytest.raises(LinearityError, match="positive step"):
        ramp_linearity(record, start=0.3, step=-1e-4)


def test_record_file(tmp_path):
    print("reading a ramp record file with blank lines")
    record = ramp(ideal_edges())
    path = tmp_path / "ramp.txt"
    path.write_text("\n".join(f"{code}\n" if index % 97 == 0 else str(code)
                              for index, code in enumerate(record)) + "\n\n")
    codes = read_record(path)
    assert np.array_equal(codes, record)
    assert ramp_linearity(codes).worst_dnl < 0.01


def test_bad_record_files(tmp_path):
    print("reading a garbled, an empty and a missing record file")
    with pytest.raises(LinearityError, match="line 6: '2.5' is not an integer code"):
        read_record(os.path.join(CASES, "linearity_garbled.txt"))
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(LinearityError, match="empty record"):
        read_record(empty)
    with pytest.raises(LinearityError, match="cannot read"):
        read_record(tmp_path / "no_such_record.txt")
