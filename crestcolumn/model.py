"""Behavioural model of the converter"""

from dataclasses import dataclass

import numpy as np

from cells import cdac, refgen

BITS = 8
CODES = 2 ** BITS
SAMPLING_WORD = 0b0111_1111
BOLTZMANN = 1.380649e-23

# MIM matching of the kit: sigma of dC/C times the square root of the area in um^2
MIM_MATCHING_UM = 0.028
DAC_UNIT_AREA_UM2 = cdac.UNIT_SIZE_UM ** 2

# Reference generator for kT/C: main-P, main-N with its parasitic allowance, and the trim units
REFERENCE_UNITS = 2 * refgen.MAIN_UNITS + 2 ** refgen.TRIM_BITS - 1

# Word of the C6 decision with bit 7 cleared
C6_WORD = SAMPLING_WORD & ~(1 << (BITS - 2))


@dataclass(frozen=True)
class BlockFigures:
    """What the block simulations give the model at one corner.

    weights are the top-plate steps of bits 0 to 7 over the rail difference, with the
    attenuation of the top-plate parasitic in them. residual_v holds, at each input of
    residual_inputs_v, what the sampled top plate differs from that input once the bits
    have brought it back near the trip point: the switch's injection and the nonlinear
    part of the top-plate capacitance together. trip_v is the input at which the first
    decision (C7) flips, and reference_drift_v the reference output's move from the C7
    decision to each decision, C7 first. later_trip_v holds the inputs at which the C6
    decision flips after an MSB of 1 and after one of 0 (the edges of codes 192 and 64).
    The comparator's threshold in every decision after C7 is taken from these, beyond the
    average drift.
    """
    vrefp: float
    vrefn: float
    temp_c: float
    weights: tuple
    residual_inputs_v: tuple
    residual_v: tuple
    trip_v: float
    reference_drift_v: tuple
    later_trip_v: tuple
    comparator_noise_v: float
    dac_capacitance_f: float
    reference_capacitance_f: float


def bit_values(word):
    """Bits 0 to 7 of each word, as an array with the bit index last."""
    word = np.asarray(word, dtype=np.int64)
    return (word[..., None] >> np.arange(BITS)) & 1


def attenuation(weights):
    """a: the array's share of the top plate's capacitance.

    The terminating unit is one unit like bit 0, so the array's weights sum to a with it.
    """
    weights = np.asarray(weights, dtype=float)
    return float(weights.sum() + weights[0])


def ktc_noise_v(capacitance_f, temp_c):
    """rms kT/C noise sampled on a capacitance."""
    return float(np.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance_f))


def residual_fit(inputs_v, residual_v):
    """Offset, gain and bow of the sampling residual about mid-span, through three inputs.

    residual(vin) = offset + gain (vin - mid) + bow (vin - mid)^2
    """
    inputs_v = np.asarray(inputs_v, dtype=float)
    residual_v = np.asarray(residual_v, dtype=float)
    if inputs_v.size != 3 or residual_v.size != 3:
        raise ValueError("the residual needs exactly three inputs")
    middle = float(np.median(inputs_v))
    bow, gain, offset = np.polyfit(inputs_v - middle, residual_v, 2)
    return middle, offset, gain, bow


class Converter:
    """SAR conversion on the top plate, with the weights of one mismatch draw."""

    def __init__(self, figures, weights=None):
        self.figures = figures
        self.weights = np.asarray(figures.weights if weights is None else weights, dtype=float)
        self.rail_v = figures.vrefp - figures.vrefn
        self.middle, self.offset, self.gain, self.bow = residual_fit(
            figures.residual_inputs_v, figures.residual_v)
        self.sampling_bits = bit_values(SAMPLING_WORD)

        # Trip point on the top plate, from the trip found at the input with the sampling word
        self.trip_top_v = self.sampled_top(figures.trip_v)

        # Threshold shift of the later decisions, after an MSB of 0 and of 1, from the C6 trips
        shift = []
        for msb, vin in zip((1, 0), figures.later_trip_v):
            top = self.top(self.sampled_top(vin), (msb << (BITS - 1)) | C6_WORD)
            shift.append(float(top - self.trip_top_v - figures.reference_drift_v[1]))
        self.later_shift_v = np.array(shift[::-1])

        # Noise: kT/C on the DAC and on the reference output, once a conversion, and the
        # comparator's own noise at every decision
        self.dac_ktc_v = ktc_noise_v(figures.dac_capacitance_f, figures.temp_c)
        self.reference_ktc_v = ktc_noise_v(figures.reference_capacitance_f, figures.temp_c)

    def sampled_top(self, vin):
        """Top plate after sampling vin, referred to the sampling word."""
        delta = np.asarray(vin, dtype=float) - self.middle
        return vin + self.offset + self.gain * delta + self.bow * delta ** 2

    def top(self, sampled, word):
        """Top plate with the DAC at word. Setting a bit pulls its bottom plate to vrefn."""
        change = bit_values(word) - self.sampling_bits
        return sampled - self.rail_v * (change @ self.weights)

    def convert(self, vin, rng=None):
        """Codes for an array of inputs; with rng, every noise source is drawn from it."""
        vin = np.asarray(vin, dtype=float)
        sampled = self.sampled_top(vin)
        trip = np.full(vin.shape, self.trip_top_v)
        if rng is not None:
            sampled = sampled + rng.normal(0.0, self.dac_ktc_v, vin.shape)
            trip = trip + rng.normal(0.0, self.reference_ktc_v, vin.shape)

        # Try each bit from the MSB: the bit under trial is 0 and every bit below it 1
        upper = np.zeros(vin.shape, dtype=np.int64)
        for bit in reversed(range(BITS)):
            trial = upper | ((1 << bit) - 1)
            threshold = trip + self.figures.reference_drift_v[BITS - 1 - bit]
            if bit < BITS - 1:
                threshold = threshold + self.later_shift_v[upper >> (BITS - 1)]
            decision = self.top(sampled, trial) - threshold
            if rng is not None:
                decision = decision + rng.normal(0.0, self.figures.comparator_noise_v, vin.shape)
            upper = upper | np.where(decision > 0, 1 << bit, 0)
        return upper

    def transitions_v(self):
        """Noise-free input at each code edge 1 to 255, by bisection on the conversion."""
        low = np.full(CODES - 1, self.figures.vrefn - 0.2 * self.rail_v)
        high = np.full(CODES - 1, self.figures.vrefp + 0.2 * self.rail_v)
        codes = np.arange(1, CODES)
        for _ in range(48):
            middle = 0.5 * (low + high)
            above = self.convert(middle) >= codes
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return 0.5 * (low + high)


def mismatched_weights(weights, rng):
    """Weights of one mismatch draw, every unit capacitor drawn on its own.

    The top plate's parasitic keeps its nominal value, so a bit's weight follows its own
    units over the total of the drawn array and that parasitic.
    """
    weights = np.asarray(weights, dtype=float)
    sigma = MIM_MATCHING_UM / np.sqrt(DAC_UNIT_AREA_UM2)
    array = attenuation(weights)
    parasitic = 1.0 - array

    # Draw each bit's units and the terminating unit
    unit = weights[0]
    scaled = np.empty(BITS)
    for bit in range(BITS):
        count = 2 ** bit
        scaled[bit] = weights[bit] * rng.normal(1.0, sigma, count).mean()
    terminating = unit * rng.normal(1.0, sigma)
    return scaled / (scaled.sum() + terminating + parasitic)


def ramp_inputs(figures, samples_per_code, overrange_codes=12):
    """A slow ramp over the span and a few codes beyond each end."""
    rail = figures.vrefp - figures.vrefn
    lsb = rail / CODES
    count = (CODES + 2 * overrange_codes) * samples_per_code
    start = figures.vrefn - overrange_codes * lsb
    step = lsb / samples_per_code
    return start + step * (np.arange(count) + 0.5), start, step


def sine_inputs(figures, samples, cycles, amplitude_dbfs):
    """Coherent sine about mid-span."""
    rail = figures.vrefp - figures.vrefn
    amplitude = 0.5 * rail * 10 ** (amplitude_dbfs / 20)
    middle = 0.5 * (figures.vrefp + figures.vrefn)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return middle + amplitude * np.sin(phase + 0.1)


def distance_to_code_v(transitions_v, vin, code):
    """How far vin lies outside the input range that the model gives code, zero inside it.

    transitions_v holds the lower edges of codes 1 to 255.
    """
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is out of range")
    if len(transitions_v) != CODES - 1:
        raise ValueError(f"expected {CODES - 1} transitions, found {len(transitions_v)}")
    low = transitions_v[code - 1] if code > 0 else -np.inf
    high = transitions_v[code] if code < CODES - 1 else np.inf
    return float(max(low - vin, vin - high, 0.0))
