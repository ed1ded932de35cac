#!/usr/bin/env python3
"""logic_flow: routing and timing of the SAR logic's routed layout"""

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
WORK = os.path.join(ROOT, "build", "flow")
RUN = os.path.join("sky130hd", "sar_logic", "base")
RESULTS = os.path.join(WORK, "results", RUN)
REPORTS = os.path.join(WORK, "reports", RUN)
LOGS = os.path.join(WORK, "logs", RUN)

CORNERS = ("slow", "fast")
CONTROL_PORTS = ["track"] + [f"dac[{bit}]" for bit in range(7, -1, -1)] + ["comp_en", "ref_rst", "ref_set"]
NUMBER = r"(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)"

# Dummy loads that the tree builder adds to balance its leaves, whose outputs have no net
DUMMY_LOAD = re.compile(r"^clkload\d+/")


class BenchError(Exception):
    pass


def progress(text):
    print(f"logic_flow: {text}", flush=True)


def need(path):
    if not os.path.isfile(path):
        raise BenchError(f"{os.path.relpath(path, ROOT)} is missing, run 'make flow' first")
    return path


def config_variables():
    """The flow configuration's plain assignments, with $(NAME) expanded from earlier ones and the environment."""
    values = {"PDK_ROOT": os.environ.get("PDK_ROOT", "")}
    with open(need(CONFIG)) as handle:
        for line in handle:
            match = re.match(r"^(?:export\s+)?([A-Z_]+)\s*:?=\s*(.*?)\s*$", line)
            if not match:
                continue
            value = re.sub(r"\$\(([A-Z_]+)\)", lambda ref: values.get(ref.group(1), ref.group(0)), match.group(2))
            values[match.group(1)] = value
    return values


def corner_libraries():
    values = config_variables()
    if not values["PDK_ROOT"]:
        raise BenchError("PDK_ROOT is not set")
    if not os.path.isdir(os.path.join(values["PDK_ROOT"], "sky130A")):
        raise BenchError(f"PDK_ROOT ({values['PDK_ROOT']}) does not hold sky130A")
    libraries = {}
    for corner in CORNERS:
        key = f"{corner.upper()}_LIB_FILES"
        files = values.get(key, "").split()
        if not files:
            raise BenchError(f"flow/config.mk sets no {key}")
        for path in files:
            if "$(" in path or not os.path.isfile(path):
                raise BenchError(f"{key} names {path}, which does not exist")
        libraries[corner] = files
    return libraries


def route_violations():
    """Violations in the detailed router's final report, checked against its last iteration in the log."""
    report = need(os.path.join(REPORTS, "5_route_drc.rpt"))
    log = need(os.path.join(LOGS, "5_2_route.log"))
    with open(report) as handle:
        reported = sum(1 for line in handle if line.startswith("violation type"))
    with open(log) as handle:
        text = handle.read()
    if "Complete detail routing" not in text:
        raise BenchError("the detailed router's log does not show a completed run")
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise BenchError("the detailed router's log holds no violation count")
    if int(counts[-1]) != reported:
        raise BenchError(f"the router's last iteration counts {counts[-1]} violations, its report {reported}")
    return reported


def timing_script(corner, libraries):
    lines = [f"read_liberty {{{path}}}" for path in libraries]
    lines += [
        f"read_db {{{need(os.path.join(RESULTS, '6_final.odb'))}}}",
        "set ::clock_tree_built 1",
        f"read_sdc {{{need(SDC)}}}",
        f"read_spef {{{need(os.path.join(RESULTS, '6_final.spef'))}}}",
        "report_parasitic_annotation -report_unannotated",
        "puts \"check_setup begin\"",
        "check_setup -verbose",
        "puts \"check_setup end\"",
        "puts \"figure setup [sta::worst_slack -max]\"",
        "puts \"figure hold [sta::worst_slack -min]\"",
    ]
    if corner == "slow":
        lines += [
            "foreach port {" + " ".join(CONTROL_PORTS) + "} {",
            "    set path [lindex [find_timing_paths -to [get_ports $port] -path_delay max] 0]",
            "    set arrival [get_property [lindex [get_property $path points] end] arrival]",
            "    puts \"arrival $port $arrival [get_property $path slack]\"",
            "    set edge [expr {max([get_property [get_ports $port] slew_max_rise], "
            "[get_property [get_ports $port] slew_max_fall])}]",
            "    puts \"edge $port $edge $::control_edge\"",
            "}",
        ]
    lines.append("puts \"timing done\"")
    return "\n".join(lines) + "\n"


def corner_timing(corner, libraries, folder):
    script = os.path.join(folder, f"timing_{corner}.tcl")
    log = os.path.join(folder, f"timing_{corner}.log")
    with open(script, "w") as handle:
        handle.write(timing_script(corner, libraries))

    progress(f"timing the routed layout at the {corner} corner ({', '.join(map(os.path.basename, libraries))})")
    started = time.time()
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script],
                            cwd=folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "timing done" not in result.stdout:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise BenchError(f"openroad failed at the {corner} corner (exit {result.returncode}), log {log}:\n{tail}")
    progress(f"{corner} corner timed in {time.time() - started:.1f} s, log {os.path.relpath(log, ROOT)}")
    return parse_timing(corner, result.stdout)


def parse_timing(corner, text):
    errors = [line for line in text.splitlines() if re.match(r"^\s*(Error|\[ERROR)", line)]
    if errors:
        raise BenchError(f"openroad reported at the {corner} corner: {errors[0]}")

    unannotated = re.search(r"Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)", text)
    partial = re.search(r"Found (\d+) partially unannotated drivers\.", text)
    if not unannotated or not partial:
        raise BenchError(f"no parasitic annotation summary at the {corner} corner")
    missing = [pin for pin in unannotated.group(2).split() if not DUMMY_LOAD.match(pin)]
    if missing or int(partial.group(1)):
        raise BenchError(f"drivers without routed parasitics at the {corner} corner: "
                         f"{', '.join(missing) or partial.group(1) + ' partial'}")

    setup_check = re.search(r"check_setup begin\n(.*?)check_setup end", text, re.S)
    if setup_check is None:
        raise BenchError(f"no check_setup result at the {corner} corner")
    if setup_check.group(1).strip():
        raise BenchError(f"check_setup is not clean at the {corner} corner:\n{setup_check.group(1).strip()}")

    figures = {}
    for kind in ("setup", "hold"):
        match = re.search(rf"^figure {kind} {NUMBER}$", text, re.M)
        if not match:
            raise BenchError(f"no {kind} slack in the {corner} corner's log")
        slack = float(match.group(1))
        if abs(slack) > 1e6:
            raise BenchError(f"the {corner} corner's {kind} slack is {slack}, so no path was timed")
        figures[kind] = slack

    arrivals = {}
    for match in re.finditer(rf"^arrival (\S+) {NUMBER} {NUMBER}$", text, re.M):
        arrivals[match.group(1)] = [float(match.group(2)), float(match.group(3))]
    for match in re.finditer(rf"^edge (\S+) {NUMBER} {NUMBER}$", text, re.M):
        if match.group(1) in arrivals:
            arrivals[match.group(1)] += [float(match.group(2)), float(match.group(3))]
    if corner == "slow" and (set(arrivals) != set(CONTROL_PORTS)
                             or any(len(values) != 4 for values in arrivals.values())):
        raise BenchError("the slow corner's log lacks the arrival or the edge at some control outputs")
    return figures, arrivals


def main():
    if shutil.which("openroad") is None:
        raise BenchError("openroad is not on PATH")
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(WORK, "timing")
    os.makedirs(folder, exist_ok=True)

    # Routing
    violations = route_violations()
    progress(f"detailed router's final report read, {violations} violations")
    print(f"route_violations = {violations}", flush=True)

    # Timing, one corner loaded at a time
    libraries = corner_libraries()
    slow_edges = []
    for corner in CORNERS:
        figures, arrivals = corner_timing(corner, libraries[corner], folder)
        if arrivals:
            progress("latest control output arrivals from the clk pin at the slow corner:")
            for port in CONTROL_PORTS:
                arrival, slack, edge, limit = arrivals[port]
                progress(f"  {port:<8} {arrival:6.3f} ns, budget {arrival + slack:6.3f} ns, "
                         f"slack {slack:6.3f} ns, edge {edge:5.3f} ns")
                if edge > limit:
                    slow_edges.append(f"{port} {edge:.3f} ns")
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}", flush=True)
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}", flush=True)

    # The budgets hold only for the SDC's edge at the port
    if slow_edges:
        raise BenchError(f"control outputs slower than the SDC's edge, so their budgets do not hold: "
                         f"{', '.join(slow_edges)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_flow: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
