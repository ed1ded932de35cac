"""Converter model and its block results"""

import numpy as np
import pytest

from crestcolumn import blocks
from crestcolumn.levels import MeasurementError
from crestcolumn.model import (BITS, CODES, BlockFigures, Converter, attenuation, distance_to_code_v, ktc_noise_v,
                               mismatched_weights, residual_fit)

IDEAL_WEIGHTS = tuple(2 ** bit / CODES for bit in range(BITS))
LSB = 1.0 / CODES


# C6 trips that put the later decisions' threshold where the first decision's lies, with
# ideal weights, no residual, no drift and the trip at 0.8 V
NEUTRAL_LATER_TRIPS = (1.05, 0.55)


def neutral_later_trips(converter):
    """C6 trips at which the later threshold follows the first decision's and the drift."""
    trips = []
    for msb in (1, 0):
        word = (msb << (BITS - 1)) | (0b0111_1111 & ~(1 << (BITS - 2)))
        target = converter.trip_top_v + converter.figures.reference_drift_v[1]
        low, high = 0.0, 1.6
        for _ in range(60):
            middle = 0.5 * (low + high)
            if converter.top(converter.sampled_top(middle), word) > target:
                high = middle
            else:
                low = middle
        trips.append(0.5 * (low + high))
    return tuple(trips)


def figures(weights=IDEAL_WEIGHTS, residual=(0.0, 0.0, 0.0), trip=0.8, drift=(0.0,) * BITS, later=None):
    def build(later_trips):
        return BlockFigures(vrefp=1.3, vrefn=0.3, temp_c=27.0, weights=tuple(weights),
                            residual_inputs_v=(0.35, 0.8, 1.25), residual_v=tuple(residual), trip_v=trip,
                            reference_drift_v=tuple(drift), later_trip_v=tuple(later_trips),
                            comparator_noise_v=0.1e-3, dac_capacitance_f=5e-12, reference_capacitance_f=3.7e-12)
    if later is None:
        later = neutral_later_trips(Converter(build(NEUTRAL_LATER_TRIPS)))
    return build(later)


def test_ideal_transfer():
    print("converting every code centre with ideal weights")
    converter = Converter(figures())
    centres = 0.3 + (np.arange(CODES) + 0.5) * LSB
    assert np.array_equal(converter.convert(centres), np.arange(CODES))
    assert np.allclose(converter.transitions_v(), 0.3 + np.arange(1, CODES) * LSB, atol=1e-9)


def test_clipping():
    print("inputs beyond the span clip to the end codes")
    converter = Converter(figures())
    assert list(converter.convert(np.array([0.1, 1.5]))) == [0, CODES - 1]


def test_residual_gain():
    print("a 1% sampling gain about mid-span scales the transitions about 0.8 V")
    residual = (0.01 * (0.35 - 0.8), 0.0, 0.01 * (1.25 - 0.8))
    converter = Converter(figures(residual=residual))
    expected = 0.8 + (0.3 + np.arange(1, CODES) * LSB - 0.8) / 1.01
    assert np.allclose(converter.transitions_v(), expected, atol=1e-9)


def test_residual_fit_both_orders():
    print("fitting a known bow, then the same points in reverse order")
    inputs = (0.35, 0.8, 1.25)
    values = [1e-3 + 0.002 * (vin - 0.8) + 0.004 * (vin - 0.8) ** 2 for vin in inputs]
    for order in (slice(None), slice(None, None, -1)):
        middle, offset, gain, bow = residual_fit(np.array(inputs)[order], np.array(values)[order])
        assert middle == pytest.approx(0.8)
        assert offset == pytest.approx(1e-3, abs=1e-12)
        assert gain == pytest.approx(0.002, abs=1e-12)
        assert bow == pytest.approx(0.004, abs=1e-12)
    with pytest.raises(ValueError):
        residual_fit((0.35, 0.8), (0.0, 0.0))


def test_trip_and_drift_signs():
    print("a higher trip raises every transition, a C0 drift only those decided at C0")
    shifted = Converter(figures(trip=0.8 + LSB / 4)).transitions_v()
    assert np.allclose(shifted, 0.3 + np.arange(1, CODES) * LSB + LSB / 4, atol=1e-9)

    drift = (0.0,) * (BITS - 1) + (LSB / 2,)
    transitions = Converter(figures(drift=drift)).transitions_v()
    codes = np.arange(1, CODES)
    ideal = 0.3 + codes * LSB
    odd = codes % 2 == 1
    assert np.allclose(transitions[odd], ideal[odd] + LSB / 2, atol=1e-9)
    assert np.allclose(transitions[~odd], ideal[~odd], atol=1e-9)


def test_later_threshold():
    print("C6 trips above the neutral ones raise every edge decided after C7, by MSB")
    converter = Converter(figures())
    assert np.allclose(converter.later_shift_v, 0.0, atol=1e-12)
    assert np.allclose(figures().later_trip_v, NEUTRAL_LATER_TRIPS, atol=1e-12)

    # After an MSB of 1 the threshold rises by a quarter LSB, after one of 0 it falls by a half
    later = (NEUTRAL_LATER_TRIPS[0] + LSB / 4, NEUTRAL_LATER_TRIPS[1] - LSB / 2)
    converter = Converter(figures(later=later))
    assert np.allclose(converter.later_shift_v, [-LSB / 2, LSB / 4], atol=1e-12)
    transitions = converter.transitions_v()
    codes = np.arange(1, CODES)
    ideal = 0.3 + codes * LSB
    expected = np.where(codes >= 128, ideal + LSB / 4, ideal - LSB / 2)
    expected[codes == 128] = 0.8
    assert np.allclose(transitions, expected, atol=1e-9)


def test_distance_to_code():
    print("distance from an input to the model's range of a code, inside, below, above and at the ends")
    transitions = Converter(figures()).transitions_v()
    centre = 0.3 + 100.5 * LSB
    assert distance_to_code_v(transitions, centre, 100) == 0.0
    assert distance_to_code_v(transitions, centre, 101) == pytest.approx(LSB / 2, abs=1e-9)
    assert distance_to_code_v(transitions, centre, 98) == pytest.approx(1.5 * LSB, abs=1e-9)
    assert distance_to_code_v(transitions, 0.1, 0) == 0.0
    assert distance_to_code_v(transitions, 1.5, CODES - 1) == 0.0
    assert distance_to_code_v(transitions, 1.5, 0) == pytest.approx(1.5 - 0.3 - LSB, abs=1e-9)
    with pytest.raises(ValueError):
        distance_to_code_v(transitions, centre, CODES)
    with pytest.raises(ValueError):
        distance_to_code_v(transitions[:-1], centre, 100)


def test_attenuation_and_weights():
    print("attenuation of scaled weights, and a short MSB")
    assert attenuation(IDEAL_WEIGHTS) == pytest.approx(1.0)
    assert attenuation(np.array(IDEAL_WEIGHTS) * 0.98) == pytest.approx(0.98)

    # An MSB one unit short leaves code 128 no width, and one unit long gives it two LSB
    for change, width in ((-LSB, 0.0), (LSB, 2 * LSB)):
        weights = list(IDEAL_WEIGHTS)
        weights[7] += change
        transitions = Converter(figures(weights=weights)).transitions_v()
        assert transitions[128] - transitions[127] == pytest.approx(width, abs=1e-9)
        assert transitions[127] - transitions[126] == pytest.approx(LSB, abs=1e-9)


def test_ktc():
    print("kT/C of 1 pF at 27 C")
    assert ktc_noise_v(1e-12, 27.0) == pytest.approx(64.37e-6, rel=1e-3)
    assert ktc_noise_v(4e-12, 27.0) == pytest.approx(32.19e-6, rel=1e-3)


def test_mismatch_draws():
    print("mismatch draws repeat with the seed and spread as the kit's coefficient")
    first = mismatched_weights(IDEAL_WEIGHTS, np.random.default_rng(3))
    again = mismatched_weights(IDEAL_WEIGHTS, np.random.default_rng(3))
    assert np.array_equal(first, again)

    # Bit 0 is one 3x3 um unit: sigma 2.8%/3
    rng = np.random.default_rng(5)
    ratios = np.array([mismatched_weights(IDEAL_WEIGHTS, rng)[0] / IDEAL_WEIGHTS[0] for _ in range(4000)])
    assert np.std(ratios) == pytest.approx(0.028 / 3, rel=0.1)


def expected_spread(bit, unit_sigma):
    """Relative sigma of bit's weight over the drawn array: its own units' mean, less its
    share of the whole array, which every other unit moves too."""
    count = 2 ** bit
    share = count / CODES
    return unit_sigma * np.sqrt((1 - share) ** 2 / count + (CODES - count) / CODES ** 2)


def test_mismatch_every_bit():
    print("each bit's weight spreads as its unit count and the kit's coefficient set, the MSB too")
    from cells import cdac
    unit_sigma = 0.028 / cdac.UNIT_SIZE_UM
    rng = np.random.default_rng(11)
    draws = np.array([mismatched_weights(IDEAL_WEIGHTS, rng) for _ in range(3000)]) / IDEAL_WEIGHTS
    for bit in range(BITS):
        print(f"bit {bit}: {np.std(draws[:, bit]):.3e} against {expected_spread(bit, unit_sigma):.3e}")
        assert np.std(draws[:, bit]) == pytest.approx(expected_spread(bit, unit_sigma), rel=0.1)

    # The MSB's spread is about a sixteenth of a unit's, far from a unit's or a 128th of it
    assert np.std(draws[:, 7]) < 0.1 * unit_sigma
    assert np.std(draws[:, 7]) > 0.03 * unit_sigma


def test_mismatch_scales_with_the_coefficient(monkeypatch):
    print("doubling the kit's coefficient doubles the spread of the smallest and the largest bit")
    from crestcolumn import model
    spreads = []
    for coefficient in (0.028, 0.056):
        monkeypatch.setattr(model, "MIM_MATCHING_UM", coefficient)
        rng = np.random.default_rng(13)
        draws = np.array([mismatched_weights(IDEAL_WEIGHTS, rng) for _ in range(2000)]) / IDEAL_WEIGHTS
        spreads.append(np.std(draws, axis=0))
    assert np.allclose(spreads[1] / spreads[0], 2.0, rtol=0.02)


def test_model_constants_follow_the_cells():
    print("unit area and reference unit count come from the cell writers")
    from cells import cdac, refgen
    from crestcolumn import model
    assert model.DAC_UNIT_AREA_UM2 == cdac.UNIT_SIZE_UM ** 2
    assert model.REFERENCE_UNITS == 2 * refgen.MAIN_UNITS + 2 ** refgen.TRIM_BITS - 1


def test_noise_spreads_codes():
    print("noise spreads an input on a transition over two codes")
    converter = Converter(figures())
    codes = converter.convert(np.full(2000, 0.3 + 100 * LSB), np.random.default_rng(1))
    assert set(np.unique(codes)) == {99, 100}


def test_sar_words():
    print("ideal SAR words, C7 first")
    assert blocks.sar_words(0.8, 1.3, 0.3) == [127, 191, 159, 143, 135, 131, 129, 128]
    assert blocks.sar_words(0.35, 1.3, 0.3) == [127, 63, 31, 15, 7, 11, 13, 12]


def slot_values(steps_v):
    """Block records for bit steps of the given top-plate sizes, around 0.8 V."""
    values = {}
    for name, _, word in blocks.plan(1.3, 0.3):
        index = int(name[len("weight"):])
        step = steps_v[index]
        if word & (1 << index):
            values[f"{name}_before"], values[f"{name}_after"] = 0.8 + step / 2, 0.8 - step / 2
        else:
            values[f"{name}_before"], values[f"{name}_after"] = 0.8 - step / 2, 0.8 + step / 2
    return values


def test_block_weights():
    print("bit weights from block records, set and cleared bits alike")
    steps = [0.98 * weight for weight in IDEAL_WEIGHTS]
    weights = blocks.weights(slot_values(steps), blocks.plan(1.3, 0.3), 1.3, 0.3)
    assert np.allclose(weights, steps, rtol=1e-12)

    # A step of the wrong sign or size fails
    wrong = list(steps)
    wrong[7] = -steps[7]
    with pytest.raises(MeasurementError):
        blocks.weights(slot_values(wrong), blocks.plan(1.3, 0.3), 1.3, 0.3)
    wrong = list(steps)
    wrong[3] = 2 * steps[3]
    with pytest.raises(MeasurementError):
        blocks.weights(slot_values(wrong), blocks.plan(1.3, 0.3), 1.3, 0.3)
    values = slot_values(steps)
    del values["weight2_after"]
    with pytest.raises(MeasurementError):
        blocks.weights(values, blocks.plan(1.3, 0.3), 1.3, 0.3)


def test_frame_figures():
    print("residual and drift from frame records with known offsets")
    values = {}
    inputs = blocks.FRAME_INPUTS_V
    for frame, vin in enumerate(inputs):
        words = blocks.sar_words(vin, 1.3, 0.3)
        for decision, word in enumerate(words):
            bit = BITS - 1 - decision
            top = vin + 0.5e-3 - (word - 127) * LSB
            values[f"frame{frame}_c{bit}_top"] = top
            values[f"frame{frame}_c{bit}_ref"] = 0.8 + 0.1e-3 * decision
    found, residual, drift = blocks.frame_figures(values, IDEAL_WEIGHTS, 1.3, 0.3)
    assert found == list(inputs)
    assert np.allclose(residual, 0.5e-3, atol=1e-12)
    assert np.allclose(drift, [0.1e-3 * decision for decision in range(BITS)], atol=1e-12)
    del values["frame1_c0_top"]
    with pytest.raises(MeasurementError):
        blocks.frame_figures(values, IDEAL_WEIGHTS, 1.3, 0.3)


def test_block_log():
    print("block records: a finished log, a garbled one and an unfinished one")
    assert blocks.parse("model_block top_before 0.79\nmodel_block done\n") == {"top_before": 0.79}
    with pytest.raises(MeasurementError):
        blocks.parse("model_block top_before 0.7x9\nmodel_block done\n")
    with pytest.raises(MeasurementError):
        blocks.parse("model_block top_before nan\nmodel_block done\n")
    with pytest.raises(MeasurementError):
        blocks.parse("model_block top_before 0.79\n")


def threshold_values(offsets, bracket=2e-5):
    centres = blocks.threshold_centres(IDEAL_WEIGHTS, 1.3, 0.3)
    values = {}
    for name, offset in zip(("c7", "c6_after_one", "c6_after_zero"), offsets):
        values[f"{name}_trip"] = centres[name] + offset
        values[f"{name}_bracket"] = bracket
    return values


def test_threshold_figures():
    print("thresholds from bisection records: inside the windows, at an edge, missing and too coarse")
    trip, later = blocks.threshold_figures(threshold_values((1e-3, -2e-3, 0.5e-3)), IDEAL_WEIGHTS, 1.3, 0.3)
    assert trip == pytest.approx(0.801, abs=1e-12)
    assert later == pytest.approx((1.048, 0.5505), abs=1e-12)
    with pytest.raises(MeasurementError):
        blocks.threshold_figures(threshold_values((0.0, blocks.THRESHOLD_HALF_WINDOW_V, 0.0)), IDEAL_WEIGHTS,
                                 1.3, 0.3)
    with pytest.raises(MeasurementError):
        blocks.threshold_figures(threshold_values((0.0, 0.0, 0.0), bracket=1e-4), IDEAL_WEIGHTS, 1.3, 0.3)
    values = threshold_values((0.0, 0.0, 0.0))
    del values["c6_after_zero_bracket"]
    with pytest.raises(MeasurementError):
        blocks.threshold_figures(values, IDEAL_WEIGHTS, 1.3, 0.3)


def test_thresholds_deck():
    print("the thresholds deck bisects three decisions and ends with its done record")
    lines = blocks.thresholds_circuit(1.3, 0.3, IDEAL_WEIGHTS)
    assert sum(line.startswith("repeat ") for line in lines) == 3
    assert lines[-2] == f'echo "{blocks.DONE}"'
    assert any("{msb*vdd}" in line for line in lines)
