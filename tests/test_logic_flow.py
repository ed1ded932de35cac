"""SAR logic flow scripts: timing log parsing and the netlist writer"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.append(os.path.join(ROOT, "tb"))
sys.path.append(os.path.join(ROOT, "cells"))

import logic_flow
import sar_logic
from logic_flow import CONTROL_PORTS, BenchError, parse_timing
from sar_logic import NetlistError

ANNOTATED = """\
Found 1 unannotated drivers.
 clkload0/Y
Found 0 partially unannotated drivers.
check_setup begin
check_setup end
"""

FIGURES = """\
figure setup 0.0650
figure hold 0.5975
"""

ARRIVALS = "".join(f"arrival {port} 1.6 0.1\nedge {port} 0.2 0.3\n" for port in CONTROL_PORTS)

VERILOG = r"""module sar_logic (clk,
    dac);
 input clk;
 output [7:0] dac;

 wire \dac_q[0] ;
 wire net1;

 sky130_fd_sc_hd__inv_1 _059_ (.A(\dac_q[0] ),
    .Y(dac[0]));
 sky130_fd_sc_hd__dfrtp_1 \dac_q[0]$_DFFE_PN0P_  (.D(net1),
    .Q(\dac_q[0] ),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clk));
endmodule
"""

SPEF = r"""*SPEF "ieee 1481-1999"
*C_UNIT 1 PF

*NAME_MAP
*1 dac_q\[0\]
*2 dac[0]
*3 clk
*4 net1

*PORTS
dac[0] O

*D_NET *1 0.00123456
*CONN
*END

*D_NET *2 0.0104
*CONN
*END

*D_NET *3 0.002
*CONN
*END

*D_NET *4 0.001
*CONN
*END
"""


KIT_SPICE = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
"""

KIT_LEF = "".join(f"MACRO sky130_fd_sc_hd__{cell}\n  PIN {pin}\n    DIRECTION OUTPUT ;\nEND sky130_fd_sc_hd__{cell}\n"
                  for cell, pin in (("inv_1", "Y"), ("clkinv_1", "Y"), ("dfrtp_1", "Q")))


def routed_design(folder, monkeypatch, verilog):
    """Kit files and a routed design in a folder, with the writer pointed at them."""
    (folder / "6_final.v").write_text(verilog)
    (folder / "6_final.spef").write_text(SPEF)
    (folder / "cells.spice").write_text(KIT_SPICE)
    (folder / "cells.lef").write_text(KIT_LEF)
    monkeypatch.setattr(sar_logic, "VERILOG", str(folder / "6_final.v"))
    monkeypatch.setattr(sar_logic, "SPEF", str(folder / "6_final.spef"))
    monkeypatch.setattr(sar_logic, "PORTS", ["clk", "dac0", "vdd", "vss"])
    return str(folder / "cells.spice"), str(folder / "cells.lef")


def test_slow_corner_figures():
    print("reading a clean slow corner log")
    figures, arrivals = parse_timing("slow", ANNOTATED + FIGURES + ARRIVALS)
    assert figures == {"setup": 0.065, "hold": 0.5975}
    assert arrivals["dac[7]"] == [1.6, 0.1, 0.2, 0.3]


def test_missing_figure_fails():
    print("a log without its hold slack must fail")
    with pytest.raises(BenchError, match="hold"):
        parse_timing("fast", ANNOTATED + "figure setup 1.1\n")


def test_unannotated_driver_fails():
    print("a driver without routed parasitics must fail, other than the tree's dummy loads")
    log = ANNOTATED.replace("Found 1 unannotated drivers.\n clkload0/Y\n",
                            "Found 2 unannotated drivers.\n clkload0/Y\n _059_/Y\n")
    with pytest.raises(BenchError, match="_059_/Y"):
        parse_timing("fast", log + FIGURES)


def test_unclean_setup_check_fails():
    print("unconstrained endpoints must fail")
    log = ANNOTATED.replace("check_setup begin\n", "check_setup begin\nWarning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(BenchError, match="check_setup"):
        parse_timing("fast", log + FIGURES)


def test_missing_arrivals_fail():
    print("the slow corner must report every control output")
    with pytest.raises(BenchError, match="arrival"):
        parse_timing("slow", ANNOTATED + FIGURES + ARRIVALS.replace("arrival track 1.6 0.1\n", ""))


def test_untimed_design_fails():
    print("an infinite slack means nothing was timed")
    with pytest.raises(BenchError, match="no path"):
        parse_timing("fast", ANNOTATED + "figure setup 1e+30\nfigure hold 0.3\n")


def test_missing_drc_report(tmp_path, monkeypatch):
    print("a missing router report is an error, not zero violations")
    monkeypatch.setattr(logic_flow, "REPORTS", str(tmp_path))
    monkeypatch.setattr(logic_flow, "LOGS", str(tmp_path))
    with pytest.raises(BenchError, match="missing"):
        logic_flow.route_violations()


def test_netlist_from_routed_verilog(tmp_path, monkeypatch):
    print("writing a small routed netlist with escaped names, a bus port and an open output")
    text = sar_logic.build(*routed_design(tmp_path, monkeypatch, VERILOG))
    lines = text.splitlines()
    assert "X_059_ dac_q_0_ vss vss vdd vdd dac0 sky130_fd_sc_hd__inv_1" in lines
    assert "Xdac_q_0___DFFE_PN0P_ clk net1 net1 vss vss vdd vdd dac_q_0_ sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xclkload0 clk vss vss vdd vdd open_clkload0_Y sky130_fd_sc_hd__clkinv_1" in lines
    assert "Cdac_q_0_ dac_q_0_ vss 1.23f" in lines
    assert "Cdac0 dac0 vss 10.40f" in lines


def test_open_input_fails(tmp_path, monkeypatch):
    print("an input left open must fail")
    files = routed_design(tmp_path, monkeypatch, VERILOG.replace(".RESET_B(net1),\n", ""))
    with pytest.raises(NetlistError, match="RESET_B"):
        sar_logic.build(*files)


def test_pin_outside_kit_cell_fails(tmp_path, monkeypatch):
    print("a pin that the kit's subcircuit lacks must fail")
    files = routed_design(tmp_path, monkeypatch, VERILOG.replace(".CLK(clk)", ".CLK(clk),\n    .SET_B(net1)"))
    with pytest.raises(NetlistError, match="SET_B"):
        sar_logic.build(*files)


def test_slow_port_edge_fails(tmp_path, monkeypatch, capsys):
    print("a control output slower than the SDC's edge voids its budget and must fail")
    slow = ARRIVALS.replace("edge dac[7] 0.2 0.3\n", "edge dac[7] 0.35 0.3\n")
    logs = {"slow": ANNOTATED + FIGURES + slow, "fast": ANNOTATED + FIGURES}
    monkeypatch.setattr(logic_flow, "route_violations", lambda: 0)
    monkeypatch.setattr(logic_flow, "corner_libraries", lambda: {"slow": ["slow.lib"], "fast": ["fast.lib"]})
    monkeypatch.setattr(logic_flow, "corner_timing",
                        lambda corner, libraries, folder: parse_timing(corner, logs[corner]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError, match=r"dac\[7\] 0.350 ns"):
        logic_flow.main()
    assert "setup_slack_fast_ns = 0.0650" in capsys.readouterr().out


def test_netlist_writer_without_kit(tmp_path, monkeypatch):
    print("the netlist writer stops when PDK_ROOT does not hold sky130A")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NetlistError, match="sky130A"):
        sar_logic.main()


def test_corner_libraries_without_kit(tmp_path, monkeypatch):
    print("the timing script stops when PDK_ROOT does not hold sky130A")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="sky130A"):
        logic_flow.corner_libraries()
