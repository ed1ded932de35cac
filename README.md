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

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vin | in | Analog input, 0.3 to 1.3 V |
| vrefp, vrefn | in | Reference rails, 1.3 and 0.3 V at every corner |
| clk | in | 60 MHz, 50% duty |
| rst_n | in | Asynchronous reset, active low |
| start | in | Sampled on a rising edge. Held high, frames run back to back at 5 MS/s |
| trim[4:0] | in | Reference generator trim code |
| dout[7:0], valid | out | Code and its strobe |
| vdd, vss | supply | 1.71 to 1.89 V |

## Results

The comparator unit (sense amplifier, output latch, comparator clock and reference generator) is drawn in Magic and judged on its extraction. The sample switch and the DAC are schematics with estimated wire loads. Every figure below comes from the `.ci/run` of 2026-12-25 on a clean clone of the commit "Comparator unit drawn in Magic and judged on its extraction" (17 min 52 s on eight cores), through `signoff run signoff/comparator_unit.toml` and `signoff run signoff/crestcolumn.toml`, whose reports are build/signoff/comparator_unit/spec/table.md and build/signoff/crestcolumn/spec/table.md. Where a figure comes from another run, its row says so.

| Row | Bench | Netlist | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| Decision time, 1 mV overdrive, worst of trim codes 0, 16 and 31 | comparator_decision | extracted unit | 2.5 ns | 1.27 | 1.63 | 1.72 | 1.10 |
| Input noise, kT/C plus comparator (.noise estimate) | comparator_noise | extracted unit | 1.0 mV | 0.121 | | 0.130 | 0.138 |
| Comparator noise alone (.noise estimate) | comparator_noise | extracted unit | 0.5 mV | 0.114 | | 0.124 | 0.130 |
| Offset after trim, worst of 40 mismatch samples | trim_search | extracted unit | 2.0 mV | 1.27 | | | |
| Offset before trim, 40 mismatch samples | trim_search | extracted unit | reported | -11.12 to 13.64 mV | | | |
| Trim range covers the offset | trim_search | extracted unit | every sample | 40 of 40 | | | |
| Eight levels, worst error after the typical correction | converter_levels | extracted unit, schematic switch and DAC | 1 LSB at tt, 2 LSB | 0.76 | 1.20 | 0.98 | 1.51 |
| Raw gain error | converter_levels | extracted unit, schematic switch and DAC | reported | 2.28 % | 1.78 % | 1.94 % | 3.23 % |
| Power at 5 MS/s, analog part only (analog_uw) | converter_power | extracted unit, schematic switch and DAC | 250 uW in all | 71.8 | | | |

The comparator unit passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, and both planted faults of its configuration are caught: the tail at a tenth of its width misses decision_time (3.86 ns at ss_hot), and the trim group wired to the wrong bit fails LVS. signoff marks the converter's rows "on the schematic" because their cell, the DAC, is not drawn, although the comparator unit in them is its extraction.

The power row stays open until the synthesised logic runs on transistors, because the co-simulated RTL draws no current. Until then converter_power prints only the analog part. The model, the logic bench, reset test and flow, and the datasheet are not built yet, and their rows are listed in signoff/pending.

Block benches without a row, run with `signoff sim signoff/crestcolumn.toml sample_switch cdac_settle refgen_levels --corner CORNER` on the same commit (schematic switch and DAC with the extracted comparator unit, and the reference generator's schematic in refgen_levels):

| Figure | Bench | tt | ss_cold |
|---|---|---|---|
| Worst switch resistance over 0.25 to 1.35 V | sample_switch | 134 Ohm at 1.18 V | 373 Ohm at 1.04 V |
| Charge injection at 0.35, 0.8 and 1.25 V | sample_switch | -0.75, -0.08 and 0.82 mV | 0.17, 0.11 and -0.47 mV |
| Injection slope against the input | sample_switch | 0.17 % | -0.07 % |
| DAC attenuation a | cdac_settle | 0.978 | 0.980 |
| Worst decision step to 1 mV, from the driver input (from the clk pin) | cdac_settle | 1.65 ns (1.99 ns) | 2.27 ns (2.72 ns) |
| Reference midpoint, step and range | refgen_levels | 0.8007 V, 2.515 mV, 78.0 mV | 0.8020 V, 2.520 mV, 78.1 mV |

Each block's shortest bench was also run once at the crossings of the specification's ranges, outside CI. doc/crossings.md records every figure.

## Limitations

The converter does not cover the whole 0.3 to 1.3 V span. The top plate's parasitic capacitance makes the DAC's step a times the ideal one (a is 0.978 at tt), so the raw full scale is about 2 to 3% smaller than the rail difference, and inputs just inside the span's ends read 0 or 255. The covered span, from the straight-line fit of the eight levels (converter_levels, span_low_v and span_high_v), is:

| Corner | Edge of code 1 | Edge of code 255 |
|---|---|---|
| tt | 0.316 V | 1.286 V |
| ss_cold | 0.314 V | 1.289 V |
| ss_hot | 0.314 V | 1.288 V |
| ff_hot | 0.319 V | 1.280 V |

`make span CORNER=ss_cold` measures the two edges directly by a fine input search, which takes several minutes on eight cores. It was not run for the table above.

The raw gain moves by 1.45% over the corners (1.78 to 3.23%) against a budget of 0.43%, because the switch's overlap capacitance and the top plate's fixed parasitic do not track the MIM capacitors over the capacitor corners. The eight levels still meet their limit at every corner after the typical correction.

## Layout

![Comparator unit](doc/comparator_unit.png)

`make layout` draws the comparator unit with layout/comparator_unit.tcl, which sources one script a block and writes build/layout/comparator_unit.gds (190 by 107.5 um, 20,425 um^2). Every device comes from the kit's generators and every wire is a rectangle. The reference generator is an array of 24 by 20 sites of 2 um MIM units, main-P and main-N interleaved by column about a common centroid, the trim groups at the centre and a ring of dummy units. The sense amplifier's input pair is common-centroid in 24 fingers with dummies at both ends, with the integration capacitors and the second stage mirrored about its axis. `klayout -zz -r layout/render.py -rd gds=build/layout/comparator_unit.gds -rd png=doc/comparator_unit.png` renders the picture above.

## Running it

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and the Icarus bridge, Icarus Verilog, Magic and KLayout, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off tool. A run of `signoff` is signed off only when its last line reads SIGNOFF PASS. .ci/run installs the rest on a fresh machine and then runs `make test`.

Convert the eight levels at tt (the main job):

    make levels

Run the Python tests and every sign-off configuration:

    make test

The last lines of `make levels` list the eight conversions: input, code, ideal code and the error after the typical correction. Any other bench runs at one corner with `make BENCH CORNER=ss_cold`, for example `make comparator_decision CORNER=ss_cold`, which draws the comparator unit first and simulates its extraction. `make correction` repeats the fine input search at tt and writes tb/correction_tt.txt again, and must be run whenever a netlist that converter_levels simulates changes. `make crossings` runs the block benches at the crossings, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block. cdac.spice and refgen.spice are generated by the scripts beside them |
| layout/ | One Magic Tcl script a block of the comparator unit, the script that places them, and the picture's renderer |
| rtl/ | SAR logic and its d_cosim wrapper |
| tb/ | Benches, one a row of the specification, plus the block benches and the crossings' configuration |
| crestcolumn/ | Measurement code: level decoding, the typical correction and the trim search |
| tests/ | Python tests, their cases, and the planted faults |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Design review, design failures, the crossings and the layout picture |
