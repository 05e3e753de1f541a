#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake.py    Receive side of one DQ from idle to wake
# ----------------------------------------------------------------------------

import pathlib
import re
import resource
import sys
import tomllib

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from rospam import lane, prbs, spice  # noqa: E402
from rospam.measure import MeasureError, crossings  # noqa: E402

PERIOD        = 1e-9
UI            = 500e-12
EDGE          = 60e-12
CONTROL_EDGE  = 100e-12
CONTROL_OHMS  = 200
TIME_STEP     = 20e-12
PAD_LEVELS    = (0.0, 0.45, 1.35)
BAND          = 2e-3
CLEAN_SWING   = 0.1
CLEAN_WIDTH   = 0.3
SETTLED_WORDS = 3
CENTRE_CODE   = 32
DEFAULTS      = spice.ROOT / "config" / "lane_defaults.toml"
LEVELS        = ["rx_dq.sp", "rx_clk.sp", "chan_clk.sp"]

# Every run starts from its operating point with the slice idle, which is where an
# idle of any length ends, leakage included, and stays idle for WAKE before waking.
WAKE          = 1e-9
SPAN          = 32e-9

# The settled run wakes at once with the trace at mid-rail and times the slicer
# clocks once the receiver's coupling node has all but settled.
SETTLED_WAKE  = 0.1e-9
SETTLED_STOP  = 10e-9
SETTLED_FROM  = 6e-9

DACS   = [f"{name}{bank}" for bank in (0, 1) for name in ("vl", "vm", "vh")]
PROBES = (["v(txck)", "v(rxck)", "v(xrxc.ckin)", "v(clk)", "v(clkb)", "v(rxpad)", "v(en)", "v(rst_n)",
           "v(xrxd.clk500)", "v(rclk250)"]
          + [f"v(xrxd.{dac})" for dac in DACS]
          + [f"v({name}{bank}_{bit})" for bank in (0, 1) for name in ("lo", "mid", "hi") for bit in range(4)])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bench_codes(lane_codes):
    """The lane's codes, with bank 1's thresholds at their window centres.

    Both sets lie between the levels that a 50 ohm source gives at the pad at every
    corner, so the settling is seen at two codes of each DAC type.
    """
    codes = dict(lane_codes)
    codes["thresholds"] = {key: [values[0], CENTRE_CODE] for key, values in lane_codes["thresholds"].items()}
    return codes


def control_source(name, vdd, rise):
    """Logic output that rises at the given time."""
    wave = f"pwl(0 0 {rise * 1e9:.4f}n 0 {(rise + CONTROL_EDGE) * 1e9:.4f}n {vdd})"
    return [f"v{name} {name}_s 0 {wave}", lane.poly(f"r{name}", f"{name}_s", name, CONTROL_OHMS)]


def clock_wave(vdd, rest, first_rise, stop):
    """Forwarded clock at the transmitter: rest until first_rise, then 1010 at 2 GBd."""
    count = int((stop - first_rise) / UI) + 2
    values = [rest] + [vdd * ((index + 1) % 2) for index in range(count)]
    return lane.pwl(first_rise - UI, UI, values, EDGE)


def data_wave(vdd, symbols, first_centre):
    """PAM4 levels of a 50 ohm source, mid-rail until the first symbol."""
    values = [vdd / 2] + [vdd * level / 3 for level in symbols]
    return lane.pwl(first_centre - 1.5 * UI, UI, values, EDGE)


def receiver(codes):
    """Threshold codes and the receive data slice, as the lane instantiates them."""
    lines, thresholds = [], []
    for bank in (0, 1):
        for name, key in (("lc", "low"), ("mc", "mid"), ("hc", "high")):
            thresholds.append(lane.bus(f"{name}{bank}", 6))
            lines += lane.static_code(f"{name}{bank}", 6, codes["thresholds"][key][bank], "high")
    outputs = " ".join(f"{name}{bank}_{bit}" for bank in (0, 1) for name in ("lo", "mid", "hi")
                       for bit in reversed(range(4)))
    lines += ["xrxd rxpad clk clkb rst_n en " + " ".join(thresholds) + " " + outputs + " rclk250 vdd_rxd 0 rx_dq"]
    return lines


def supplies(vdd):
    return [f"vhigh high 0 {vdd}", f"vrxd vdd_rxd 0 {vdd}", f"vrxc vdd_rxc 0 {vdd}", f"vfix vdd_fix 0 {vdd}", ""]


def deck(where, codes, clock, data, wake, stop):
    """Receive side and its clock path, idle until wake."""
    vdd = where["vdd"]
    lines = ["* rospam wake", spice.preamble(where, LEVELS), ""] + supplies(vdd)

    # idle controls
    lines += control_source("en", vdd, wake) + control_source("rst_n", vdd, wake) + [""]

    # forwarded clock through the trace
    # A 50 ohm source stands in for the clock lane's driver, which at wake only switches
    # its legs on. It holds the trace at the level under test through the idle, where
    # the keeper's microampere would take microseconds to move the trace's 4 pF.
    lines += [f"vck cks 0 pwl({clock})", lane.poly("rck", "cks", "txck", 50),
              "xtxpad txck vdd_fix 0 pad_esd", "xchck txck rxck 0 chan_clk", ""]

    # data at the pad
    lines += [f"vdq dqs 0 pwl({data})", lane.poly("rdq", "dqs", "rxpad", 50), ""]

    # receive side
    lines += ["xrxc rxck en " + lane.bus("dly", 5) + " clk clkb vdd_rxc 0 rx_clk"]
    lines += lane.static_code("dly", 5, codes["delay"], "high")
    lines += receiver(codes) + [""]

    lines += [".options klu", ".control", "save " + " ".join(PROBES), "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"tran {TIME_STEP * 1e12:.0f}p {stop * 1e9:.3f}n",
              "wrdata wake.txt " + " ".join(PROBES), "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_deck(where, codes):
    """The data slice awake with its clocks stopped: each DAC's settled value."""
    vdd = where["vdd"]
    lines = ["* rospam wake, settled DACs", spice.preamble(where, LEVELS), ""] + supplies(vdd)
    for name, level in (("en", vdd), ("rst_n", 0), ("clk", 0), ("clkb", vdd), ("rxpad", vdd / 2)):
        lines += [f"v{name} {name}_s 0 {level}", lane.poly(f"r{name}", f"{name}_s", name, CONTROL_OHMS)]
    lines.append("")
    lines += receiver(codes) + [""]
    lines += [".options klu", ".control", "op", "print " + " ".join(f"v(xrxd.{dac})" for dac in DACS),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Clock pulses and the divider
# ----------------------------------------------------------------------------

def clock_phase(rises, reference, period):
    """Mean delay of the rises after the reference rises, modulo one period."""
    rises = numpy.asarray(rises, dtype=float)
    if rises.size == 0:
        raise MeasureError("the clock has no rising edge to time")
    angles = 2 * numpy.pi * (rises - reference) / period
    mean = numpy.angle(numpy.mean(numpy.exp(1j * angles)))
    return float(numpy.mod(mean, 2 * numpy.pi) / (2 * numpy.pi) * period)


def pulses(time, volts, vdd, start, period):
    """Rising crossings after start and whether each opens a clean pulse.

    A clean pulse comes within CLEAN_SWING of each rail, and its high time and the
    low time before it are each within CLEAN_WIDTH of half a period. The low time
    before the first pulse is counted from start and need only be long enough.
    """
    time, volts = numpy.asarray(time, dtype=float), numpy.asarray(volts, dtype=float)
    rises = crossings(time, volts, vdd / 2, True)
    falls = crossings(time, volts, vdd / 2, False)
    rises = rises[rises > start]
    half = period / 2
    clean = []
    for rise in rises:
        after = falls[falls > rise]
        before = falls[(falls < rise) & (falls > start)]
        if after.size == 0:
            clean.append(False)
            continue
        fall = after[0]
        low_from = before[-1] if before.size else start
        high = volts[(time >= rise) & (time <= fall)]
        low = volts[(time >= low_from) & (time <= rise)]
        low_time = rise - low_from
        clean.append(bool(
            abs(fall - rise - half) <= CLEAN_WIDTH * half
            and low_time >= (1 - CLEAN_WIDTH) * half
            and (low_time <= (1 + CLEAN_WIDTH) * half or before.size == 0)
            and high.size and high.max() >= (1 - CLEAN_SWING) * vdd
            and low.size and low.min() <= CLEAN_SWING * vdd))
    return rises, numpy.array(clean, dtype=bool)


def edges(time, volts, vdd):
    """Crossings of mid-rail either way, in order, and whether each rises."""
    rising = crossings(time, volts, vdd / 2, True)
    falling = crossings(time, volts, vdd / 2, False)
    moments = numpy.concatenate([rising, falling])
    order = numpy.argsort(moments)
    return moments[order], numpy.concatenate([numpy.ones(rising.size, bool), numpy.zeros(falling.size, bool)])[order]


def divider_start(time, clk500, vdd, start):
    """First edge of the divider's 500 MHz output after start."""
    moments, _ = edges(time, clk500, vdd)
    moments = moments[moments > start]
    if moments.size == 0:
        raise MeasureError("the divider never started")
    return float(moments[0])


def divider_phase(time, clk, clk500, clk250, vdd, start, period):
    """Whether the divider left reset in phase, and the clock edges it got wrong after.

    In phase, clk500 and clk250 leave reset on the same clk rise, clk500 then moves
    once on every clk rise and clk250 on every other clk500 edge, always with clk500
    moving the same way. Returns (in phase, slips): slips counts clk rises without
    exactly one clk500 edge and clk250 edges off their place.
    """
    first = divider_start(time, clk500, vdd, start)
    end = time[-1] - period
    rises = crossings(time, clk, vdd / 2, True)
    leading = rises[rises < first]
    if leading.size == 0:
        raise MeasureError("no clk rise precedes the divider's first edge")
    rises = rises[(rises >= leading[-1]) & (rises < end)]

    half, half_rising = edges(time, clk500, vdd)
    keep = half > leading[-1]
    half, half_rising = half[keep], half_rising[keep]
    quarter, _ = edges(time, clk250, vdd)
    quarter = quarter[(quarter > leading[-1]) & (quarter < end)]
    if half.size < 3 or quarter.size < 2:
        raise MeasureError("the divider ran for too few edges to judge its phase")

    # clk500 once a clk rise
    slips = sum(int(numpy.count_nonzero((half > rise) & (half <= rise + period)) != 1) for rise in rises)

    # clk250 on alternate clk500 edges, one way only
    nearest = numpy.abs(quarter[:, None] - half[None, :]).argmin(axis=1)
    slips += int(numpy.count_nonzero(numpy.diff(nearest) != 2))
    slips += int(numpy.count_nonzero(half_rising[nearest] != half_rising[nearest[0]]))
    return bool(nearest[0] == 0 and slips == 0), slips


# ----------------------------------------------------------------------------
# DAC settling
# ----------------------------------------------------------------------------

def settling_time(time, volts, final, start, band):
    """Time after start from which volts stays within band of final."""
    time, volts = numpy.asarray(time, dtype=float), numpy.asarray(volts, dtype=float)
    after = time >= start
    if not after.any():
        raise MeasureError("the waveform ends before the wake")
    outside = numpy.flatnonzero(after & (numpy.abs(volts - final) > band))
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise MeasureError(f"still {abs(volts[-1] - final) * 1e3:.2f} mV from its settled value at the end")
    return float(time[outside[-1] + 1] - start)


# ----------------------------------------------------------------------------
# Words after wake
# ----------------------------------------------------------------------------

def word_errors(decisions, symbols, latency):
    """Wrong symbols in each word of eight, against the sent symbols latency later."""
    expected = prbs.thermometer(symbols[latency:latency + len(decisions)])
    if len(expected) < len(decisions):
        raise MeasureError(f"latency {latency} runs past the sent symbols")
    return numpy.any(decisions != expected, axis=1).reshape(-1, 8).sum(axis=1)


def first_good_word(streams, symbols, settled=SETTLED_WORDS):
    """First word from which every word is right, with the framing that makes it so.

    The framing after a wake is found on the last settled words, as the logic's word
    aligner finds it, and must be the only latency and bank order that gets them all
    right. Returns (index of the first word of the right run to the end, latency in
    symbols, first bank).
    """
    words = len(streams[0]) // 4
    if words < settled or len(streams[1]) != len(streams[0]):
        raise MeasureError(f"{words} words captured, {settled} needed to find the framing")
    found = []
    for first_bank in (0, 1):
        decisions = numpy.stack([streams[first_bank], streams[1 - first_bank]], axis=1).reshape(-1, 3)
        for latency in range(len(symbols) - len(decisions) + 1):
            errors = word_errors(decisions, symbols, latency)
            if not errors[-settled:].any():
                found.append((errors, latency, first_bank))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} framings fit the last {settled} words, one expected")
    errors, latency, first_bank = found[0]
    wrong = numpy.flatnonzero(errors)
    return (int(wrong[-1]) + 1 if wrong.size else 0), latency, first_bank


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def settled_dacs(where, codes, folder):
    log = spice.run(dac_deck(where, codes), folder, "dacs")
    finals = {}
    for dac in DACS:
        found = re.findall(rf"(?m)^v\(xrxd\.{dac}\)\s*=\s*([-+0-9.eE]+)", log)
        if len(found) != 1:
            raise spice.SimulationError(f"dacs: no operating point for {dac}")
        finals[dac] = float(found[0])
    return finals


def settled_phase(where, codes, folder):
    """Delay of bank 0's slicer clock rise after the transmitter's clock rise, modulo one period."""
    vdd = where["vdd"]
    first_rise = SETTLED_WAKE + UI
    clock = clock_wave(vdd, vdd / 2, first_rise, SETTLED_STOP)
    data = f"0 {vdd / 2} {SETTLED_STOP * 1e9:.3f}n {vdd / 2}"
    log = spice.run(deck(where, codes, clock, data, SETTLED_WAKE, SETTLED_STOP), folder, "settled")
    time, table = lane.read_table(folder / "wake.txt", PROBES)
    rises = crossings(time, table["v(clk)"], vdd / 2, True)
    return clock_phase(rises[rises > SETTLED_FROM], first_rise, PERIOD), spice.analysis_seconds(log)


def wake_run(where, codes, level, phase, folder, symbols):
    """One wake with the trace at level; the symbols are centred on bank 0's sampling instants."""
    vdd = where["vdd"]
    clock = clock_wave(vdd, level, WAKE, WAKE + SPAN)
    data = data_wave(vdd, symbols, WAKE + phase)
    log = spice.run(deck(where, codes, clock, data, WAKE, WAKE + SPAN), folder, "wake")
    return lane.read_table(folder / "wake.txt", PROBES), spice.analysis_seconds(log)


def clock_figures(time, table, vdd):
    """Pulses on clk from the wake until the divider runs, and the divider's phase."""
    start = divider_start(time, table["v(xrxd.clk500)"], vdd, WAKE)
    rises, clean = pulses(time, table["v(clk)"], vdd, WAKE, PERIOD)
    if not clean.any():
        raise MeasureError("no clean clock pulse after the wake")
    before = rises < start - PERIOD / 4
    in_phase, slips = divider_phase(time, table["v(clk)"], table["v(xrxd.clk500)"], table["v(rclk250)"],
                                    vdd, WAKE, PERIOD)
    return {
        "clk_first_clean_ns":  (rises[clean][0] - WAKE) * 1e9,
        "rx_div_start_ns":     (start - WAKE) * 1e9,
        "rx_div_pulses":       int(numpy.count_nonzero(before)),
        "rx_div_clean_pulses": int(numpy.count_nonzero(clean & before)),
        "rx_div_in_phase":     int(in_phase),
        "rx_div_slips":        slips,
    }


def dac_figures(time, table, finals):
    figures = {f"dac_settle_{dac}_ns": settling_time(time, table[f"v(xrxd.{dac})"], finals[dac], WAKE, BAND) * 1e9
               for dac in DACS}
    figures["dac_settle_ns"] = max(figures.values())
    return figures


def word_figures(time, table, vdd, symbols, capture_edge):
    start = divider_start(time, table["v(xrxd.clk500)"], vdd, WAKE)
    moments, streams = lane.received_bits(time, table, vdd, capture_edge, start)
    first, latency, first_bank = first_good_word(streams, symbols)
    return {
        "first_good_word_ns": (moments[first] - WAKE) * 1e9,
        "good_words":         len(moments) - first,
        "latency_symbols":    latency,
        "first_bank":         first_bank,
    }


def wake_figures(time, table, vdd, finals, symbols, capture_edge):
    """Figures of one wake; a group that cannot be measured is left out and named."""
    figures, missing = {}, []
    groups = (("clock", lambda: clock_figures(time, table, vdd)),
              ("dacs", lambda: dac_figures(time, table, finals)),
              ("words", lambda: word_figures(time, table, vdd, symbols, capture_edge)))
    for name, measure in groups:
        try:
            figures.update(measure())
        except MeasureError as failure:
            missing.append(f"{name}: {failure}")
    return figures, missing


def main():
    where = spice.corner()
    folder = where["folder"].resolve()
    with open(DEFAULTS, "rb") as handle:
        settings = tomllib.load(handle)
    codes, capture_edge = bench_codes(settings["codes"]), settings["timing"]["capture_edge"]
    symbols = prbs.symbols(prbs.prbs7(2 * int(SPAN / UI + 4)))

    levels = []
    try:
        finals = settled_dacs(where, codes, folder / "dacs")
        phase, seconds = settled_phase(where, codes, folder / "settled")
        print(f"clock_phase_ps = {phase * 1e12:.1f}")
        for level in PAD_LEVELS:
            tag = f"pad{level * 1000:04.0f}"
            (time, table), spent = wake_run(where, codes, level, phase, folder / tag, symbols)
            seconds += spent
            figures, missing = wake_figures(time, table, where["vdd"], finals, symbols, capture_edge)
            for reason in missing:
                print(f"{tag} {reason}", file=sys.stderr)
            for name, value in figures.items():
                print(f"{tag}_{name} = {value:.6g}")
            levels.append(figures)
    except (spice.SimulationError, MeasureError, OSError) as failure:
        print(f"wake failed: {failure}", file=sys.stderr)
        return 1

    # worst over the pad levels, left out unless every level has it
    for name, worst in (("dac_settle_ns", max), ("rx_div_start_ns", max), ("first_good_word_ns", max),
                        ("rx_div_clean_pulses", min), ("rx_div_in_phase", min)):
        if all(name in figures for figures in levels):
            print(f"{name} = {worst(figures[name] for figures in levels):.6g}")
    print(f"analysis_s = {seconds:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
