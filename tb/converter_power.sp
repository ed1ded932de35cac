converter_power: supply and reference power over whole frames at 5 MS/s

* The routed SAR logic runs on the kit's cell transistors and shares vdd with the
* analog blocks, the top cell's buffers and the clock buffer.
.include build/flow/sar_logic.spice
.include tb/converter_harness.spice

* Levels alternate low and high, one a frame, changed while the switch is open
.param tframe={12*tper} tmid={tstart+11*tper}
vin vsrc 0 pwl(0 0.35 {tmid+tframe} 0.35 {tmid+tframe+1n} 1.25
+ {tmid+2*tframe} 1.25 {tmid+2*tframe+1n} 0.55
+ {tmid+3*tframe} 0.55 {tmid+3*tframe+1n} 1.05)

.control
save i(vdd) i(vrefp_src) i(vrefn_src) v(vdd) v(vrefp_src) v(vrefn_src)
* KLU and the harness's step grid, as in converter_levels
option klu
tran 50p 0.95u 0 $&max_step

* Average over three frames, from the rising edge that samples the second frame
let tper = 1/60e6
let t_from = 2n + 19*tper
let t_to = t_from + 36*tper
let p_vdd = -v(vdd)*i(vdd)
let p_refp = -v(vrefp_src)*i(vrefp_src)
let p_refn = -v(vrefn_src)*i(vrefn_src)
meas tran avg_vdd AVG p_vdd FROM=$&t_from TO=$&t_to
meas tran avg_refp AVG p_refp FROM=$&t_from TO=$&t_to
meas tran avg_refn AVG p_refn FROM=$&t_from TO=$&t_to

* Report the parts and the sum
* The vrefn rail takes charge back from the array, so its source delivers negative
* power. The sum counts each rail at its magnitude, since a real reference buffer
* burns power to sink that current too.
let vdd_uw = avg_vdd*1e6
let vrefp_uw = avg_refp*1e6
let vrefn_uw = avg_refn*1e6
let power_uw = abs(vdd_uw) + abs(vrefp_uw) + abs(vrefn_uw)
print vdd_uw
print vrefp_uw
print vrefn_uw
print power_uw
.endc
.end
