#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# slicer.py    Slicer offset, trim, aperture, resolve and capture margins
# ----------------------------------------------------------------------------

import os
import pathlib
import resource
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from rospam import lane, spice  # noqa: E402
from rospam.measure import MeasureError, crossings  # noqa: E402

BITS            = 6
CODES           = 2 ** BITS
DAC_STEPS       = 360
PERIOD          = 1e-9
SOURCE_EDGE     = 30e-12
DATA_EDGE       = 60e-12
TIME_STEP       = 10e-12
SPINE_FF        = 40
INPUT_FF        = 200
INPUT_OHMS      = 25

# The clock source leads each edge by CLOCK_LEAD, so that the slicers sample about the
# middle of the ramp's window at ss and at ff, where ck_split's delay is 327 and 220 ps.
CLOCK_LEAD      = 150e-12

# search run
SEARCH_START    = 0.25e-9
SEARCH_HIGH     = 0.6e-9
CODE_BRACKET    = 8
CODE_TRIALS     = 14
INPUT_CYCLES    = 7
APERTURE_CYCLES = 8
INPUT_BELOW     = 4
INPUT_ABOVE     = 5
RAMP_CENTRE     = 140e-12
RAMP_HALF       = 260e-12
RAMP_SLOPE      = 0.4e9
APERTURE_HALF   = 128e-12
LAG_POINT       = 0.7

GATE_FF_PER_UM  = 1.5
CLOCK_GATE_UM   = {"slicer_n": 10, "slicer_p": 23, "deser4": 2.0}
DESER_INPUT_UM  = 2.3
NEIGHBOURS      = (-1, 0, 1)
NEIGHBOUR_NAMES = ("vm", "vz", "vp")
RESULTS         = ("lo", "hi", "vo", "vk", "cs", "il", "ih", "fl", "ct", "ft", "al", "ah", "aa", "au") + NEIGHBOUR_NAMES

# timing run
TIMING_START    = 0.4e-9
SMALL           = 10e-3
PATTERN         = ["low", "+small", "-small", "high", "low"]
DEPART          = 0.1

# Each channel is one slicer on its DAC, with the DAC's window centre as the trim
# target.
CHANNELS = {
    "lo":  dict(slicer="slicer_p", dac="thr_dac_lo",  base=88),
    "mid": dict(slicer="slicer_n", dac="thr_dac_mid", base=148),
    "hi":  dict(slicer="slicer_n", dac="thr_dac_hi",  base=208),
}
BANKS = (0, 1)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Levels and plan
# ----------------------------------------------------------------------------

def pin(channel, bank):
    """The spine that clocks a channel's slicer in a bank, as rx_dq wires it.

    Bank 0 samples on clk rising and bank 1 on clk falling; each bank's slicer_p takes
    the other ck_split output, so it evaluates with the bank's slicer_n.
    """
    own = "clk" if CHANNELS[channel]["slicer"] == "slicer_n" else "clkb"
    return own if bank == 0 else {"clk": "clkb", "clkb": "clk"}[own]


def target(vdd, channel):
    """Window centre of the channel's DAC, code 32 at the nominal step."""
    return vdd * (CHANNELS[channel]["base"] + CODES // 2) / DAC_STEPS


def nominal_step(vdd):
    return vdd / DAC_STEPS


def extreme_levels(vdd):
    """Received levels 0 and 3 behind a 50 ohm termination: vdd / 4 and 3 vdd / 4."""
    return vdd / 4, 3 * vdd / 4


def search_edge(cycle):
    return SEARCH_START + cycle * PERIOD


def search_read(cycle):
    return search_edge(cycle) + SEARCH_HIGH


def timing_edge(index):
    return TIMING_START + index * PERIOD


def search_stop():
    return search_read(INPUT_CYCLES + APERTURE_CYCLES - 1) + 2 * TIME_STEP


def timing_stop():
    return timing_edge(len(PATTERN) - 1) + 0.7 * PERIOD


def pattern_volts(vdd, channel):
    """Input of each timing evaluation against the trimmed flip level."""
    low, high = extreme_levels(vdd)
    centre = target(vdd, channel)
    offsets = {"low": low - centre, "high": high - centre, "+small": SMALL, "-small": -SMALL}
    return [offsets[name] for name in PATTERN]


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def pwl_text(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def clock_points(vdd, edges, high, invert=False):
    """Source edges rising at each start and falling after high, or the complement."""
    low, top = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for start in edges:
        points += [(start, low), (start + SOURCE_EDGE, top), (start + high, top), (start + high + SOURCE_EDGE, low)]
    return points


def ramp_points():
    """Zero through the input cycles, then one input ramp an aperture cycle.

    The ramp is linear over RAMP_HALF either side of RAMP_CENTRE after the source
    clock edge and returns during precharge.
    """
    top = RAMP_SLOPE * RAMP_HALF
    back = search_read(INPUT_CYCLES - 1) + 2 * SOURCE_EDGE
    points = [(0.0, 0.0), (back, 0.0), (back + DATA_EDGE, -top)]
    for cycle in range(INPUT_CYCLES, INPUT_CYCLES + APERTURE_CYCLES):
        centre = search_edge(cycle) + RAMP_CENTRE
        back = search_read(cycle) + 2 * SOURCE_EDGE
        points += [(centre - RAMP_HALF, -top), (centre + RAMP_HALF, top), (back, top), (back + DATA_EDGE, -top)]
    return points


def ramp_value(moment, cycle):
    """The ramp source against its centre in an aperture cycle."""
    return RAMP_SLOPE * (moment - search_edge(cycle) - RAMP_CENTRE)


def pattern_points(vdd, channel):
    """Relative input of the timing run, each value held from half a period before
    its clock edge."""
    volts = pattern_volts(vdd, channel)
    points, previous = [(0.0, volts[0])], volts[0]
    for index, value in enumerate(volts[1:], start=1):
        change = timing_edge(index) - PERIOD / 2
        points += [(change - DATA_EDGE / 2, previous), (change + DATA_EDGE / 2, value)]
        previous = value
    return points


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def clock_driver(points):
    """Source behind 50 ohm of poly into ck_split, whose outputs drive the two spines."""
    return [f"vck ck_s 0 pwl({pwl_text(points)})",
            lane.poly("rck", "ck_s", "ck_in", 50),
            "xsplit ck_in clk clkb vdd_fix 0 ck_split",
            f"cckw clk 0 {SPINE_FF}f", f"cckbw clkb 0 {SPINE_FF}f"]


def missing_gates(bank, deserialisers):
    """Clock gate width (um) that each spine carries in the lane and this bench leaves out.

    Each spine carries one slicer_p, two slicer_n and three deser4 in the lane, whatever
    the bank; the bench's deser4 are bank 0's, on clk.
    """
    carried = CLOCK_GATE_UM["slicer_p"] + 2 * CLOCK_GATE_UM["slicer_n"] + 3 * CLOCK_GATE_UM["deser4"]
    missing = {}
    for spine in ("clk", "clkb"):
        present = sum(CLOCK_GATE_UM[cell["slicer"]] for channel, cell in CHANNELS.items() if pin(channel, bank) == spine)
        if deserialisers and spine == "clk":
            present += 3 * CLOCK_GATE_UM["deser4"]
        missing[spine] = carried - present
    return missing


def circuit(where, clock, inputs, deserialisers, bank=0):
    vdd = where["vdd"]
    lines = ["* supplies", f"vsup vdd 0 {vdd}", f"vfix vdd_fix 0 {vdd}", ""]
    for channel, cell in CHANNELS.items():
        bus = " ".join(f"c_{channel}_{bit}" for bit in reversed(range(BITS)))
        lines += [f"* {channel} slicer and its DAC",
                  f"xs_{channel} in_{channel} vth_{channel} {pin(channel, bank)} q_{channel} qb_{channel} vdd 0 "
                  f"{cell['slicer']}",
                  f"x{channel}dac {bus} vdd vth_{channel} vdd 0 {cell['dac']}",
                  f"vdc_{channel} in_{channel}_d 0 dc {target(vdd, channel):.6f}",
                  f"vst_{channel} in_{channel}_s in_{channel}_d pwl({pwl_text(inputs[channel])})",
                  lane.poly(f"rin_{channel}", f"in_{channel}_s", f"in_{channel}", INPUT_OHMS),
                  f"cin_{channel} in_{channel} 0 {INPUT_FF}f"]
        for bit in range(BITS):
            lines += [f"vc_{channel}_{bit} c_{channel}_{bit}_s 0 dc 0",
                      lane.poly(f"rc_{channel}_{bit}", f"c_{channel}_{bit}_s", f"c_{channel}_{bit}", 1000)]
        lines.append("")

    # ck_split's own 30 fF and SPINE_FF stand for each spine's wire, and the
    # capacitors below for the clock gates that this bench leaves out.
    missing = missing_gates(bank, deserialisers)
    lines += ["* clocks"]
    lines += clock_driver(clock)
    lines += [f"cgates clk 0 {missing['clk'] * GATE_FF_PER_UM:.1f}f",
              f"cgatesb clkb 0 {missing['clkb'] * GATE_FF_PER_UM:.1f}f", ""]

    # A search alone loads q with the deser4's input gates, which the decision in the
    # StrongARM does not see.
    if deserialisers:
        lines += ["* deser4 of bank 0"]
        for channel in CHANNELS:
            outputs = " ".join(f"w_{channel}_{bit}" for bit in reversed(range(4)))
            lines.append(f"xd_{channel} q_{channel} clk 0 0 {outputs} vdd 0 deser4")
    else:
        lines += ["* deser4 input gates"]
        lines += [f"cd_{channel} q_{channel} 0 {DESER_INPUT_UM * GATE_FF_PER_UM:.1f}f" for channel in CHANNELS]
    lines.append("")
    return lines


def deck(where, timing, bank=0):
    """The searches of one bank and, for bank 0 in a run without a seed, the timing run.

    Bank 1's source is the complement of bank 0's, so that clk falls at each search
    edge and the slicers wired as bank 1 evaluate.
    """
    if bank not in BANKS or timing and bank != 0:
        raise BenchError(f"no deck for bank {bank!r} with timing {timing}")
    vdd = where["vdd"]
    edges = [search_edge(cycle) - CLOCK_LEAD for cycle in range(INPUT_CYCLES + APERTURE_CYCLES)]
    inputs = {channel: ramp_points() for channel in CHANNELS}
    lines = [f"* slicer bench, bank {bank}", spice.preamble(where), ""]
    lines += circuit(where, clock_points(vdd, edges, SEARCH_HIGH, bank == 1), inputs, timing, bank)
    lines += control(where, timing)
    return "\n".join(lines + [".end"]) + "\n"


# ----------------------------------------------------------------------------
# Control script
# ----------------------------------------------------------------------------

def set_code(vdd, channel, code):
    lines = []
    for bit in range(BITS):
        level = f"floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)})"
        lines.append(f"alter vc_{channel}_{bit} dc = {vdd} * ({level})")
    return lines


def tran(stop):
    return f"tran {TIME_STEP:.3g} {stop:.6g} 0 {TIME_STEP:.3g}"


def run_to(moment, start=False):
    """Run the continuous search on to a moment and name its last time point."""
    lines = ["delete all", f"stop when time > {moment:.6g}"]
    lines.append(tran(search_stop()) if start else "resume")
    return lines + ["let last = length(time) - 1"]


def decisions():
    """Sign of the regenerated StrongARM outputs: positive when in is above ref."""
    return [f"let dd_{channel} = v(xs_{channel}.ob)[last] - v(xs_{channel}.oa)[last]" for channel in CHANNELS]


def control(where, timing):
    vdd = where["vdd"]
    step = nominal_step(vdd)
    top = RAMP_SLOPE * APERTURE_HALF
    # Working vectors live in the const plot, so that they outlast each run's plot.
    lines = [".control", "set numdgt=10", "setplot const"]
    kept = ["lo", "hi", "tl", "th", "vo", "vk", "dd", "cc", "cs", "il", "ih", "ii", "fl", "ct", "ft",
            "al", "ah", "aa", "au", "tg"] + list(NEIGHBOUR_NAMES)
    for channel in CHANNELS:
        lines += [f"let {name}_{channel} = 0" for name in kept]
        lines += [f"let tg_{channel} = {target(vdd, channel):.6f}",
                  f"let lo_{channel} = {CODES // 2 - CODE_BRACKET}", f"let hi_{channel} = {CODES // 2 + CODE_BRACKET}",
                  f"let tl_{channel} = 0", f"let th_{channel} = 0"]
    lines += ["let last = 0"]

    # Code search with the input at the target, one evaluation from rest a trial, so
    # that the DAC has settled. The decision is 1 at code lo and 0 at code hi. The
    # first bracket takes its ends as given. An end still untested when the bracket
    # closes moves out to -1 or 63, which stand for the DAC's reach, and the search
    # goes on.
    lines += ["let trial = 0", "let open = 1", "while open > 0", "let open = 0"]
    for channel in CHANNELS:
        lines += [f"if hi_{channel} - lo_{channel} > 1",
                  f"let cc_{channel} = floor((lo_{channel} + hi_{channel}) / 2)", "end"]
        lines += set_code(vdd, channel, f"cc_{channel}")
    lines += [tran(search_read(0)), "let last = length(time) - 1"] + decisions()
    for channel in CHANNELS:
        lines += [f"if hi_{channel} - lo_{channel} > 1",
                  f"if dd_{channel} > 0",
                  f"let lo_{channel} = cc_{channel}", f"let tl_{channel} = 1",
                  "else",
                  f"let hi_{channel} = cc_{channel}", f"let th_{channel} = 1",
                  "end", "end",
                  f"if hi_{channel} - lo_{channel} < 2",
                  f"if tl_{channel} < 1", f"let lo_{channel} = -1", f"let tl_{channel} = 1", "end",
                  f"if th_{channel} < 1", f"let hi_{channel} = {CODES - 1}", f"let th_{channel} = 1", "end",
                  "end",
                  f"if hi_{channel} - lo_{channel} > 1", "let open = 1", "end"]
    lines += ["destroy all", "let trial = trial + 1",
              f"if trial > {CODE_TRIALS}", "let open = 0", "end", "end"]

    # Input search at the flip code, periodic from here on, about the target
    for channel in CHANNELS:
        lines += set_code(vdd, channel, f"hi_{channel}")
        lines += [f"let il_{channel} = tg_{channel} - {INPUT_BELOW * step:.6g}",
                  f"let ih_{channel} = tg_{channel} + {INPUT_ABOVE * step:.6g}",
                  f"let ii_{channel} = (il_{channel} + ih_{channel}) / 2",
                  f"alter vdc_{channel} dc = ii_{channel}"]
    for cycle in range(INPUT_CYCLES):
        lines += run_to(search_edge(cycle), cycle == 0)
        if cycle == 0:
            lines += [f"let vo_{channel} = v(vth_{channel})[0]" for channel in CHANNELS]
        lines += [f"let vk_{channel} = v(vth_{channel})[last]" for channel in CHANNELS]
        lines += run_to(search_read(cycle)) + decisions()
        for channel in CHANNELS:
            lines += [f"if dd_{channel} > 0", f"let ih_{channel} = ii_{channel}",
                      "else", f"let il_{channel} = ii_{channel}", "end",
                      f"let ii_{channel} = (il_{channel} + ih_{channel}) / 2",
                      f"alter vdc_{channel} dc = ii_{channel}"]
    for channel in CHANNELS:
        lines += [f"let fl_{channel} = ii_{channel}",
                  f"let al_{channel} = fl_{channel} - {top:.6g}", f"let ah_{channel} = fl_{channel} + {top:.6g}",
                  f"let aa_{channel} = fl_{channel}", f"alter vdc_{channel} dc = aa_{channel}"]

    # Aperture at the same code: the input ramps through the flip level about the clock
    # edge, and the level under the ramp is searched for the decision's flip. The
    # decision is 0 at al and 1 at ah.
    for cycle in range(INPUT_CYCLES, INPUT_CYCLES + APERTURE_CYCLES):
        lines += run_to(search_read(cycle)) + decisions()
        for channel in CHANNELS:
            lines += [f"let au_{channel} = aa_{channel}",
                      f"if dd_{channel} > 0", f"let ah_{channel} = aa_{channel}",
                      "else", f"let al_{channel} = aa_{channel}", "end",
                      f"let aa_{channel} = (al_{channel} + ah_{channel}) / 2",
                      f"alter vdc_{channel} dc = aa_{channel}"]
    lines += [f"wrdata search.txt {' '.join(search_probes())}", "delete all"]

    # Trimmed code. The flip at rest, where the code search ran, can lie two codes
    # from the flip in operation, since the first evaluation after a rest starts from
    # other internal levels. The code nearest the target is estimated from the flip in
    # operation, and the DAC settles at it and its neighbours in operating points. Each
    # one's flip is the measured flip moved by the DAC's step to it.
    for channel in CHANNELS:
        estimate = f"hi_{channel} + floor((tg_{channel} - fl_{channel}) / {step:.6g} + 0.5)"
        lines += [f"let cs_{channel} = min(max({estimate}, 1), {CODES - 2})"]
    for shift, name in zip(NEIGHBOURS, NEIGHBOUR_NAMES):
        for channel in CHANNELS:
            lines += set_code(vdd, channel, f"(cs_{channel} {shift:+d})")
        lines += ["op"] + [f"let {name}_{channel} = v(vth_{channel})" for channel in CHANNELS] + ["destroy all"]
    for channel in CHANNELS:
        lines += [f"let ct_{channel} = cs_{channel}", f"let ft_{channel} = fl_{channel} + vz_{channel} - vo_{channel}"]
        for shift, name in zip(NEIGHBOURS, NEIGHBOUR_NAMES):
            flip = f"fl_{channel} + {name}_{channel} - vo_{channel}"
            lines += [f"if abs({flip} - tg_{channel}) < abs(ft_{channel} - tg_{channel})",
                      f"let ct_{channel} = cs_{channel} {shift:+d}", f"let ft_{channel} = {flip}", "end"]

    # timing run at the trimmed codes
    lines += ["rusage all", "setplot const"]
    if timing:
        edges = [timing_edge(index) - CLOCK_LEAD for index in range(len(PATTERN))]
        lines += [f"alter @vck[pwl] = [ {pwl_text(clock_points(vdd, edges, PERIOD / 2))} ]"]
        for channel in CHANNELS:
            lines += set_code(vdd, channel, f"ct_{channel}")
            lines += [f"alter vdc_{channel} dc = ft_{channel}",
                      f"alter @vst_{channel}[pwl] = [ {pwl_text(pattern_points(vdd, channel))} ]"]
        lines += [tran(timing_stop()), f"wrdata timing.txt {' '.join(timing_probes())}", "setplot const"]
    lines += [f"print {name}_{channel}" for channel in CHANNELS for name in RESULTS]
    lines += ["rusage all", ".endc"]
    return lines


def search_probes():
    probes = ["v(clk)", "v(clkb)"]
    for channel in CHANNELS:
        probes += [f"v(in_{channel})", f"v(vth_{channel})", f"v(q_{channel})",
                   f"v(xs_{channel}.oa)", f"v(xs_{channel}.ob)"]
    return probes


def timing_probes():
    probes = ["v(clk)", "v(clkb)"]
    for channel in CHANNELS:
        probes += [f"v(in_{channel})", f"v(vth_{channel})", f"v(q_{channel})", f"v(qb_{channel})",
                   f"v(xd_{channel}.s0)", f"v(xd_{channel}.s1)", f"v(xd_{channel}.clkn)",
                   f"v(xd_{channel}.clkp)"]
    return probes


# ----------------------------------------------------------------------------
# Search results
# ----------------------------------------------------------------------------

def channel_results(found, channel):
    missing = [f"{name}_{channel}" for name in RESULTS if f"{name}_{channel}" not in found]
    if missing:
        raise BenchError(f"the search printed no {', '.join(missing)}")
    return {name: found[f"{name}_{channel}"] for name in RESULTS}


def trim(result, vdd, channel):
    """Offsets before and after trim, in volts, from one channel's search.

    The input search ran at the flip code hi in operation; a flip at the edge of its
    window lies beyond it. The flip at another code is the measured flip moved by the
    DAC's settled step between the two codes.
    """
    centre, step = target(vdd, channel), nominal_step(vdd)
    below, above = centre - INPUT_BELOW * step, centre + INPUT_ABOVE * step
    resolution = (above - below) / 2 ** INPUT_CYCLES
    if not (result["il"] > below + resolution / 2 and result["ih"] < above - resolution / 2):
        raise BenchError(f"{channel}: the flip at code {result['hi']:.0f} lies outside "
                         f"{below:.4f} to {above:.4f} V, beyond the search about that code")
    if not result["il"] < result["fl"] < result["ih"]:
        raise BenchError(f"{channel}: flip level {result['fl']:.6f} V lies outside its bracket")
    if result["hi"] != result["lo"] + 1:
        raise BenchError(f"{channel}: the code search ended at codes {result['lo']:.0f} and {result['hi']:.0f}")
    flips = {int(result["cs"]) + shift: result["fl"] + result[name] - result["vo"]
             for shift, name in zip(NEIGHBOURS, NEIGHBOUR_NAMES)}
    nearest = min(abs(flip - centre) for flip in flips.values())
    chosen = flips.get(int(result["ct"]))
    if chosen is None or abs(chosen - result["ft"]) > 1e-6 or abs(chosen - centre) > nearest + 1e-6:
        raise BenchError(f"{channel}: the trimmed code {result['ct']:.0f} is not the one that flips nearest the target")
    return {"untrimmed": result["fl"] - result["vk"], "trimmed": result["ft"] - centre, "code": int(result["ct"])}


def aperture_after_edge(result, channel):
    """Moment after the source clock edge at which the slicer samples its source.

    Under the ramp the effective input is level + slope (t - centre), and the
    decision flips where it equals the flip level found at the same code.
    """
    half = RAMP_SLOPE * APERTURE_HALF
    resolution = 2 * half / 2 ** APERTURE_CYCLES
    low, high = result["fl"] - half + resolution / 2, result["fl"] + half - resolution / 2
    if not (result["al"] > low and result["ah"] < high):
        raise BenchError(f"{channel}: the aperture lies outside {APERTURE_HALF * 1e12:.0f} ps of the ramp centre")
    return RAMP_CENTRE + (result["fl"] - result["aa"]) / RAMP_SLOPE


def input_lag(time, node, applied, cycle):
    """Delay of the slicer input behind the ramp source, where the slicer is quiet."""
    moment = search_edge(cycle) + RAMP_CENTRE - LAG_POINT * RAMP_HALF
    level = applied + ramp_value(moment, cycle)
    return first_after(crossings(time, node, level, True), moment - RAMP_HALF / 4, RAMP_HALF / 2) - moment


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------

def read_waves(path, probes):
    try:
        time, waves = spice.waveforms(path, probes)
    except (OSError, ValueError, spice.SimulationError) as failure:
        raise BenchError(f"{path.name}: {failure}") from None
    keep = numpy.append(numpy.diff(time) > 0, True)
    return time[keep], {name: values[keep] for name, values in waves.items()}


def first_after(edges, moment, span):
    """The first edge within span after moment."""
    edges = numpy.asarray(edges, dtype=float)
    inside = edges[(edges > moment) & (edges < moment + span)]
    if inside.size == 0:
        raise MeasureError(f"no edge within {span * 1e12:.0f} ps after {moment * 1e9:.3f} ns")
    return float(inside[0])


def clock_crossing(time, clock, vdd, moment, rising):
    """Slicer clock crossing at its pin after a source edge."""
    return first_after(crossings(time, clock, vdd / 2, rising), moment, PERIOD / 2)


def resolve_time(time, output, vdd, crossing, rising):
    """From the clock crossing to the output's crossing of vdd / 2."""
    return first_after(crossings(time, output, vdd / 2, rising), crossing, PERIOD) - crossing


def departure(time, values, vdd, moment, rising, share=DEPART):
    """First moment after moment at which values leave their rail by share of vdd."""
    level = share * vdd if rising else (1 - share) * vdd
    return first_after(crossings(time, values, level, rising), moment, PERIOD)


def peak_to_peak(time, values, begin, end):
    values = numpy.asarray(values, dtype=float)[(time >= begin) & (time <= end)]
    if values.size < 2:
        raise MeasureError("no points in the kickback window")
    return float(values.max() - values.min())


def expected_decisions(vdd, channel):
    return [1 if volts > 0 else 0 for volts in pattern_volts(vdd, channel)]


def timing_figures(time, waves, vdd):
    """Resolve, capture margins and kickback of each channel from the timing run."""
    missing = [probe for probe in timing_probes() if probe not in waves]
    if missing:
        raise BenchError(f"the timing run wrote no {', '.join(missing)}")
    figures = {}
    for channel in CHANNELS:
        rising_clock = pin(channel, 0) == "clk"
        clock = waves[f"v({pin(channel, 0)})"]
        q = waves[f"v(q_{channel})"]
        s1 = waves[f"v(xd_{channel}.s1)"]
        expected = expected_decisions(vdd, channel)
        edges = [clock_crossing(time, clock, vdd, timing_edge(index), rising_clock) for index in range(len(PATTERN))]

        # decisions and what the deser4 took
        for index, bit in enumerate(expected):
            late = edges[index] + 0.9 * PERIOD
            if (numpy.interp(late, time, q) > vdd / 2) != bool(bit):
                raise BenchError(f"{channel}: evaluation {index} ({PATTERN[index]}) decided {1 - bit}")
            if index > 0:
                taken = numpy.interp(edges[index] + 0.4 * PERIOD, time, s1) > vdd / 2
                if taken != bool(expected[index - 1]):
                    raise BenchError(f"{channel}: deser4 took {int(taken)} for evaluation {index - 1}")

        resolve = []
        for index in (PATTERN.index("+small"), PATTERN.index("-small")):
            resolve.append(resolve_time(time, q, vdd, edges[index], expected[index] == 1))

        # Setup runs from the deser4's first latch settling to the clk crossing that
        # starts to close it. Hold runs from the crossing of the clock that shuts the
        # path the next decision would take, clkn for a rising q (pull-down) and clkp
        # for a falling q (pull-up), to q leaving its rail.
        clk = waves["v(clk)"]
        clkn, clkp = waves[f"v(xd_{channel}.clkn)"], waves[f"v(xd_{channel}.clkp)"]
        first = waves[f"v(xd_{channel}.s0)"]
        setup, hold = [], []
        for index in (PATTERN.index("+small"), PATTERN.index("-small")):
            settled = first_after(crossings(time, first, vdd / 2, expected[index] == 0), edges[index], 1.25 * PERIOD)
            close = clock_crossing(time, clk, vdd, timing_edge(index + 1), True)
            setup.append(close - settled)
        for index in (PATTERN.index("high"), len(PATTERN) - 1):
            rising = expected[index] == 1
            closed = (clock_crossing(time, clkn, vdd, timing_edge(index), False) if rising
                      else clock_crossing(time, clkp, vdd, timing_edge(index), True))
            leaves = departure(time, q, vdd, closed - PERIOD / 4, rising)
            hold.append(leaves - closed)

        vth = waves[f"v(vth_{channel})"]
        figures[channel] = {
            "resolve": max(resolve), "setup": min(setup), "hold": min(hold),
            "kickback": peak_to_peak(time, vth, timing_edge(1) - PERIOD / 2, time[-1]),
        }
    return figures


# ----------------------------------------------------------------------------
# Apertures
# ----------------------------------------------------------------------------

def bank_apertures(time, waves, results, vdd, bank):
    """Sampling moment of each channel after its bank's clk edge, in the last aperture cycle.

    The edge is clk's vdd / 2 crossing, rising for bank 0 and falling for bank 1, which
    is the edge that the model adds each slicer's aperture to; slicer_p's aperture so
    holds the skew of ck_split's other output.
    """
    if bank not in BANKS:
        raise BenchError(f"unknown bank {bank!r}")
    last = INPUT_CYCLES + APERTURE_CYCLES - 1
    edge = clock_crossing(time, waves["v(clk)"], vdd, search_edge(last), bank == 0)
    found = {}
    for channel in CHANNELS:
        lag = input_lag(time, waves[f"v(in_{channel})"], results[channel]["au"], last)
        found[channel] = search_edge(last) + aperture_after_edge(results[channel], channel) + lag - edge
    return found


def worst_spread(apertures):
    """Largest spread of the three apertures within a bank, and that bank."""
    spreads = {bank: max(found.values()) - min(found.values()) for bank, found in apertures.items()}
    if sorted(spreads) != list(BANKS) or any(len(found) != len(CHANNELS) for found in apertures.values()):
        raise BenchError("the spread needs the three apertures of both banks")
    bank = max(spreads, key=spreads.get)
    return spreads[bank], bank


def search_bank(where, folder, bank, timing=False):
    """One bank's searches in its own folder: printed results, search waveforms and log."""
    log = spice.run(deck(where, timing, bank), folder, "slicer")
    found = spice.measures(log)
    results = {channel: channel_results(found, channel) for channel in CHANNELS}
    time, waves = read_waves(folder / "search.txt", search_probes())
    return results, bank_apertures(time, waves, results, where["vdd"], bank), log


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def figures(where, folder, banks, timing):
    """Figures of both banks' searches; banks maps each bank to its results and apertures."""
    vdd = where["vdd"]
    results = banks[0][0]
    trims = {channel: trim(results[channel], vdd, channel) for channel in CHANNELS}
    # bank 1's searches must land as well
    for bank in BANKS[1:]:
        for channel in CHANNELS:
            trim(banks[bank][0][channel], vdd, channel)
    apertures = {bank: banks[bank][1] for bank in BANKS}
    spread, worst = worst_spread(apertures)

    out = {
        "offset_trimmed_mv":   max(abs(trims[channel]["trimmed"]) for channel in CHANNELS) * 1e3,
        "offset_untrimmed_mv": trims["mid"]["untrimmed"] * 1e3,
        "aperture_spread_ps":  spread * 1e12,
        "aperture_worst_bank": worst,
    }
    for channel in CHANNELS:
        out[f"offset_untrimmed_{channel}_mv"] = trims[channel]["untrimmed"] * 1e3
        out[f"offset_trimmed_{channel}_mv"] = trims[channel]["trimmed"] * 1e3
        out[f"trim_code_{channel}"] = trims[channel]["code"]
    for bank in BANKS:
        for channel in CHANNELS:
            out[f"aperture_{channel}{bank}_ps"] = apertures[bank][channel] * 1e12
    if not timing:
        return out

    time, waves = read_waves(folder / "timing.txt", timing_probes())
    measured = timing_figures(time, waves, vdd)
    out.update({
        "resolve_ps":  max(measured[channel]["resolve"] for channel in CHANNELS) * 1e12,
        "kickback_mv": max(measured[channel]["kickback"] for channel in CHANNELS) * 1e3,
        "setup_ps":    min(measured[channel]["setup"] for channel in CHANNELS) * 1e12,
        "hold_ps":     min(measured[channel]["hold"] for channel in CHANNELS) * 1e12,
    })
    for channel in CHANNELS:
        out[f"resolve_{channel}_ps"] = measured[channel]["resolve"] * 1e12
        out[f"setup_{channel}_ps"] = measured[channel]["setup"] * 1e12
        out[f"hold_{channel}_ps"] = measured[channel]["hold"] * 1e12
        out[f"kickback_{channel}_mv"] = measured[channel]["kickback"] * 1e3
    return out


def main():
    where = spice.corner()
    folder = where["folder"].resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # A mismatch sample runs the searches alone. Resolve, kickback and the deser4's
    # margins, which mismatch hardly moves, come from the run without a seed.
    timing = not os.environ.get("SIGNOFF_SEED")
    try:
        banks = {0: search_bank(where, folder, 0, timing)[:2],
                 1: search_bank(where, folder / "bank1", 1)[:2]}
        out = figures(where, folder, banks, timing)
    except (spice.SimulationError, BenchError, MeasureError) as failure:
        print(f"slicer bench failed: {failure}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in out.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
