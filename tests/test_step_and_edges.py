"""Frame decoding, step check and edge comparison"""

import numpy as np
import pytest

from crestcolumn.frames import DECISIONS, frame_decisions
from crestcolumn.levels import LSB, MeasurementError
from crestcolumn.stepcheck import LIMITS, margin_v, moves, read_figures
from crestcolumn.transitions import MODEL, SEARCH, compare, read_edges

PERIOD = 1 / 60e6
VDD = 1.8


def frame_waves(vin, sampled_error, differences, frames=1):
    """Waveforms of back-to-back frames: track falls at cycle 4, C7 to C0 follow."""
    step = PERIOD / 200
    time = np.arange(0, 12 * PERIOD * frames + PERIOD, step)
    cycle = time / PERIOD
    phase = cycle % 12
    clk = np.where(cycle % 1 < 0.5, VDD, 0.0)
    track = np.where(phase < 4, VDD, 0.0)
    comp_en = np.where(phase >= 4, VDD, 0.0)
    ref = np.full(time.shape, 0.8)
    top = np.full(time.shape, vin + sampled_error)
    for decision, difference in enumerate(differences):
        inside = (phase >= 4 + decision) & (phase < 5 + decision)
        top[inside] = 0.8 + difference
    top[phase < 4] = vin
    return {"time": time, "vsrc": np.full(time.shape, vin), "top": top, "ref": ref, "clk": clk,
            "track": track, "comp_en": comp_en}


def test_frame_decisions():
    print("a frame with known top minus ref at each decision")
    differences = [0.1 * (decision + 1) * (-1) ** decision for decision in range(DECISIONS)]
    frames = frame_decisions(frame_waves(0.9, 0.0, differences), VDD)
    assert len(frames) == 1
    assert frames[0].vin == pytest.approx(0.9)
    assert frames[0].top_minus_ref_v == pytest.approx(tuple(differences), abs=1e-9)
    assert frames[0].sampling_error_v == pytest.approx(0.8 + differences[0] - 0.9, abs=1e-9)


def test_frame_decisions_fail():
    print("a frame cut short, and a record with no sampling edge, fail")
    waves = frame_waves(0.9, 0.0, [0.01] * DECISIONS)
    cut = waves["time"] < 9 * PERIOD
    with pytest.raises(MeasurementError):
        frame_decisions({name: value[cut] for name, value in waves.items()}, VDD)
    waves["track"] = np.full(waves["time"].shape, VDD)
    with pytest.raises(MeasurementError):
        frame_decisions(waves, VDD)


def test_figures_and_moves(tmp_path):
    print("figures from a bench log, their moves, and logs that disagree or hold nothing")
    first = tmp_path / "first.log"
    second = tmp_path / "second.log"
    first.write_text("frame 1: input 0.95 V\ntop_ref_f1_c7_mv = 148.5\nsampled_error_f1_mv = -0.3\n")
    second.write_text("top_ref_f1_c7_mv = 148.6\nsampled_error_f1_mv = -0.35\n")
    assert moves(read_figures(first), read_figures(second)) == pytest.approx(
        {"top_ref_f1_c7_mv": 0.1, "sampled_error_f1_mv": -0.05})
    assert moves(read_figures(second), read_figures(first))["top_ref_f1_c7_mv"] == pytest.approx(-0.1)
    second.write_text("top_ref_f1_c7_mv = 148.6\n")
    with pytest.raises(MeasurementError):
        moves(read_figures(first), read_figures(second))
    second.write_text("top_ref_f1_c7_mv = 14x8.6\n")
    with pytest.raises(MeasurementError):
        read_figures(second)


def test_margin(tmp_path):
    print("the least margin of the eight-level rows, at tt and at a corner with one row")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nfunction_typical,tt,0.4,LSB,schematic\n"
                      "function_corners,tt,0.4,LSB,schematic\nfunction_corners,ff_hot,1.5,LSB,schematic\n")
    assert margin_v(LIMITS, values, "tt") == pytest.approx(0.6 * LSB)
    assert margin_v(LIMITS, values, "ff_hot") == pytest.approx(0.5 * LSB)
    with pytest.raises(MeasurementError):
        margin_v(LIMITS, values, "ss_cold")


def test_edges(tmp_path):
    print("edges on transistors against the model's, and a code the model lacks")
    search = tmp_path / "search.log"
    model = tmp_path / "model.log"
    search.write_text("edge of code 13 between 0.36 and 0.37 V\ntransition_13_v = 0.3620000\n"
                      "transition_128_v = 0.8010000\n")
    model.write_text("model tt: C7 trip\nmodel_transition_13_v = 0.3625000\nmodel_transition_128_v = 0.8005000\n")
    rows = compare(read_edges(search, SEARCH), read_edges(model, MODEL))
    assert [row[0] for row in rows] == [13, 128]
    assert rows[0][3] == pytest.approx(0.5)
    assert rows[1][3] == pytest.approx(-0.5)
    model.write_text("model_transition_13_v = 0.3625000\n")
    with pytest.raises(MeasurementError):
        compare(read_edges(search, SEARCH), read_edges(model, MODEL))
    model.write_text("nothing\n")
    with pytest.raises(MeasurementError):
        read_edges(model, MODEL)
