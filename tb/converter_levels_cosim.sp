converter_levels_cosim: eight input levels, the SAR logic co-simulated as RTL
.include cells/sar_logic_cosim.spice
.include tb/converter_harness.spice
.include tb/converter_levels_input.spice

.control
save v(vsrc) v(xdut.track) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
option klu
tran 50p 1.70u 0 $&max_step
wrdata levels.dat v(vsrc) v(xdut.track) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
