#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tx.py    Transmit lanes: slot edges, gate skew and serialiser margins
# ----------------------------------------------------------------------------

import pathlib
import sys
import tomllib

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from rospam import lane, prbs, replica, spice  # noqa: E402
from rospam.measure import MeasureError, crossings  # noqa: E402

UI             = 500e-12
WORD           = 8 * UI
PHASE_PERIOD   = 4 * UI
CLOCK_PERIOD   = 2 * UI
SHIFT_STEP     = UI / 4
WORDS          = 12
SEGMENTS       = ["a", "b", "c"]
SER2_OUTPUTS   = ["qm", "ql"]
ENCODED_WORDS  = ["qa", "qb", "qc", "qmid1", "qmid2"]
POST_TAP_READ  = ["qm", "ql", "qa", "qb", "qc"]
LEGS           = 6
ALWAYS_ON_LEG  = 5
SOURCE_EDGE    = 50e-12
PHASE_START    = {"ck0": 0.0, "ck90": 0.5e-9, "ck180": 1.0e-9, "ck270": 1.5e-9}
SHIFT_STOP     = 8e-9
SHIFT_CYCLES   = 2

# The serialisers and muxes take their phases at the far end of the run along the
# byte, which tx_dq.sp and tx_clk.sp model in these metal 3 sections.
PHASE_NETS     = ["v(xtxd.p0_end)", "v(xtxd.p90_end)", "v(xtxd.p180_end)", "v(xtxd.p270_end)"]
RUN_SECTIONS   = 4
RUN_WIDTH      = 0.65
RUN_LENGTH     = 1700
RUN_FF         = 340

# Gate width on each p phase in tx_dq: two ser2 and eight mux4q at the far end of the run,
# ser_div or its matching gates at the near end. Each load is one inverter whose n side
# stays out of the kit's 5 to 7 um bin.
PHASES         = ["p0", "p90", "p180", "p270"]
FAR_LOAD_UM    = 17.04
NEAR_LOAD_UM   = 2.52
LOAD_P_RATIO   = 2.5

# Each unit of five symbols walks the levels and holds one symbol, so in four units every
# transition of the unit falls once in each slot with the same history. The first two
# blocks hold every single-bit transition, the last two the two-segment ones.
UNITS = [[0, 1, 2, 3, 0], [0, 3, 2, 1, 0], [0, 2, 0, 2, 0], [0, 1, 3, 1, 0]]

# FFE tap: one block of full-swing steps at each ffe code, held four symbols so that the
# pad settles before and after each step. The code changes one symbol into its block,
# taken at the block's mux window; the first symbol's window opens about 2.5 ns after
# first_word_ns + word_launch_ns (2.4 to 2.9 ns over the corners), and the first step of
# the block comes three symbols later.
FFE_CODES      = [0, 1, 2, 3]
FFE_STEP       = 1 / 24
TAP_BLOCK      = [0] * 4 + [3] * 4 + [0] * 4 + [3] * 4
TAP_WINDOW_NS  = 2.55
TAP_SWITCH_UI  = 1
TAP_SAMPLES_UI = (-0.5, 0.5, 3.5)

# Driver impedance: pad held a step either side of vdd / 2 at a held level
HOLD_STEP      = 0.1
ZOUT_LEVELS    = {"pu": 3, "pd": 0}


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def pattern(words):
    block = [symbol for unit in UNITS for symbol in unit * 4]
    count = 8 * words
    return numpy.array([block[index % len(block)] for index in range(count)], dtype=int)


def defaults():
    with open(lane.DEFAULTS, "rb") as handle:
        settings = tomllib.load(handle)
    return settings["codes"], settings["timing"]


def gate_nets(codes):
    """Driver gate nets that switch with the data, by leg, for each segment."""
    nets = {}
    for kind, code in (("pg", codes["zpu"]), ("ng", codes["zpd"])):
        for leg in range(LEGS):
            if leg == ALWAYS_ON_LEG or code >> leg & 1:
                nets[(kind, leg)] = [f'"xtxd.{kind}[{LEGS * segment + leg}]"' for segment in range(len(SEGMENTS))]
    return nets


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def pad_load(name, pad):
    """50 ohm to vdd/2 as the termination makes it, two 100 ohm poly resistors."""
    return [lane.poly(f"{name}up", "high", pad, 100), lane.poly(f"{name}dn", pad, "0", 100)]


def lane_probes(codes):
    probes = ["v(txpad)", "v(txck)"] + PHASE_NETS
    probes += [f'"xtxd.{word}[{slot}]"' for word in SER2_OUTPUTS + ENCODED_WORDS for slot in range(4)]
    probes += [net for nets in gate_nets(codes).values() for net in nets]
    return probes


def lane_deck(where, codes, timing, symbols):
    vdd = where["vdd"]
    words = len(symbols) // 8
    first = timing["first_word_ns"] * 1e-9
    launch = timing["word_launch_ns"] * 1e-9
    stop = first + launch + (words + 1) * WORD

    lines = ["* tx bench, data and clock lanes", spice.preamble(where, ["tx_dq.sp", "tx_clk.sp"]), ""]
    lines += [f"vhigh high 0 {vdd}", f"vtxd vdd_txd 0 {vdd}", f"vtxc vdd_txc 0 {vdd}", ""]

    lines += lane.transmit_side(vdd, codes, timing, symbols)
    lines += pad_load("rtd", "txpad") + pad_load("rtc", "txck") + [""]

    probes = lane_probes(codes)
    lines += [".options klu", ".control", "save " + " ".join(probes), "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"tran 20p {stop * 1e9:.3f}n", "wrdata tx.txt " + " ".join(probes),
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def phase_run(near, far):
    """A p phase's run along the byte, as tx_dq.sp models it."""
    nodes = [near] + [f"{near}_{index}" for index in range(1, RUN_SECTIONS)] + [far]
    lines = [f"rw{nodes[index]} {nodes[index]} {nodes[index + 1]} sky130_fd_pr__res_generic_m3 "
             f"W={RUN_WIDTH} L={RUN_LENGTH / RUN_SECTIONS:g} m=1" for index in range(RUN_SECTIONS)]
    for index, node in enumerate(nodes):
        share = 0.5 if index in (0, RUN_SECTIONS) else 1.0
        lines.append(f"cw{node} {node} 0 {RUN_FF * share / RUN_SECTIONS:g}f")
    return lines


def shift_deck(where):
    """ck_phase at each sel, its phases loaded with the run and the gates they drive in tx_dq."""
    vdd = where["vdd"]
    lines = ["* tx bench, ck_phase shifts", spice.preamble(where), "", f"vhigh high 0 {vdd}", ""]
    lines += lane.phase_sources(vdd, 0.0)
    for sel in range(4):
        lines += lane.static_code(f"sel{sel}", 2, sel, "high")
        outputs = " ".join(f"{phase}_{sel}" for phase in PHASES)
        lines += [f"xphase{sel} ck0 ck90 ck180 ck270 {lane.bus(f'sel{sel}', 2)} {outputs} high 0 ck_phase"]
        for phase in PHASES:
            near, far = f"{phase}_{sel}", f"{phase}_{sel}_end"
            lines += phase_run(near, far)
            for place, node, width in (("near", near, NEAR_LOAD_UM), ("far", far, FAR_LOAD_UM)):
                wn = round(width / (1 + LOAD_P_RATIO), 2)
                lines.append(spice.inverter(f"load{place}{phase}_{sel}", node, f"sink{place}{phase}_{sel}", "high",
                                            wn, round(LOAD_P_RATIO * wn, 2)))
    probes = [f"v(p0_{sel})" for sel in range(4)]
    lines += ["", ".options klu", ".control", "save " + " ".join(probes), "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"tran 10p {SHIFT_STOP * 1e9:.3f}n", "wrdata shift.txt " + " ".join(probes),
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def tap_pattern():
    return numpy.array(TAP_BLOCK * len(FFE_CODES), dtype=int)


def tap_deck(where, codes, timing):
    """The data lane alone through one block of steps at each ffe code."""
    vdd = where["vdd"]
    symbols = tap_pattern()
    words = len(symbols) // 8
    first = timing["first_word_ns"] * 1e-9
    launch = timing["word_launch_ns"] * 1e-9
    stop = first + launch + (words + 2) * WORD

    lines = ["* tx bench, FFE tap steps", spice.preamble(where, ["tx_dq.sp"]), ""]
    lines += [f"vhigh high 0 {vdd}", f"vtxd vdd_txd 0 {vdd}", ""]
    side = lane.transmit_side(vdd, dict(codes, ffe=0), timing, symbols, clock=False)
    lines += [line for line in side if not line.startswith("xrffe_")]

    # ffe code, one block each
    window = first + launch + TAP_WINDOW_NS * 1e-9
    for bit in range(2):
        values = [vdd * (code >> bit & 1) for code in FFE_CODES]
        start = window + TAP_SWITCH_UI * UI - len(TAP_BLOCK) * UI
        lines += [f"vffe{bit} ffes{bit} 0 pwl({lane.pwl(start, len(TAP_BLOCK) * UI, [0.0] + values, 80e-12)})",
                  lane.poly(f"rffe_{bit}", f"ffes{bit}", f"ffe[{bit}]", 1000)]
    lines += pad_load("rtd", "txpad") + [""]

    probes = ["v(txpad)"] + PHASE_NETS + [f'"xtxd.q{bit}[{slot}]"' for bit in "ml" for slot in range(4)]
    lines += [".options klu", ".control", "save " + " ".join(probes), "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"tran 10p {stop * 1e9:.3f}n", "wrdata tap.txt " + " ".join(probes),
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, symbols


def impedance_deck(where, codes):
    """predrv and drv_out at DC, each ffe code and held level, pad held either side of vdd / 2."""
    vdd = where["vdd"]
    lines = replica.driver_deck(where)
    steps = (replica.code_alters("zpu", 5, codes["zpu"], vdd) + replica.code_alters("zpd", 5, codes["zpd"], vdd)
             + replica.code_alters("trim1", 4, 0, vdd) + replica.code_alters("trim2", 4, 0, vdd))
    names = []
    for code in FFE_CODES:
        steps += replica.code_alters("ffe", 2, code, vdd)
        for side, level in ZOUT_LEVELS.items():
            steps += replica.level_alters(level, vdd)
            for sign, tag in ((-1, "lo"), (1, "hi")):
                name = f"i{side}{code}{tag}"
                steps += [f"alter vheld dc = {vdd / 2 + sign * HOLD_STEP}", "op", f"let {name} = i(vheld)",
                          f"print {name}"]
                names.append(name)
    return "\n".join(lines + replica.control(steps)) + "\n", names


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def high_intervals(rises, falls):
    """(rise, fall) of each whole high pulse; rises and falls must alternate."""
    rises, falls = numpy.sort(rises), numpy.sort(falls)
    intervals = []
    for index, rise in enumerate(rises):
        later = falls[falls > rise]
        if later.size == 0:
            break
        if index + 1 < rises.size and rises[index + 1] < later[0]:
            raise MeasureError("two rises without a fall between them")
        intervals.append((rise, later[0]))
    if not intervals:
        raise MeasureError("no whole high pulse")
    return intervals


def windows(first, second):
    """Spans in which two clocks, given as high intervals, are both high."""
    spans = []
    for start_a, end_a in first:
        for start_b, end_b in second:
            start, end = max(start_a, start_b), min(end_a, end_b)
            if end > start:
                spans.append((start, end))
    if not spans:
        raise MeasureError("the two clocks are never high together")
    return numpy.array(sorted(spans))


def align(received, sent):
    """Index in received at which the sent symbols appear whole; it must be one place."""
    received, sent = numpy.asarray(received), numpy.asarray(sent)
    if sent.size == 0 or received.size < sent.size:
        raise MeasureError("fewer received symbols than sent")
    found = [start for start in range(received.size - sent.size + 1)
             if numpy.array_equal(received[start:start + sent.size], sent)]
    if len(found) != 1:
        raise MeasureError(f"the sent symbols appear {len(found)} times in the serialised stream")
    return found[0]


def unique_edge(edges, expected, span):
    near = edges[numpy.abs(numpy.asarray(edges) - expected) < span]
    if near.size != 1:
        raise MeasureError(f"{near.size} edges within {span * 1e12:.0f} ps of {expected * 1e9:.3f} ns")
    return float(near[0])


def slot_error(delays, slots, classes):
    """Worst distance of a slot's mean delay from the mean of the four slots' means.

    Delays are grouped by class (a transition between two levels, say); every class
    must appear in every slot. Returns the worst slot mean's distance and the worst
    single delay's distance from its class's mean of slot means.
    """
    delays, slots = numpy.asarray(delays, dtype=float), numpy.asarray(slots)
    classes = numpy.asarray(classes)
    if not delays.size or delays.shape != slots.shape or slots.shape != classes.shape[:1]:
        raise MeasureError("one slot and one class are needed for each delay")
    worst_slot, worst_edge = 0.0, 0.0
    for kind in {tuple(numpy.atleast_1d(item)) for item in classes}:
        mask = numpy.all(classes.reshape(len(delays), -1) == kind, axis=1)
        means = []
        for slot in range(4):
            inside = mask & (slots == slot)
            if not inside.any():
                raise MeasureError(f"class {kind} has no edge in slot {slot}")
            means.append(delays[inside].mean())
        centre = numpy.mean(means)
        worst_slot = max(worst_slot, float(numpy.max(numpy.abs(numpy.array(means) - centre))))
        worst_edge = max(worst_edge, float(numpy.max(numpy.abs(delays[mask] - centre))))
    return worst_slot, worst_edge


def setup_hold(changes, spans):
    """Worst setup and hold of data changes against the windows that show them.

    Setup runs from a change to the opening of the first window that closes after it,
    hold from the closing of the last window that opened before it to the change;
    a change inside a window gives both negative.
    """
    spans = numpy.asarray(spans, dtype=float)
    setups, holds = [], []
    for change in numpy.asarray(changes, dtype=float):
        serving = spans[spans[:, 1] > change]
        previous = spans[spans[:, 0] < change]
        if serving.size and previous.size:
            setups.append(serving[0, 0] - change)
            holds.append(change - previous[-1, 1])
    if not setups:
        raise MeasureError("no data change lies between two windows")
    return min(setups), min(holds)


def alternating(values):
    """Means of the even and the odd members of a sequence."""
    values = numpy.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("need at least two values")
    return float(values[0::2].mean()), float(values[1::2].mean())


def clock_timing(rises, falls):
    """Even and odd periods from both edges and even and odd high times."""
    intervals = high_intervals(rises, falls)
    starts = numpy.array([rise for rise, _ in intervals])
    ends = numpy.array([fall for _, fall in intervals])
    return {
        "rise_period": alternating(numpy.diff(numpy.sort(rises))),
        "fall_period": alternating(numpy.diff(numpy.sort(falls))),
        "high": alternating(ends - starts),
    }


def mean_phase(edges, origin, period):
    """Mean delay of periodic edges after origin, taken within one period."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasureError("no edge")
    delays = numpy.mod(edges - origin, period)
    delays = delays[0] + numpy.mod(delays - delays[0] + period / 2, period) - period / 2
    if numpy.ptp(delays) > period / 4:
        raise MeasureError("edges are not periodic")
    return float(numpy.mean(delays))


def shift_errors(delays, step, period):
    """Shift of each setting from setting 0 against its nominal multiple of step."""
    delays = numpy.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not numpy.isfinite(delays).all():
        raise MeasureError("need finite delays for two or more settings")
    shifts = numpy.mod(delays[1:] - delays[0] + period / 2, period) - period / 2
    return shifts - step * numpy.arange(1, delays.size)


def reading_spans(rows, slot, twice):
    """Windows that read a slot's word; twice joins each with the next slot's window."""
    rows = numpy.asarray(rows)
    spans = []
    for index in numpy.flatnonzero(rows[:, 2] == slot):
        end = rows[index, 1]
        if twice:
            if index + 1 >= len(rows):
                continue
            if int(rows[index + 1, 2]) != (slot + 1) % 4:
                raise MeasureError(f"the window after slot {slot} is not slot {(slot + 1) % 4}")
            end = rows[index + 1, 1]
        spans.append((rows[index, 0], end))
    if not spans:
        raise MeasureError(f"no window of slot {slot}")
    return numpy.array(spans)


def step_crossings(time, volts, count, spacing):
    """Mid-level crossings of count alternating steps, rise first, spacing apart.

    The steps are the first such run that follows a hold longer than the spacing, so
    start-up edges ahead of the pattern and repeats after it are passed over.
    """
    low, high = numpy.percentile(volts, [1, 99])
    middle = (low + high) / 2
    rises, falls = crossings(time, volts, middle, True), crossings(time, volts, middle, False)
    edges = sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls])
    moments = numpy.array([moment for moment, _ in edges])
    for start in range(len(edges) - count + 1):
        run = edges[start:start + count]
        if start and moments[start] - moments[start - 1] < 1.25 * spacing:
            continue
        if not all(rising == (index % 2 == 0) for index, (_, rising) in enumerate(run)):
            continue
        if numpy.all(numpy.abs(numpy.diff(moments[start:start + count]) - spacing) < spacing / 8):
            return moments[start:start + count]
    raise MeasureError(f"no run of {count} alternating pad steps {spacing * 1e12:.0f} ps apart")


def tap_weight(before, first, settled):
    """Post-tap weight w from the level before a full step, in its first UI and settled.

    The first UI carries the whole step and the settled level gives back 2 w of it, so
    w = (first - settled) / ((first - settled) + (first - before)).
    """
    overshoot, step = first - settled, first - before
    if step == 0 or (overshoot + step) == 0 or numpy.sign(step) != numpy.sign(overshoot + step):
        raise MeasureError("the step has no size or reverses")
    return float(overshoot / (overshoot + step))


def tap_figures(time, pad, symbols, codes, block):
    """Measured weight of each code's steps, and the worst step against its nominal."""
    changes = numpy.flatnonzero(numpy.diff(symbols)) + 1
    moments = step_crossings(time, pad, len(changes), numpy.min(numpy.diff(changes)) * UI)
    weights, worst = {code: [] for code in codes}, 0.0
    for moment, index in zip(moments, changes):
        if index % block == 0:
            continue
        code = codes[index // block]
        before, first, settled = numpy.interp([moment + offset * UI for offset in TAP_SAMPLES_UI], time, pad)
        weight = tap_weight(before, first, settled)
        weights[code].append(weight)
        worst = max(worst, abs(weight - code * FFE_STEP))
    if any(not values for values in weights.values()):
        raise MeasureError("a code has no step inside its block")
    return {code: float(numpy.mean(values)) for code, values in weights.items()}, worst


def peak_slopes(time, volts):
    """Steepest rise and steepest fall in V/s, both as positive numbers."""
    time, volts = numpy.asarray(time, dtype=float), numpy.asarray(volts, dtype=float)
    if time.size < 3 or time.size != volts.size or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("slopes need a rising time base matching the waveform")
    slope = numpy.diff(volts) / numpy.diff(time)
    if slope.max() <= 0 or slope.min() >= 0:
        raise MeasureError("the waveform needs both a rise and a fall")
    return float(slope.max()), float(-slope.min())


def thevenin_ohms(low_amps, high_amps, step):
    """Output resistance from the currents into a source held step below and above a point."""
    if high_amps >= low_amps:
        raise MeasureError("the held pad's current does not fall as its voltage rises")
    return 2 * step / (low_amps - high_amps)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def serialised(time, table, vdd):
    """Each mux window in time order: opening, closing, slot and the level that ser2 shows."""
    highs = [high_intervals(crossings(time, table[phase], vdd / 2, True),
                            crossings(time, table[phase], vdd / 2, False)) for phase in PHASE_NETS]
    rows = []
    for slot in range(4):
        for start, end in windows(highs[slot], highs[(slot + 3) % 4]):
            middle = (start + end) / 2
            msb, lsb = (int(numpy.interp(middle, time, table[f'"xtxd.q{bit}[{slot}]"']) > vdd / 2) for bit in "ml")
            rows.append((start, end, slot, prbs.LEVEL[(msb, lsb)]))
    rows.sort()
    return numpy.array(rows)


def steady_delay(edges, instants):
    """The delay after the instants that puts an edge beside the most of them.

    Every edge within two phase periods after the first instant is a candidate. An edge
    left by the start-up words ahead of the pattern can come first when the delay is
    long, but it lines up with few of the later instants.
    """
    edges, instants = numpy.asarray(edges, dtype=float), numpy.asarray(instants, dtype=float)
    candidates = edges[(edges > instants[0]) & (edges < instants[0] + 2 * PHASE_PERIOD)] - instants[0]
    if candidates.size == 0:
        raise MeasureError(f"no edge after {instants[0] * 1e9:.3f} ns")
    counts = [numpy.count_nonzero(numpy.min(numpy.abs(edges[None, :] - (instants + delay)[:, None]), axis=1) < UI / 4)
              for delay in candidates]
    return float(candidates[int(numpy.argmax(counts))])


def single_bit_edges(time, pad, symbols, ideal):
    """Pad crossing delay after its ideal launch of each single-bit transition.

    Returns the delays, the symbol indices, the (before, after) levels, the pad's
    latency and its four levels.
    """
    # pad levels: a first guess from the extremes, then the middle of each symbol
    span = (time > ideal[0]) & (time < ideal[-1])
    if not span.any():
        raise MeasureError("the pad has no samples between the first and the last symbol")
    low, high = numpy.percentile(pad[span], [2, 98])
    levels = low + (high - low) * numpy.arange(4) / 3
    moves = numpy.flatnonzero(numpy.diff(symbols)) + 1
    if moves.size == 0:
        raise MeasureError("the pattern has no transition")
    step = moves[0]
    alike = [index for index in moves if (symbols[index - 1], symbols[index]) == (symbols[step - 1], symbols[step])]
    threshold = (levels[symbols[step - 1]] + levels[symbols[step]]) / 2
    latency = steady_delay(crossings(time, pad, threshold, symbols[step] > symbols[step - 1]), ideal[alike])
    plateau = numpy.interp(ideal + latency + UI / 2, time, pad)
    levels = numpy.array([numpy.median(plateau[symbols == level]) for level in range(4)])

    found, delays, indices, classes = {}, [], [], []
    for index in moves:
        before, after = symbols[index - 1], symbols[index]
        changed = [first_bit != second_bit for first_bit, second_bit in zip(prbs.PAIR[before], prbs.PAIR[after])]
        if sum(changed) != 1:
            continue
        key = (before, after)
        if key not in found:
            found[key] = crossings(time, pad, (levels[before] + levels[after]) / 2, after > before)
        delays.append(unique_edge(found[key], ideal[index] + latency, UI / 2) - ideal[index])
        indices.append(index)
        classes.append(key)
    return delays, indices, classes, latency, levels


def launch_instants(time, table, vdd, symbols, timing):
    """Every mux window, those that show the pattern, and each symbol's ideal launch."""
    rows = serialised(time, table, vdd)
    start = align(rows[:, 3].astype(int), symbols)
    shown = rows[start:start + len(symbols)]
    slots = shown[:, 2].astype(int)

    # ideal instants from the bench phases; every window opens within a phase period
    origin = timing["phase_start_ns"] * 1e-9 + PHASE_START["ck0"] + SOURCE_EDGE / 2
    first = origin + numpy.floor((shown[0, 0] - origin - slots[0] * UI) / PHASE_PERIOD) * PHASE_PERIOD
    ideal = first + slots[0] * UI + UI * numpy.arange(len(symbols))
    if numpy.any(shown[:, 0] <= ideal) or numpy.any(shown[:, 0] - ideal > PHASE_PERIOD):
        raise MeasureError("the mux windows do not follow the bench phases one symbol a slot")
    return rows, shown, ideal


def data_figures(time, table, vdd, symbols, codes, timing):
    rows, shown, ideal = launch_instants(time, table, vdd, symbols, timing)
    slots = shown[:, 2].astype(int)

    delays, indices, classes, latency, levels = single_bit_edges(time, table["v(txpad)"], symbols, ideal)
    edge_slots = [slots[index] for index in indices]
    moves = numpy.flatnonzero(numpy.diff(symbols)) + 1
    worst_slot, worst_edge = slot_error(delays, edge_slots, classes)

    # segment gates on the transitions that switch two or three segments
    skews = []
    for (kind, leg), nets in gate_nets(codes).items():
        edges = [numpy.sort(numpy.concatenate([crossings(time, table[net], vdd / 2, rising=True),
                                               crossings(time, table[net], vdd / 2, rising=False)])) for net in nets]
        lags = {}
        for segment in range(len(SEGMENTS)):
            switching = [index for index in moves if min(symbols[index - 1], symbols[index]) <= segment
                         < max(symbols[index - 1], symbols[index])]
            lags[segment] = steady_delay(edges[segment], ideal[switching])
        for index in moves:
            switching = range(min(symbols[index - 1], symbols[index]), max(symbols[index - 1], symbols[index]))
            if len(switching) < 2:
                continue
            moments = [unique_edge(edges[segment], ideal[index] + lags[segment], UI / 2) for segment in switching]
            skews.append(max(moments) - min(moments))

    # ser2 outputs and the thermometer words against the windows that read them
    # The post-tap muxes read the segment words, so those words and ser2's outputs are
    # held from their own window to the end of the next slot's window.
    setups, holds = [], []
    for slot in range(4):
        for word in SER2_OUTPUTS + ENCODED_WORDS:
            spans = reading_spans(rows, slot, word in POST_TAP_READ)
            net = table[f'"xtxd.{word}[{slot}]"']
            changes = numpy.concatenate([crossings(time, net, vdd / 2, True), crossings(time, net, vdd / 2, False)])
            changes = changes[(changes > shown[0, 0] - PHASE_PERIOD) & (changes < shown[-1, 1])]
            setup, hold = setup_hold(changes, spans)
            setups.append(setup)
            holds.append(hold)

    return {
        "slot_error_ps":   worst_slot * 1e12,
        "edge_spread_ps":  worst_edge * 1e12,
        "pad_latency_ps":  latency * 1e12,
        "abc_skew_ps":     max(skews) * 1e12,
        "ser2_setup_ps":   min(setups) * 1e12,
        "ser2_hold_ps":    min(holds) * 1e12,
        "level_span_mv":   (levels[3] - levels[0]) * 1e3,
    }, ideal


def clock_figures(time, table, ideal):
    pad = table["v(txck)"]
    span = (time > ideal[0]) & (time < ideal[-1])
    low, high = numpy.percentile(pad[span], [2, 98])
    rises = crossings(time[span], pad[span], (low + high) / 2, True)
    falls = crossings(time[span], pad[span], (low + high) / 2, False)
    timing = clock_timing(rises, falls)
    periods = timing["rise_period"] + timing["fall_period"]
    return {
        "clock_period_even_ps": timing["rise_period"][0] * 1e12,
        "clock_period_odd_ps":  timing["rise_period"][1] * 1e12,
        "clock_high_even_ps":   timing["high"][0] * 1e12,
        "clock_high_odd_ps":    timing["high"][1] * 1e12,
        "clock_period_error_ps": max(abs(period - CLOCK_PERIOD) for period in periods) * 1e12,
    }


def shift_figures(time, table, vdd):
    settled = time > SHIFT_STOP - SHIFT_CYCLES * PHASE_PERIOD
    errors = []
    for rising in (True, False):
        delays = [mean_phase(crossings(time[settled], table[f"v(p0_{sel})"][settled], vdd / 2, rising),
                             PHASE_START["ck0"], PHASE_PERIOD) for sel in range(4)]
        errors.extend(shift_errors(delays, SHIFT_STEP, PHASE_PERIOD))
    return {"shift_error_ps": float(numpy.max(numpy.abs(errors))) * 1e12}


def calibrated_codes(where):
    """Impedance and trim codes that the replicas give at the corner, cal_cmp taken as ideal."""
    folder = where["folder"].resolve() / "replica"
    grid, zq = replica.zq_tables(where, folder)
    levels, level_grid = replica.lvl_tables(where, folder)
    if numpy.ptp(grid - level_grid) > 1e-9:
        raise spice.SimulationError("zq_rep and lvl_rep were swept on different grids")
    tables = {"vdd": where["vdd"], "grid_v": grid.tolist(), "reference_ohm": replica.REFERENCE_OHM, **zq, **levels}
    found, _ = replica.calibrate(tables)
    return found


def impedance_figures(log):
    found = spice.measures(log)
    result = {}
    for code in FFE_CODES:
        for side in ZOUT_LEVELS:
            names = [f"i{side}{code}{tag}" for tag in ("lo", "hi")]
            if any(name not in found for name in names):
                raise MeasureError(f"{names[0]} or {names[1]} is missing from the log")
            result[f"zout_{side}_w{code}_ohm"] = thevenin_ohms(found[names[0]], found[names[1]], HOLD_STEP)
    return result


def tap_run(where, codes, timing):
    folder = where["folder"].resolve()
    text, probes, symbols = tap_deck(where, codes, timing)
    log = spice.run(text, folder, "tap")
    time, table = lane.read_table(folder / "tap.txt", probes)
    weights, worst = tap_figures(time, table["v(txpad)"], symbols, FFE_CODES, len(TAP_BLOCK))
    result = {f"tap_w{code}": weight for code, weight in weights.items()}
    result["tap_error"] = worst
    span = time > time[-1] - len(symbols) * UI - 2 * WORD
    rise, fall = peak_slopes(time[span], table["v(txpad)"][span])
    return result, (rise, fall), spice.analysis_seconds(log)


def main():
    where = spice.corner()
    folder = where["folder"].resolve()
    defaults_codes, timing = defaults()
    symbols = pattern(WORDS)
    try:
        calibrated = calibrated_codes(where)
        codes = dict(defaults_codes, **calibrated)
        text, probes = lane_deck(where, codes, timing, symbols)
        log = spice.run(text, folder, "tx")
        time, table = lane.read_table(folder / "tx.txt", probes)
        result, ideal = data_figures(time, table, where["vdd"], symbols, codes, timing)
        result.update(clock_figures(time, table, ideal))
        span = (time > ideal[0]) & (time < ideal[-1] + 3 * WORD)
        slopes = [peak_slopes(time[span], table["v(txpad)"][span])]
        seconds = spice.analysis_seconds(log)

        taps, tap_slopes, tap_seconds = tap_run(where, codes, timing)
        result.update(taps)
        slopes.append(tap_slopes)
        result["pad_slope_rise_v_ns"] = max(rise for rise, _ in slopes) * 1e-9
        result["pad_slope_fall_v_ns"] = max(fall for _, fall in slopes) * 1e-9
        seconds += tap_seconds

        text, names = impedance_deck(where, codes)
        log = spice.run(text, folder / "replica", "impedance")
        impedances = impedance_figures(log)
        result.update(impedances)
        result["zout_min_ohm"] = min(impedances.values())
        result["zout_max_ohm"] = max(impedances.values())

        text, probes = shift_deck(where)
        log = spice.run(text, folder, "shift")
        time, table = lane.read_table(folder / "shift.txt", probes)
        result.update(shift_figures(time, table, where["vdd"]))
        result["analysis_s"] = seconds + spice.analysis_seconds(log)
        result.update({f"code_{name}": float(value) for name, value in calibrated.items()})
    except (spice.SimulationError, MeasureError, OSError, replica.ReplicaError) as failure:
        print(f"tx failed: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not numpy.isfinite(value):
            print(f"tx failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
