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

## Results

Every figure below comes from the `.ci/run` on a clean clone of commit ca8f156, in which both sign-off configurations ended SIGNOFF PASS and every row of the specification was met. *Extracted* is the comparator unit's extracted layout alone, *schematic* the whole converter with the extracted comparator unit, the sample switch and the DAC as schematics with estimated wire loads and the routed logic on the kit's cell transistors, and *model* crestcolumn/model.py with parameters from its own block runs. doc/datasheet.md gives every corner.

| Figure | Limit | Worst | Corner | Source | Run |
|---|---|---|---|---|---|
| Decision time at 1 mV overdrive | 2.5 ns max | 1.73 ns | ss_hot | extracted | ca8f156 |
| Input-referred noise, kT/C plus comparator (.noise estimate) | 1.0 mV max | 0.139 mV | ff_hot | extracted | ca8f156 |
| Comparator noise alone (stretch) | 0.5 mV max | 0.130 mV | ff_hot | extracted | ca8f156 |
| Offset after trim, 40 mismatch samples | 2.0 mV max | 1.20 mV | tt | schematic | ca8f156 |
| Offset before trim, 40 samples (reported) | | -9.18 to 13.53 mV | tt | schematic | ca8f156 |
| Trim range covers the offset | every sample | 40 of 40 | tt | schematic | ca8f156 |
| Eight levels after the typical correction | 1 LSB at tt | 0.57 LSB | tt | schematic | ca8f156 |
| Eight levels after the typical correction | 2 LSB max | 1.68 LSB | ff_hot | schematic | ca8f156 |
| Raw gain error (reported) | | 3.23 % | ff_hot | schematic | ca8f156 |
| Power at 5 MS/s | 250 uW max | 171.3 uW | tt | schematic; the logic's cells from the kit's cell netlists, without junction areas or wiring inside the cells, so vdd reads low | ca8f156 |
| Model against transistors, codes | 1 LSB max | 1 LSB | ss_cold, ss_hot, ff_hot | model and schematic | ca8f156 |
| Model against transistors, distance from the model's range (reported) | | 0.59 mV | ff_hot | model and schematic | ca8f156 |
| DNL, 100 mismatch draws | 0.5 LSB max | 0.40 LSB | ss_hot | model | ca8f156 |
| INL, 100 mismatch draws | 1.0 LSB max | 0.37 LSB | ff_hot | model | ca8f156 |
| SNDR at -0.5 dBFS (stretch) | 47 dB min | 48.61 dB | ff_hot | model | ca8f156 |
| Logic bench, failed conversions | 0 | 0 | | RTL | ca8f156 |
| Reset test, unknown outputs, RTL and routed netlist | 0 | 0 | | RTL and routed logic | ca8f156 |
| Routing violations | 0 | 0 | | routed logic | ca8f156 |
| Setup slack, 5% derate | 0 ns min | 0.024 ns | slow Liberty | routed logic | ca8f156 |
| Hold slack, 5% derate | 0 ns min | 0.301 ns | fast Liberty | routed logic | ca8f156 |

All four planted faults are caught in that run: the narrow comparator tail (decision_time), the trim capacitor wired to the wrong bit (LVS), the 32-unit DAC bit built from 31 units (dnl at tt) and the decision written to the wrong bit (logic_bench). signoff/pending lists the parts that are not built yet. Only a last line of SIGNOFF PASS from `signoff` counts as signed off.

## Running it

Convert the eight levels at tt (the main job):

    make levels

Run the Python tests and every sign-off configuration:

    make test

The last lines of `make levels` list the eight conversions: input, code, ideal code and the error after the typical correction. `make test` takes about 25 minutes on eight cores.

### Setup

You need the SKY130 kit (sky130A with sky130_fd_sc_hd), ngspice 45 with d_cosim and the Icarus bridge, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts, GNU make, patch, Python 3.11 or newer, and `signoff`, the project's sign-off tool, on your PATH. Point the project at the kit and the flow, and make the Python environment:

    export PDK_ROOT=/opt/pdk          # the folder that holds sky130A
    export FLOW_HOME=/opt/orfs/flow   # OpenROAD-flow-scripts' flow folder
    python3 -m venv build/venv
    build/venv/bin/pip install -r requirements.txt
    export PATH="$PWD/build/venv/bin:$PATH"

The Makefile and every script that needs the kit stop with an error when PDK_ROOT does not hold sky130A. .ci/run takes PDK_ROOT and FLOW_HOME as this machine installs them (/opt/pdk and /opt/orfs/flow) where they are unset, checks that the simulators, the kit and the flow are there, installs make, patch and git from Debian and the Python packages into build/venv, runs `make test`, and prints its wall time and CPU time.

### Other targets

| Target | What it does |
|---|---|
| `make BENCH CORNER=ss_cold` | Runs one bench at one corner, for example `make comparator_decision CORNER=ss_cold` or `make model CORNER=ff_hot` |
| `make levels_cosim` | The eight levels with the RTL co-simulated through d_cosim |
| `make flow` | The SAR logic through the stock OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc), which writes the routed netlist for ngspice to build/flow/sar_logic.spice |
| `make logic_flow` | The routed logic's violations and slacks |
| `make correction` | The fine input search at tt for codes 13, 128 and 243, which writes tb/correction_tt.txt again. It takes about 40 minutes on eight cores and must be run whenever a netlist that converter_levels simulates changes |
| `make transitions` | The last search's edges against the model's, from the last `make test` |
| `make step_check` | Halves every step limit and compares continuous figures at tt and ff_hot against a tenth of their margin, from the last `make test` (about 35 minutes on eight cores) |
| `make crossings` | The block benches at the crossings of the supply and temperature ranges |
| `make plots` | The datasheet's plots from the last `make test` |

## Layout

![Comparator unit](doc/comparator_unit.png)

`make layout` draws the comparator unit with layout/comparator_unit.tcl, which sources one script a block and writes build/layout/comparator_unit.gds (190 by 107.5 um, 20,425 um^2). Every device comes from the kit's generators and every wire is a rectangle. The reference generator is an array of 24 by 20 sites of 2 um MIM units, main-P and main-N interleaved by column about a common centroid, the trim groups at the centre and a ring of dummy units. The sense amplifier's input pair is common-centroid in 24 fingers with dummies at both ends, with the integration capacitors and the second stage mirrored about its axis. `klayout -zz -r layout/render.py -rd gds=build/layout/comparator_unit.gds -rd png=doc/comparator_unit.png` renders the picture above.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block. cdac.spice and refgen.spice are generated by the scripts beside them, and sar_logic.py writes the routed logic's netlist into build/flow |
| layout/ | One Magic Tcl script a block of the comparator unit, the script that places them, and the picture's renderer |
| rtl/ | SAR logic and its d_cosim wrapper |
| flow/ | Stock flow configuration, constraints and post-tree repair |
| tb/ | Benches, one a row of the specification, plus the block benches, the crossings' configuration and the converter benches' step grid with its generator |
| crestcolumn/ | The model, and measurement code: level decoding, frame decoding, the typical correction, the trim search, the step check, linearity and spectrum |
| tests/ | Python tests, their cases, and the planted faults |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet and its plots with their generator, design review, design failures and the crossings |
