# Design failures

Each failure met while building crestcolumn, with its cause and the fix the design now carries. Figures are from the schematic, run with `signoff sim` on the bench named unless the note says otherwise.

## Co-simulated logic saw an extra clock edge

The SAR logic stepped twice on some clock edges in converter_levels. The input adc_bridge had a band between in_low and in_high, and a clock edge crossing it gave Icarus an unknown value, which it took as a further edge. The bridge now has one threshold at mid-supply, with equal rise and fall delays so that clk and comp keep their analog order (cells/sar_logic_cosim.spice).

## NMOS input pair starved at the low common mode

The first dtsa had an NMOS lvt input pair, as the plan drew it. At 0.555 V common mode the pair has little overdrive, and the first stage discharged its 40 fF nodes too slowly. Three sizings were tried on comparator_decision:

| Attempt | Pair and tail | Result |
|---|---|---|
| 1 | lvt 4/0.5 um, tail 4/0.15 um | tt 4.71 ns at 0.555 V (0.95 ns at 0.8 V), wrong final states at ss_cold |
| 2 | lvt 8/0.25 um, tail 8/0.15 um | tt 2.88 ns at 0.555 V, no decision at 0.555 V at ss_cold |
| 3 | lvt 13.4/0.15 um | wrong final states already at tt |

A bare nfet_01v8_lvt of 16/0.25 um carries 20.7 uA at 0.555 V gate drive at tt and only 4.5 uA at ss_cold. The dtsa was therefore mirrored into a PMOS-input double tail: the first stage charges its nodes up from ground, and pfet hold devices keep the latch nodes high until those nodes rise. Output inverters give the NOR latch the low-resting outputs it expects. Part of the ss_cold failures of attempts 1 and 2 came from the bench fault described below, which was found afterwards.

## Second stage decided on its own mismatch

The first PMOS-input sizing (pair 16/0.35 um, 1/0.15 um hold and latch devices, 2 um second-stage tail) decided in 0.77 ns at tt and 1.04 ns at ss_cold, but trim_search found it wrong under mismatch. Of three samples, two decided 0 with the input 450 mV above the threshold, and one had 51 mV of offset. The latch nfets, stronger than the 1 um hold pfets, pulled the latch nodes down before the integration nodes had moved, so the latch settled on its own device mismatch. Its fast decision times came from the same fault.

The fix weakens the latch against the hold devices: 4/0.15 um hold pfets, 1/0.5 um latch nfets and a 1/0.15 um second-stage tail. A mismatch sweep of the bare dtsa with ideal clock edges, run outside the benches on a copy of the comparator_decision deck (eight seeds, tt), then gave offsets of -2 to 16 mV, set mainly by the pair. The kit's pfet_01v8_lvt has a Vt mismatch coefficient of 10.9 mV um, three times the nfet's, so the pair grew to 45/0.35 um (15.8 um^2 each). At minimum length it still carries enough current at 1.045 V common mode and ss_cold, where a 32/0.5 um pair took 2.7 ns. Two second stages driven directly by the integration nodes through nfets were also tried. Their offsets were small, but the pair's nodes then had to reach the nfet threshold at 1.045 V common mode, which took 3.2 to 3.8 ns at ss_cold.

## Kickback moved the threshold over corners

With a 12 um first-stage tail the comparator decided within 0.2 ns of the evaluate edge, while its inputs were still moving from the pair's turn-on kick (about 16 mV on the top plate and 7 mV on the reference output at tt, measured outside the benches on a copy of the comparator_decision deck). The DAC's top plate answers the kick through its bottom-plate drivers and the reference output through its mostly fixed main-N plates, so the kick reached the two inputs unequally. The bare dtsa has no offset, but in the unit the trip point read -6.4 mV at tt, +0.3 mV at ss_cold and -13.9 mV at ff_hot on comparator_decision. converter_levels then missed the 2 LSB of function_corners, with 2.64 LSB at ss_cold and 2.91 LSB at ff_hot after the typical correction.

These attempts were run outside the benches on copies of the same deck (trip spread from ss_cold to ff_hot):

| Attempt | Change | Spread |
|---|---|---|
| 1 | 0.75 pF on each side of the reference output, so both inputs see about 5.2 pF | 16.2 mV, worse |
| 2 | Dummy lvt pfets, 22/0.35 um, on each input with source and drain on ev_b, then on ev | 21.2 and 15.5 mV, worse |
| 3 | Smaller pair, 24/0.35 and 16/0.35 um | 12.2 and 10.2 mV |
| 4 | First-stage tail 4 um instead of 12 um | 6.6 mV |

A slower first stage integrates after the kick has settled, so the tail was cut to 4 um. It keeps the 45/0.35 um pair, whose mismatch the trim range must cover.

## Reference unsettled at the lowered rails

At ss_cold the 0.555 V common-mode decisions all ended in the wrong state. The bench reaches that common mode by lowering the comparator unit's reference rails to 1.055 and 0.055 V. With only 1.055 V on their sources, the reference generator's pfet drivers settle main-P with a time constant near 14 ns at ss_cold, so the threshold sat at 0.47 V at the first decision. The bench now starts its decisions six cycles later, after the reference has settled. In the converter the rails stay at 1.3 and 0.3 V, where the drivers settle in about 3 ns.

## Correction search lost the high transition

`make correction` stopped with "the sweep does not bracket the edge of code 243" after the comparator's input pair grew. The search started from a grid of plus and minus 4 LSB around the ideal edge, and the larger pair's gate raised the top-plate parasitic, so the raw gain error of about 2.8% put the edge of code 243 beyond it. The first grid now spans plus and minus 16 LSB in 16 steps, which holds the raw gain and offset of every corner.

## Planted tail fault not caught

The tail fault first set the tail to 0.4 um, below the kit's 0.42 um minimum width, so ngspice found no model bin and every run crashed. At 0.42 um the fault slowed the decision to 3.39 ns at tt and 2.53 ns at ff_hot, but at ss_cold and ss_hot some decisions ended in the wrong state, and comparator_decision then voided its run with an error line. A void run counts as a crash, not as a failed row, so the fault was not caught. The bench now reports a wrong final state as a decision time of 1000 ns, which fails the row.

## ngspice control-language traps in the benches

Two habits of the control language broke early benches silently. A `<` or `>` inside `let` or `if` is taken as a redirection, so comparisons are written with `lt` and `gt`. Every `tran` opens a new plot, so vectors computed before it are out of scope afterwards, and the search state is kept in shell variables (`set`) instead.

## Reference output wiring across the rows

The first drawings of the reference generator interleaved main-P and main-N by row, and ran the common top plate along the row gaps or across them. Extraction then put 38 to 47 fF of wiring on the output, on top of the units. The units now alternate by column, so each column's bottom plates are one metal3 piece and the metal4 top-plate strip runs over its own column's plate. The output carries about 108 fF of wiring, of which 89 fF couples nearly equally to main-P and main-N and so hardly moves the midpoint. The rest acts like 10.4 fF to ground on refgen_levels against the extracted cell, which sets the parasitic allowance.

## Metal3 notches between plate bridges

Two separately drawn metal3 bridges beside one top-plate strip left a notch that broke Magic's met3.3c rule. Runs of same-net joins are now painted as one piece, with a corner fill only where all four sites share the net.

## Port labels that were not ports

`label NAME FILL LAYER` makes no port in this Magic (8.3.629), because FILL is read as a font name, and nothing warns. The scripts write `label NAME c LAYER` (or `center`) before `port make`.

## Generator pads and small metal islands in the sense amplifier

Magic's full rules found the tap straps' local interconnect overlap too small (li.5), the generator's metal1 pads on unused pair and dummy gates too small alone (met1.6), the capacitor's metal3 via island under the minimum area (met3.6), and the reset gate pad 0.13 um from a source column (met1.2). The straps were widened, the pads enlarged to 0.32 um squares, the island made 0.6 um square and the pad moved up.

## Unequal and heavy wiring in the sense amplifier

The first drawn dtsa had 16.99 and 16.31 fF of wiring on dip and din, 6.9 fF from dip to tail1, latch-node coupling to ev_b of 2.29 against 0.32 fF, and 2.53 fF between the two 25 um latch tracks, which cost 0.26 ns at ss_cold. The pair's source metal now stops near the tail1 bus (4.55 fF to tail1), the dip and din exits are mirrored, the latch tracks cross on the axis, and the ev_b track runs between them as a shield (0.72 fF).

## Decision bench voided by its own warning

comparator_decision printed "error: trip point ... outside" when a bisection ended at its window's edge. signoff treats any line starting with "error:" as an ngspice error and voids the run, so a fault that moved the trip point would have been a crash and not a catch. The line now says that the decision is counted as wrong, and the row fails through t_decide_ns.

## Unit script called itself

The comparator unit script defined a procedure named `port` inside its namespace, which shadowed Magic's own `port` command, so `port make` called the script's procedure again with the wrong arguments. The procedure is now `label_port`.

## Latch nodes across the whole sense amplifier

The first drawn dtsa placed the second stage on both sides of the input pair, so each latch node ran across the 31 um cell and carried about 9 fF of wiring, three times the schematic's estimate. On the extraction the latch nodes took 1.4 ns to split by 0.3 V at ss_cold against 0.8 ns on the schematic, and comparator_decision read 2.08 ns. The cross-coupled pair, hold pfets, output inverters and reset nfets now sit in one block below the pair, mirrored about the axis, and dip and din drop on metal4 from the capacitor top plates. Each latch node carries 4.2 fF, and the decision at ss_cold took 1.65 ns on the same tree. On the way, metal3 had to keep 1.34 um from the MIM capacitor (capm.11), and the nfet row moved up to clear the substrate tap (licon.14).

## Integration nodes heavier than planned

The drawn wiring added about 16 fF to each first-stage node, so the 4x4 um integration capacitors left about 57 fF where about 40 fF was planned, and the first stage integrated slower. The capacitors are now 3x3 um (about 20 fF), which brings each node back to about 42 fF. The noise estimate barely moved, because it stays far under its limit.

## Comparator offset that followed the DAC drivers

On the extracted unit the trip point at code 16 read -3.9 mV at tt, near 0 at ss_cold and -8.8 mV at ff_hot, a spread of 2.3 LSB, while the reference output itself moved by less than 3 mV. Three changes were tried on comparator_decision, each at tt, ss_cold and ff_hot:

| Attempt | Change | Offset (trip less reference output) over the three corners |
|---|---|---|
| 1 | 1.5 pF more on the reference output (0.75 pF to main-P's plate, 0.75 pF to vrefn), so both inputs see about 5.2 pF | -4.5 to -1.3 mV, no better |
| 2 | Every DAC driver four times the first cut's width | -0.6 to +0.8 mV |
| 3 | DAC drivers sized for equal pfet and nfet time constants of 0.18 ns at ss_cold | -2.3 to -1.3 mV (at every corner, in a .ci/run made before commit 911d34a, whose commit was not recorded) |

The pair's turn-on kick reaches both inputs. The reference output's main-N plates sit on the vrefn rail, but the DAC's bottom plates reach theirs only through the bit drivers, so for the first nanosecond the top plate moves more than the reference, by an amount that grows with the kick's speed at ff_hot. Attempt 1 showed that capacitance alone is not the cause. Low-resistance drivers (attempts 2 and 3) remove most of the spread.

## Trim search too slow on the extraction

Each mismatch sample of trim_search runs 57 transients, and on the extracted unit one sample took 4.3 minutes of CPU, so 40 samples would have taken 22 minutes of the 8 cores. The transients now take steps of up to 50 ps instead of 20 ps. Only the final state of each decision is read, and two samples at tt moved by at most 0.25 mV (a tenth of the trim step) with the same trim codes, in half the time.

## Noise deck stopped at its first step

After the DAC drivers grew, some transients of comparator_noise stopped at their first time point with "timestep too small", at every corner, which voids the run. The same deck with the first-cut DAC ran clean. Gear integration, rshunt, a 5 ps step limit and raised Newton limits (itl3, itl4 and reltol 1e-4) each left failures in at least one case. The deck's transients now start with uic: three cycles of reset and tracking come before the first decision, so the start state does not reach it, and the failing tt case then ran clean with the same noise figure.

## Step out of C7 at ss_cold

With drivers scaled by the bit's weight, the step out of C7 at ss_cold settled in 7.9 ns and was still 2.1 mV off at the C6 decision, because bit 6 drives 0.75 of C6 while bit 7 drives 0.5 of C7, and a pfet is 6.4 times weaker than an nfet of the same width there. Every pfet and nfet now gets the same time constant into its bit's actual load. At 0.5 ns the step still took 5.28 ns, at 0.33 ns it took 3.60 ns. The larger drivers move the reference rails through their 20 Ohm sources (vrefn up 26 mV, vrefp down 19 mV at ss_cold), which the reference generator's output follows to within 0.45 mV by the C6 decision.

## Charge injection against the input

The lvt transmission gate's injection grew with vin by 0.33 to 0.98% over the corners, and raw gain spread from 2.35 to 4.02%. A standard-Vt pfet of 48/0.15 um carries the same Ron with about half the gate area of the lvt 24/0.35 um device, and brought the slope to -0.07 to 0.39%. Half-size dummy switches on the top plate flattened the block bench's slope but made the converter's gain worse by 0.15%, because a dummy takes its charge at the top plate's voltage at the decisions, not at vin, so they were not used. Other pfet and nfet splits were equal or worse, or took Ron over 400 Ohm at ss_cold. The gain still spreads by about 1.4% over the corners, because the switch's overlap and the top plate's fixed parasitic do not follow the MIM capacitors over the capacitor corners.

## Eight levels at ff_hot near the limit

After the typical correction was refitted from the extracted unit, converter_levels read 0.43, 1.29, 1.00 and 1.91 LSB at tt, ss_cold, ss_hot and ff_hot, the last from code 248 at 1.25 V, where the raw gain is highest. The DAC's top-plate wiring estimate of 60 fF also counted the route inside the comparator unit, which its extraction now carries. It was set again from the drawn reference generator's extraction (see cells/cdac.py), to 35 fF, and the correction was refitted. The levels then read 0.76, 1.20, 0.98 and 1.51 LSB in a .ci/run made before commit 911d34a, whose commit was not recorded. The 1 LSB design target is still missed at ss_cold and ff_hot, because the raw gain spreads by 1.45% over the corners.

## Set-type flip-flops over the control outputs' budget

The first pass of the stock flow mapped the bits that reset high (track, ref_rst and dac[6:0]) to set-type flip-flops. Their clock-to-output at ss_n40C_1v60 is 1.37 ns, about 0.5 ns longer than the reset type's, and track and dac[6:0] missed their port budgets by up to 0.45 ns. The flow now keeps set-type flip-flops out of synthesis (DONT_USE_CELLS in flow/config.mk), so synthesis stores those bits inverted in reset-type flip-flops with an inverter after each. The RTL is unchanged, and logic_bench and logic_reset still pass on it.

## Control port edges slower than the budgets assumed

The port budgets were first derived with the top cell's buffers driven by a 0.15 ns edge, but the routed ports showed edges up to 0.41 ns, which the flow's repair leaves alone on an output port. The budgets now take each buffer's delay at a 0.3 ns input edge, and flow/post_cts.tcl sizes each control port's driver to meet that edge. logic_flow fails if any control port's edge is above it.

## Routed logic too slow to simulate

With the routed logic on the kit's cell transistors, converter_levels had not finished its 1.7 us after 30 minutes at tt and stopped at signoff's time-out, against about 4 minutes with the co-simulated RTL. The logic's roughly 1,400 transistors outnumber the analog devices several times, and at 20 ps steps ngspice evaluated them about 85,000 times. The converter decks now use KLU and steps of up to 200 ps between edges (tran 50p, tmax 200p), and the time-step control still resolves every edge. At tt the eight codes matched a run at 50 ps steps exactly, and the run took about 5 minutes. The same setting in the model's clocked frames (outside the benches) moved the sampling residual by up to 1.2 mV against 50 ps steps, and by up to 0.17 mV once chgtol was lowered to 1e-16, so the charge the switch leaves on the top plate is only as accurate as ngspice's charge tolerance allows. The model's frames kept 50 ps steps for that reason, and converter_levels' figures carried an uncertainty of up to about 0.3 LSB from it, until the short-step windows of the next note replaced this setting.

## Sampled charge set by the time step

A review found the sampled top plate moving by -0.27 to +0.62 mV at ss_cold between converter_levels' setting (KLU, steps of up to 200 ps) and a run with 50 ps steps and the default solver. Two frames of converter_levels at tt (0.95 V, then 0.35 V), run outside the benches on a copy of its deck, showed where. Every decision of a frame moved by the same amount as the sampled top plate, and the reference output by less than 0.01 mV, so the error is made at the sampling edge, where the switch's channel charge splits while the top plate barely moves and the step control sees no reason to shorten the step.

| Setting | Sampled top plate against 20 ps steps, default solver |
|---|---|
| KLU, 200 ps | +0.51 and +0.14 mV |
| KLU, 100 ps | +0.51 and -0.05 mV |
| KLU or default solver, 50 ps | +0.12 and -0.30 mV |
| KLU, 200 ps, 20 ps from 0.2 ns before the sampling edge to 3.0 ns after it | -0.009 and +0.010 mV |
| The same, with 20 ps around every evaluating edge too | -0.008 and +0.004 mV |

KLU and the default solver agreed at 50 ps, so the solver was not the cause, and even 50 ps steps everywhere were 0.3 mV off. The converter decks, correction_search, converter_frame and the model's clocked runs now take breakpoints every 20 ps from 0.2 ns before each sampling edge to 3.0 ns after it, and from 0.2 ns before each evaluating edge to 0.6 ns after it (tb/step_grid.spice, written by tb/step_grid.py, and crestcolumn/stepgrid.py), with steps of up to 200 ps elsewhere. trim_search takes the same windows with its 50 ps steps. `make step_check` halves every step limit and compares the continuous figures, and its result is in the datasheet.

## Model's first-decision trip from another circuit

The model read one code above the transistors on 8 of 32 level conversions and never below, and the datasheet blamed a threshold that moved after the first decision. The model took its first-decision trip from comparator_noise's bisection, where the switch opens 1.2 ns before the evaluating edge and comp_en has been high for a cycle. In the converter the switch opens on the edge into C7, with comp_en rising on the same edge, 8.3 ns before the decision. On the redrawn comparator unit at tt the noise circuit put the trip 0.41 mV above mid-rail, and a bisection of the C7 decision in a clocked frame put it 1.73 mV above, so the model's thresholds sat 1.3 mV low and its codes read high. The fine search on transistors then put code 128's edge at 0.801764 V, which the clocked frame's trip places at 0.801733 V.

Logging top minus ref at every decision of a frame against the model's prediction, decision by decision, also showed the threshold of the later decisions moving with the MSB, as the reference output does. The model now takes the first decision's trip and the C6 decision's trips after an MSB of 1 and of 0 from its own clocked runs (crestcolumn/blocks.py, thresholds_circuit), and applies the C6 shift beyond the average drift to every later decision. At tt the shift is +0.07 mV after a 1 and -0.28 mV after a 0. At tt the model then agreed with the transistors on all eight levels. With the clocked frame's trip but no C6 shift it read one level a code low, and with the noise circuit's trip and no shift it read two levels a code high.

## Reference input routed across the evaluate clock

In the first drawing of the comparator unit ref climbed to the input pair on metal4 across the ev_b bus, with 0.93 fF from ev_b to ref against 0.015 fF to inp, and the n-well dropped 2.1 um lower under the middle of the pair only, so six ref-side fingers and four inp-side fingers sat at the near edge. When ev_b fell, ref dropped 0.89 mV and the top plate 0.27 mV at ss_cold, which read as an offset of -1.68 mV at tt. ref now comes down on metal3 beside inp, mirrored about the pair's axis, and the n-well has one straight edge under the whole pair. ev_b couples 0.097 fF to ref and 0.028 fF to inp, clk and comp_en no longer couple to either input, and the comparator's own offset (trip minus ref) moved from -1.68 to -0.64 mV at tt. The opposite finger order balanced ev_b's coupling (0.071 and 0.055 fF) but spread the drain couplings to 2.89 and 3.22 fF, so the existing order was kept.

## Output budgets without the buffers' derate

The control outputs' budgets subtracted the top cell's buffer delays at their slow table values, while the flow's 5% derate applies only inside the block, so the path to a moving bottom plate took 2.31 ns against 2.3 ns at a 0.3 ns input edge. The buffer delays are now derated by 5% and rounded up to 10 ps, which tightens the budgets by 0.03 to 0.04 ns, and the flow then missed setup at the slow corner by 0.020 ns (dac6, dac7 and dac4). A clock tree of clkbuf_16 at both levels (CTS_BUF_LIST) cut the insertion delay by 0.04 ns, and setup now holds at the slow corner by 0.024 ns.

## Co-simulated logic not found under a root with capitals

The first .ci/run of the model's new thresholds failed at every corner: the model's eight-level run decoded no conversion, and the DAC fault could catch nothing. The clone lay in a folder whose name held capitals, and ngspice lowers the case of the RTL image's path in d_cosim's sim_args, so Icarus found no file and the logic never started (ngspice warned of mismatched co-simulator port counts and went on). The model now copies the image into its run folder and names it there, and fails on that warning. converter_levels_cosim, which has no row, still names the image by its absolute path.
