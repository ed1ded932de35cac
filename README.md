# crestcolumn

crestcolumn is one column of an 8-bit, 5 MS/s charge-redistribution SAR ADC for an image-sensor readout, on SKY130. The input is sampled onto the top plate of a MIM capacitive DAC through a CMOS transmission gate. A double-tail comparator compares the top plate with the output of a 5-bit switched-capacitor reference generator, whose trim code cancels the comparator's offset. SystemVerilog SAR logic runs a 12-cycle frame at 60 MHz: four cycles of tracking and eight decisions, MSB first.

```
 vin --[sample_switch]--+-- top --------(+)
                        |                [dtsa]--[output_latch]-- comp --+
                     [cdac]   [refgen]--(-)                              |
                        ^        ^  trim[4:0], vrefp, vrefn              |
                        | d[7:0] |  ref_rst, ref_set                     |
 clk rst_n start --> [sar_logic] -- track, comp_en                       |
                        |  ^---------------------------------------------+
                        +--> dout[7:0], valid
```

## Status

The datasheet, doc/datasheet.md, describes how to use the IP and gives every figure of the specification at every corner, with its source (model, schematic or extracted layout) and the run that made it. In the `.ci/run` of 2026-12-25 on a clean clone of the commit "Model with its own block runs, linearity and spectrum; logic bench, reset test and stock flow; routed logic on transistors in the converter benches", both sign-off configurations ended SIGNOFF PASS, and every row of the specification was met:

- The comparator unit is drawn in Magic and judged on its extraction (signoff/comparator_unit.toml). It passes DRC and LVS, decides within 1.72 ns at 1 mV and has 0.138 mV of input noise at worst.
- The converter (signoff/crestcolumn.toml) runs with the extracted comparator unit, the sample switch and the DAC as schematics with estimated wire loads, and the SAR logic as the stock flow's routed netlist on the kit's cell transistors. The eight levels lie within 0.50 LSB at tt and 1.53 LSB at worst after the typical correction, and the power is 158 uW at tt.
- The Python model, with parameters from its own block runs at each corner, agrees with its own eight-level run within one code, and gives DNL of 0.39 LSB and INL of 0.41 LSB at worst over 100 mismatch draws.
- The logic passes its self-checking bench and reset test in Icarus, and the flow routes it with no violation and no negative slack at the slow and fast Liberty corners with a 5% derate.
- All four planted faults are caught: the narrow comparator tail (decision_time), the trim capacitor wired to the wrong bit (LVS), the 32-unit DAC bit built from 31 units (dnl) and the decision written to the wrong bit (logic_bench).

signoff/pending lists what is still open. Only a last line of SIGNOFF PASS from `signoff` counts as signed off.

## Layout

![Comparator unit](doc/comparator_unit.png)

`make layout` draws the comparator unit with layout/comparator_unit.tcl, which sources one script a block and writes build/layout/comparator_unit.gds (190 by 107.5 um, 20,425 um^2). Every device comes from the kit's generators and every wire is a rectangle. The reference generator is an array of 24 by 20 sites of 2 um MIM units, main-P and main-N interleaved by column about a common centroid, the trim groups at the centre and a ring of dummy units. The sense amplifier's input pair is common-centroid in 24 fingers with dummies at both ends, with the integration capacitors and the second stage mirrored about its axis. `klayout -zz -r layout/render.py -rd gds=build/layout/comparator_unit.gds -rd png=doc/comparator_unit.png` renders the picture above.

## Running it

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and the Icarus bridge, Icarus Verilog, Magic, KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off tool. A run of `signoff` is signed off only when its last line reads SIGNOFF PASS. .ci/run installs the rest on a fresh machine and then runs `make test`.

Convert the eight levels at tt (the main job):

    make levels

Run the Python tests and every sign-off configuration:

    make test

The last lines of `make levels` list the eight conversions: input, code, ideal code and the error after the typical correction. The logic runs there as the routed netlist on the kit's cell transistors (about 5 minutes at tt on one core), and `make levels_cosim` runs the same levels with the RTL co-simulated through d_cosim. Any other bench runs at one corner with `make BENCH CORNER=ss_cold`, for example `make comparator_decision CORNER=ss_cold`, which draws the comparator unit first and simulates its extraction, or `make model CORNER=ff_hot`.

`make flow` runs the SAR logic through the stock OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc) in build/flow, and types the routed netlist out as build/flow/sar_logic.spice, which must equal the committed cells/sar_logic.spice. `make logic_flow` then prints its routing violations and slacks. `make correction` repeats the fine input search at tt and writes tb/correction_tt.txt again (about 20 minutes on eight cores), and must be run whenever a netlist that converter_levels simulates changes. `make crossings` runs the block benches at the crossings, outside CI, and `make plots` draws the datasheet's plots from the last `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block. cdac.spice and refgen.spice are generated by the scripts beside them, sar_logic.spice by sar_logic.py from the flow's results |
| layout/ | One Magic Tcl script a block of the comparator unit, the script that places them, and the picture's renderer |
| rtl/ | SAR logic and its d_cosim wrapper |
| flow/ | Stock flow configuration, constraints and post-tree repair |
| tb/ | Benches, one a row of the specification, plus the block benches and the crossings' configuration |
| crestcolumn/ | The model, and measurement code: level decoding, the typical correction, the trim search, linearity and spectrum |
| tests/ | Python tests, their cases, and the planted faults |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet and its plots with their generator, design review, design failures and the crossings |
