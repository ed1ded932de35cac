"""Converter model and its block results"""

import numpy as np
import pytest

from crestcolumn import blocks
from crestcolumn.levels import MeasurementError
from crestcolumn.model import (BITS, CODES, BlockFigures, Converter, attenuation, ktc_noise_v,
                               mismatched_weights, residual_fit)

IDEAL_WEIGHTS = tuple(2 ** bit / CODES for bit in range(BITS))
LSB = 1.0 / CODES


def figures(weights=IDEAL_WEIGHTS, residual=(0.0, 0.0, 0.0), trip=0.8, drift=(0.0,) * BITS):
    return BlockFigures(vrefp=1.3, vrefn=0.3, temp_c=27.0, weights=tuple(weights),
                        residual_inputs_v=(0.35, 0.8, 1.25), residual_v=tuple(residual), trip_v=trip,
                        reference_drift_v=tuple(drift), comparator_noise_v=0.1e-3,
                        dac_capacitance_f=5e-12, reference_capacitance_f=3.7e-12)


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
