"""SAR logic bench log parsing"""

import os
import sys

import pytest

sys.path.append(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))

import logic_bench
from logic_bench import BENCH, BenchError, parse_log
from logic_reset import BENCH as RESET

CLEAN = """\
logic_bench: 772 inputs, clock period 16.667 ns
logic_bench: 768 of 772 inputs converted
logic_bench summary: 0 failures in 772 conversions
end of logic_bench
tb/logic_bench.sv:243: $finish called at 158543658 (1ps)
"""

FAILING = """\
logic_bench: 772 inputs, clock period 16.667 ns
failure: cycle 77, vin 0.952348 V gave dout 192 (11000000), expected 167
failure: cycle 92, track is 1, expected 0 (frame cycle 5)
logic_bench summary: 2 failures in 772 conversions
end of logic_bench
"""

RESET_LOG = """\
logic_reset: 13 states, each reset in the high and the low half of clk
failure: reset in C3 at 0.80 of the cycle, idle cycle 2 high: dout[3] is x
logic_reset summary: 1 unknown output bits in 10794 checked
end of logic_reset
"""


def test_clean_summary():
    print("reading a clean logic_bench log")
    assert parse_log(CLEAN, BENCH) == 0


def test_known_failures():
    print("reading a logic_bench log with two failures")
    assert parse_log(FAILING, BENCH) == 2


def test_reset_summary():
    print("reading a logic_reset log with one unknown bit")
    assert parse_log(RESET_LOG, RESET) == 1


def test_missing_end_marker():
    print("reading a log cut off after the summary")
    with pytest.raises(BenchError, match="end of logic_bench"):
        parse_log(CLEAN.replace("end of logic_bench\n", ""), BENCH)


def test_missing_summary():
    print("reading a log cut off before the summary")
    with pytest.raises(BenchError, match="no summary"):
        parse_log(CLEAN.split("logic_bench summary")[0], BENCH)


@pytest.mark.parametrize("line", [
    "logic_bench summary: O failures in 772 conversions",
    "logic_bench summary: 0 failures",
    "logic_bench summary: -1 failures in 772 conversions",
    "logic_bench summary: 0 failures in 772 conversions extra",
])
def test_garbled_summary(line):
    print(f"reading a garbled summary: {line}")
    with pytest.raises(BenchError, match="garbled"):
        parse_log(CLEAN.replace("logic_bench summary: 0 failures in 772 conversions", line), BENCH)


def test_summary_without_checks():
    print("reading a summary that counts no conversions")
    with pytest.raises(BenchError, match="no checks"):
        parse_log(CLEAN.replace("in 772", "in 0"), BENCH)


def test_count_disagrees_with_failure_lines():
    print("reading a summary that disagrees with the failure lines")
    with pytest.raises(BenchError, match="2 failure lines"):
        parse_log(FAILING.replace("2 failures", "0 failures"), BENCH)


def test_second_summary():
    print("reading a log with two summaries")
    with pytest.raises(BenchError, match="second summary"):
        parse_log(CLEAN + "logic_bench summary: 0 failures in 772 conversions\n", BENCH)


def test_simulator_error():
    print("reading a log with a runtime error from vvp")
    with pytest.raises(BenchError, match="simulator reported"):
        parse_log("ERROR: tb/logic_bench.sv:120: array index out of range\n" + CLEAN, BENCH)


def test_missing_simulator(monkeypatch, tmp_path, capsys):
    print("running the bench with iverilog hidden")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.shutil, "which", lambda name: None)
    with pytest.raises(SystemExit) as stop:
        logic_bench.run(BENCH)
    assert stop.value.code != 0
    assert "iverilog is not on PATH" in capsys.readouterr().err
