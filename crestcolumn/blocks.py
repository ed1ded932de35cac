"""Block simulations for the model: decks and their results"""

import math
import re

from crestcolumn.levels import MeasurementError
from crestcolumn.model import BITS, CODES, SAMPLING_WORD
from crestcolumn.stepgrid import frame_windows, grid_lines

RECORD = re.compile(r"^model_block (\w+) (\S+)$")
DONE = "model_block done"

# One slot a measurement: track, hold, move the bits, read the top plate before and after
SLOT_NS = 140
TRACK_NS = 100
WORD_NS = 110
BEFORE_NS = 108
AFTER_NS = 137
RETURN_NS = 139
START_NS = 2
EDGE_NS = 0.15

# Drive buffers and wire loads of the top cell, logic to analog
BUFFERS = {"track": ("buf_4", 15), "d7": ("buf_8", 20), "d6": ("buf_8", 20), "d5": ("buf_8", 20),
           "d4": ("buf_4", 20), "d3": ("buf_2", 20), "d2": ("buf_2", 20), "d1": ("buf_2", 20),
           "d0": ("buf_2", 20)}
CONTROL_BUFFERS = dict(BUFFERS, comp_en=("buf_2", 10), ref_rst=("buf_2", 10), ref_set=("buf_2", 10))

SUPPLIES = [
    "* supplies and reference rails",
    "Vdd vdd 0 {vdd}",
    "Vrefp_source vrefp_source 0 {vrefp}",
    "Rrefp vrefp_source vrefp 20",
    "Vrefn_source vrefn_source 0 {vrefn}",
    "Rrefn vrefn_source vrefn 20",
    "",
]

FRONT_END = [
    "",
    "* front end",
    "Xswitch vin top track vdd 0 sample_switch",
    "Xdac top d7 d6 d5 d4 d3 d2 d1 d0 vrefp vrefn vdd 0 cdac",
    "Xcomparator top clk comp_en ref_rst ref_set trim_high trim_low trim_low trim_low trim_low",
    "+ vrefp vrefn comp vdd 0 comparator_unit",
]


def bit(word, index):
    return (word >> index) & 1


def plan(vrefp, vrefn):
    """Slots: (name, input in V, word while holding), one a bit."""
    rail = vrefp - vrefn
    middle = 0.5 * (vrefp + vrefn)
    slots = []

    # Step each bit across the middle of the span, so the top plate stays near the trip
    for index in reversed(range(BITS)):
        step = rail * 2 ** index / CODES
        if bit(SAMPLING_WORD, index):
            slots.append((f"weight{index}", middle - step / 2, SAMPLING_WORD & ~(1 << index)))
        else:
            slots.append((f"weight{index}", middle + step / 2, SAMPLING_WORD | (1 << index)))

    return slots


def pwl(points):
    text = " ".join(f"{time:.4f}n {value}" for time, value in points)
    return f"PWL({text})"


def buffered(source, name):
    """The top cell's kit buffer and wire load from source onto name."""
    cell, wire_ff = CONTROL_BUFFERS[name]
    return [f"X{name}_buffer {source} 0 0 vdd vdd {name} sky130_fd_sc_hd__{cell}", f"C{name}_wire {name} 0 {wire_ff}f"]


def trim_and_input(vin_levels):
    """Trim code 16, and the input through the source impedance."""
    return [
        "Vtrim_high trim_high 0 {vdd}",
        "Vtrim_low trim_low 0 0",
        "",
        "* input through the source impedance",
        f"Vin_source vin_source 0 {pwl(level_points(vin_levels, START_NS))}",
        "Rin vin_source vin 1k",
    ]


def level_points(levels, start):
    """PWL points for a list of (time in ns, level), with edges of EDGE_NS."""
    points = [(0.0, levels[0][1])]
    value = levels[0][1]
    for time, level in levels[1:]:
        if level != value:
            points += [(start + time, value), (start + time + EDGE_NS, level)]
            value = level
    return points


def circuit(slots):
    """Deck body: the front end held as just before a decision, one bit stepped a slot."""
    stop = START_NS + SLOT_NS * len(slots)
    vin_levels = [(0.0, slots[0][1])]
    track_levels = [(0.0, "{vdd}")]
    bit_levels = {index: [(0.0, "{vdd}" if bit(SAMPLING_WORD, index) else "0")] for index in range(BITS)}
    for number, (_, vin, word) in enumerate(slots):
        begin = SLOT_NS * number
        if number:
            vin_levels.append((begin, vin))
        track_levels += [(begin + TRACK_NS, "0"), (begin + SLOT_NS, "{vdd}")]
        for index in range(BITS):
            held = "{vdd}" if bit(word, index) else "0"
            sampling = "{vdd}" if bit(SAMPLING_WORD, index) else "0"
            bit_levels[index] += [(begin + WORD_NS, held), (begin + RETURN_NS, sampling)]

    lines = [
        *SUPPLIES,
        "* comparator held as just before a decision: clk high, comp_en and ref_set high",
        f"Vclk clk 0 {{vdd}}",
        f"Ven comp_en 0 {{vdd}}",
        f"Vrst ref_rst 0 {pwl([(0, '{vdd}'), (20, '{vdd}'), (20 + EDGE_NS, 0)])}",
        f"Vset ref_set 0 {pwl([(0, 0), (30, 0), (30 + EDGE_NS, '{vdd}')])}",
        *trim_and_input(vin_levels),
        "",
        "* track and bits through the top cell's buffers",
    ]
    sources = {"track": track_levels}
    sources.update({f"d{index}": bit_levels[index] for index in reversed(range(BITS))})
    for name, levels in sources.items():
        lines += [f"V{name} {name}_source 0 {pwl(level_points(levels, START_NS))}",
                  *buffered(f"{name}_source", name)]
    lines += [
        *FRONT_END,
        "",
        "* one unit of each capacitor array, for kT/C",
        "Vunit_dac unit_dac 0 dc 0 ac 1",
        "Xunit_dac unit_dac 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "Vunit_ref unit_ref 0 dc 0 ac 1",
        "Xunit_ref unit_ref 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
        "",
        ".control",
        "set num_threads=1",
        "save v(top) vunit_dac#branch vunit_ref#branch",
        f"tran 50p {stop}n 0 500p",
    ]

    # Read the top plate around each word change
    for number, (name, _, _) in enumerate(slots):
        begin = START_NS + SLOT_NS * number
        for label, offset in (("before", BEFORE_NS), ("after", AFTER_NS)):
            lines += [f"meas tran {name}_{label} FIND v(top) AT={begin + offset}n",
                      f"echo \"model_block {name}_{label} $&{name}_{label}\""]

    # Read each unit's capacitance at 1 MHz
    lines += [
        "ac lin 1 1meg 1meg",
        "let unit_dac_f = abs(imag(vunit_dac#branch))/(2*pi*1e6)",
        "let unit_ref_f = abs(imag(vunit_ref#branch))/(2*pi*1e6)",
        "echo \"model_block unit_dac_f $&unit_dac_f\"",
        "echo \"model_block unit_ref_f $&unit_ref_f\"",
        f"echo \"{DONE}\"",
        ".endc",
    ]
    return lines


def parse(text):
    """Values of the model_block records, failing on a garbled record or a missing end."""
    values = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line == DONE:
            done = True
            continue
        if not line.startswith("model_block "):
            continue
        match = RECORD.match(line)
        if not match:
            raise MeasurementError(f"garbled block record '{line}'")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"block record '{line}' is not a number") from error
        if not math.isfinite(value):
            raise MeasurementError(f"block record '{line}' is not finite")
        values[match.group(1)] = value
    if not done:
        raise MeasurementError("the block simulation did not finish")
    return values


def weights(values, slots, vrefp, vrefn):
    """Top-plate step of each bit over the rail difference, bit 0 first."""
    rail = vrefp - vrefn
    result = [0.0] * BITS
    for name, _, word in slots:
        for label in ("before", "after"):
            if f"{name}_{label}" not in values:
                raise MeasurementError(f"block result {name}_{label} is missing")
        before, after = values[f"{name}_before"], values[f"{name}_after"]
        index = int(name[len("weight"):])
        result[index] = (before - after if word & (1 << index) else after - before) / rail
    for index, weight in enumerate(result):
        ideal = 2 ** index / CODES
        if not 0.5 * ideal < weight < 1.5 * ideal:
            raise MeasurementError(f"bit {index} moved the top plate by {weight * rail * 1e3:.3f} mV, "
                                   f"far from its ideal {ideal * rail * 1e3:.3f} mV")
    return result


# Clocked frames: the converter's own sequence, with the bits on the ideal SAR path
PERIOD_NS = 1e3 / 60
FRAME_CYCLES = 12
FIRST_DECISION = 4
FRAME_INPUTS_V = (0.8, 0.35, 1.25)
REGISTERED = ("track", "comp_en", "ref_rst", "ref_set", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0")


def sar_words(vin, vrefp, vrefn):
    """Words at the eight decisions of an ideal conversion of vin, C7 first."""
    code = min(max(int((vin - vrefn) / (vrefp - vrefn) * CODES), 0), CODES - 1)
    words, upper = [], 0
    for index in reversed(range(BITS)):
        words.append(upper | ((1 << index) - 1))
        upper |= code & (1 << index)
    return words


def frame_states(words):
    """Register values in each cycle of one frame, from TRACK0 to C0."""
    states = []
    for cycle in range(FRAME_CYCLES):
        deciding = cycle >= FIRST_DECISION
        word = words[cycle - FIRST_DECISION] if deciding else SAMPLING_WORD
        state = {"track": int(not deciding), "comp_en": int(deciding), "ref_rst": int(cycle == 0),
                 "ref_set": int(2 <= cycle)}
        state.update({f"d{index}": bit(word, index) for index in range(BITS)})
        states.append(state)
    return states


def clock_edge(cycle):
    """Time of the clock source's edge that starts cycle, as a SPICE value."""
    return f"{START_NS + PERIOD_NS * cycle:.4f}n"


def registered_sources(states, changes=None):
    """Register inputs for each cycle's state, then the registers and the top cell's buffers.

    changes maps a register's name to a SPICE value that replaces its level in given cycles.
    """
    lines = []
    for name in REGISTERED:
        levels = [(0.0, "{vdd}" if states[0][name] else "0")]
        for cycle in range(1, len(states)):
            level = "{vdd}" if states[cycle][name] else "0"
            level = (changes or {}).get((name, cycle), level)
            levels.append((PERIOD_NS * (cycle - 0.25), level))
        lines += [f"V{name} {name}_next 0 {pwl(level_points(levels, START_NS))}",
                  f"X{name}_register clk {name}_next 0 0 vdd vdd {name}_logic sky130_fd_sc_hd__dfxtp_1",
                  *buffered(f"{name}_logic", name)]
    return lines


def clocked_front(vin_levels, frames, decisions=BITS, step_halved=0):
    """Supplies, clock, trim, input and the short-step grid of clocked frames."""
    windows = []
    for frame in range(frames):
        first = frame * FRAME_CYCLES + FIRST_DECISION
        windows += frame_windows(lambda offset, first=first: clock_edge(first + offset), decisions)
    return [
        *SUPPLIES,
        "* 60 MHz clock through a kit clock buffer, cycle k from tstart + k tper",
        f"Vclk clk_source 0 PULSE(0 {{vdd}} {START_NS}n {EDGE_NS}n {EDGE_NS}n "
        f"{PERIOD_NS / 2 - EDGE_NS:.4f}n {PERIOD_NS:.4f}n)",
        "Xclk_buffer clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        *trim_and_input(vin_levels),
        "",
        "* short steps around the sampling and evaluating edges",
        *grid_lines(windows, step_halved=step_halved),
        "",
        "* registers standing in for the logic, then the top cell's buffers",
    ]


def frames_circuit(vrefp, vrefn, inputs=FRAME_INPUTS_V, step_halved=0):
    """Deck body: frames at 60 MHz, the top plate and the reference read at each decision."""
    states = []
    for vin in inputs:
        states += frame_states(sar_words(vin, vrefp, vrefn))
    cycles = len(states)
    stop = START_NS + PERIOD_NS * (cycles + 0.75)

    # Apply each input in the middle of the conversion before it, while the switch is open
    vin_levels = [(0.0, inputs[0])]
    for number, vin in enumerate(inputs[1:], start=1):
        vin_levels.append((PERIOD_NS * (FRAME_CYCLES * number - 4), vin))

    lines = [
        *clocked_front(vin_levels, len(inputs), step_halved=step_halved),
        *registered_sources(states),
        *FRONT_END,
        "",
        ".control",
        "set num_threads=1",
        "save v(top) v(xcomparator.ref)",
        f"tran 50p {stop:.4f}n 0 $&max_step",
    ]

    # Read both comparator inputs as the clock pin falls at each decision
    for frame in range(len(inputs)):
        for decision in range(BITS):
            cycle = frame * FRAME_CYCLES + FIRST_DECISION + decision
            at = START_NS + PERIOD_NS * (cycle + 0.5) + EDGE_NS / 2
            for label, probe in (("top", "v(top)"), ("ref", "v(xcomparator.ref)")):
                name = f"frame{frame}_c{BITS - 1 - decision}_{label}"
                lines += [f"meas tran {name} FIND {probe} AT={at:.4f}n",
                          f"echo \"model_block {name} $&{name}\""]
    lines += [f"echo \"{DONE}\"", ".endc"]
    return lines


# Comparator thresholds in a frame: the first decision at code 128's edge, and C6 after an
# MSB of each sign at the edges of codes 192 and 64. Each window is centred where the
# measured weights put the edge with no offset, and ends on a bracket of 39 uV.
THRESHOLDS = (("c7", None), ("c6_after_one", 1), ("c6_after_zero", 0))
THRESHOLD_HALF_WINDOW_V = 5e-3
THRESHOLD_STEPS = 8
THRESHOLD_BRACKET_V = 4e-5
READ_AFTER_NS = 5.5


def threshold_centres(weights, vrefp, vrefn):
    """Inputs at which each decision of THRESHOLDS would flip with no offset and no residual."""
    rail = vrefp - vrefn
    middle = 0.5 * (vrefp + vrefn)
    msb, next_bit = weights[BITS - 1], weights[BITS - 2]
    return {"c7": middle, "c6_after_one": middle + rail * (msb - next_bit), "c6_after_zero": middle - rail * next_bit}


def thresholds_circuit(vrefp, vrefn, weights, step_halved=0):
    """Deck body: bisections on the input for the C7 and C6 decisions of one frame."""
    centres = threshold_centres(weights, vrefp, vrefn)
    states = frame_states([SAMPLING_WORD] + [SAMPLING_WORD & ~(1 << (BITS - 2))] * (BITS - 1))
    states = states[:FIRST_DECISION + 2]
    stop = START_NS + PERIOD_NS * (FIRST_DECISION + 1.5) + READ_AFTER_NS + 0.5

    # Bit 7 in C6 follows the parameter msb, as after a C7 decision of that sign
    changes = {("d7", FIRST_DECISION + 1): "{msb*vdd}"}
    lines = [
        ".param vin_level=0.8 msb=1",
        *clocked_front([(0.0, "{vin_level}")], 1, decisions=2, step_halved=step_halved),
        *registered_sources(states, changes),
        *FRONT_END,
        "",
        ".control",
        "set num_threads=1",
        "save v(comp) v(vdd)",
    ]
    for name, msb in THRESHOLDS:
        decision = FIRST_DECISION if msb is None else FIRST_DECISION + 1
        read = START_NS + PERIOD_NS * (decision + 0.5) + READ_AFTER_NS
        centre = centres[name]
        lines += [
            f"* {name}",
            "setplot const",
            f"let low = {centre - THRESHOLD_HALF_WINDOW_V:.6f}",
            f"let high = {centre + THRESHOLD_HALF_WINDOW_V:.6f}",
            f"alterparam msb = {1 if msb is None else msb}",
            f"repeat {THRESHOLD_STEPS}",
            "  let middle = (low + high)/2",
            "  set middle = \"$&middle\"",
            "  alterparam vin_level = $middle",
            "  reset",
            f"  tran 50p {stop:.4f}n 0 $&max_step",
            f"  meas tran decided FIND v(comp) AT={read:.4f}n",
            "  meas tran supply FIND v(vdd) AT=1n",
            "  let above = decided gt supply/2",
            "  set above = \"$&above\"",
            "  destroy all",
            "  setplot const",
            "  if $above",
            "    let high = middle",
            "  else",
            "    let low = middle",
            "  end",
            "end",
            f"let {name}_trip = (low + high)/2",
            f"let {name}_window = (high - low)",
            f"echo \"model_block {name}_trip $&{name}_trip\"",
            f"echo \"model_block {name}_bracket $&{name}_window\"",
        ]
    lines += [f"echo \"{DONE}\"", ".endc"]
    return lines


def threshold_figures(values, weights, vrefp, vrefn):
    """Input at the C7 decision's flip, and at C6's after an MSB of 1 and of 0.

    A trip at its window's edge means the decision never changed sign inside it.
    """
    centres = threshold_centres(weights, vrefp, vrefn)
    trips = {}
    for name, _ in THRESHOLDS:
        for key in (f"{name}_trip", f"{name}_bracket"):
            if key not in values:
                raise MeasurementError(f"block result {key} is missing")
        centre = centres[name]
        if abs(values[f"{name}_trip"] - centre) > THRESHOLD_HALF_WINDOW_V - THRESHOLD_BRACKET_V:
            raise MeasurementError(f"{name}: the decision did not change within "
                                   f"{THRESHOLD_HALF_WINDOW_V * 1e3:.0f} mV of {centre:.4f} V")
        if values[f"{name}_bracket"] > THRESHOLD_BRACKET_V:
            raise MeasurementError(f"{name}: bracket of {values[f'{name}_bracket'] * 1e3:.4f} mV is too wide")
        trips[name] = values[f"{name}_trip"]
    return trips["c7"], (trips["c6_after_one"], trips["c6_after_zero"])


def frame_figures(values, weights, vrefp, vrefn, inputs=FRAME_INPUTS_V):
    """Sampling residual at each input and the reference's drift at each decision.

    The residual is what the top plate, referred back through the weights to the
    sampling word, differs from the input at the last decision, where the top plate
    sits near the trip point. The drift is the reference's move from the C7 decision,
    averaged over the frames.
    """
    rail = vrefp - vrefn

    def read(name):
        if name not in values:
            raise MeasurementError(f"block result {name} is missing")
        return values[name]

    residual = []
    drift = [[] for _ in range(BITS)]
    for frame, vin in enumerate(inputs):
        words = sar_words(vin, vrefp, vrefn)
        last = words[-1]
        change = sum(w * (bit(last, index) - bit(SAMPLING_WORD, index)) for index, w in enumerate(weights))
        residual.append(read(f"frame{frame}_c0_top") + rail * change - vin)
        first = read(f"frame{frame}_c{BITS - 1}_ref")
        for decision in range(BITS):
            drift[decision].append(read(f"frame{frame}_c{BITS - 1 - decision}_ref") - first)
    return list(inputs), residual, [sum(values) / len(values) for values in drift]
