* Sample switch on-resistance and charge injection
.include $ROOT/cells/sample_switch.spice
.include $ROOT/cells/cdac.spice
.include $ROOT/cells/comparator_unit.spice

* supplies and reference rails
Vdd vdd 0 {vdd}
Vrefp_source vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 20
Vrefn_source vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 20

* on-resistance, closed switch fed a 10 uA test current
Vron_in ron_in 0 0.8
Iron 0 ron_top 10u
Xron ron_in ron_top vdd vdd 0 sample_switch

* charge injection into the DAC at three input levels
* The switch tracks for 100 ns and opens at 100, 220 and 340 ns.
Vin_source vin_source 0 PWL(0 0.35 110n 0.35 111n 0.8 230n 0.8 231n 1.25)
Rin vin_source vin 1k
Vtrack track_in 0 PULSE({vdd} 0 100n 100p 100p 20n 120n)
Xtrack_buffer track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_4
Cw_track track 0 15f
Xswitch vin top track vdd 0 sample_switch
Vlow dlow 0 0
Vhigh dhigh 0 {vdd}
Xdac top dlow dhigh dhigh dhigh dhigh dhigh dhigh dhigh vrefp vrefn vdd 0 cdac

* comparator unit on the top plate, held in reset
* The reference is reset, then set, as in a frame, with trim code 16. comp_en stays
* low, so the input pair sees no evaluate edge.
Vrst rst_in 0 PWL(0 {vdd} 20n {vdd} 20.2n 0)
Xrst_buffer rst_in 0 0 vdd vdd ref_rst sky130_fd_sc_hd__buf_2
Vset set_in 0 PWL(0 0 40n 0 40.2n {vdd})
Xset_buffer set_in 0 0 vdd vdd ref_set sky130_fd_sc_hd__buf_2
Vtrim_high trim_high 0 {vdd}
Xcomparator top dlow dlow ref_rst ref_set trim_high dlow dlow dlow dlow vrefp vrefn comp vdd 0
+ comparator_unit

.control
save v(ron_in) v(ron_top) v(top)

* sweep the closed switch
dc Vron_in 0.25 1.35 0.005
let ron = (v(ron_top) - v(ron_in))/10u
let ron_max_ohm = vecmax(ron)
let ron_worst_vin = vecmax(v(ron_in)*(ron ge ron_max_ohm))
print ron_max_ohm ron_worst_vin

* step at each opening edge
* This is the step with the top plate still near vin. A device that takes up charge
* from the top plate after the opening (a dummy switch) looks better here than in the
* converter, where the top plate returns to the threshold before the decisions.
tran 20p 360n 0 50p
meas tran before_0p35 FIND v(top) AT=99.5n
meas tran after_0p35 FIND v(top) AT=108n
meas tran before_0p8 FIND v(top) AT=219.5n
meas tran after_0p8 FIND v(top) AT=228n
meas tran before_1p25 FIND v(top) AT=339.5n
meas tran after_1p25 FIND v(top) AT=348n
let inj_mv_0p35 = (after_0p35 - before_0p35)*1e3
let inj_mv_0p8 = (after_0p8 - before_0p8)*1e3
let inj_mv_1p25 = (after_1p25 - before_1p25)*1e3
print inj_mv_0p35 inj_mv_0p8 inj_mv_1p25

* slope over the span, as a gain error
let inj_slope_pct = (inj_mv_1p25 - inj_mv_0p35)/(1.25 - 0.35)/10
print inj_slope_pct
.endc
.end
