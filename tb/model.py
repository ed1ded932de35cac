#!/usr/bin/env python3
"""model: block runs, the model's linearity and its agreement with the transistors"""

import csv
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from crestcolumn import bench, blocks
from crestcolumn.bench import NUMBER, SIMULATOR_ERROR
from crestcolumn.levels import MeasurementError, decode_frames, read_wrdata
from crestcolumn.linearity import LinearityError, ramp_linearity
from crestcolumn.model import (BlockFigures, CODES, REFERENCE_UNITS, Converter, attenuation, distance_to_code_v,
                               mismatched_weights, ramp_inputs, sine_inputs)
from crestcolumn.spectrum import SpectrumError, coherent_cycles, sndr_db

NOISE_DECK = "tb/comparator_noise.sp"

# The trip point's bisection reads only each decision's final state, so its transients take
# steps of up to 50 ps, as trim_search's do, where comparator_noise takes 20 ps. The timed
# transient that sets the noise bandwidth keeps its 10 ps.
NOISE_BISECTION_STEP = ("tran 20p 66n uic", "tran 50p 66n uic")

# The eight levels with the logic co-simulated as RTL. The model judges the analog transfer,
# and converter_levels runs the same levels with the routed logic on transistors.
LEVELS_DECK = "tb/converter_levels_cosim.sp"
COSIM_IMAGE = "build/rtl/sar_logic.vvp"
COSIM_MISMATCH = "mismatched XSPICE/co-simulator"
LEVEL_NAMES = ["vsrc", "track", "valid", "dout7", "dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]
LEVELS = 8

# The correction's two codes and the first decision's code
COMPARED_EDGES = (13, 128, 243)

# Linearity: seeded mismatch draws, each a slow ramp, and a coherent sine
DRAWS = 100
SAMPLES_PER_CODE = 64
SINE_SAMPLES = 4096
SINE_INPUT_HZ = 1.1e6
SAMPLE_RATE_HZ = 5e6
SINE_DBFS = -0.5
SEED = 7



def report(setting, text):
    print(f"model {setting['corner']}: {text}", flush=True)


def inline(path, seen=()):
    """Lines of a project deck with its relative includes inlined and $ROOT set."""
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    lines = []
    with open(os.path.join(ROOT, path)) as source:
        for line in source.read().splitlines():
            line = line.replace("$ROOT", ROOT)
            match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
            if match and not os.path.isabs(match.group(1)):
                lines += inline(match.group(1), seen + (path,))
            else:
                lines.append(line)
    return lines


def extracted_names(setting, lines):
    """Map probes inside the comparator unit to the extraction's flattened names."""
    with open(setting["netlist"]) as netlist:
        if "xdtsa_dip" not in netlist.read():
            return lines
    return [re.sub(r"\b(x\w+)\.(x(?:dtsa|ref))\.(\w+)", r"\1.\2_\3", line) for line in lines]


def run(setting, name, body):
    """Write a deck around body, run ngspice and return its log."""
    cells = bench.standard_cells()
    deck = os.path.join(setting["folder"], f"{name}.sp")
    log = os.path.join(setting["folder"], f"{name}.log")
    with open(deck, "w") as output:
        output.write("\n".join([f"* model block run: {name}", f".include {setting['header']}",
                                f".include {setting['netlist']}", f".include {cells}",
                                *body, ".end"]) + "\n")
    report(setting, f"running ngspice on {deck}")
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=setting["folder"],
                                stdout=output, stderr=subprocess.STDOUT)
    report(setting, f"{name} took {time.monotonic() - start:.0f} s")
    text = open(log).read()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {name}, see {log}")
    for line in text.splitlines():
        if SIMULATOR_ERROR.search(line):
            raise MeasurementError(f"{name}: '{line.strip()}', see {log}")
    return text


def printed(text, name, what):
    """The last value that an ngspice print gave name."""
    values = re.findall(rf"^{name}\s*=\s*{NUMBER}\s*$", text, re.MULTILINE)
    if not values:
        raise MeasurementError(f"{what} printed no {name}")
    return float(values[-1])


def deck_body(path):
    """A project deck without its title line and its .end."""
    lines = inline(path)[1:]
    return [line for line in lines if line.strip().lower() != ".end"]


def add_threads(lines):
    return [line + "\nset num_threads=1" if line.strip().lower() == ".control" else line for line in lines]


def block_figures(setting):
    """Weights, residual, drift, trip point and noise at this corner, from the model's own runs."""
    slots = blocks.plan(setting["vrefp"], setting["vrefn"])
    values = blocks.parse(run(setting, "blocks", blocks.circuit(slots)))
    weights = blocks.weights(values, slots, setting["vrefp"], setting["vrefn"])
    for index in reversed(range(len(weights))):
        report(setting, f"bit {index}: weight {weights[index] * CODES:.4f} units of 1/256")

    # Sampling residual and reference drift in the converter's own clocked frames
    frames = blocks.parse(run(setting, "frames", blocks.frames_circuit(setting["vrefp"], setting["vrefn"],
                                                                       step_halved=setting["step_halved"])))
    inputs, residual, drift = blocks.frame_figures(frames, weights, setting["vrefp"], setting["vrefn"])
    for vin, value in zip(inputs, residual):
        report(setting, f"sampling residual at {vin:.3f} V: {value * 1e3:+.3f} mV")
    report(setting, "reference drift from C7, mV: " + " ".join(f"{value * 1e3:+.3f}" for value in drift))

    # Thresholds of the first decision and of C6 after an MSB of each sign, in a frame
    thresholds = blocks.parse(run(setting, "thresholds", blocks.thresholds_circuit(
        setting["vrefp"], setting["vrefn"], weights, setting["step_halved"])))
    trip_v, later_trip_v = blocks.threshold_figures(thresholds, weights, setting["vrefp"], setting["vrefn"])
    middle = 0.5 * (setting["vrefp"] + setting["vrefn"])
    report(setting, f"C7 trip {(trip_v - middle) * 1e3:+.3f} mV from mid-rail, C6 trips after an MSB of 1 "
                    f"and 0 at {later_trip_v[0]:.6f} and {later_trip_v[1]:.6f} V")

    # Comparator noise from the noise estimate's own circuit
    noise_body = [line.replace(*NOISE_BISECTION_STEP) for line in deck_body(NOISE_DECK)
                  if not re.match(r"^\.include\s", line, re.IGNORECASE)]
    if not any(NOISE_BISECTION_STEP[1] in line for line in noise_body):
        raise MeasurementError(f"{NOISE_DECK} no longer holds '{NOISE_BISECTION_STEP[0]}'")
    noise_log = run(setting, "noise", extracted_names(setting, noise_body))
    noise_trip_mv = printed(noise_log, "trip_mv", "the noise run")
    comparator_mv = printed(noise_log, "comparator_mv", "the noise run")
    report(setting, f"noise circuit's first-decision trip {noise_trip_mv:+.3f} mV from mid-rail, comparator "
                    f"noise {comparator_mv:.4f} mV rms (.noise estimate)")

    dac_unit = values["unit_dac_f"]
    return BlockFigures(
        vrefp=setting["vrefp"], vrefn=setting["vrefn"], temp_c=setting["temp"], weights=tuple(weights),
        residual_inputs_v=tuple(sorted(inputs)), residual_v=tuple(value for _, value in sorted(zip(inputs, residual))),
        trip_v=trip_v, reference_drift_v=tuple(drift), later_trip_v=later_trip_v,
        comparator_noise_v=comparator_mv * 1e-3, dac_capacitance_f=CODES * dac_unit / attenuation(weights),
        reference_capacitance_f=REFERENCE_UNITS * values["unit_ref_f"])


def transistor_levels(setting):
    """The eight levels converted by the analog blocks' transistors, as (input, code) pairs."""
    # Hand the co-simulated logic over from the run folder, because ngspice lowers the case
    # of the path in sim_args and a project root with capitals would not be found
    image = os.path.join(ROOT, COSIM_IMAGE)
    if not os.path.isfile(image):
        raise MeasurementError(f"{COSIM_IMAGE} is missing, run 'make rtl' first")
    local = os.path.join(setting["folder"], os.path.basename(COSIM_IMAGE))
    shutil.copyfile(image, local)
    body = [line.replace(image, os.path.basename(COSIM_IMAGE)) for line in add_threads(deck_body(LEVELS_DECK))]
    log = run(setting, "levels", body)
    if COSIM_MISMATCH in log:
        raise MeasurementError(f"the co-simulated logic did not load: '{COSIM_MISMATCH}'")
    frames = decode_frames(read_wrdata(os.path.join(setting["folder"], "levels.dat"), LEVEL_NAMES), setting["vdd"])
    if len(frames) != LEVELS:
        raise MeasurementError(f"expected {LEVELS} conversions on transistors, found {len(frames)}")
    return frames


def worst_linearity(setting, figures):
    """Worst DNL and INL over the seeded mismatch draws, and the draw that gave each."""
    rng = np.random.default_rng(SEED)
    ramp, start, step = ramp_inputs(figures, SAMPLES_PER_CODE)
    cycles = coherent_cycles(SINE_SAMPLES, SAMPLE_RATE_HZ, SINE_INPUT_HZ)
    sine = sine_inputs(figures, SINE_SAMPLES, cycles, SINE_DBFS)
    worst = {"dnl": (-1.0, None, None), "inl": (-1.0, None, None), "sndr": (np.inf, None, None)}
    for draw in range(DRAWS):
        converter = Converter(figures, mismatched_weights(figures.weights, rng))
        result = ramp_linearity(converter.convert(ramp, rng), start=start, step=step,
                                ideal_width=(figures.vrefp - figures.vrefn) / CODES)
        if result.worst_dnl > worst["dnl"][0]:
            worst["dnl"] = (result.worst_dnl, draw, result)
        if result.worst_inl > worst["inl"][0]:
            worst["inl"] = (result.worst_inl, draw, result)
        record = converter.convert(sine, rng)
        sndr = sndr_db(record, cycles)
        if sndr < worst["sndr"][0]:
            worst["sndr"] = (sndr, draw, record)
    return worst, cycles


def write_curves(setting, worst, cycles):
    """DNL and INL against code for the draws with the worst DNL and the worst INL, and the worst sine."""
    path = os.path.join(setting["folder"], "model_linearity.csv")
    dnl_result, inl_result = worst["dnl"][2], worst["inl"][2]
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["code", "dnl_lsb", "inl_lsb"])
        for code in range(1, CODES):
            writer.writerow([code, f"{dnl_result.dnl[code]:.5f}" if code < CODES - 1 else "",
                             f"{inl_result.inl[code]:.5f}"])
    report(setting, f"wrote {path}")

    # Keep the sine record with the worst SNDR for its spectrum
    path = os.path.join(setting["folder"], "model_sine.csv")
    with open(path, "w") as output:
        output.write(f"# cycles {cycles}\n")
        output.write("\n".join(str(int(code)) for code in worst["sndr"][2]) + "\n")
    report(setting, f"wrote {path}")


def main():
    setting = bench.environment()
    figures = block_figures(setting)
    nominal = Converter(figures)
    a = attenuation(figures.weights)
    print(f"attenuation = {a:.5f}")
    print(f"residual_gain_pct = {nominal.gain * 100:.4f}")
    print(f"residual_bow_mv = {nominal.bow * 0.45 ** 2 * 1e3:.4f}")
    print(f"trip_mv = {(figures.trip_v - 0.5 * (figures.vrefp + figures.vrefn)) * 1e3:.4f}")
    noise = np.sqrt(figures.comparator_noise_v ** 2 + nominal.dac_ktc_v ** 2 + nominal.reference_ktc_v ** 2)
    report(setting, f"kT/C {nominal.dac_ktc_v * 1e3:.4f} mV on {figures.dac_capacitance_f * 1e12:.3f} pF, "
                    f"{nominal.reference_ktc_v * 1e3:.4f} mV on {figures.reference_capacitance_f * 1e12:.3f} pF")
    print(f"noise_mv = {noise * 1e3:.4f}")

    # Compare with the model's own eight-level run on transistors, by code and by the
    # distance from each level to the model's input range for the transistors' code
    frames = transistor_levels(setting)
    model_codes = nominal.convert(np.array([vin for vin, _ in frames]))
    transitions = nominal.transitions_v()
    differences, distances = [], []
    print(f"{'level':>5}  {'input V':>8}  {'transistors':>11}  {'model':>5}  {'distance mV':>11}")
    for number, ((vin, code), predicted) in enumerate(zip(frames, model_codes), start=1):
        differences.append(abs(int(predicted) - code))
        distances.append(distance_to_code_v(transitions, vin, code))
        print(f"{number:>5}  {vin:>8.4f}  {code:>11}  {int(predicted):>5}  {distances[-1] * 1e3:>11.4f}")
    print(f"agreement_lsb = {max(differences)}")
    print(f"agreement_mv = {max(distances) * 1e3:.4f}")

    # Edges that the fine searches on transistors find, for comparison outside the benches
    for code in COMPARED_EDGES:
        print(f"model_transition_{code}_v = {transitions[code - 1]:.7f}")

    # Linearity and spectrum over the mismatch draws
    worst, cycles = worst_linearity(setting, figures)
    report(setting, f"{DRAWS} mismatch draws, {SAMPLES_PER_CODE} samples a code, seed {SEED}")
    report(setting, f"worst DNL in draw {worst['dnl'][1]} at code {worst['dnl'][2].worst_dnl_code}, "
                    f"worst INL in draw {worst['inl'][1]} at code {worst['inl'][2].worst_inl_code}")
    report(setting, f"sine of {cycles} cycles in {SINE_SAMPLES} samples at {SINE_DBFS} dBFS, "
                    f"worst in draw {worst['sndr'][1]}")
    write_curves(setting, worst, cycles)
    print(f"dnl_lsb = {worst['dnl'][0]:.4f}")
    print(f"inl_lsb = {worst['inl'][0]:.4f}")
    print(f"sndr_db = {worst['sndr'][0]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, LinearityError, SpectrumError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
