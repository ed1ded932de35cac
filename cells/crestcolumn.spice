* crestcolumn top cell
* The logic (subcircuit sar_logic) is supplied by the testbench: the routed netlist
* in build/flow/sar_logic.spice, written by make flow, or the d_cosim stand-in in cells/sar_logic_cosim.spice.
.subckt crestcolumn vin vrefp vrefn clk rst_n start trim4 trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdd vss

* SAR logic
xlogic clk rst_n start comp_logic track_l dac7_l dac6_l dac5_l dac4_l dac3_l dac2_l dac1_l dac0_l
+ comp_en_l ref_rst_l ref_set_l dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdd vss
+ sar_logic

* Drive buffers, logic to analog
* buf_8 on the three largest bit drivers, whose gates carry about 60 to 150 fF
xbuf_track track_l vss vss vdd vdd track sky130_fd_sc_hd__buf_4
xbuf_dac7 dac7_l vss vss vdd vdd d7 sky130_fd_sc_hd__buf_8
xbuf_dac6 dac6_l vss vss vdd vdd d6 sky130_fd_sc_hd__buf_8
xbuf_dac5 dac5_l vss vss vdd vdd d5 sky130_fd_sc_hd__buf_8
xbuf_dac4 dac4_l vss vss vdd vdd d4 sky130_fd_sc_hd__buf_4
xbuf_dac3 dac3_l vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf_dac2 dac2_l vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf_dac1 dac1_l vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf_dac0 dac0_l vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf_en comp_en_l vss vss vdd vdd comp_en sky130_fd_sc_hd__buf_2
xbuf_rst ref_rst_l vss vss vdd vdd ref_rst sky130_fd_sc_hd__buf_2
xbuf_set ref_set_l vss vss vdd vdd ref_set sky130_fd_sc_hd__buf_2

* Decision back to the logic
xbuf_comp comp vss vss vdd vdd comp_logic sky130_fd_sc_hd__buf_1

* Analog blocks
xswitch vin top track vdd vss sample_switch
xdac top d7 d6 d5 d4 d3 d2 d1 d0 vrefp vrefn vdd vss cdac
xcomparator top clk comp_en ref_rst ref_set trim4 trim3 trim2 trim1 trim0 vrefp vrefn comp vdd vss
+ comparator_unit

* Estimated wire loads, control routes from the logic edge to the array (about 150 um each)
cw_track track vss 15f
cw_d7 d7 vss 20f
cw_d6 d6 vss 20f
cw_d5 d5 vss 20f
cw_d4 d4 vss 20f
cw_d3 d3 vss 20f
cw_d2 d2 vss 20f
cw_d1 d1 vss 20f
cw_d0 d0 vss 20f
cw_en comp_en vss 10f
cw_rst ref_rst vss 10f
cw_set ref_set vss 10f
cw_comp comp_logic vss 10f
.ends crestcolumn
