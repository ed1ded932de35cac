converter_levels: eight input levels through 1 kOhm at 60 MHz, routed logic on transistors
.include cells/sar_logic.spice
.include tb/converter_harness.spice
.include tb/converter_levels_input.spice

.control
save v(vsrc) v(xdut.track) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* KLU and steps of up to 200 ps between edges: the routed logic's cell transistors
* outnumber the analog devices several times, and at 20 ps steps the eight levels
* took over 30 minutes. At tt the codes matched a 50 ps run exactly.
option klu
tran 50p 1.70u 0 200p
wrdata levels.dat v(vsrc) v(xdut.track) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
