"""Breakpoints that hold the time step short around sampling and evaluating edges"""

# Windows from 0.2 ns before the clock pin's edge, counted in points of the halved
# grid (10 ps): 3.2 ns around a sampling edge and 0.8 ns around an evaluating edge
LEAD = "0.2n"
HALF_GRID = "10p"
SAMPLING_POINTS = 320
DECISION_POINTS = 80
LARGEST_STEP = "200p"

HEADER = [
    "* ngspice ends a time step at every corner of a PWL source, so steps stay at or",
    "* below 20 ps in each window, from 0.2 ns before a sampling or evaluating edge.",
    "* Elsewhere they stay at or below max_step. step_halved=1 halves both limits for",
    "* the step check: it brings the odd points of vgrid_half in from beyond the end of",
    "* every run.",
]


def frame_windows(sampling_edge, decisions=8, sampling_points=SAMPLING_POINTS):
    """Windows of one frame: the sampling edge and the evaluating edge of each decision.

    sampling_edge is a function of a cycle offset that returns the edge's time as an
    expression; evaluating edges fall half a cycle after each decision cycle's start.
    """
    windows = [(sampling_edge(0), sampling_points)]
    windows += [(sampling_edge(decision + 0.5), DECISION_POINTS) for decision in range(decisions)]
    return windows


def grid_lines(windows, largest_step=LARGEST_STEP, step_halved=0):
    """Two PWL sources with a corner every 20 ps in each window, and every 10 ps when halved.

    windows holds (start, points): start is a SPICE expression for the clock pin's edge. A
    deck's step_halved is set again by signoff's parameters after it, while a command
    bench, which includes those parameters first, passes its own.
    """
    even, odd = ["0 0"], ["0 0"]
    for edge, count in windows:
        start = f"{edge}-{LEAD}"
        even += [f"{{{start}+{index}*{HALF_GRID}}} 0" for index in range(0, count, 2)]
        odd += [f"{{{start}+{index}*{HALF_GRID}+grid_half_delay}} 0" for index in range(1, count, 2)]
    lengths = sorted({count for _, count in windows}, reverse=True)
    spans = " and ".join(f"{count * 0.01 - 0.2:.1f} ns" for count in lengths)
    lines = [*HEADER, f"* The windows end {spans} after their edges.",
             f".param step_halved={step_halved}", ".param grid_half_delay={(1-step_halved)*1}",
             f".csparam max_step={{{largest_step}/(1+step_halved)}}"]
    for name, points in (("vgrid", even), ("vgrid_half", odd)):
        lines.append(f"{name} {name} 0 pwl(")
        for first in range(0, len(points), 8):
            lines.append("+ " + " ".join(points[first:first + 8]))
        lines += ["+ )", f"r{name} {name} 0 1k"]
    return lines
