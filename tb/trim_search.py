#!/usr/bin/env python3
"""trim_search: comparator trip points over the trim codes"""

import os
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from crestcolumn import bench
from crestcolumn.levels import MeasurementError
from crestcolumn.stepgrid import frame_windows, grid_lines
from crestcolumn.trim import CODES, TEMPERATURES, UNTRIMMED, figures_from_search, offsets_mv, parse_search

DECK = "trim_search.sp"
LOG = "trim_search.log"

# Windows in uV (half width) and bisection steps, each ending on a bracket of 0.1 mV. A
# neighbour's window is centred one nominal step from a measured trip, so it is the narrowest.
NOMINAL_STEP_UV = 2500
WIDE = (51200, 10)
NEAR = (1600, 5)
NEIGHBOUR = (800, 4)
HELD = (3200, 6)
NEIGHBOUR_SEARCHES = 4
BITS = 5
LOWER, UPPER = UNTRIMMED
TOP = CODES - 1

# signoff numbers the samples of a draw 1, 2, 3 and so on in SIGNOFF_SEED, plus 10000 times
# the draw's own number (--seed). The held trim code is simulated at the extreme temperatures
# on the first samples of every draw, and on a run without mismatch.
HELD_SAMPLES = 8
DRAW = 10000

# First decision at the falling edge of C7, read 6 ns later
STOP_NS = 83

# Largest time step, with steps of 20 ps at most around the sampling edge (C7's rising
# edge) and the evaluating edge, where the sampled charge and the decision are made. The
# switch's gate falls within 0.5 ns of the edge here, driven from a source through its
# buffer, so the sampling window ends 1.4 ns after it.
LARGEST_STEP = "50p"
SAMPLING_CYCLE = 4
SAMPLING_POINTS = 160


def environment():
    setting = bench.environment()
    setting["label"] = " ".join(filter(None, (setting["corner"], setting["seed"])))
    return setting


def holds_trim(seed):
    if not seed:
        return True
    try:
        return 1 <= int(seed) % DRAW <= HELD_SAMPLES
    except ValueError as error:
        raise MeasurementError(f"SIGNOFF_SEED is not a sample number: '{seed}'") from error


CIRCUIT = """\
.param tper={{1/60e6}} tedge=150p tstart=2n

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

* trim code, set by the search
Vtrim4 trim4 0 {{vdd}}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* input through the source impedance and the switch onto the DAC at the sampling word
Vin vin_source 0 {midpoint}
Rin vin_source vin 1k
Xswitch vin top track vdd 0 sample_switch
Vlow dlow 0 0
Vhigh dhigh 0 {{vdd}}
Xdac top dlow dhigh dhigh dhigh dhigh dhigh dhigh dhigh vrefp vrefn vdd 0 cdac

Xdut top clk comp_en ref_rst ref_set trim4 trim3 trim2 trim1 trim0 vrefp vrefn comp vdd 0
+ comparator_unit
"""


def indent(lines, depth):
    return ["  " * depth + line if line else line for line in lines]


# The code and the input change with alter, which needs no reset. Nothing reloads the
# circuit, so the mismatch draw and a temperature set by option temp hold over the run.
def set_code(vdd):
    """Drive the trim inputs with the bits of code."""
    lines = ["set code = \"$&code\""]
    for bit in reversed(range(BITS)):
        lines += [f"let bit = floor(code/{2 ** bit}) % 2", f"alter vtrim{bit} dc = bit*{vdd}"]
    return lines


def decide():
    """One frame with vin at middle (uV), leaving the first decision in $state."""
    return [
        "alter vin dc = middle*1e-6",
        f"tran 50p {STOP_NS}n 0 $&max_step",
        "",
        "* read the decision, then return to the const plot that holds the search state",
        "let last = length(time) - 1",
        "let supply = v(vdd)[0]",
        "let state = (v(comp)[last] gt 0.9*supply) - (v(comp)[last] lt 0.1*supply)",
        f"let short = time[last] lt {STOP_NS - 0.1}e-9",
        "set state = \"$&state\"",
        "set short = \"$&short\"",
        "destroy all",
        "setplot const",
        "let failed = failed + $short",
        "if $state eq 0",
        "  let undecided = undecided + 1",
        "end",
    ]


def search(half_uv, steps, label, vdd, record="trip"):
    """Bisection on the first decision for code in a window around center, in uV."""
    lines = [f"* {label}", *set_code(vdd)]
    if record == "trip":
        lines += ["let measured[code] = 1", "echo search code $code"]
    lines += [
        f"let low = center - {half_uv}",
        f"let high = center + {half_uv}",
        "let window_low = low",
        "let window_high = high",
        f"repeat {steps}",
        "  let middle = (low + high)/2",
        *indent(decide(), 1),
        "  if $state gt 0",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "end",
    ]
    if record == "trip":
        lines.append("let trips[code] = (low + high)/2")

    # Report the window and bracket in volts
    for name in ("window_low", "window_high", "low", "high"):
        lines += [f"let volts = {name}*1e-6", f"set {name} = \"$&volts\""]
    lines.append(f"echo {record} $code $window_low $window_high $low $high")
    return lines


def midpoint_decision(code, midpoint_uv, vdd):
    return [
        f"let code = {code}",
        *set_code(vdd),
        f"let middle = {midpoint_uv}",
        *decide(),
        "echo midpoint $code $state",
    ]


def best_so_far(midpoint_uv):
    """The measured code whose trip lies nearest the midpoint, in best."""
    return [
        "let best = -1",
        "let least = 1e9",
        "let index = 0",
        f"repeat {CODES}",
        "  if measured[index] gt 0",
        f"    let distance = abs(trips[index] - {midpoint_uv})",
        "    if distance lt least",
        "      let least = distance",
        "      let best = index",
        "    end",
        "  end",
        "  let index = index + 1",
        "end",
    ]


def control(midpoint_uv, vdd, held):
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

    # Code 16 over the whole trim range and beyond
    lines += [
        f"let code = {UPPER}",
        f"let center = {midpoint_uv + NOMINAL_STEP_UV // 2}",
        *search(*WIDE, f"code {UPPER}, wide window", vdd),
        "",
    ]

    # Code 15 one nominal step below code 16's trip
    lines += [
        f"let code = {LOWER}",
        f"let center = trips[{UPPER}] - {NOMINAL_STEP_UV}",
        *search(*NEAR, f"code {LOWER}, window from code {UPPER}", vdd),
        "",
    ]

    # Both ends of the range at the midpoint, one decision each
    for code in (0, TOP):
        lines += [*midpoint_decision(code, midpoint_uv, vdd), ""]

    # Predicted best code, counting nominal steps from the measured code of its half
    lines += [
        f"let below = {midpoint_uv} - trips[{UPPER}]",
        f"let above = trips[{LOWER}] - {midpoint_uv}",
        f"let candidate = {UPPER}",
        "if below gt 0",
        f"  let candidate = {UPPER} + floor(below/{NOMINAL_STEP_UV} + 0.5)",
        "end",
        "if above gt 0",
        f"  let candidate = {LOWER} - floor(above/{NOMINAL_STEP_UV} + 0.5)",
        "end",
        "if below le 0",
        "  if above le 0",
        "    if abs(above) lt abs(below)",
        f"      let candidate = {LOWER}",
        "    end",
        "  end",
        "end",
        "if candidate lt 0",
        "  let candidate = 0",
        "end",
        f"if candidate gt {TOP}",
        f"  let candidate = {TOP}",
        "end",
        "if measured[candidate] eq 0",
        "  let code = candidate",
        f"  if code gt {LOWER}",
        f"    let center = trips[{UPPER}] + (code - {UPPER})*{NOMINAL_STEP_UV}",
        "  else",
        f"    let center = trips[{LOWER}] + (code - {LOWER})*{NOMINAL_STEP_UV}",
        "  end",
        *indent(search(*NEAR, "predicted best code", vdd), 1),
        "end",
        "",
    ]

    # Neighbours of the best code so far, one a pass, a nominal step from its trip
    lines += [
        f"repeat {NEIGHBOUR_SEARCHES}",
        *indent(best_so_far(midpoint_uv), 1),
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
        f"    let center = trips[best] + (code - best)*{NOMINAL_STEP_UV}",
        *indent(search(*NEIGHBOUR, "neighbour of the best code", vdd), 2),
        "  end",
        "end",
        "",
    ]

    # Best code held at the extreme temperatures, in the same run so that the draw holds
    if held:
        lines += [*best_so_far(midpoint_uv), "let code = best", "let center = trips[best]"]
        for name, temperature in TEMPERATURES.items():
            lines += [
                f"option temp={temperature:g}",
                *search(*HELD, f"best code held {name}", vdd, f"held {temperature:g}"),
            ]
        lines.append("")

    lines += [
        "set undecided = \"$&undecided\"",
        "set failed = \"$&failed\"",
        "echo undecided $undecided",
        "echo failed $failed",
        "echo trim search done",
        ".endc",
    ]
    return lines


def write_deck(path, setting, cells, held):
    midpoint_uv = round(0.5 * (setting["vrefp"] + setting["vrefn"]) * 1e6)
    lines = [
        "* Comparator trip points over the trim codes",
        f".include {setting['header']}",
        f".include {setting['netlist']}",
        f".include {cells}",
        "",
        CIRCUIT.format(midpoint=midpoint_uv * 1e-6),
        "* short steps around the sampling and evaluating edges",
        *grid_lines(frame_windows(lambda offset: f"tstart+{SAMPLING_CYCLE + offset:g}*tper", decisions=1,
                                  sampling_points=SAMPLING_POINTS), LARGEST_STEP, setting["step_halved"]),
        "",
        *control(midpoint_uv, setting["vdd"], held),
        ".end",
    ]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def main():
    cells = bench.standard_cells()
    setting = environment()
    held = holds_trim(setting["seed"])
    deck = os.path.join(setting["folder"], DECK)
    log = os.path.join(setting["folder"], LOG)
    write_deck(deck, setting, cells, held)

    # Run the whole search in one process, so the mismatch draw holds over every code
    print(f"trim_search {setting['label']}: running ngspice on {deck}", flush=True)
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=setting["folder"],
                                stdout=output, stderr=subprocess.STDOUT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_search {setting['label']}: ngspice took {time.monotonic() - start:.0f} s, "
          f"{used.ru_utime + used.ru_stime:.0f} CPU-s", flush=True)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {log}")

    # Report each code measured, then the figures
    with open(log) as output:
        found = parse_search(output.read())
    offsets = offsets_mv(found.trips, setting["vrefp"], setting["vrefn"])
    for code in sorted(offsets):
        print(f"trim_search {setting['label']}: code {code}, offset {offsets[code]:+.3f} mV")
    for code, side in sorted(found.sides.items()):
        print(f"trim_search {setting['label']}: code {code}, offset {'above' if side > 0 else 'below'} zero")
    values = figures_from_search(found, setting["vrefp"], setting["vrefn"])
    names = ["offset_untrimmed_mv", "trim_code", "offset_trimmed_mv", "covered"]
    if held:
        names += [f"offset_trimmed_{name}_mv" for name in TEMPERATURES]
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasurementError(f"no trip point with the trim code held for {', '.join(missing)}")
    for name in names:
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
