# Crossings

The four sign-off corners pair slow transistors with slow passives at the low supply and fast transistors with fast passives at the high supply. The specification's ranges also allow the crossings below, so the shortest bench of each block was run once at each of them, outside CI, with `make crossings` (configuration tb/crossings.toml). The comparator unit is its extracted layout, the sample switch, the DAC and the reference generator in refgen_levels are schematics. Every figure comes from the crossings run on the design of commit 2fecf1e ("Comparator unit drawn in Magic and judged on its extraction"), whose logs are in build/crossings/CORNER. The crossings were not run again after the comparator unit's input pair was redrawn (commit faabed2).

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_high_supply_cold | ss | 1.89 V | -20 C | high |
| ff_low_supply_hot | ff | 1.71 V | 85 C | low |
| ss_fast_passives | ss | 1.71 V | -20 C | low |
| ff_slow_passives | ff | 1.89 V | 85 C | high |

## Results

| Figure | Bench | Limit | ss_high_supply_cold | ff_low_supply_hot | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|
| Worst switch resistance over 0.25 to 1.35 V | sample_switch | 400 Ohm | 167 Ohm at 1.21 V | 110 Ohm at 1.14 V | 373 Ohm at 1.04 V | 85 Ohm at 1.33 V |
| Charge injection at 0.35, 0.8 and 1.25 V | sample_switch | | -0.52, 0.22, -0.33 mV | -0.77, 0.09, 2.99 mV | 0.25, 0.16, -0.62 mV | -0.63, -0.17, 1.92 mV |
| Injection slope | sample_switch | | 0.02 % | 0.42 % | -0.10 % | 0.28 % |
| Worst decision step to 1 mV, from the driver input | cdac_settle | 5.0 ns | 1.96 ns | 1.54 ns | 1.71 ns | 1.82 ns |
| Error at the decisions | cdac_settle | | 0.09 mV | 0.01 mV | 0.13 mV | 0.01 mV |
| Attenuation a | cdac_settle | | 0.981 | 0.974 | 0.972 | 0.982 |
| Reference midpoint | refgen_levels | | 0.8019 V | 0.7993 V | 0.7993 V | 0.8019 V |
| Reference step and range | refgen_levels | | 2.520 mV, 78.1 mV | 2.508 mV, 77.8 mV | 2.508 mV, 77.7 mV | 2.520 mV, 78.1 mV |
| Decision time, 1 mV overdrive | comparator_decision | 2.5 ns | 1.29 ns | 1.26 ns | 1.64 ns | 1.12 ns |
| Wrong decisions, 0.3 and 1.3 V included | comparator_decision | 0 | 0 | 0 | 0 | 0 |
| Trip point at code 16, from 0.80 V | comparator_decision | | 0.74 mV | -2.38 mV | -1.99 mV | 0.51 mV |

Every block works at every crossing and every figure with a limit meets it, so no crossing became a row of its own and none is listed in signoff/pending. The reference midpoint follows the capacitor corner (0.8019 V with high capacitors, 0.7993 V with low ones) and not the transistors, because the output node's fixed parasitic is a larger share of the divider when the MIM units are small. The trip point follows it.

Not run at the crossings: trim_search, comparator_noise, converter_levels and converter_power, which are not the blocks' shortest benches.
