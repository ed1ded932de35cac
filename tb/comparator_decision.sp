* Comparator decision time, clock edge to latched output at 1 mV overdrive
* The positive input is tracked through the sample switch onto the DAC at the sampling
* word, and the switch is open while the comparator evaluates, as in a conversion. A
* 1 mV decision only happens with the top plate at the reference generator's output,
* so the trim is set to codes 0, 16 and 31 (about 0.76, 0.80 and 0.84 V) in turn. At each
* code the trip point is found by bisection on the first decision, then six decisions
* run: trip - 250 mV, trip + 1 mV (timed), trip + 250 mV, trip - 1 mV (timed), 1.3 V and
* 0.3 V. Each timed decision follows one of the opposite sign of about 250 mV, as after
* the step out of C7, so the latch must flip. Trip points, and the reference output just
* before the first decision, are printed in mV from 0.76, 0.80 and 0.8375 V.
.include $ROOT/cells/sample_switch.spice
.include $ROOT/cells/cdac.spice
.include $ROOT/cells/comparator_unit.spice

.param tper={1/60e6} tedge=150p tstart=2n
.param code4=1 codelow=0
.param v3=0.8 v4=0.8 v5=0.8 v6=0.8 v7=0.8 v8=0.8

* supplies and reference rails
Vdd vdd 0 {vdd}
Vrefp_source vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 20
Vrefn_source vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 20

* 60 MHz clock through a kit clock buffer; falling edges at tstart + (k + 0.5) tper
Vclk clk_src 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Xclk_buffer clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* frame controls: ref_rst in cycle 0, ref_set from cycle 2, comp_en from cycle 3
Vrst rst_src 0 PWL(0 {vdd} {tstart+tper} {vdd} {tstart+tper+tedge} 0)
Xrst_buffer rst_src 0 0 vdd vdd ref_rst sky130_fd_sc_hd__buf_2
Vset set_src 0 PWL(0 0 {tstart+2*tper} 0 {tstart+2*tper+tedge} {vdd})
Xset_buffer set_src 0 0 vdd vdd ref_set sky130_fd_sc_hd__buf_2
Ven en_src 0 PWL(0 0 {tstart+3*tper} 0 {tstart+3*tper+tedge} {vdd})
Xen_buffer en_src 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_2

* trim code: trim4 from code4, trim3 to trim0 from codelow
Vtrim4 trim4 0 {code4*vdd}
Vtrimlow trimlow 0 {codelow*vdd}

* Input: tracked from 3.5 ns after each falling edge to 1.2 ns before the next one.
* The level for decision k is applied 3 ns after falling edge k-1, while the switch is
* still open, so decision k sees it settled over about 11 ns of tracking.
Vtrack track_src 0 PULSE(0 {vdd} {tstart+tper/2+3.5n} {tedge} {tedge} {tper-4.7n-tedge} {tper})
Xtrack_buffer track_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_4
Vin vin 0 PWL(0 {v3} {tstart+3.5*tper+3n} {v3} {tstart+3.5*tper+3.1n} {v4}
+ {tstart+4.5*tper+3n} {v4} {tstart+4.5*tper+3.1n} {v5}
+ {tstart+5.5*tper+3n} {v5} {tstart+5.5*tper+3.1n} {v6}
+ {tstart+6.5*tper+3n} {v6} {tstart+6.5*tper+3.1n} {v7}
+ {tstart+7.5*tper+3n} {v7} {tstart+7.5*tper+3.1n} {v8})
Xswitch vin top track vdd 0 sample_switch
Vlow dlow 0 0
Vhigh dhigh 0 {vdd}
Xdac top dlow dhigh dhigh dhigh dhigh dhigh dhigh dhigh vrefp vrefn vdd 0 cdac

Xdut top clk comp_en ref_rst ref_set trim4 trimlow trimlow trimlow trimlow vrefp vrefn comp vdd 0
+ comparator_unit

* decision load, the top cell's buffer to the logic and its wire
Xcomp_buffer comp 0 0 vdd vdd comp_logic sky130_fd_sc_hd__buf_1
Cwire_comp comp_logic 0 10f

.control
set num_threads=1
save v(clk) v(comp) v(vdd) v(xdut.ref)

* values kept in shell variables, since each tran starts a new plot
set wrong = 0
set missing = 0
set times = ( )
set trips = ( )
set levels = ( )
set codes = ( 0 16 31 )
foreach code $codes
  let bit4 = floor($code/16)
  let low = $code - 16*bit4
  let low = low gt 0
  alterparam code4 = $&bit4
  alterparam codelow = $&low

  * bisect the first decision (falling edge of cycle 3, 60.3 ns) over +-20 mV of the
  * nominal level, to a bracket of 0.08 mV
  let nominal = 0.76 + 0.0025*$code
  set nominal = "$&nominal"
  let bound = nominal - 0.02
  set lo = "$&bound"
  let bound = nominal + 0.02
  set hi = "$&bound"
  repeat 9
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam v3 = $midv
    alterparam v4 = $midv
    alterparam v5 = $midv
    alterparam v6 = $midv
    alterparam v7 = $midv
    alterparam v8 = $midv
    reset
    tran 20p 66n

    * Preset each measure in the new plot, since a failed meas would leave it unset
    * or holding a stale value.
    let supply = -1
    let cfirst = -1
    meas tran supply FIND v(vdd) AT=1n
    meas tran cfirst FIND v(comp) AT=65.5n
    let lost = (supply lt 0) + (cfirst lt 0)
    if lost gt 0
      echo "measure supply or cfirst missing in the bisection of code $code"
      let lost = lost + $missing
      set missing = "$&lost"
    end
    let up = cfirst gt supply/2
    if up
      set hi = $midv
    else
      set lo = $midv
    end
  end
  let trip = ($lo + $hi)/2

  * A trip point at the edge of the window means the bisection never bracketed it.
  let edge = abs(trip - $nominal) gt 0.0195
  if edge
    echo "trip point of code $code outside +-20 mV of $nominal V, counted as a wrong decision"
  end
  let bad = edge + $wrong
  set wrong = "$&bad"
  set trips = ( $trips "$&trip" )

  * run the six decisions at the falling edges of cycles 3 to 8
  let level = trip - 0.25
  alterparam v3 = $&level
  let level = trip + 0.001
  alterparam v4 = $&level
  let level = trip + 0.25
  alterparam v5 = $&level
  let level = trip - 0.001
  alterparam v6 = $&level
  alterparam v7 = 1.3
  alterparam v8 = 0.3
  reset
  tran 20p 150n

  * preset every measure of this code
  let supply = -1
  let reference = -1
  let s3 = -1
  let s4 = -1
  let s5 = -1
  let s6 = -1
  let s7 = -1
  let s8 = -1
  let trise = -1
  let tfall = -1

  * read each decision 5.5 ns after its falling edge (60.3, 77.0, ... 143.7 ns)
  meas tran supply FIND v(vdd) AT=1n
  let half = supply/2
  set half = "$&half"
  meas tran reference FIND v(xdut.ref) AT=60n
  set levels = ( $levels "$&reference" )
  meas tran s3 FIND v(comp) AT=65.8n
  meas tran s4 FIND v(comp) AT=82.5n
  meas tran s5 FIND v(comp) AT=99.2n
  meas tran s6 FIND v(comp) AT=115.8n
  meas tran s7 FIND v(comp) AT=132.5n
  meas tran s8 FIND v(comp) AT=149.2n
  let bad = (s3 gt half) + (s4 lt half) + (s5 lt half) + (s6 gt half) + (s7 lt half) + (s8 gt half)
  let bad = bad + $wrong
  set wrong = "$&bad"

  * time trip + 1 mV (77.0 ns) and trip - 1 mV (110.3 ns) from the clk pin
  meas tran trise TRIG v(clk) VAL=$half TD=75n FALL=1 TARG v(comp) VAL=$half TD=75n RISE=1
  meas tran tfall TRIG v(clk) VAL=$half TD=108n FALL=1 TARG v(comp) VAL=$half TD=108n FALL=1
  set times = ( $times "$&trise" "$&tfall" )

  * count the measures that failed
  let lost = (supply lt 0) + (reference lt 0) + (s3 lt 0) + (s4 lt 0) + (s5 lt 0) + (s6 lt 0)
  let lost = lost + (s7 lt 0) + (s8 lt 0) + (trise lt 0) + (tfall lt 0)
  if lost gt 0
    echo "$&lost measures missing in the decisions of code $code"
    let lost = lost + $missing
    set missing = "$&lost"
  end
end

* collect the six times and three trip points
let t = vector(6)
let i = 0
foreach v $times
  let t[i] = $v
  let i = i + 1
end
let r = vector(3)
let i = 0
foreach v $trips
  let r[i] = $v
  let i = i + 1
end
let refs = vector(3)
let i = 0
foreach v $levels
  let refs[i] = $v
  let i = i + 1
end
let t_decide_ns = vecmax(t)*1e9

* Fail the row on a wrong final state: the decision never came, so it is timed at 1 us
if $wrong gt 0
  echo "wrong final state in $wrong decisions, t_decide_ns set to 1000"
  let t_decide_ns = 1e3
end

* Fail it as well when any measure is missing, since no figure can then be trusted
if $missing gt 0
  echo "$missing measures missing, t_decide_ns set to 1000"
  let t_decide_ns = 1e3
end
let trip_mv_code0 = (r[0] - 0.76)*1e3
let trip_mv_code16 = (r[1] - 0.80)*1e3
let trip_mv_code31 = (r[2] - 0.8375)*1e3
let ref_mv_code0 = (refs[0] - 0.76)*1e3
let ref_mv_code16 = (refs[1] - 0.80)*1e3
let ref_mv_code31 = (refs[2] - 0.8375)*1e3
let rise_ns_code0 = t[0]*1e9
let fall_ns_code0 = t[1]*1e9
let rise_ns_code16 = t[2]*1e9
let fall_ns_code16 = t[3]*1e9
let rise_ns_code31 = t[4]*1e9
let fall_ns_code31 = t[5]*1e9
let wrong_decisions = $wrong
let missing_measures = $missing
print ref_mv_code0 ref_mv_code16 ref_mv_code31
print trip_mv_code0 trip_mv_code16 trip_mv_code31
print rise_ns_code0 fall_ns_code0 rise_ns_code16 fall_ns_code16 rise_ns_code31 fall_ns_code31
print wrong_decisions missing_measures
print t_decide_ns
.endc
.end
