crestcolumn design review
=========================

The architecture was reviewed against the specification and the locked limits before any
circuit was drawn, and a second review of the plan added R10 to R12. R13 records why the
comparator's input pair departs from the plan. R14 to R21 come from the review of the first
converter, which was read, run as a newcomer would and run at ss_cold on inputs that its
benches do not use. R20 sets the logic's timing budget at the analog interface. Each finding below names its failing case, the fix that the design
carries, and the bench or run that shows it. The status says what the current database
shows: *shown* where the named run was made and holds, *open* where it was made and misses,
and *not built yet* where the part that would show it does not exist.

Unless a status says otherwise, its figures come from the sign-off runs of the .ci/run of 2026-12-25 on a clean clone of the commit "Model with its own block runs, linearity and spectrum; logic bench, reset test and stock flow; routed logic on transistors in the converter benches" (reports build/signoff/comparator_unit and build/signoff/crestcolumn), in which the
comparator unit is its extracted layout, the sample switch and the DAC are schematics
with estimated wire loads, and the SAR logic is the flow's routed netlist on the kit's
cell transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R1
     - A 2 um MIM unit has 1.4% mismatch, so the MSB transition's DNL sigma is 0.23 LSB and
       three sigma exceeds the 0.5 LSB limit.
     - high
     - 3 um units (20 fF, 0.94%), Ct about 5.1 pF. The model draws each unit's mismatch from
       the kit's coefficient.
     - model dnl_lsb at the worst corner, mismatch run of cdac_settle
     - shown by the model: dnl_lsb 0.39 LSB at worst (tt), the worst of 100 seeded draws of every unit at each corner. The mismatch run of cdac_settle was not made
   * - R2
     - Read as a state table, the frame loads dac[7] on the edge into C7 from a stale
       decision, so 1.0 V converts to 127.
     - high
     - The frame is defined edge by edge, and dout takes {dac[7:1], comp} on the edge out of
       C0.
     - converter_levels (first frame after reset counted), logic_bench
     - shown on converter_levels at tt (all eight levels within 0.50 LSB, the first frame after reset counted) and by logic_bench (0 failures in 772 conversions, 728 with the planted wrong-bit fault)
   * - R3
     - The corner accuracy budget left out quantization, and a correction fitted to integer
       codes adds up to 0.5 LSB more.
     - high
     - The typical correction is fitted to transition voltages from a fine input search at
       tt, and errors are taken from the ideal code's centre.
     - converter_levels at every corner with tb/correction_tt.txt
     - shown: tb/correction_tt.txt refitted by the fine search with the extracted unit and the routed logic, converter_levels within 0.50 LSB at tt and 1.53 LSB at worst (ff_hot)
   * - R4
     - No block run gave the model its gain or mismatch, and a model fitted to
       converter_levels would agree by construction.
     - high
     - The model runs its own block simulations at each corner and its own eight-level
       transistor run.
     - model bench at every corner, sample_switch and cdac_settle
     - shown: the model measures the eight weights, a (0.975 to 0.981), the sampling residual at 0.35, 0.8 and 1.25 V in clocked frames, the reference drift over the eight decisions, the first decision's trip point and the .noise estimate in its own runs at each corner, and agrees with its own eight-level run within 1 code at every corner (0 at ss_cold). It reads one code high on 8 of the 32 conversions and never low, about 1 mV of trip point that the comparator gains after its first decision of a frame (doc/datasheet.md)
   * - R5
     - After a trip-point search the latch already holds the next decision's sign, so the
       decision-time measure times nothing.
     - medium
     - Each measured decision follows one of the opposite sign at 20 mV, both polarities
       are measured, and a wrong final state fails.
     - comparator_decision at every corner
     - shown: decision times 1.27 ns (tt), 1.63 ns (ss_cold), 1.72 ns (ss_hot) and 1.10 ns (ff_hot) on the extracted unit, no wrong final state
   * - R6
     - At ss_cold the switch reaches about 3.5 kOhm near 1.0 V, leaving 1.6 LSB after a
       0.3 V to 0.99 V step.
     - high
     - Transmission gate of an lvt 24/0.15 um nfet and a standard-Vt 48/0.15 um pfet,
       under 400 Ohm over 0.25 to 1.35 V at ss_cold, and four tracking cycles.
     - sample_switch at ss_cold, converter_levels with 0.6 V steps
     - shown: worst Ron 373 Ohm at 1.04 V at ss_cold and 134 Ohm at 1.18 V at tt (sample_switch, signoff sim on the commit "Comparator unit drawn in Magic and judged on its extraction", blocks unchanged since), at most 373 Ohm at the crossings
   * - R7
     - The 3 fF unit that a 2.5 mV step needs can't be drawn, and mixed plate sizes drift
       over the capacitor corners.
     - high
     - About 400 equal 2 um units, main-N reduced by the output parasitic, trim bench loaded
       by the switch and the DAC.
     - trim_search at tt, reference midpoint at the crossings
     - shown: 40 mismatch samples at tt all covered, untrimmed -11.12 to 13.64 mV, trimmed 1.27 mV at worst (trim_search, extracted unit); midpoint 0.7993 to 0.8019 V at the crossings
   * - R8
     - The top plate leaves the span between the input and the threshold (0.81 V goes to
       0.565 V after the first step).
     - low
     - The comparator decides right with its positive input anywhere from 0.3 to 1.3 V,
       and resolves 1 mV with both inputs at the reference output, where every 1 mV
       decision happens (see R18).
     - comparator_decision, inputs of 0.3 and 1.3 V and trim codes 0, 16 and 31
     - shown: no wrong decision at any corner or crossing
   * - R9
     - Integration noise goes as 1/(G Cx), so natural 15 fF first-stage nodes give 0.9 mV
       at ff_hot.
     - medium
     - About 40 fF on each first-stage node, G Cx of at least 97 fF at 85 C. On the drawn
       unit, 3x3 um capacitors and about 16 fF of wiring give about 42 fF.
     - comparator_noise at tt, ss_hot and ff_hot
     - shown: comparator 0.114, 0.124 and 0.130 mV, total 0.121, 0.130 and 0.138 mV at tt, ss_hot and ff_hot (comparator_noise on the extracted unit, .noise estimate)
   * - R10
     - Decision time and input noise must hold on the extracted comparator, but the drawn
       unit's configuration of kind analog was planned with one row, so a layout that
       slows ss_cold from 2.3 to 2.8 ns could pass.
     - high
     - The analog configuration holds decision_time at every corner and input_noise at tt,
       ss_hot and ff_hot on the extraction. The schematic keeps its wire-load estimates
       wherever it is still simulated.
     - signoff/comparator_unit.toml on the extracted netlist
     - shown: DRC and LVS pass, decision_time and input_noise met on the extraction, SIGNOFF PASS
   * - R11
     - No row times the synthesised logic at the analog interface. Routed logic that moves
       the MSB plate 4.5 ns after clk leaves about 1.7 LSB of settling error while register
       slack stays positive.
     - high
     - The flow constrains the latest arrival of the control outputs and of comp from the
       clk pin, clock tree included, and converter_levels applies the routed output delays.
     - logic_flow, converter_levels with routed delays
     - shown: every control output and comp is constrained from the clk pin with the tree built, setup slack 0.009 ns at the slow Liberty corner and 1.070 ns at the fast one, and converter_levels runs the routed netlist with each net's routed capacitance (see R20)
   * - R12
     - The model's DNL uses ideal binary weights, so a 32-unit bit built from 31 units
       (missing codes, DNL of -1 LSB) still passes dnl_lsb.
     - high
     - The model measures all eight bit weights from cells/cdac.spice at each corner and
       applies the random mismatch to those weights.
     - model dnl_lsb, planted fault on the 32-unit bit
     - shown: dnl_lsb 0.37 to 0.39 LSB over the corners, and with bit 5 built from 31 units 1.34 to 1.40 LSB at every corner (faults check)
   * - R13
     - The plan's NMOS input pair has too little overdrive at 0.555 V common mode. At
       ss_cold a 16/0.25 um lvt device carries 4.5 uA there, and the first dtsa took
       4.7 ns at tt and ended in the wrong state at ss_cold. A PMOS pair instead needs
       three times the area for the same offset, because the kit's lvt pfet mismatch is
       10.9 mV um, and its second stage must not decide on its own mismatch.
     - high
     - A PMOS-input double tail: pfet_01v8_lvt 45/0.35 um pair (15.8 um^2 a device),
       integration nodes reset to ground with 40 fF on each as R9 asks, 4 um hold pfets
       against 1/0.5 um latch nfets and a 1 um second-stage tail, and output inverters
       so that the NOR latch keeps its low-resting inputs.
     - comparator_decision at every corner and three common modes, trim_search,
       comparator_noise
     - shown on the extracted unit: see R5, R7, R8 and R9
   * - R14
     - At ss_cold the step out of C7 was still about 1.5 mV from its final value at the C6
       decision, because bit 6 rose through a pfet about four times slower than the nfet
       that dropped bit 7, and cdac_settle timed bit 7 alone against a stand-in load.
     - high
     - Each bit's pfet and nfet get equal time constants into the bit's load at the high
       capacitor corner, 0.18 ns at ss_cold. cdac_settle makes the real steps of two frames
       (every decision 1, then every decision 0) from the clk pin through flip-flops and
       the kit buffers, with the comparator unit and the switch on the top plate.
     - cdac_settle at ss_cold and at the crossings
     - shown: worst decision step settled to 1 mV 2.27 ns after the driver input and 2.72 ns after the clk pin at ss_cold, 0.08 mV from its final value at the decisions (cdac_settle, signoff sim on the commit "Comparator unit drawn in Magic and judged on its extraction", blocks unchanged since); 1.54 to 1.96 ns at the crossings
   * - R15
     - The raw full scale does not cover the input span: at tt the edge of code 1 was at
       0.318 V and that of code 255 at 1.283 V.
     - low
     - No design change. The top plate's parasitic sets the attenuation a below 1, so the
       raw full scale is a times the rail difference. The covered span is estimated at
       every corner from the straight-line fit of the eight levels and stated in the
       README as a limitation.
     - converter_levels (span_low_v, span_high_v) at every corner
     - shown as a limitation: the edges of codes 1 and 255 lie at 0.314 and 1.286 V at tt and at 0.317 and 1.280 V at ff_hot, the narrowest (doc/datasheet.md, Input span)
   * - R16
     - Review statuses quoted an earlier design (decision times of 1.09 and 1.47 ns, an
       untrimmed offset of -21.0 to 5.8 mV).
     - low
     - Every status in this table and every figure in the README names the run that made it.
     - reading this table against the named runs' reports
     - shown: the statuses above were rewritten from the runs named at the top
   * - R17
     - Three decks included the standard cells by an absolute path to the kit.
     - low
     - The decks leave the standard cells to signoff, which supplies them from $PDK_ROOT.
       The trim search's own deck takes them from $PDK_ROOT.
     - every bench in the runs named at the top
     - shown in the named runs; a run with the kit at another path was not made
   * - R18
     - The decision bench reached 0.555 and 1.045 V only by moving the unit's rails, which
       never happens in a conversion, spent two thirds of its 265 s a corner there, and did
       not time a 1 mV decision right after the 250 mV step out of C7.
     - medium
     - The trim is set to codes 0, 16 and 31 in turn. At each, the trip point is bisected
       over plus and minus 20 mV in nine steps, then trip - 250 mV, trip + 1 mV (timed),
       trip + 250 mV, trip - 1 mV (timed), 1.3 V and 0.3 V are decided. A trip point at the
       window's edge or any wrong decision fails the row.
     - comparator_decision at every corner
     - shown: on the extraction 1.27, 1.63, 1.72 and 1.10 ns at tt, ss_cold, ss_hot and ff_hot, no wrong decision. Before, the schematic read 1.16, 1.74, 1.72 and 0.97 ns at three common modes in 265 s a corner. The new bench took 93 s at tt on the schematic and about 170 s on the extraction (signoff sim, one core)
   * - R19
     - Raw gain moved from +2.13 to +3.47% and the trip point from +2.7 to -3.9 mV over the
       corners, leaving 0.29 LSB of margin at ss_cold before extraction.
     - high
     - The switch's pfet is a standard-Vt 48/0.15 um device, whose channel and overlap
       charge grows less with vin than the lvt 24/0.35 um device's. The DAC drivers hold
       the bottom plates against the comparator's turn-on kick (0.18 ns time constants),
       which removed most of the comparator's offset drift on the extraction. The typical
       correction was refitted from the extracted unit.
     - converter_levels at every corner, sample_switch, comparator_decision
     - open as a design target: the eight levels read 0.50, 1.19, 0.98 and 1.53 LSB at tt, ss_cold, ss_hot and ff_hot, within the 2 LSB limit but over the 1 LSB target at ss_cold and ff_hot. The injection slope fell from 0.66 to 0.17% at tt and from 0.33 to -0.07% at ss_cold, but the raw gain still spreads from 1.94 to 3.06%, against 0.43%, because the switch's overlap and the top plate's fixed parasitic do not follow the MIM capacitors. The trip point at code 16 reads -0.43, 1.06, 0.90 and -2.62 mV, of which the reference output at code 16 accounts for 1.15, 2.32, 2.39 and -0.30 mV. The model carries the injection as gain and bow from three inputs at each corner (0.146, -0.010, 0.104 and 0.449% of gain). doc/failures.md records the attempts
   * - R20
     - At the slow Liberty corner that covers 1.71 V (1.60 V), a set-type flip-flop takes 1.0
       to 1.36 ns from clock to output, and with the clock and output buffers the path to the
       DAC gates takes 1.4 to 1.9 ns before the derate, against 1.5 ns planned.
     - high
     - The clk pin to moving bottom plates gets 2.3 ns at the slow Liberty corner, then 5.0 ns
       of settling at ss_cold and 1.0 ns of margin. Each control output port is bounded at 2.3
       ns less its top-cell buffer's delay and 0.1 ns for the driver (1.59 to 1.78 ns), comp
       arrives 2.8 ns after the falling edge, and the flow keeps set-type flip-flops out, so
       the bits that reset high are stored inverted in reset-type ones.
     - logic_flow setup slack with the output constraints, converter_levels with the routed
       netlist on transistors
     - shown: setup slack 0.009 ns at ss_n40C_1v60 (the slower of the two 1.60 V files) and 1.070 ns at ff_n40C_1v95, hold 0.594 and 0.325 ns, with a 5% derate. The latest control output (dac[6]) arrives at 1.661 ns against 1.670 ns. converter_levels with the routed netlist reads 0.50, 1.19, 0.98 and 1.53 LSB. The margin at the slow corner is thin, and doc/failures.md records how the flip-flops and the port drivers were chosen
   * - R21
     - The planted tail fault narrowed the tail in the schematic only, so once decision time
       is judged on the extraction it would pass or stop LVS.
     - medium
     - The patch narrows the tail in cells/dtsa.spice and in layout/dtsa.tcl, and its build
       step (make layout) redraws the unit, so LVS matches and the extraction carries it.
     - the faults check of signoff/comparator_unit.toml
     - shown: caught by decision_time, 3.86 ns at ss_hot and three of four corners over the limit, with LVS matched on the redrawn unit

