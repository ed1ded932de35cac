* Reference generator levels, step and settling
.include $ROOT/cells/refgen.spice

* supplies and reference rails
Vdd vdd 0 {vdd}
Vrefp_source vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 20
Vrefn_source vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 20

* frame controls through kit buffers
* Frames of 12 cycles of 16.667 ns start at 20 ns. ref_rst is high for the first cycle,
* ref_set rises two cycles in and falls with the next rising ref_rst.
Vrst rst_in 0 PULSE({vdd} 0 36.667n 100p 100p 183.233n 200n)
Xrst_buffer rst_in 0 0 vdd vdd ref_rst sky130_fd_sc_hd__buf_2
Vset set_in 0 PULSE(0 {vdd} 53.333n 100p 100p 166.567n 200n)
Xset_buffer set_in 0 0 vdd vdd ref_set sky130_fd_sc_hd__buf_2

* trim codes 0, 31, 0, 15, 16, changed 4 ns into each reset
Vtrim4 trim4 0 PWL(0 0 224n 0 224.1n {vdd} 424n {vdd} 424.1n 0 824n 0 824.1n {vdd})
Vtrim3 trim3 0 PWL(0 0 224n 0 224.1n {vdd} 424n {vdd} 424.1n 0 624n 0 624.1n {vdd} 824n {vdd} 824.1n 0)
Vtrim2 trim2 0 PWL(0 0 224n 0 224.1n {vdd} 424n {vdd} 424.1n 0 624n 0 624.1n {vdd} 824n {vdd} 824.1n 0)
Vtrim1 trim1 0 PWL(0 0 224n 0 224.1n {vdd} 424n {vdd} 424.1n 0 624n 0 624.1n {vdd} 824n {vdd} 824.1n 0)
Vtrim0 trim0 0 PWL(0 0 224n 0 224.1n {vdd} 424n {vdd} 424.1n 0 624n 0 624.1n {vdd} 824n {vdd} 824.1n 0)

Xref out ref_rst ref_set trim4 trim3 trim2 trim1 trim0 vrefp vrefn vdd 0 refgen

* comparator input and output wiring stand-in
* 30 fF of comparator input gate, and 10 fF for the drawn cell's output wiring,
* which the schematic no longer carries
Cload out 0 40f

.control
save v(out) v(vrefn)
tran 20p 1015n

* output at the first (75 ns) and last (191.7 ns) decision of each frame
meas tran first0 FIND v(out) AT=95n
meas tran last0 FIND v(out) AT=211.667n
meas tran first31 FIND v(out) AT=295n
meas tran last31 FIND v(out) AT=411.667n
meas tran first0r FIND v(out) AT=495n
meas tran last0r FIND v(out) AT=611.667n
meas tran first15 FIND v(out) AT=695n
meas tran last15 FIND v(out) AT=811.667n
meas tran first16 FIND v(out) AT=895n
meas tran last16 FIND v(out) AT=1011.667n

* pedestal left by the reset switch, just before ref_set rises
meas tran pedestal_out FIND v(out) AT=453n
meas tran pedestal_ref FIND v(vrefn) AT=453n

* levels, taking code 0 after code 31
let mid_v = (last15 + last16)/2
let range_mv = (last31 - last0r)*1e3
let step_mv = range_mv/31
print mid_v step_mv range_mv

* drift of the output between the first and last decision, worst frame
let drift = vector(5)
let drift[0] = abs(last0 - first0)
let drift[1] = abs(last31 - first31)
let drift[2] = abs(last0r - first0r)
let drift[3] = abs(last15 - first15)
let drift[4] = abs(last16 - first16)
let settle_uv = vecmax(drift)*1e6
print settle_uv

* charge kept from the code 31 frame, against code 0 from the operating point
let memory_uv = (last0r - last0)*1e6
print memory_uv

let injection_mv = (pedestal_out - pedestal_ref)*1e3
print injection_mv
.endc
.end
