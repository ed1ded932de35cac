correction_search: code at one input level, for the typical correction

* Held at vin_level from the start, so the second frame after reset sees a
* fully settled top plate. The generator sweeps vin_level with --at.
.include build/flow/sar_logic.spice
.include tb/converter_harness.spice

.param vin_level=0.35
vin vsrc 0 {vin_level}

.control
save v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* KLU and the harness's step grid, as in converter_levels
option klu
tran 50p 0.47u 0 $&max_step

* Read the second frame's word half a cycle after valid rises
meas tran tvalid when v(valid)=0.9 rise=2
let tread = tvalid + 8n
meas tran b7 find v(dout7) at=$&tread
meas tran b6 find v(dout6) at=$&tread
meas tran b5 find v(dout5) at=$&tread
meas tran b4 find v(dout4) at=$&tread
meas tran b3 find v(dout3) at=$&tread
meas tran b2 find v(dout2) at=$&tread
meas tran b1 find v(dout1) at=$&tread
meas tran b0 find v(dout0) at=$&tread
let half = 0.9
let code = 128*(b7 gt half) + 64*(b6 gt half) + 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
print code
.endc
.end
