crestcolumn design review
=========================

The architecture was reviewed against the specification and the locked limits before any
circuit was drawn, and a second review of the plan added R10 to R12. R13 records why the
comparator's input pair departs from the plan. R14 to R21 come from the review of the first
converter, which was read, run as a newcomer would and run at ss_cold on inputs that its
benches do not use. R20 sets the logic's timing budget at the analog interface. R22 to R29
come from the review of the signed-off converter, and R30 to R35 from the review of the plan
for the column tile, the fast mode and the on-chip trim search. Each finding below names its
failing case, the fix that the design carries, and the bench or run that shows it. The
status says what the current database shows: *shown* where the named run was made and
holds, *open* where it was made and misses, and *not built yet* where the part that would
show it does not exist.

Unless a status says otherwise, its figures come from the sign-off runs of the .ci/run on a
clean clone of commit ca8f156 (reports build/signoff/comparator_unit and
build/signoff/crestcolumn), in which the comparator unit is its extracted layout, the sample
switch and the DAC are schematics with estimated wire loads, and the SAR logic is the flow's
routed netlist on the kit's cell transistors. That run took 25 min 21 s on eight cores and
144.6 CPU-minutes.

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
     - shown by the model: dnl_lsb 0.40 LSB at worst (ss_hot), the worst of 100 seeded draws of every unit at each corner. The mismatch run of cdac_settle was not made
   * - R2
     - Read as a state table, the frame loads dac[7] on the edge into C7 from a stale
       decision, so 1.0 V converts to 127.
     - high
     - The frame is defined edge by edge, and dout takes {dac[7:1], comp} on the edge out of
       C0.
     - converter_levels (first frame after reset counted), logic_bench
     - shown on converter_levels at tt (all eight levels within 0.57 LSB, the first frame after reset counted) and by logic_bench (0 failures in 772 conversions, 728 with the planted wrong-bit fault)
   * - R3
     - The corner accuracy budget left out quantization, and a correction fitted to integer
       codes adds up to 0.5 LSB more.
     - high
     - The typical correction is fitted to transition voltages from a fine input search at
       tt, and errors are taken from the ideal code's centre.
     - converter_levels at every corner with tb/correction_tt.txt
     - shown: tb/correction_tt.txt refitted by the fine search with the extracted unit and the routed logic, converter_levels within 0.57 LSB at tt and 1.68 LSB at worst (ff_hot). The search ran on the design of commit 0265f1c, whose converter netlist equals that of ca8f156
   * - R4
     - No block run gave the model its gain or mismatch, and a model fitted to
       converter_levels would agree by construction.
     - high
     - The model runs its own block simulations at each corner and its own eight-level
       transistor run.
     - model bench at every corner, sample_switch and cdac_settle
     - shown: the model measures the eight weights, a (0.975 to 0.981), the sampling residual at 0.35, 0.8 and 1.25 V in clocked frames, the reference drift over the eight decisions, the first decision's and the C6 decisions' trips in a clocked frame and the .noise estimate in its own runs at each corner, and agrees with its own eight-level run within 1 code at every corner (0 at tt), no level lying more than 0.59 mV outside the model's range for its code (see R22)
   * - R5
     - After a trip-point search the latch already holds the next decision's sign, so the
       decision-time measure times nothing.
     - medium
     - Each measured decision follows one of the opposite sign at 20 mV, both polarities
       are measured, and a wrong final state fails.
     - comparator_decision at every corner
     - shown: decision times 1.28 ns (tt), 1.64 ns (ss_cold), 1.73 ns (ss_hot) and 1.11 ns (ff_hot) on the extracted unit, no wrong final state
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
     - shown: 40 mismatch samples at tt all covered, untrimmed -9.18 to 13.53 mV, trimmed 1.20 mV at worst (trim_search, extracted unit); midpoint 0.7993 to 0.8019 V at the crossings
   * - R8
     - The top plate leaves the span between the input and the threshold (0.81 V goes to
       0.565 V after the first step).
     - low
     - The comparator decides right with its positive input anywhere from 0.3 to 1.3 V,
       and resolves 1 mV with both inputs at the reference output, where every 1 mV
       decision happens (see R18).
     - comparator_decision, inputs of 0.3 and 1.3 V and trim codes 0, 16 and 31
     - shown: no wrong decision at any corner; the crossings were run before the input pair was redrawn (doc/crossings.md) and not again
   * - R9
     - Integration noise goes as 1/(G Cx), so natural 15 fF first-stage nodes give 0.9 mV
       at ff_hot.
     - medium
     - About 40 fF on each first-stage node, G Cx of at least 97 fF at 85 C. On the drawn
       unit, 3x3 um capacitors and about 16 fF of wiring give about 42 fF.
     - comparator_noise at tt, ss_hot and ff_hot
     - shown: comparator 0.114, 0.124 and 0.130 mV, total 0.121, 0.130 and 0.139 mV at tt, ss_hot and ff_hot (comparator_noise on the extracted unit, .noise estimate)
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
     - shown: every control output and comp is constrained from the clk pin with the tree built, setup slack 0.024 ns at the slow Liberty corner and 1.038 ns at the fast one, with the top cell's buffer delays derated too (R27), and converter_levels runs the routed netlist with each net's routed capacitance (see R20)
   * - R12
     - The model's DNL uses ideal binary weights, so a 32-unit bit built from 31 units
       (missing codes, DNL of -1 LSB) still passes dnl_lsb.
     - high
     - The model measures all eight bit weights from cells/cdac.spice at each corner and
       applies the random mismatch to those weights.
     - model dnl_lsb, planted fault on the 32-unit bit
     - shown: dnl_lsb 0.36 to 0.40 LSB over the corners, and with bit 5 built from 31 units 1.36 LSB at tt (faults check, on the row dnl_typical, which holds dnl at tt alone so that the fault reruns the model at one corner)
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
     - shown as a limitation: the edges of codes 1 and 255 lie at 0.317 and 1.286 V at tt and at 0.319 and 1.281 V at ff_hot, the narrowest (doc/datasheet.md, Input span)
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
     - shown: on the extraction 1.28, 1.64, 1.73 and 1.11 ns at tt, ss_cold, ss_hot and ff_hot, no wrong decision. Before, the schematic read 1.16, 1.74, 1.72 and 0.97 ns at three common modes in 265 s a corner. The new bench took 93 s at tt on the schematic and about 170 s on the extraction (signoff sim, one core)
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
     - open as a design target: the eight levels read 0.57, 1.24, 1.02 and 1.68 LSB at tt, ss_cold, ss_hot and ff_hot, within the 2 LSB limit but over the 1 LSB target at ss_cold, ss_hot and ff_hot. The raw gain spreads from 1.78 to 3.23%, against 0.43%, because the switch's overlap and the top plate's fixed parasitic do not follow the MIM capacitors. The trip point at code 16 reads 0.43 mV at tt on comparator_decision after the input pair was redrawn (R26), and the model carries the injection as gain and bow from three inputs at each corner (0.142, -0.036, 0.089 and 0.456% of gain). The injection slopes and the trip points at the other corners were measured in the run of commit 911d34a and not again. doc/failures.md records the attempts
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
     - shown: setup slack 0.024 ns at ss_n40C_1v60 (the slower of the two 1.60 V files) and 1.038 ns at ff_n40C_1v95, hold 0.632 and 0.301 ns, with a 5% derate, and the budgets now derate the top cell's buffers as well (R27). converter_levels with the routed netlist reads 0.57, 1.24, 1.02 and 1.68 LSB. The margin at the slow corner is thin, and doc/failures.md records how the flip-flops, the port drivers and the clock tree were chosen
   * - R21
     - The planted tail fault narrowed the tail in the schematic only, so once decision time
       is judged on the extraction it would pass or stop LVS.
     - medium
     - The patch narrows the tail in cells/dtsa.spice and in layout/dtsa.tcl, and its build
       step (make layout) redraws the unit, so LVS matches and the extraction carries it.
     - the faults check of signoff/comparator_unit.toml
     - shown: caught by decision_time at three of four corners (wrong or missing decisions at ss_cold, read as 1000 ns, and 2.19 ns at the fourth), with LVS matched on the redrawn unit
   * - R22
     - converter_levels took steps of up to 200 ps, which moved the sampled top plate by -0.27
       to +0.62 mV at ss_cold against 50 ps steps and flipped a code, and the model read one
       code high on 8 of 32 conversions for a cause that the datasheet misnamed.
     - high
     - Breakpoints every 20 ps from 0.2 ns before each sampling edge to 3.0 ns after it and
       from 0.2 ns before each evaluating edge to 0.6 ns after it, with 200 ps steps elsewhere
       (tb/step_grid.spice). The model takes its first-decision trip and the C6 trips from a
       clocked frame instead of the noise circuit, and reports its distance from the
       transistors in volts.
     - make step_check, model agreement_lsb and agreement_mv, make transitions
     - shown: make step_check, outside CI on the design of commit 0265f1c, moved the sampled top plate by at most 0.006 mV and top minus ref at any of 16 decisions by at most 0.015 mV at tt and ff_hot, and the edge of code 13 by 0.027 mV, each under a tenth of its margin (0.168 mV at tt, 0.124 mV at ff_hot; doc/datasheet.md, Simulation step). The model's bias came from its first-decision trip, taken from the noise circuit, where the switch opens 1.2 ns before the decision: that trip lay 1.3 mV below a clocked frame's at tt. With the frame's trip and the C6 trips the model agrees on every level at tt and within one code elsewhere, and agreement_mv is 0, 0.12, 0.20 and 0.59 mV at tt, ss_cold, ss_hot and ff_hot. doc/failures.md records the probe
   * - R23
     - A sample trimmed at 27 C moved its trip by -0.52 mV at -20 C and +0.34 mV at 85 C, which
       no row looked at.
     - medium
     - trim_search reports the trimmed offset at -20 and 85 C with the 27 C code held on its
       first eight samples (offset_trimmed_cold and offset_trimmed_hot, reported). The on-chip
       search that trims again at temperature comes with the fast mode.
     - trim_search at tt
     - shown as reported: on samples 1 to 8 the held code leaves at most 1.35 mV at -20 C and 2.15 mV at 85 C, so the hot end can exceed 2 mV. Open until the on-chip search trims again at temperature (signoff/pending: trim_search_on_chip)
   * - R24
     - No bench looked at the code 127 to 128 edge or at the later decisions' thresholds, which
       move with the MSB.
     - medium
     - A fine search of code 128's edge on transistors at tt (make correction), against the
       model's. The model's later decisions take their threshold from C6 decisions after an
       MSB of each sign.
     - make correction and make transitions
     - shown: code 128's edge lies at 0.801763 V on transistors (search on the design of commit 0265f1c) and at 0.801738 V in the model at tt. The C6 trips give a later-decision shift of +0.07 mV after an MSB of 1 and -0.28 mV after one of 0 at tt. Codes 13 and 243 lie 0.21 and 0.97 mV above the transistors' in the model
   * - R25
     - The drawn unit is 190 um wide, which no column array can take.
     - high
     - Every block drawn in a 40 um tile with global straps, and three abutted tiles checked.
     - the tile's DRC and LVS and the extraction of three tiles
     - not built yet (signoff/pending: layout_sample_switch, layout_cdac, column_tile)
   * - R26
     - The n-well edge of the input pair dropped under the middle of the pair only, and ref
       crossed the ev_b bus (0.93 fF from ev_b to ref against 0.015 fF to inp).
     - medium
     - One straight n-well edge under the whole pair, and ref brought down on metal3 beside
       inp, mirrored about the pair's axis.
     - the extraction's couplings (signoff extract), comparator_decision
     - shown: from ev_b 0.015 and 0.929 fF to inp and ref before, 0.028 and 0.097 fF after;
       from clk 0 and 0.085 fF before, none after; from comp_en 0 and 0.148 fF before, none
       after. The drains' couplings stay balanced (3.08 and 3.03 fF). The comparator's own
       offset moved from -1.68 to -0.64 mV at tt. comparator_decision at tt and ss_cold, with the measures preset before each code and comp loaded by the top cell's buf_1 and 10 fF, decided in 1.28 and 1.64 ns. The extraction was made with signoff extract on the unit before and after the change
   * - R27
     - Drawing bits 1 to 7's mismatch at the wrong scale, a dout that follows dac or clears
       at sampling, a reset test that reads 0.1 ns after reset and output budgets without the
       buffers' derate all passed.
     - medium
     - A mismatch test of every bit's spread and of the coefficient's scaling, model
       constants from the cell writers, dout checked in every cycle, the reset test after
       4 ns and on the routed netlist with the kit's cell models, and a derated buffer
       column in flow/constraint.sdc.
     - pytest, logic_bench, logic_reset and logic_flow, with the mutations named here
     - shown: test_mismatch_every_bit fails on the model's mismatch drawn for a bit as one unit's and as a unit's sigma over the unit count, two mutations run on a copy of crestcolumn/model.py; logic_bench gave 4,895 and 6,128 failures on a dout that follows dac and a dout cleared at sampling, and 728 on the planted fault; logic_reset on the routed netlist gave 254 wrong bits at the old 0.1 ns and 0 at 4 ns; the derated budgets first missed setup by 0.020 ns, and a clkbuf_16 clock tree now leaves 0.024 ns
   * - R28
     - The documents gave different figures for one run and named runs by date, and
       signoff/pending held two rows that were not figures.
     - low
     - Every document names its run by commit, the README opens with a results table and
       the setup commands, the routed logic's netlist is built into build/ by make flow, and
       signoff/pending holds unbuilt parts only.
     - reading the documents against the run they name
     - shown in README.md, doc/datasheet.md, this file and doc/failures.md, which name commits ca8f156 and 0265f1c. Older statuses that were not run again name commit 911d34a or the commit message of their run
   * - R29
     - .ci/run took 28.6 to 30.3 minutes on 8 cores, and trim_search alone about 100
       CPU-minutes.
     - medium
     - .ci/run prints its wall and CPU time. trim_search searches one wide window and narrow
       ones centred on measured trips, and decides the range cover from two decisions.
     - .ci/run's time lines
     - shown: 25 min 21 s and 144.6 CPU-minutes on eight cores for commit ca8f156, of which trim_search took 40.7 CPU-minutes for 40 samples (it took about 100 before), with the trimmed offsets of every sample within one 0.1 mV bracket of the former search on the first four samples
   * - R30
     - The on-chip search's 40 samples on transistors would take 133 CPU-minutes.
     - high
     - trim_search_on_chip runs six fixed samples in CI and all 40 with make.
     - .ci/run's CPU line
     - not built yet (signoff/pending: trim_search_on_chip)
   * - R31
     - Comparator noise can end the on-chip search a code off.
     - low
     - The model runs the search with its noise and reports the fraction beyond 2 mV.
     - the model's search figure
     - not built yet (signoff/pending: trim_search_on_chip)
   * - R32
     - Dropping start during a search leaves a wrong trim code.
     - medium
     - A started search runs its five frames, and only rst_n aborts it.
     - logic_bench
     - not built yet (signoff/pending: trim_search_on_chip)
   * - R33
     - A per-node coupling limit lets a neighbour's data move ref by 3.1 mV.
     - medium
     - A limit on the sum of coupling times swing over both neighbours, 0.39 mV for ref and
       the top plate, and shielded bit-line channels.
     - the extraction of three abutted tiles
     - not built yet (signoff/pending: column_tile)
   * - R34
     - A step rule on codes cannot be met, since a code flips on any small change near an
       edge.
     - medium
     - The rule compares continuous figures (top minus ref at every decision, the sampled
       error, an edge from the fine search) against a tenth of their row's margin in volts.
     - make step_check
     - shown: make step_check compares the sampled error, top minus ref at every decision and an edge of the fine search, and no code
   * - R35
     - The fast mode leaves 13 uW of power margin.
     - low
     - A fast-mode power budget line by line, and the trim and search registers' clock gated
       outside a search.
     - converter_power_fast
     - not built yet (signoff/pending: fast_mode)
   * - R36
     - Cell netlists lack junctions and in-cell wiring, so power reads low; the logic can
       power up where no frame ends.
     - medium
     - Datasheet and README say so; the datasheet asks for rst_n after power-up.
     - doc/datasheet.md and README.md
     - shown in both
