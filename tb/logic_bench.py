#!/usr/bin/env python3
"""logic_bench: SAR logic conversions in Icarus"""

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "rtl/sar_logic.sv"
ECHOED_FAILURES = 40
SIMULATOR_ERROR = re.compile(r"^(error|fatal|internal error|vvp error)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


class Testbench:
    """An Icarus testbench, its summary line and the figure printed from it."""

    def __init__(self, name, figure, summary):
        self.name = name
        self.figure = figure
        self.source = f"tb/{name}.sv"
        self.summary = re.compile(rf"^{name} summary: (\d+) {summary} in (\d+) \w+$")
        self.end = f"end of {name}"


BENCH = Testbench("logic_bench", "failures", "failures")


def parse_log(text, bench):
    """The count from the summary, failing on anything missing, garbled or inconsistent."""
    count = None
    ended = False
    failures = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("failure:"):
            failures += 1
        elif SIMULATOR_ERROR.match(line):
            raise BenchError(f"the simulator reported '{line}'")
        elif line.startswith(f"{bench.name} summary"):
            if count is not None:
                raise BenchError(f"a second summary line '{line}'")
            match = bench.summary.match(line)
            if not match:
                raise BenchError(f"garbled summary line '{line}'")
            count, checked = int(match.group(1)), int(match.group(2))
            if checked == 0:
                raise BenchError("the summary counts no checks")
        elif line == bench.end:
            if count is None:
                raise BenchError(f"'{bench.end}' before the summary")
            ended = True
    if count is None:
        raise BenchError("no summary line; the simulation did not finish")
    if not ended:
        raise BenchError(f"no '{bench.end}' line after the summary")
    if count != failures:
        raise BenchError(f"the summary counts {count}, but {failures} failure lines were printed")
    return count


def folder():
    path = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(path, exist_ok=True)
    return path


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def display_path(path):
    """A path relative to the project's root if it lies inside it."""
    path = os.path.join(ROOT, path)
    inside = os.path.commonpath([ROOT, path]) == ROOT
    return os.path.relpath(path, ROOT) if inside else path


def compile_bench(bench, work, sources=(DESIGN,), options=(), label=""):
    """Compile the testbench and the design from the project's root."""
    stem = f"{bench.name}_{label}" if label else bench.name
    image = os.path.join(work, f"{stem}.vvp")
    if os.path.exists(image):
        os.remove(image)
    compiler = tool("iverilog")
    command = [compiler, "-g2012", "-Wall", "-Wno-timescale", *options, "-s", bench.name, "-o", image,
               bench.source, *sources]
    names = ", ".join(display_path(source) for source in sources)
    print(f"{bench.name}: compiling {bench.source} and {names} with {compiler}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = (result.stdout + result.stderr).strip()
    if output:
        print(output, flush=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise BenchError(f"iverilog failed with exit code {result.returncode}")
    return image


def simulate(bench, image, work):
    """Run vvp, echo its progress and keep the whole output in the log."""
    log = os.path.splitext(image)[0] + ".log"
    failures = 0
    lines = []
    print(f"{bench.name}: running vvp, log in {log}", flush=True)
    started = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen([tool("vvp"), "-n", image], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            lines.append(line)

            # Echo the first failures only, since a broken design fails every cycle
            if line.startswith("failure:"):
                failures += 1
                if failures <= ECHOED_FAILURES:
                    print(line, end="", flush=True)
                elif failures == ECHOED_FAILURES + 1:
                    print(f"{bench.name}: further failures are in the log only", flush=True)
            else:
                print(line, end="", flush=True)
        code = process.wait()
    print(f"{bench.name}: vvp took {time.monotonic() - started:.1f} s", flush=True)
    if code != 0:
        raise BenchError(f"vvp exited with {code}, see {log}")
    return "".join(lines)


def run(bench):
    try:
        work = folder()
        text = simulate(bench, compile_bench(bench, work), work)
        count = parse_log(text, bench)
    except (BenchError, OSError) as error:
        print(f"{bench.name}: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"{bench.figure} = {count}")


if __name__ == "__main__":
    run(BENCH)
