converter_levels: eight input levels through 1 kOhm at 60 MHz, routed logic on transistors
.include build/flow/sar_logic.spice
.include tb/converter_harness.spice
.include tb/converter_levels_input.spice

.control
save v(vsrc) v(xdut.track) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* KLU, and steps of up to 20 ps only around the sampling and evaluating edges
* (tb/step_grid.spice). The routed logic's cell transistors outnumber the analog
* devices several times, so 20 ps steps throughout would take over 30 minutes, and
* 200 ps steps at the sampling edge move the sampled top plate by up to 0.5 mV.
option klu
tran 50p 1.70u 0 $&max_step
wrdata levels.dat v(vsrc) v(xdut.track) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
