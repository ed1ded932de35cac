#!/usr/bin/env python3
"""logic_reset: SAR logic outputs after reset in Icarus, as RTL and as the routed netlist"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from logic_bench import DESIGN, ROOT, BenchError, Testbench, compile_bench, folder, parse_log, simulate

BENCH = Testbench("logic_reset", "unknown_outputs", "unknown output bits")
ROUTED = os.path.join("build", "flow", "results", "sky130hd", "sar_logic", "base", "6_final.v")
KIT_MODELS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
MODEL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")

# The kit's functional cell models, with one unit of delay in every flip-flop
MODEL_OPTIONS = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    if not os.path.isdir(os.path.join(pdk, "sky130A")):
        raise BenchError(f"PDK_ROOT ({pdk}) does not hold sky130A")
    paths = [os.path.join(pdk, KIT_MODELS, name) for name in MODEL_FILES]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"the kit's cell model {path} is missing")
    return paths


def routed_netlist():
    """The flow's routed netlist, which must be newer than the RTL it was made from."""
    path = os.path.join(ROOT, ROUTED)
    if not os.path.isfile(path):
        raise BenchError(f"{ROUTED} is missing, run 'make flow' first")
    if os.path.getmtime(os.path.join(ROOT, DESIGN)) > os.path.getmtime(path):
        raise BenchError(f"{DESIGN} is newer than {ROUTED}, run 'make flow' again")
    return path


def designs():
    """Each design under test as (label, sources, compiler options)."""
    routed = routed_netlist()
    return [("rtl", (DESIGN,), ()),
            ("routed", (routed, *kit_models()), MODEL_OPTIONS)]


def main():
    try:
        work = folder()
        counts = {}
        for label, sources, options in designs():
            print(f"logic_reset: {label}", flush=True)
            text = simulate(BENCH, compile_bench(BENCH, work, sources, options, label), work)
            counts[label] = parse_log(text, BENCH)
            print(f"logic_reset: {label}, {counts[label]} unknown or wrong output bits", flush=True)
    except (BenchError, OSError) as error:
        print(f"{BENCH.name}: {error}", file=sys.stderr)
        sys.exit(1)

    # Count both designs under the one figure
    print(f"{BENCH.figure} = {sum(counts.values())}")


if __name__ == "__main__":
    main()
