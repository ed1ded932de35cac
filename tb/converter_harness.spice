* crestcolumn converter harness
* The deck that includes this file includes the SAR logic first: the routed
* netlist that the flow writes (build/flow/sar_logic.spice) or the co-simulated RTL (cells/sar_logic_cosim.spice).
.include cells/crestcolumn.spice

* 60 MHz clock, frame of 12 cycles
.param tper={1/60e6} tedge=150p tstart=2n

* Short time steps around every sampling and evaluating edge
.include tb/step_grid.spice

* Supplies and rails
vdd vdd 0 {vdd}
vss vss 0 0
vrefp_src vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 20
vrefn_src vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 20

* Clock through a kit clock buffer
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* Reset released, then start held high from the third cycle
vrst rst_src 0 pwl(0 0 {tstart+1.5*tper} 0 {tstart+1.5*tper+tedge} {vdd})
xrstbuf rst_src vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
vstart start_src 0 pwl(0 0 {tstart+2.5*tper} 0 {tstart+2.5*tper+tedge} {vdd})
xstartbuf start_src vss vss vdd vdd start sky130_fd_sc_hd__buf_2

* Trim code 16, the middle of the range
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Input through the 1 kOhm source impedance
rsource vsrc vin 1k

xdut vin vrefp vrefn clk rst_n start trim4 trim3 trim2 trim1 trim0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdd vss crestcolumn
