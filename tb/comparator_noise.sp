* Comparator input noise, a .noise estimate
.include $ROOT/cells/sample_switch.spice
.include $ROOT/cells/cdac.spice
.include $ROOT/cells/comparator_unit.spice

.param tper={1/60e6} tedge=150p tstart=2n
.param vtest=0.8 v1=0.8 v2=0.8

* supply the rails
* Each of the three circuits below has its own 20 Ohm rail resistors, so that no
* circuit's noise reaches another through a shared rail.
Vdd vdd 0 {vdd}
Vrefp_source vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 20
Vrefn_source vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 20
Rcrefp vrefp_source crefp 20
Rcrefn vrefn_source crefn 20

* Decision path for the integration time

* buffer the 60 MHz clock; falling edges at tstart + tper/2 + k tper
Vclk clk_src 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Xclk_buffer clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* run the frame: ref_rst in cycle 0, ref_set from cycle 2, comp_en from cycle 3
Vrst rst_src 0 PWL(0 {vdd} {tstart+tper} {vdd} {tstart+tper+tedge} 0)
Xrst_buffer rst_src 0 0 vdd vdd ref_rst sky130_fd_sc_hd__buf_2
Vset set_src 0 PWL(0 0 {tstart+2*tper} 0 {tstart+2*tper+tedge} {vdd})
Xset_buffer set_src 0 0 vdd vdd ref_set sky130_fd_sc_hd__buf_2
Ven en_src 0 PWL(0 0 {tstart+3*tper} 0 {tstart+3*tper+tedge} {vdd})
Xen_buffer en_src 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_2

* set trim code 16
Vtrim4 trim4 0 {vdd}
Vtrim0 trim0 0 0

* track the input between decisions: vtest at 60.3 ns, v1 at 77.0 ns, v2 at 93.7 ns
Vtrack track_src 0 PULSE(0 {vdd} {tstart+tper/2+3.5n} {tedge} {tedge} {tper-4.7n-tedge} {tper})
Xtrack_buffer track_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_4
Vin vin 0 PWL(0 {vtest} {tstart+3.5*tper+3n} {vtest} {tstart+3.5*tper+3.1n} {v1}
+ {tstart+4.5*tper+3n} {v1} {tstart+4.5*tper+3.1n} {v2})
Xswitch vin top track vdd 0 sample_switch
Vlow dlow 0 0
Vhigh dhigh 0 {vdd}
Xdac top dlow dhigh dhigh dhigh dhigh dhigh dhigh dhigh vrefp vrefn vdd 0 cdac
Xdut top clk comp_en ref_rst ref_set trim4 trim0 trim0 trim0 trim0 crefp crefn comp vdd 0
+ comparator_unit

* First stage held in evaluate

* hold clk low and comp_en high, so ev stays high and ev_b low
* The 1 H inductors set dip, din and the reference input at DC and are open at the
* frequencies of interest. Vhold is moved to the mid-point of the integration swing
* before each .noise.
Rhold_refp vrefp_source hold_refp 20
Rhold_refn vrefn_source hold_refn 20
Vcm cm 0 0.8
Vamp amp_inp cm dc 0 ac 1
Vhold hold 0 0.5
Lhold_p xamp.xdtsa.dip hold 1
Lhold_n xamp.xdtsa.din hold 1
Lhold_ref xamp.ref cm 1
Xamp amp_inp 0 vdd 0 vdd trim4 trim0 trim0 trim0 trim0 hold_refp hold_refn amp_comp vdd 0
+ comparator_unit

* Front end in TRACK0

* close the switch on the sampling word with ref_rst asserted and comp_en low
Rtrack_refp vrefp_source track_refp 20
Rtrack_refn vrefn_source track_refn 20
Vsample sample_source 0 dc 0.8 ac 1
Rsample sample_source sample_vin 1k
Xsample_switch sample_vin sample_top vdd vdd 0 sample_switch
Xsample_dac sample_top dlow dhigh dhigh dhigh dhigh dhigh dhigh dhigh track_refp track_refn
+ vdd 0 cdac
Xsample_unit sample_top 0 0 vdd 0 trim4 trim0 trim0 trim0 trim0 track_refp track_refn
+ sample_comp vdd 0 comparator_unit

* read the held charge through noiseless sources
* Each node is read against the far plates of its capacitors, weighted by unit count,
* which is the charge that opening its switch leaves behind. Read against ground, the
* top plate and the reference output also carry the noise of the bottom-plate drivers
* and the 20 Ohm rails. That noise moves both plates of every capacitor together, is
* not held, and reads several times the kT/C.
Bdac_charge dac_charge 0 V = v(sample_top) - (128*v(xsample_dac.b7) + 64*v(xsample_dac.b6)
+ + 32*v(xsample_dac.b5) + 16*v(xsample_dac.b4) + 8*v(xsample_dac.b3) + 4*v(xsample_dac.b2)
+ + 2*v(xsample_dac.b1) + v(xsample_dac.b0) + v(track_refn))/256
Bref_charge ref_charge 0 V = v(xsample_unit.ref) - (184*v(xsample_unit.xref.plate_p)
+ + 178*v(track_refn) + 16*v(xsample_unit.xref.plate4) + 8*v(xsample_unit.xref.plate3)
+ + 4*v(xsample_unit.xref.plate2) + 2*v(xsample_unit.xref.plate1)
+ + v(xsample_unit.xref.plate0))/393

.control
set num_threads=1

* integrate the sampled noise of the DAC and of the reference generator
* Results travel in shell variables, because every analysis starts a new plot. The
* const plot is selected first, so that a failed .noise leaves no stale vector to read.
set kt_dac = 0
set kt_ref = 0
setplot const
noise v(dac_charge) Vsample dec 20 1k 1T
set kt_dac = "$&onoise_total"
setplot const
noise v(ref_charge) Vsample dec 20 1k 1T
set kt_ref = "$&onoise_total"

save v(vdd) v(comp) v(xdut.ev_b) v(xdut.outp) v(xdut.outn) v(xdut.xdtsa.dip) v(xdut.xdtsa.din)

* find the trip point near 0.8 V by bisection on the first decision (60.3 ns)
* Each transient starts with uic. Started from the computed operating point, some of
* them stopped at their first step ("timestep too small") once the DAC drivers grew.
* Three cycles of reset and tracking come before the first decision, so the start
* state does not reach it.
set lo = 0.76
set hi = 0.84
repeat 11
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam vtest = $midv
  alterparam v1 = $midv
  alterparam v2 = $midv
  reset
  tran 20p 66n uic
  meas tran supply FIND v(vdd) AT=1n
  meas tran cfirst FIND v(comp) AT=65.5n
  let up = cfirst gt supply/2
  if up
    set hi = $midv
  else
    set lo = $midv
  end
end
let trip = ($lo + $hi)/2
set trip = "$&trip"

* time trip + 1 mV at 77.0 ns and trip - 1 mV at 93.7 ns
let away = trip - 0.02
let above = trip + 0.001
let below = trip - 0.001
alterparam vtest = $&away
alterparam v1 = $&above
alterparam v2 = $&below
reset
tran 10p 100n uic

* measure from the first stage's evaluate edge (ev_b falling) to the decision
* Zeros are set first because a failed measure keeps the value it had, and a zero
* fails the range check below.
let eval_above = 0
let decide_above = 0
let eval_below = 0
let decide_below = 0
meas tran supply FIND v(vdd) AT=1n
let half = supply/2
set half = "$&half"
meas tran comp_above FIND v(comp) AT=82n
meas tran comp_below FIND v(comp) AT=99n
meas tran eval_above WHEN v(xdut.ev_b)=$half TD=70n FALL=1
meas tran decide_above WHEN v(xdut.outp)=$half TD=70n RISE=1
meas tran eval_below WHEN v(xdut.ev_b)=$half TD=87n FALL=1
meas tran decide_below WHEN v(xdut.outn)=$half TD=87n RISE=1
let tint_above = decide_above - eval_above
let tint_below = decide_below - eval_below

* check both decisions and both integration times
let bad = (comp_above lt half) + (comp_below gt half)
let bad = bad + 1 - (tint_above gt 0) + (tint_above gt 4e-9)
let bad = bad + 1 - (tint_below gt 0) + (tint_below gt 4e-9)
if bad gt 0
  echo "error: a timed decision is wrong or outside the evaluate phase"
  print comp_above comp_below tint_above tint_below
  quit 1
end

* take the mid-point of the integration nodes' swing up to each decision
let cmode = (v(xdut.xdtsa.dip) + v(xdut.xdtsa.din))/2
meas tran start_above FIND cmode AT=$&eval_above
meas tran end_above FIND cmode AT=$&decide_above
meas tran start_below FIND cmode AT=$&eval_below
meas tran end_below FIND cmode AT=$&decide_below
let hold_above = (start_above + end_above)/2
let hold_below = (start_below + end_below)/2
let band_above = 1/(2*tint_above)
let band_below = 1/(2*tint_below)
set tint_above = "$&tint_above"
set tint_below = "$&tint_below"
set hold_above = "$&hold_above"
set hold_below = "$&hold_below"
set band_above = "$&band_above"
set band_below = "$&band_below"

* read the first stage's input noise density at 1/(2 Tint) for each decision
* The noise bandwidth lies on the white floor, well above the flicker corner (about
* 10 MHz).
delete all
set density_above = 0
set density_below = 0
alter vhold dc = $hold_above
setplot const
noise v(xamp.xdtsa.dip, xamp.xdtsa.din) Vamp lin 1 $band_above $band_above
let density = mean(inoise_spectrum)
set density_above = "$&density"
alter vhold dc = $hold_below
setplot const
noise v(xamp.xdtsa.dip, xamp.xdtsa.din) Vamp lin 1 $band_below $band_below
let density = mean(inoise_spectrum)
set density_below = "$&density"

* keep the decision with the larger noise
let sigma_above = $density_above*sqrt($band_above)
let sigma_below = $density_below*sqrt($band_below)
if sigma_above ge sigma_below
  let tint_ns = $tint_above*1e9
  let hold_v = $hold_above
  let bandwidth_ghz = $band_above*1e-9
  let density_nv = $density_above*1e9
  let sigma = sigma_above
else
  let tint_ns = $tint_below*1e9
  let hold_v = $hold_below
  let bandwidth_ghz = $band_below*1e-9
  let density_nv = $density_below*1e9
  let sigma = sigma_below
end

* check that every .noise gave a positive result
* A comparison with nan is false, so each value must pass as positive.
let kt_dac = $kt_dac
let kt_ref = $kt_ref
let bad = 6 - (sigma gt 0) - ($density_above gt 0) - ($density_below gt 0)
let bad = bad - (kt_dac gt 0) - (kt_ref gt 0) - (hold_v gt 0)
if bad gt 0
  echo "error: a .noise result is missing or not positive"
  print sigma kt_dac kt_ref hold_v
  quit 1
end

* print the .noise estimate in mV rms and its parts
* ngspice devices are silent in transient, so the clocked comparator's noise is
* estimated from .noise at its held integration point over the integrator's noise
* bandwidth, and added to the two sampled kT/C terms as a root sum of squares.
let trip_mv = ($trip - 0.8)*1e3
let comparator_mv = sigma*1e3
let kt_dac_mv = kt_dac*1e3
let kt_ref_mv = kt_ref*1e3
let total_mv = sqrt(sigma^2 + kt_dac^2 + kt_ref^2)*1e3
print trip_mv tint_ns hold_v bandwidth_ghz density_nv
print kt_dac_mv kt_ref_mv
print comparator_mv
print total_mv
.endc
.end
