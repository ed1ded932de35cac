"""Coherent sine spectrum: SNDR and ENOB"""

import math
from dataclasses import dataclass

import numpy as np

from crestcolumn.linearity import BITS, code_array


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Sine:
    """SNDR of one coherent sine record. Powers are in squared codes, one-sided."""

    sndr_db: float
    enob: float
    signal_power: float
    noise_power: float
    signal_bin: int


def enob(sndr_db):
    """Effective number of bits of an SNDR in dB."""
    return (sndr_db - 1.76) / 6.02


def check_cycles(length, cycles):
    """Fail unless the cycle count is coherent with the record length."""
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, (int, np.integer)):
        raise SpectrumError(f"the cycle count must be an integer, not {cycles!r}")
    cycles = int(cycles)
    if not 1 <= cycles < length / 2:
        raise SpectrumError(f"{cycles} cycles is out of range for {length} samples (1 to below {length / 2:g})")
    if math.gcd(cycles, length) != 1:
        raise SpectrumError(
            f"{cycles} cycles is not coherent with {length} samples: they share the factor {math.gcd(cycles, length)}")
    return cycles


def coherent_cycles(length, sample_rate, frequency):
    """Odd cycle count coprime with length that is nearest frequency, the lower one on a tie.

    The input then runs at cycles * sample_rate / length.
    """
    if not isinstance(length, (int, np.integer)) or length < 8:
        raise SpectrumError(f"a coherent record needs at least 8 samples, not {length!r}")
    if not (np.isfinite(frequency) and np.isfinite(sample_rate) and 0 < frequency < sample_rate / 2):
        raise SpectrumError(f"{frequency} Hz does not lie between 0 and Nyquist at {sample_rate} samples/s")
    target = frequency * length / sample_rate
    candidates = [cycles for cycles in range(1, (length + 1) // 2, 2) if math.gcd(cycles, length) == 1]
    return min(candidates, key=lambda cycles: (abs(cycles - target), cycles))


def measure_sine(record, cycles, bits=BITS):
    """SNDR of a coherent sine record, unwindowed, over every bin from 1 to Nyquist."""
    codes = code_array(record, bits, SpectrumError).astype(float)
    length = codes.size
    cycles = check_cycles(length, cycles)

    # Fold the spectrum to one side, leaving the unmirrored Nyquist bin single
    spectrum = np.abs(np.fft.rfft(codes)) ** 2 / length**2
    spectrum[1:] *= 2.0
    if length % 2 == 0:
        spectrum[-1] /= 2.0
    power = spectrum[1:]

    # Check the sine sits in its bin
    peak = int(np.argmax(power)) + 1
    if peak != cycles:
        raise SpectrumError(
            f"the largest bin is {peak}, not the signal bin {cycles}, so the sine is not at the stated cycle count")

    signal = power[cycles - 1]
    noise = np.delete(power, cycles - 1).sum()
    if noise <= 0:
        raise SpectrumError("the record has no noise or distortion power, so SNDR is undefined")
    sndr = 10.0 * np.log10(signal / noise)
    return Sine(sndr_db=float(sndr), enob=float(enob(sndr)), signal_power=float(signal),
                noise_power=float(noise), signal_bin=cycles)


def sndr_db(record, cycles, bits=BITS):
    """SNDR in dB of a coherent sine record."""
    return measure_sine(record, cycles, bits).sndr_db
