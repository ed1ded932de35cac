# crestcolumn datasheet

crestcolumn is one column of an 8-bit, 5 MS/s charge-redistribution SAR ADC for a CMOS image-sensor readout, on SKY130 (sky130A, sky130_fd_sc_hd). The pixel voltage is sampled onto the top plate of a binary-weighted MIM capacitor DAC through a CMOS transmission gate. A double-tail comparator compares the top plate with the output of a 5-bit switched-capacitor reference generator, whose trim code cancels the comparator's offset. Synthesised SAR logic runs a 12-cycle frame from a 60 MHz clock and makes eight decisions, MSB first.

```
 vin --[sample_switch]--+-- top ---------------(+)
        1 kOhm source   |                       [dtsa]--[output_latch]-- comp --+
                     [cdac]     [refgen]-------(-)                              |
                  8 bits, MIM    5-bit trim, refreshed every frame              |
                        ^              ^                                        |
                        | d[7:0]       | ref_rst, ref_set, trim[4:0]            |
 clk rst_n start --> [sar_logic, routed on sky130_fd_sc_hd] -- track, comp_en   |
                        |  ^----------------------------------------------------+
                        +--> dout[7:0], valid
```

The comparator unit (sense amplifier, output latch, comparator clock and reference generator) is drawn in Magic. The sample switch and the DAC are schematics with estimated wire loads, and the SAR logic is the routed netlist of the kit's stock OpenROAD flow.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | analog in | Input, 0.3 to 1.3 V, from a source of up to 1 kOhm |
| vrefp, vrefn | analog in | Reference rails, 1.3 V and 0.3 V |
| clk | in | 60 MHz clock, 50% duty |
| rst_n | in | Asynchronous reset, active low. Assert it after power-up, because the logic can start in a state that never ends a frame. |
| start | in | Sampled on a rising clk edge in idle. Held high, frames run back to back |
| trim[4:0] | in | Reference generator trim code, static |
| dout[7:0] | out | Code of the last frame, held until the next frame ends |
| valid | out | High for one cycle when dout changes |
| vdd, vss | supply | 1.71 to 1.89 V, -20 to 85 C |

## Operation

A frame takes 12 cycles, so the converter delivers 5 MS/s at 60 MHz. Every register changes on the rising edge of clk, and the comparator decides in the low half of the cycle.

| Cycle | Name | What happens |
|---|---|---|
| 0 | TRACK0 | The switch tracks vin with the DAC at the sampling word 0111_1111. The reference generator's output is reset to vrefn. In idle the logic waits here for start |
| 1 | TRACK1 | The reference reset is released |
| 2 | TRACK2 | ref_set moves main-P and the selected trim plates to vrefp, and the reference settles near 0.8 V |
| 3 | TRACK3 | Tracking continues |
| 4 to 11 | C7 to C0 | The switch opens on the rising edge of C7 and comp_en rises. In each cycle the comparator decides on the falling edge, and the logic keeps or clears the bit under trial on the next rising edge and tries the next bit |

On the rising edge that ends C0, dout takes the code and valid is high for one cycle. With start high, that edge also begins TRACK0 of the next frame. Taking start low stops the converter in TRACK0 after the current frame, and rst_n low returns it there at once. Every output then holds its TRACK0 value, which the reset test checks in every state of the frame.

A setting bit pulls its bottom plate to vrefn, so a code of 0 corresponds to vin near 0.3 V and 255 to vin near 1.3 V. The code is binary, not inverted.

### Timing at the analog interface

The control outputs reach the DAC drivers through kit buffers in the top cell. The flow bounds their arrival at the logic's ports so that each bottom plate starts to move within 2.3 ns of the clk pin's rising edge at the slow Liberty corner (ss, 1.60 V, -40 C, with a 5% derate on the logic and on the top cell's buffers), which leaves 5.0 ns for settling and 1.0 ns of margin before the next decision. comp is constrained to arrive 2.8 ns after the falling edge, the specification's decision time plus the top cell's buffer.

## Driving the input

The input sees the DAC's 5.2 pF through the switch during the four tracking cycles (66.7 ns). With the 1 kOhm source of the benches and the switch's 134 to 373 Ohm, the time constant is 6 to 7 ns, so a full-scale step settles to well under 0.1 LSB. A source of higher impedance, or an input that still moves during TRACK3, adds a signal-dependent error. The input may change freely from C7 to C0, while the switch is open.

The raw full scale is a little smaller than the rail difference, because the top plate's parasitic capacitance attenuates the DAC's steps (a is 0.978 at tt). Inputs in the bottom 15 to 19 mV and the top 10 to 19 mV of the span read 0 and 255. Gain and offset are corrected in the column's digital back end with a two-point correction, as the eight-level figures below assume.

## Supplies, references and trim

vdd supplies every block. The reference rails carry the DAC's and the reference generator's charge and should come from a low-impedance source (the benches use 20 Ohm). The trim code sets the reference output in steps of about 2.5 mV over a range of about 78 mV about 0.8 V. Code 16 is the middle of the range. Choose the code per column at test, from the comparator's measured trip point, as trim_search does in simulation.

## Performance

Unless a row says otherwise, every figure comes from the `.ci/run` on a clean clone of commit ca8f156, through `signoff run signoff/comparator_unit.toml` and `signoff run signoff/crestcolumn.toml` (reports in build/signoff/comparator_unit and build/signoff/crestcolumn). Both ended SIGNOFF PASS. The source column says what was simulated: *extracted* is the comparator unit's extracted layout alone, *schematic* is the whole converter with the extracted comparator unit, the switch and the DAC as schematics and the routed logic on the kit's cell transistors, and *model* is crestcolumn/model.py with parameters from its own block runs at that corner.

Corners: tt is 1.80 V and 27 C, ss_cold 1.71 V and -20 C, ss_hot 1.71 V and 85 C, ff_hot 1.89 V and 85 C, each with the matching passive corner (slow passives with ss, fast with ff). The reference rails are 1.3 V and 0.3 V at every corner.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| Decision time at 1 mV overdrive, worst of trim codes 0, 16 and 31 | 2.5 ns max | 1.28 | 1.64 | 1.73 | 1.11 | extracted | comparator_decision |
| Input-referred noise, kT/C plus comparator (.noise estimate) | 1.0 mV max | 0.121 | | 0.130 | 0.139 | extracted | comparator_noise |
| Comparator noise alone (.noise estimate, stretch) | 0.5 mV max | 0.114 | | 0.124 | 0.130 | extracted | comparator_noise |
| Offset after trim, worst of 40 mismatch samples | 2.0 mV max | 1.20 | | | | schematic (extracted unit) | trim_search |
| Offset before trim, 40 mismatch samples | reported | -9.18 to 13.53 mV | | | | schematic (extracted unit) | trim_search |
| Trim range covers the offset | every sample | 40 of 40 | | | | schematic (extracted unit) | trim_search |
| Offset at -20 C and at 85 C with the 27 C code held, worst of the first 8 samples | reported | 1.35 and 2.15 mV | | | | schematic (extracted unit) | trim_search |
| Eight levels, worst error after the typical correction | 1 LSB at tt, 2 LSB max | 0.57 | 1.24 | 1.02 | 1.68 | schematic | converter_levels |
| Raw gain error | reported | 2.44 % | 1.78 % | 2.16 % | 3.23 % | schematic | converter_levels |
| Power at 5 MS/s, vdd plus both reference rails | 250 uW max | 171.3 | | | | schematic; the logic's cells from the kit's cell netlists, without junction areas or wiring inside the cells, so vdd reads low | converter_power |
| Model against transistors, largest code difference on the eight levels | 1 LSB max | 0 | 1 | 1 | 1 | model and schematic | model |
| Model against transistors, largest distance of a level from the model's range for its code | reported | 0 mV | 0.12 mV | 0.20 mV | 0.59 mV | model and schematic | model |
| DNL, worst of 100 mismatch draws | 0.5 LSB max | 0.38 | 0.39 | 0.40 | 0.36 | model | model |
| INL, worst of 100 mismatch draws | 1.0 LSB max | 0.24 | 0.24 | 0.24 | 0.37 | model | model |
| SNDR at -0.5 dBFS and 1.1 MHz, worst of 100 draws (stretch) | 47 dB min | 49.07 | 49.01 | 49.00 | 48.61 | model | model |
| Logic bench, failed conversions | 0 | 0 | | | | RTL | logic_bench |
| Reset test, outputs unknown or out of TRACK0, RTL and routed netlist | 0 | 0 | | | | RTL and routed logic | logic_reset |
| Routing violations | 0 | 0 | | | | routed logic | logic_flow |
| Setup and hold slack, slow Liberty (ss, 1.60 V, -40 C), 5% derate | 0 ns min | 0.024 and 0.632 | | | | routed logic | logic_flow |
| Setup and hold slack, fast Liberty (ff, 1.95 V, -40 C), 5% derate | 0 ns min | 1.038 and 0.301 | | | | routed logic | logic_flow |

The power splits into 140.4 uW from vdd (analog blocks, the top cell's buffers, the clock buffer and the logic), 23.7 uW from vrefp and 7.2 uW returned into vrefn, which the sum counts at its magnitude. The logic's cells are simulated from the kit's cell netlists, which carry no junction areas and no wiring inside the cells, so the figure leaves out part of the logic's switching power and the chip draws more from vdd. At the slow Liberty corner the control outputs' worst setup slack is 24 ps (dac[7]).

A trimmed offset is set at 27 C. On the first eight samples the code held from 27 C leaves at most 1.35 mV at -20 C and 2.15 mV at 85 C, so a column trimmed once at room temperature can exceed 2 mV at the hot end. The on-chip search, which trims again at temperature, is not built yet.

The model takes these parameters from its own block runs in the same sign-off run:

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Attenuation a | 0.9777 | 0.9805 | 0.9806 | 0.9747 |
| Sampling residual, gain about 0.8 V (%) | 0.142 | -0.036 | 0.089 | 0.456 |
| Sampling residual, bow at the span's ends (mV) | 0.35 | -0.41 | 0.56 | 1.26 |
| First decision's trip in a clocked frame, from 0.8 V (mV) | 1.74 | 2.29 | 2.83 | 1.11 |
| C6 trips after an MSB of 1 and of 0 (V) | 1.045930, 0.557360 | 1.047670, 0.557006 | 1.047330, 0.557338 | 1.042930, 0.557812 |
| Reference drift from C7 to C0 (mV) | 0.24 | 0.16 | 0.23 | 0.26 |
| Noise, comparator and both kT/C terms (mV rms) | 0.123 | 0.105 | 0.131 | 0.140 |

The model's thresholds come from a clocked frame like the converter's, in which the switch opens on the edge into C7 and the first decision follows 8.3 ns later. Earlier the model took its first-decision trip from the noise circuit, where the switch opens 1.2 ns before the decision, and that trip lay 1.3 mV below the converter's at tt, so the model read one code high on 8 of 32 conversions. The decisions after C7 take their threshold from the C6 trips, which move with the MSB as the reference output does. At tt the model now agrees with the transistors on all eight levels. At the other corners one level differs by one code, and no level lies more than 0.59 mV outside the model's input range for the code that the transistors gave.

### Edges on transistors against the model

`make correction` finds code edges by a fine input search on transistors at tt, to 0.02 LSB, and `make transitions` sets them against the model's. The search ran on the design of commit 0265f1c, whose converter netlist equals that of ca8f156, and the model's edges come from the run above.

| Code | Transistors (V) | Model (V) | Model less transistors |
|---|---|---|---|
| 13 | 0.362565 | 0.362773 | +0.21 mV |
| 128 | 0.801763 | 0.801738 | -0.03 mV |
| 243 | 1.239421 | 1.240391 | +0.97 mV |

Codes 13 and 243 set the typical correction (tb/correction_tt.txt). Code 128's edge is the first decision's threshold, and the model places it within 0.03 mV. Near the top of the span the model's edge lies 0.25 LSB high, which its three-point sampling residual does not carry.

### Simulation step

The converter benches take steps of at most 20 ps from 0.2 ns before each sampling edge to 3.0 ns after it and from 0.2 ns before each evaluating edge to 0.6 ns after it, and of at most 200 ps elsewhere. `make step_check` halves both limits and compares continuous figures, each against a tenth of its corner's margin on the eight-level rows of the run above (0.168 mV at tt, 0.124 mV at ff_hot). It ran outside CI on the design of commit 0265f1c.

| Figure | tt, largest move | ff_hot, largest move | Bound |
|---|---|---|---|
| Sampled top plate less the input, two frames (0.95 and 0.35 V) | 0.005 mV | 0.006 mV | a tenth of margin |
| Top minus ref at each of the 16 decisions | 0.011 mV | 0.015 mV | a tenth of margin |
| Edge of code 13 from the fine search | 0.027 mV | not run | a tenth of margin |

The edge moved by less than the search's bracket of 0.08 mV. trim_search takes the same windows with its 50 ps steps. On two samples at tt with every step limit halved its trip points agreed to within their 0.1 mV brackets (one of fourteen moved by one bracket), and every code and offset after trim was the same.

Block figures, from `signoff sim signoff/crestcolumn.toml sample_switch cdac_settle refgen_levels --corner CORNER` on the commit "Comparator unit drawn in Magic and judged on its extraction". These benches were not run again after the comparator unit was redrawn (commit faabed2).

| Figure | tt | ss_cold | Source | Bench |
|---|---|---|---|---|
| Worst switch resistance over 0.25 to 1.35 V | 134 Ohm at 1.18 V | 373 Ohm at 1.04 V | schematic | sample_switch |
| Charge injection at 0.35, 0.8 and 1.25 V | -0.75, -0.08 and 0.82 mV | 0.17, 0.11 and -0.47 mV | schematic | sample_switch |
| Worst decision step to 1 mV, from the driver input (from the clk pin) | 1.65 ns (1.99 ns) | 2.27 ns (2.72 ns) | schematic | cdac_settle |
| Reference midpoint, step and range | 0.8007 V, 2.515 mV, 78.0 mV | 0.8020 V, 2.520 mV, 78.1 mV | schematic | refgen_levels |

### Input span

The eight levels' straight-line fit puts the lower edges of code 1 and code 255 at 0.317 and 1.286 V at tt, 0.315 and 1.290 V at ss_cold, 0.317 and 1.288 V at ss_hot, and 0.319 and 1.281 V at ff_hot (converter_levels, span_low_v and span_high_v). Inputs outside these edges read 0 or 255.

## Plots

![DNL and INL against code](model_linearity.png)

![Spectrum of a near-full-scale sine](model_spectrum.png)

![Decision time at each corner and trim code](decision_time.png)

![Comparator unit layout](comparator_unit.png)

`python3 doc/plots.py` draws the first three from the reports of the last sign-off run in build/signoff, and `klayout -zz -r layout/render.py -rd gds=build/layout/comparator_unit.gds -rd png=doc/comparator_unit.png` draws the layout.

## Limitations

The converter does not cover the whole 0.3 to 1.3 V span, because the top plate's parasitic makes the DAC's step a times the ideal one, so the raw full scale is 2 to 3% short of the rail difference (see Input span above). The raw gain also moves by 1.45% over the corners (1.78 to 3.23%), because the switch's overlap and the top plate's fixed parasitic do not follow the MIM capacitors over the capacitor corners. After the typical correction the eight levels stay within the 2 LSB limit at every corner, but miss the design target of 1 LSB at ss_cold, ss_hot and ff_hot (design review R19).

The logic meets its slow-corner setup budget by 24 ps. A change to the RTL, the constraints or the flow's version can take that away, so rerun `make logic_flow` after any of them.

## What was not run

The following were not run, or were run only in part. Every other figure above comes from the named run.

- The DAC and the sample switch are not drawn. Their figures come from schematics with estimated wire loads, and the top-plate parasitic that sets a is an estimate until the DAC is drawn.
- The SAR logic's layout was checked only by the flow itself (detailed router's DRC report and OpenSTA). Its GDS was not run through the kit's DRC deck, and no LVS was made on it, because the flow's LVS step does not run as installed. Its timing uses the flow's nominal extraction at both Liberty corners, with no minimum or maximum RC and no clock uncertainty.
- The converter benches lump each routed logic net's capacitance to ground, without wire resistance.
- The step check ran at tt and ff_hot on two frames and at tt on the edge of code 13. It was not run at ss_cold or ss_hot, nor on the eight levels themselves, whose codes are not compared (a code flips on any small change near an edge).
- The typical correction and the edges above come from a fine search on the design of commit 0265f1c, not from the CI run, because the search takes about 40 minutes of eight cores. The converter's netlist has not changed since.
- converter_levels_cosim, converter_frame, sample_switch, cdac_settle, refgen_levels and correction_search have no row and do not run in CI. converter_levels_cosim passes its RTL image to ngspice by an absolute path, whose case ngspice lowers, so it runs only from a project root without capitals. The model's own eight-level run copies the image into its run folder instead.
- Noise figures are .noise estimates at the comparator's held integration point. ngspice has no periodic noise analysis, and its devices are silent in transient.
- Mismatch was run only at tt, and only in the comparator unit (trim_search, 40 samples) and in the model's MIM capacitors (100 draws at every corner). The model does not draw transistor mismatch, because the trim cancels the comparator's offset.
- The model's own eight-level run co-simulates the SAR logic as RTL, to keep its run short. converter_levels runs the same levels with the routed logic on transistors.
- Power was simulated at tt only, as the specification asks.
- The block benches ran at the crossings of the supply and temperature ranges before the logic was synthesised (doc/crossings.md). They were not run again after the comparator unit's input pair was redrawn, and the eight levels were not run at the crossings.
- The covered input span was estimated from the eight levels, and `make span` measures it directly by a fine search. That search was not run for this datasheet.
