* Comparator clock: NAND of clk_b and comp_en, then inverters
* ev is high, and ev_b low, in the low half of clk while comp_en is high.
.subckt comparator_clock clk comp_en ev ev_b vdd vss

* clk_b inverter 1/0.5 um: the one load on the clk pin
XI1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NAND 1 um pfets, 1 um series nfets
XN1 nand_o clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 nand_o comp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 nand_o clk_b nand_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 nand_s comp_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ev inverter 3/1.5 um: drives the second-stage tail and the ev_b inverter, about 8 fF
XE1 ev nand_o vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.58 ps=7.58
XE2 ev nand_o vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ev_b inverter 3/1.5 um: drives the first-stage pfet tail and reset gates, about
* 15 fF, with an edge near 60 ps
XF1 ev_b ev vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.58 ps=7.58
XF2 ev_b ev vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends comparator_clock
