"""Coherent sine SNDR"""

import numpy as np
import pytest

from crestcolumn.spectrum import SpectrumError, coherent_cycles, measure_sine, sndr_db

LENGTH = 4096
SAMPLE_RATE = 5e6
IDEAL_DB = 6.02 * 8 + 1.76


def sine_codes(cycles, amplitude, noise_rms=0.0, seed=None, length=LENGTH):
    """Floor-quantised 8-bit sine about mid-scale, amplitude and noise in LSB."""
    phase = 2 * np.pi * cycles * np.arange(length) / length + 0.3
    vin = 128 + amplitude * np.sin(phase)
    if noise_rms:
        vin = vin + np.random.default_rng(seed).normal(0.0, noise_rms, length)
    return np.clip(np.floor(vin), 0, 255).astype(int)


def test_coherent_cycles():
    print("picking coherent cycle counts")
    assert coherent_cycles(LENGTH, SAMPLE_RATE, 1e6) == 819
    assert coherent_cycles(LENGTH, SAMPLE_RATE, 2.4e6) == 1967

    # Check ties go to the lower count and factors of the length are skipped
    assert coherent_cycles(1000, 1000.0, 100.0) == 99
    assert coherent_cycles(1000, 1000.0, 125.0) == 123
    assert coherent_cycles(1000, 1000.0, 499.9) == 499
    assert coherent_cycles(1000, 1000.0, 0.01) == 1
    assert coherent_cycles(1001, 1001.0, 100.0) == 101
    for frequency in (0.0, 2.5e6, 3e6, -1e6, np.nan):
        with pytest.raises(SpectrumError, match="does not lie between 0 and Nyquist"):
            coherent_cycles(LENGTH, SAMPLE_RATE, frequency)


def test_ideal_quantiser():
    # The tolerance is 0.3 dB. An amplitude of 127 of 128 LSB costs 0.07 dB, and the quantisation
    # error of this coherent record carries about 0.1 dB more power than the LSB^2/12 model, which
    # leaves the result 0.17 dB low. A factor of 2 in noise power (3 dB) or a lost bit (6 dB) still fails.
    print("measuring an ideal 8-bit quantised sine of 127 LSB amplitude")
    cycles = coherent_cycles(LENGTH, SAMPLE_RATE, 1e6)
    result = measure_sine(sine_codes(cycles, 127.0), cycles)
    assert result.sndr_db == pytest.approx(IDEAL_DB, abs=0.3)
    assert result.enob == pytest.approx(8.0, abs=0.05)
    assert result.signal_bin == cycles
    assert result.signal_power == pytest.approx(127.0**2 / 2, rel=0.001)
    assert result.noise_power == pytest.approx(1 / 12, rel=0.05)


def test_noise_of_known_rms():
    # Noise of 2 LSB rms dithers the quantiser, so the noise power is 4 + 1/12 LSB^2. Over 2047
    # noise bins its estimate scatters by 0.1 dB (one sigma), and the tolerance is 0.4 dB.
    print("measuring a 112 LSB sine with 2 LSB rms of Gaussian noise")
    amplitude = 112.0
    noise_rms = 2.0
    expected = 10 * np.log10((amplitude**2 / 2) / (noise_rms**2 + 1 / 12))
    result = measure_sine(sine_codes(819, amplitude, noise_rms, seed=7), 819)
    assert result.sndr_db == pytest.approx(expected, abs=0.4)
    assert result.noise_power == pytest.approx(noise_rms**2 + 1 / 12, rel=0.1)
    assert sndr_db(sine_codes(819, amplitude, noise_rms, seed=7), 819) == result.sndr_db


def test_powers_add_up_to_variance():
    # Bins 1 to Nyquist hold the whole AC power once, with or without a Nyquist bin
    print("checking the folded spectrum of an even and an odd record against the variance")
    for length, cycles in ((LENGTH, 819), (1001, 200)):
        codes = sine_codes(cycles, 127.0, noise_rms=0.7, seed=5, length=length)
        result = measure_sine(codes, cycles)
        assert result.signal_power + result.noise_power == pytest.approx(np.var(codes), rel=1e-9)
        assert result.sndr_db == pytest.approx(10 * np.log10((127.0**2 / 2) / (0.7**2 + 1 / 12)), abs=0.5)


def test_nyquist_tone_counts_once():
    # A code toggling by one every sample is a 0.25 LSB^2 tone at Nyquist, which has no mirror bin
    print("measuring a sine with a one-code toggle at Nyquist")
    codes = sine_codes(819, 100.0) + np.arange(LENGTH) % 2
    result = measure_sine(codes, 819)
    assert result.noise_power == pytest.approx(0.25 + 1 / 12, rel=0.05)
    assert result.sndr_db == pytest.approx(10 * np.log10((100.0**2 / 2) / (0.25 + 1 / 12)), abs=0.3)


@pytest.mark.parametrize("cycles, message", [
    (64, "not coherent with 4096 samples: they share the factor 64"),
    (820, "not coherent with 4096 samples: they share the factor 4"),
    (0, "out of range"),
    (-819, "out of range"),
    (2048, "out of range"),
    (3277, "out of range"),
    (819.0, "must be an integer"),
    (True, "must be an integer"),
])
def test_incoherent_cycles(cycles, message):
    with pytest.raises(SpectrumError, match=message):
        measure_sine(sine_codes(819, 127.0), cycles)


def test_sine_in_another_bin():
    print("measuring a sine at 819 cycles said to be at 821")
    with pytest.raises(SpectrumError, match="the largest bin is 819, not the signal bin 821"):
        measure_sine(sine_codes(819, 127.0), 821)


@pytest.mark.parametrize("record, message", [
    ([], "empty record"),
    (np.array([], dtype=int), "empty record"),
    (np.full(LENGTH, np.nan), "garbled record: nan at sample 0"),
    (np.full(LENGTH, 127.5), "non-integer code 127.5"),
    (np.full(LENGTH, 300), "code 300 at sample 0 lies outside 0 to 255"),
    (np.zeros((2, LENGTH // 2), dtype=int), "found shape"),
    (["128"] * LENGTH, "are not integer codes"),
])
def test_bad_records(record, message):
    with pytest.raises(SpectrumError, match=message):
        measure_sine(record, 819)
