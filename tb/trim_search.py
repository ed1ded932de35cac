#!/usr/bin/env python3
"""trim_search: comparator trip points over the trim codes"""

import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from crestcolumn import bench
from crestcolumn.levels import MeasurementError
from crestcolumn.trim import CODES, UNTRIMMED, figures_from_offsets, offsets_mv, parse_search

DECK = "trim_search.sp"
LOG = "trim_search.log"
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Windows in uV and bisection steps, each ending on a bracket of 0.1 mV or less
NOMINAL_STEP_UV = 2500
WIDE = (40960, 10)
ENDS = (12800, 8)
NEAR = (6400, 7)
NEIGHBOUR_SEARCHES = 4
BITS = 5
LOWER, UPPER = UNTRIMMED
TOP = CODES - 1

# First decision at the falling edge of C7, read 6 ns later
STOP_NS = 83

# Largest time step. Only the decision's final state is read. Against 20 ps steps, 50 ps
# steps moved the trip points of two samples at tt by up to 0.25 mV, a tenth of the trim
# step, and halve the run time.
STEP_PS = 50


def environment():
    setting = bench.environment()
    setting["label"] = " ".join(filter(None, (setting["corner"], setting["seed"])))
    return setting


CIRCUIT = """\
.param tper={{1/60e6}} tedge=150p tstart=2n
.param vin_uv={midpoint_uv}
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* supplies and reference rails, shared by the DAC and the reference generator
Vdd vdd 0 {{vdd}}
Vrefp_source vrefp_source 0 {{vrefp}}
Rrefp vrefp_source vrefp 20
Vrefn_source vrefn_source 0 {{vrefn}}
Rrefn vrefn_source vrefn 20

* 60 MHz clock through a kit clock buffer; cycle k starts at tstart + k tper
Vclk clk_src 0 PULSE(0 {{vdd}} {{tstart}} {{tedge}} {{tedge}} {{tper/2-tedge}} {{tper}})
Xclk_buffer clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* frame controls: ref_rst in TRACK0, ref_set from TRACK2, track falls and comp_en rises into C7
Vrst rst_src 0 PWL(0 {{vdd}} {{tstart+tper}} {{vdd}} {{tstart+tper+tedge}} 0)
Xrst_buffer rst_src 0 0 vdd vdd ref_rst sky130_fd_sc_hd__buf_2
Vset set_src 0 PWL(0 0 {{tstart+2*tper}} 0 {{tstart+2*tper+tedge}} {{vdd}})
Xset_buffer set_src 0 0 vdd vdd ref_set sky130_fd_sc_hd__buf_2
Ven en_src 0 PWL(0 0 {{tstart+4*tper}} 0 {{tstart+4*tper+tedge}} {{vdd}})
Xen_buffer en_src 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_2
Vtrack track_src 0 PWL(0 {{vdd}} {{tstart+4*tper}} {{vdd}} {{tstart+4*tper+tedge}} 0)
Xtrack_buffer track_src 0 0 vdd vdd track sky130_fd_sc_hd__buf_4

* trim code
Vtrim4 trim4 0 {{bit4*vdd}}
Vtrim3 trim3 0 {{bit3*vdd}}
Vtrim2 trim2 0 {{bit2*vdd}}
Vtrim1 trim1 0 {{bit1*vdd}}
Vtrim0 trim0 0 {{bit0*vdd}}

* input through the source impedance and the switch onto the DAC at the sampling word
Vin vin_source 0 {{vin_uv*1e-6}}
Rin vin_source vin 1k
Xswitch vin top track vdd 0 sample_switch
Vlow dlow 0 0
Vhigh dhigh 0 {{vdd}}
Xdac top dlow dhigh dhigh dhigh dhigh dhigh dhigh dhigh vrefp vrefn vdd 0 cdac

Xdut top clk comp_en ref_rst ref_set trim4 trim3 trim2 trim1 trim0 vrefp vrefn comp vdd 0
+ comparator_unit
"""


def search(half_uv, steps, label):
    """Bisection on the first decision for code around center, in uV."""
    lines = [
        f"* {label}",
        "let measured[code] = 1",
        "set code = \"$&code\"",
        "echo search code $code",
    ]
    for bit in reversed(range(BITS)):
        lines += [
            f"let bit = floor(code/{2 ** bit}) % 2",
            "set bit = \"$&bit\"",
            f"alterparam bit{bit} = $bit",
        ]
    lines += [
        f"let low = center - {half_uv}",
        f"let high = center + {half_uv}",
        "let window_low = low",
        "let window_high = high",
        f"repeat {steps}",
        "  let middle = (low + high)/2",
        "  set middle = \"$&middle\"",
        "  alterparam vin_uv = $middle",
        "  reset",
        f"  tran {STEP_PS}p {STOP_NS}n",
        "",
        "  * read the decision, then return to the const plot that holds the search state",
        "  let last = length(time) - 1",
        "  let supply = v(vdd)[0]",
        "  let state = (v(comp)[last] gt 0.9*supply) - (v(comp)[last] lt 0.1*supply)",
        f"  let short = time[last] lt {STOP_NS - 0.1}e-9",
        "  set state = \"$&state\"",
        "  set short = \"$&short\"",
        "  destroy all",
        "  setplot const",
        "  let failed = failed + $short",
        "  if $state gt 0",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  if $state eq 0",
        "    let undecided = undecided + 1",
        "  end",
        "end",
        "let trips[code] = (low + high)/2",
    ]

    # Report the window and bracket in volts
    for name in ("window_low", "window_high", "low", "high"):
        lines += [f"let volts = {name}*1e-6", f"set {name} = \"$&volts\""]
    lines.append("echo trip $code $window_low $window_high $low $high")
    return lines


def predicted_trip():
    """Window centre for code, interpolated between the measured trips of its half."""
    return [
        f"if code lt {UPPER}",
        f"  let center = trips[0] + (trips[{LOWER}] - trips[0])*code/{LOWER}",
        "else",
        f"  let center = trips[{UPPER}] + (trips[{TOP}] - trips[{UPPER}])*(code - {UPPER})/{TOP - UPPER}",
        "end",
        "let center = floor(center + 0.5)",
    ]


def indent(lines, depth):
    return ["  " * depth + line if line else line for line in lines]


def control(midpoint_uv):
    half_codes = TOP / 2
    untrimmed = f"(trips[{LOWER}] + trips[{UPPER}])/2"
    lines = [
        ".control",
        "set num_threads=1",
        "option noinit",
        "save v(comp) v(vdd)",
        "setplot const",
        f"let trips = vector({CODES})*0",
        f"let measured = vector({CODES})*0",
        "let undecided = 0",
        "let failed = 0",
        "",
    ]

    # Codes either side of the midpoint over the whole expected offset
    for code in UNTRIMMED:
        lines += [
            f"let code = {code}",
            f"let center = {midpoint_uv + round((code - half_codes) * NOMINAL_STEP_UV)}",
            *search(*WIDE, f"code {code}, wide window"),
            "",
        ]

    # Both ends of the range, from the nominal step
    for code in (0, TOP):
        lines += [
            f"let code = {code}",
            f"let center = floor({untrimmed} + {round((code - half_codes) * NOMINAL_STEP_UV)} + 0.5)",
            *search(*ENDS, f"code {code}, window from the nominal step"),
            "",
        ]

    # Predicted best code, from the untrimmed offset and the measured slope
    lines += [
        f"let slope = (trips[{TOP}] - trips[0])/{TOP}",
        f"if slope lt {NOMINAL_STEP_UV // 10}",
        f"  let slope = {NOMINAL_STEP_UV}",
        "end",
        f"let offset = {untrimmed} - {midpoint_uv}",
        f"let candidate = floor({half_codes} - offset/slope + 0.5)",
        "if candidate lt 0",
        "  let candidate = 0",
        "end",
        f"if candidate gt {TOP}",
        f"  let candidate = {TOP}",
        "end",
        "if measured[candidate] eq 0",
        "  let code = candidate",
        *indent(predicted_trip(), 1),
        *indent(search(*NEAR, "predicted best code"), 1),
        "end",
        "",
    ]

    # Neighbours of the best code so far, one a pass
    lines += [
        f"repeat {NEIGHBOUR_SEARCHES}",
        "  let best = -1",
        "  let least = 1e9",
        "  let index = 0",
        f"  repeat {CODES}",
        "    if measured[index] gt 0",
        f"      let distance = abs(trips[index] - {midpoint_uv})",
        "      if distance lt least",
        "        let least = distance",
        "        let best = index",
        "      end",
        "    end",
        "    let index = index + 1",
        "  end",
        "  let candidate = -1",
        "  if best gt 0",
        "    if measured[best - 1] eq 0",
        "      let candidate = best - 1",
        "    end",
        "  end",
        "  if candidate lt 0",
        f"    if best lt {TOP}",
        "      if measured[best + 1] eq 0",
        "        let candidate = best + 1",
        "      end",
        "    end",
        "  end",
        "  if candidate ge 0",
        "    let code = candidate",
        *indent(predicted_trip(), 2),
        *indent(search(*NEAR, "neighbour of the best code"), 2),
        "  end",
        "end",
        "",
        "set undecided = \"$&undecided\"",
        "set failed = \"$&failed\"",
        "echo undecided $undecided",
        "echo failed $failed",
        "echo trim search done",
        ".endc",
    ]
    return lines


def write_deck(path, setting):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    midpoint_uv = round(0.5 * (setting["vrefp"] + setting["vrefn"]) * 1e6)
    lines = [
        "* Comparator trip points over the trim codes",
        f".include {setting['header']}",
        f".include {setting['netlist']}",
        f".include {os.path.join(pdk, STANDARD_CELLS)}",
        "",
        CIRCUIT.format(midpoint_uv=midpoint_uv),
        *control(midpoint_uv),
        ".end",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def main():
    setting = environment()
    deck = os.path.join(setting["folder"], DECK)
    log = os.path.join(setting["folder"], LOG)
    write_deck(deck, setting)

    # Run the whole search in one process, so the mismatch draw holds over every code
    print(f"trim_search {setting['label']}: running ngspice on {deck}", flush=True)
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=setting["folder"],
                                stdout=output, stderr=subprocess.STDOUT)
    print(f"trim_search {setting['label']}: ngspice took {time.monotonic() - start:.0f} s", flush=True)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {log}")

    # Report each code measured, then the figures
    with open(log) as output:
        text = output.read()
    offsets = offsets_mv(parse_search(text), setting["vrefp"], setting["vrefn"])
    for code in sorted(offsets):
        print(f"trim_search {setting['label']}: code {code}, offset {offsets[code]:+.3f} mV")
    values = figures_from_offsets(offsets)
    for name in ("offset_untrimmed_mv", "trim_code", "offset_trimmed_mv", "covered"):
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
