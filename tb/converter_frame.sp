converter_frame: top plate against the reference at every decision of two frames
* Routed logic on transistors. The first frame converts 0.95 V from the reset level
* of 0.3 V, the second 0.35 V, so each sampling edge follows a step of 0.6 V or more.
.include build/flow/sar_logic.spice
.include tb/converter_harness.spice

.param lv1=0.95 lv2=0.35
.param tstep1={tstart+3*tper} tmid={tstart+11*tper}
vin vsrc 0 pwl(0 0.3 {tstep1} 0.3 {tstep1+1n} {lv1} {tmid} {lv1} {tmid+1n} {lv2})

.control
save v(vsrc) v(xdut.top) v(xdut.xcomparator.ref) v(clk) v(xdut.track) v(xdut.comp_en)
option klu
tran 50p 470n 0 $&max_step
wrdata frame.dat v(vsrc) v(xdut.top) v(xdut.xcomparator.ref) v(clk) v(xdut.track) v(xdut.comp_en)
.endc
.end
