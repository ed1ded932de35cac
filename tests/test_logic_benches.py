"""SAR logic bench log parsing"""

import os
import sys

import pytest

sys.path.append(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))

import logic_bench
import logic_reset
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

HELD_CODE = """\
logic_bench: 772 inputs, clock period 16.667 ns
failure: cycle 7, dout is 00111111, expected the last delivered code 00000000 (frame cycle 5)
failure: cycle 31, dout is 00000000, expected the last delivered code 11111111 (frame cycle 4)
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


def test_held_code_failures():
    print("reading a logic_bench log where dout leaves the last delivered code")
    assert parse_log(HELD_CODE, BENCH) == 2


def test_kit_path_shown_whole():
    print("a source outside the project is named by its whole path")
    assert logic_bench.display_path("rtl/sar_logic.sv") == "rtl/sar_logic.sv"
    assert logic_bench.display_path("/opt/kit/cells.v") == "/opt/kit/cells.v"


def routed_files(folder, monkeypatch):
    """A project root with the RTL and a routed netlist, and a kit with its cell models."""
    (folder / "rtl").mkdir()
    (folder / "rtl" / "sar_logic.sv").write_text("module sar_logic; endmodule\n")
    netlist = folder / logic_reset.ROUTED
    netlist.parent.mkdir(parents=True)
    netlist.write_text("module sar_logic; endmodule\n")
    models = folder / "pdk" / logic_reset.KIT_MODELS
    models.mkdir(parents=True)
    for name in logic_reset.MODEL_FILES:
        (models / name).write_text("")
    monkeypatch.setattr(logic_reset, "ROOT", str(folder))
    monkeypatch.setenv("PDK_ROOT", str(folder / "pdk"))
    return netlist


def test_reset_runs_rtl_and_routed(tmp_path, monkeypatch):
    print("the reset test runs the RTL and the routed netlist with the kit's models")
    routed_files(tmp_path, monkeypatch)
    (rtl, rtl_sources, rtl_options), (routed, routed_sources, routed_options) = logic_reset.designs()
    assert (rtl, rtl_sources, rtl_options) == ("rtl", ("rtl/sar_logic.sv",), ())
    assert routed == "routed"
    assert routed_sources[0].endswith("6_final.v")
    assert [os.path.basename(path) for path in routed_sources[1:]] == ["primitives.v", "sky130_fd_sc_hd.v"]
    assert "-DFUNCTIONAL" in routed_options and "-DUNIT_DELAY=#1" in routed_options


def test_reset_without_routed_netlist(tmp_path, monkeypatch):
    print("a missing routed netlist fails and names make flow")
    routed_files(tmp_path, monkeypatch).unlink()
    with pytest.raises(BenchError, match="make flow"):
        logic_reset.designs()


def test_reset_with_stale_netlist(tmp_path, monkeypatch):
    print("a routed netlist older than the RTL fails")
    netlist = routed_files(tmp_path, monkeypatch)
    os.utime(netlist, (1, 1))
    with pytest.raises(BenchError, match="newer than"):
        logic_reset.designs()


@pytest.mark.parametrize("pdk", [None, "empty"])
def test_reset_without_kit(tmp_path, monkeypatch, pdk):
    print(f"the reset test stops when PDK_ROOT is {pdk or 'unset'}")
    routed_files(tmp_path, monkeypatch)
    if pdk is None:
        monkeypatch.delenv("PDK_ROOT")
    else:
        (tmp_path / "empty").mkdir()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(BenchError, match="PDK_ROOT"):
        logic_reset.designs()


def test_reset_figure_counts_both(tmp_path, monkeypatch, capsys):
    print("unknown_outputs adds the RTL's and the routed netlist's counts")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_reset, "designs", lambda: [("rtl", (), ()), ("routed", (), ())])
    monkeypatch.setattr(logic_reset, "compile_bench", lambda bench, work, sources, options, label: label)
    logs = {"rtl": RESET_LOG.replace("1 unknown", "0 unknown").replace("failure:", "note:"), "routed": RESET_LOG}
    monkeypatch.setattr(logic_reset, "simulate", lambda bench, image, work: logs[image])
    logic_reset.main()
    assert capsys.readouterr().out.splitlines()[-1] == "unknown_outputs = 1"
