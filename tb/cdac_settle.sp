* DAC decision steps through the kit buffers: settling and attenuation
.include $ROOT/cells/cdac.spice
.include $ROOT/cells/sample_switch.spice
.include $ROOT/cells/comparator_unit.spice

* Two frames at 60 MHz, every decision 1 in frame A and every decision 0 in frame B,
* with two idle cycles between them. The register inputs change a quarter cycle
* before each rising edge.
.param tper={1/60e6} tedge=150p tstart=2n tchange={tstart-tper/4}
.param fa=2 fb=16 vin_a=1.295 vin_b=0.305
.csparam fa={fa} fb={fb} tstart={tstart} fast={tper} vin_a={vin_a} vin_b={vin_b}

* supplies and reference rails
Vdd vdd 0 {vdd}
Vrefp_source vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 20
Vrefn_source vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 20

* clock through a kit clock buffer
Vclk clk_source 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Xclk_buffer clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* input, changed while frame A converts
Vin_source vin_source 0 PWL(0 {vin_a} {tstart+(fa+8)*tper} {vin_a} {tstart+(fa+8)*tper+1n} {vin_b})
Rin vin_source vin 1k

* next state of the logic outputs, as the SAR register would load it
Vtrack track_next 0 PWL(0 {vdd} {tchange+(fa+4)*tper} {vdd} {tchange+(fa+4)*tper+tedge} 0
+ {tchange+(fa+12)*tper} 0 {tchange+(fa+12)*tper+tedge} {vdd} {tchange+(fb+4)*tper} {vdd}
+ {tchange+(fb+4)*tper+tedge} 0 {tchange+(fb+12)*tper} 0 {tchange+(fb+12)*tper+tedge} {vdd})
Ven comp_en_next 0 PWL(0 0 {tchange+(fa+4)*tper} 0 {tchange+(fa+4)*tper+tedge} {vdd}
+ {tchange+(fa+12)*tper} {vdd} {tchange+(fa+12)*tper+tedge} 0 {tchange+(fb+4)*tper} 0
+ {tchange+(fb+4)*tper+tedge} {vdd} {tchange+(fb+12)*tper} {vdd}
+ {tchange+(fb+12)*tper+tedge} 0)
Vrst ref_rst_next 0 PWL(0 {vdd} {tchange+(fa+1)*tper} {vdd} {tchange+(fa+1)*tper+tedge} 0
+ {tchange+(fa+12)*tper} 0 {tchange+(fa+12)*tper+tedge} {vdd} {tchange+(fb+1)*tper} {vdd}
+ {tchange+(fb+1)*tper+tedge} 0 {tchange+(fb+12)*tper} 0 {tchange+(fb+12)*tper+tedge} {vdd})
Vset ref_set_next 0 PWL(0 0 {tchange+(fa+2)*tper} 0 {tchange+(fa+2)*tper+tedge} {vdd}
+ {tchange+(fa+12)*tper} {vdd} {tchange+(fa+12)*tper+tedge} 0 {tchange+(fb+2)*tper} 0
+ {tchange+(fb+2)*tper+tedge} {vdd} {tchange+(fb+12)*tper} {vdd}
+ {tchange+(fb+12)*tper+tedge} 0)
Vdac7 dac7_next 0 PWL(0 0 {tchange+(fa+5)*tper} 0 {tchange+(fa+5)*tper+tedge} {vdd}
+ {tchange+(fa+12)*tper} {vdd} {tchange+(fa+12)*tper+tedge} 0)
Vdac6 dac6_next 0 PWL(0 {vdd} {tchange+(fa+5)*tper} {vdd} {tchange+(fa+5)*tper+tedge} 0
+ {tchange+(fa+6)*tper} 0 {tchange+(fa+6)*tper+tedge} {vdd} {tchange+(fb+5)*tper} {vdd}
+ {tchange+(fb+5)*tper+tedge} 0 {tchange+(fb+12)*tper} 0 {tchange+(fb+12)*tper+tedge} {vdd})
Vdac5 dac5_next 0 PWL(0 {vdd} {tchange+(fa+6)*tper} {vdd} {tchange+(fa+6)*tper+tedge} 0
+ {tchange+(fa+7)*tper} 0 {tchange+(fa+7)*tper+tedge} {vdd} {tchange+(fb+6)*tper} {vdd}
+ {tchange+(fb+6)*tper+tedge} 0 {tchange+(fb+12)*tper} 0 {tchange+(fb+12)*tper+tedge} {vdd})
Vdac4 dac4_next 0 PWL(0 {vdd} {tchange+(fa+7)*tper} {vdd} {tchange+(fa+7)*tper+tedge} 0
+ {tchange+(fa+8)*tper} 0 {tchange+(fa+8)*tper+tedge} {vdd} {tchange+(fb+7)*tper} {vdd}
+ {tchange+(fb+7)*tper+tedge} 0 {tchange+(fb+12)*tper} 0 {tchange+(fb+12)*tper+tedge} {vdd})
Vdac3 dac3_next 0 PWL(0 {vdd} {tchange+(fa+8)*tper} {vdd} {tchange+(fa+8)*tper+tedge} 0
+ {tchange+(fa+9)*tper} 0 {tchange+(fa+9)*tper+tedge} {vdd} {tchange+(fb+8)*tper} {vdd}
+ {tchange+(fb+8)*tper+tedge} 0 {tchange+(fb+12)*tper} 0 {tchange+(fb+12)*tper+tedge} {vdd})
Vdac2 dac2_next 0 PWL(0 {vdd} {tchange+(fa+9)*tper} {vdd} {tchange+(fa+9)*tper+tedge} 0
+ {tchange+(fa+10)*tper} 0 {tchange+(fa+10)*tper+tedge} {vdd} {tchange+(fb+9)*tper} {vdd}
+ {tchange+(fb+9)*tper+tedge} 0 {tchange+(fb+12)*tper} 0 {tchange+(fb+12)*tper+tedge} {vdd})
Vdac1 dac1_next 0 PWL(0 {vdd} {tchange+(fa+10)*tper} {vdd} {tchange+(fa+10)*tper+tedge} 0
+ {tchange+(fa+11)*tper} 0 {tchange+(fa+11)*tper+tedge} {vdd} {tchange+(fb+10)*tper} {vdd}
+ {tchange+(fb+10)*tper+tedge} 0 {tchange+(fb+12)*tper} 0
+ {tchange+(fb+12)*tper+tedge} {vdd})
Vdac0 dac0_next 0 PWL(0 {vdd} {tchange+(fa+11)*tper} {vdd} {tchange+(fa+11)*tper+tedge} 0
+ {tchange+(fa+12)*tper} 0 {tchange+(fa+12)*tper+tedge} {vdd} {tchange+(fb+11)*tper} {vdd}
+ {tchange+(fb+11)*tper+tedge} 0 {tchange+(fb+12)*tper} 0
+ {tchange+(fb+12)*tper+tedge} {vdd})

* registers standing in for the logic outputs, clocked from the clk pin
Xtrack_reg clk track_next 0 0 vdd vdd track_l sky130_fd_sc_hd__dfxtp_1
Xen_reg clk comp_en_next 0 0 vdd vdd comp_en_l sky130_fd_sc_hd__dfxtp_1
Xrst_reg clk ref_rst_next 0 0 vdd vdd ref_rst_l sky130_fd_sc_hd__dfxtp_1
Xset_reg clk ref_set_next 0 0 vdd vdd ref_set_l sky130_fd_sc_hd__dfxtp_1
Xdac7_reg clk dac7_next 0 0 vdd vdd dac7_l sky130_fd_sc_hd__dfxtp_1
Xdac6_reg clk dac6_next 0 0 vdd vdd dac6_l sky130_fd_sc_hd__dfxtp_1
Xdac5_reg clk dac5_next 0 0 vdd vdd dac5_l sky130_fd_sc_hd__dfxtp_1
Xdac4_reg clk dac4_next 0 0 vdd vdd dac4_l sky130_fd_sc_hd__dfxtp_1
Xdac3_reg clk dac3_next 0 0 vdd vdd dac3_l sky130_fd_sc_hd__dfxtp_1
Xdac2_reg clk dac2_next 0 0 vdd vdd dac2_l sky130_fd_sc_hd__dfxtp_1
Xdac1_reg clk dac1_next 0 0 vdd vdd dac1_l sky130_fd_sc_hd__dfxtp_1
Xdac0_reg clk dac0_next 0 0 vdd vdd dac0_l sky130_fd_sc_hd__dfxtp_1

* drive buffers and estimated route loads of the top cell
Xbuf_track track_l 0 0 vdd vdd track sky130_fd_sc_hd__buf_4
Xbuf_dac7 dac7_l 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_8
Xbuf_dac6 dac6_l 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_8
Xbuf_dac5 dac5_l 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_8
Xbuf_dac4 dac4_l 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_4
Xbuf_dac3 dac3_l 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xbuf_dac2 dac2_l 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xbuf_dac1 dac1_l 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xbuf_dac0 dac0_l 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xbuf_en comp_en_l 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_2
Xbuf_rst ref_rst_l 0 0 vdd vdd ref_rst sky130_fd_sc_hd__buf_2
Xbuf_set ref_set_l 0 0 vdd vdd ref_set sky130_fd_sc_hd__buf_2
Xbuf_comp comp 0 0 vdd vdd comp_logic sky130_fd_sc_hd__buf_1
Cw_track track 0 15f
Cw_d7 d7 0 20f
Cw_d6 d6 0 20f
Cw_d5 d5 0 20f
Cw_d4 d4 0 20f
Cw_d3 d3 0 20f
Cw_d2 d2 0 20f
Cw_d1 d1 0 20f
Cw_d0 d0 0 20f
Cw_en comp_en 0 10f
Cw_rst ref_rst 0 10f
Cw_set ref_set 0 10f
Cw_comp comp_logic 0 10f

* analog blocks, trim code 16
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
Xswitch vin top track vdd 0 sample_switch
Xdac top d7 d6 d5 d4 d3 d2 d1 d0 vrefp vrefn vdd 0 cdac
Xcomparator top clk comp_en ref_rst ref_set trim_high trim_low trim_low trim_low trim_low
+ vrefp vrefn comp vdd 0 comparator_unit

.control
save v(clk) v(top) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd) v(vrefp) v(vrefn)
let steps = 7

* Settled values come from a run at half the clock rate. For each frame they are the
* top plate in cycle C7 and after each step out of C7 to C1, read in the reset half
* of the cycle, before the comparator evaluates. The maximum step of 50 ps keeps
* ngspice from stalling on the source breakpoints. The periods are kept in shell
* variables, because reset evaluates the .csparam lines again with the altered tper.
set fast_period = "$&fast"
let slow = 2*fast
set slow_period = "$&slow"
alterparam tper = $slow_period
reset
let stop = tstart + (fb + 13)*$slow_period
tran 20p $&stop 0 50p
set finals = ( )
foreach frame $&fa $&fb
  let k = 0
  while k le steps
    let t_read = tstart + ($frame + 4 + k + 0.45)*$slow_period
    meas tran top_read FIND v(top) AT=$&t_read
    set finals = ( $finals "$&top_read" )
    let k = k + 1
  end
end

* decision steps at 60 MHz
alterparam tper = $fast_period
reset
let stop = tstart + (fb + 13)*$fast_period
tran 20p $&stop 0 50p
meas tran supply FIND v(vdd) AT=1n
let half = supply/2
meas tran rail_p FIND v(vrefp) AT=1n
meas tran rail_n FIND v(vrefn) AT=1n
let final = vector(2*(steps + 1))
let k = 0
foreach value $finals
  let final[k] = $value
  let k = k + 1
end

* attenuation from the two steps out of C7, a quarter of the span each
let a_gain = (final[0] - final[1] + final[steps + 2] - final[steps + 1])/(0.5*(rail_p - rail_n))

* Transfer gain over the span, switch injection included: frame A ends on code 254
* and frame B on code 0, each a few mV from the threshold.
let span_gain_pct = (254/(vin_a - vin_b - (final[steps] - final[2*steps + 1]))/256 - 1)*100

* Each step is timed to the last moment outside 1 mV of its settled value, before the
* evaluating edge. settle_ns counts from the first 50% crossing among the driver inputs
* that move (bit j - 1 falls, and bit j rises when comp = 1), settle_clk_ns from the
* rising edge at the clk pin. overshoot_mv is the largest excursion past the settled
* value in the direction of the step, reverse_mv the largest against it.
let settle_ns = 0
let settle_clk_ns = 0
let decision_error_mv = 0
let overshoot_mv = 0
let reverse_mv = 0
let frame = 0
while frame lt 2
  let comp = 1 - frame
  let start = frame*fb + comp*fa
  let k = 1
  while k le steps
    let bit = 8 - k
    let lower = bit - 1
    let edge = start + 5 + k
    meas tran t_clk WHEN v(clk)=$&half RISE=$&edge
    meas tran t_eval WHEN v(clk)=$&half FALL=$&edge
    meas tran t_in WHEN v(d$&lower)=$&half FALL=1 TD=$&t_clk
    if comp gt 0
      meas tran t_up WHEN v(d$&bit)=$&half RISE=1 TD=$&t_clk
      if t_up lt t_in
        let t_in = t_up
      end
    end
    let goal = final[frame*(steps + 1) + k]
    let previous = final[frame*(steps + 1) + k - 1]
    let direction = 2*(goal gt previous) - 1
    let window = (time ge t_clk)*(time le t_eval)
    let outside = window*(abs(v(top) - goal) gt 1m)
    let t_last = vecmax(time*outside)
    let settle = (t_last - t_in)*1e9
    let settle_clk = (t_last - t_clk)*1e9
    meas tran top_eval FIND v(top) AT=$&t_eval
    let error = abs(top_eval - goal)*1e3
    let over = vecmax(window*direction*(v(top) - goal))*1e3
    let back = vecmax(window*direction*(previous - v(top)))*1e3
    echo "comp $&comp, step out of C$&bit: settled $&settle ns after the driver input, $&settle_clk ns after clk, $&error mV off at the decision"
    let settle_ns = max(settle_ns, settle)
    let settle_clk_ns = max(settle_clk_ns, settle_clk)
    let decision_error_mv = max(decision_error_mv, error)
    let overshoot_mv = max(overshoot_mv, over)
    let reverse_mv = max(reverse_mv, back)
    let k = k + 1
  end
  let frame = frame + 1
end
print a_gain span_gain_pct
print settle_ns settle_clk_ns decision_error_mv overshoot_mv reverse_mv
.endc
.end
