#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# delay_line.py    Clock path delay, steps and duty over codes
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from rospam import spice  # noqa: E402

PERIOD         = 1e-9
EDGE           = 60e-12
CODE_EDGE      = 100e-12
CODES          = 32
BITS           = 5
SETTLE         = 16e-9
SEGMENT        = 4e-9
SKIP           = 2e-9
STEP           = 5e-12
COLUMNS        = 6
SPINE_CAP_FF   = [4, 8, 8, 8, 8, 4]

# Clock gates at each slicer column of the data slice, as rx_dq wires them: slicer_n
# (3 / 4 um), slicer_p (3 / 10 um), deser4 (1.0 / 1.0 um) and rx_div (1.26 / 1.26 um
# on each clock), NMOS / PMOS widths lumped into one inverter per column.
TAP_GATES      = {"clk":  {1: (2.26, 2.26), 2: (4.0, 5.0), 3: (4.0, 5.0), 4: (3, 10)},
                  "clkb": {1: (4.26, 11.26), 4: (1.0, 1.0), 5: (4.0, 5.0), 6: (4.0, 5.0)}}
SLICER_TAPS    = {"clk": [2, 3, 4], "clkb": [1, 5, 6]}
TAPS           = [f"{clock}{column}" for clock in ("clk", "clkb") for column in SLICER_TAPS[clock]]
NODES          = ["pad", "received", "delayed", "clk", "clkb"] + TAPS


# ----------------------------------------------------------------------------
# Edge arithmetic
# ----------------------------------------------------------------------------

def crossings(time, values, level, rising):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal 1-D arrays of two or more points")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(values)):
        raise ValueError("waveform holds a non-finite value")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time must increase")
    above = values - level
    if rising:
        index = numpy.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = numpy.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    slope = (above[index + 1] - above[index]) / (time[index + 1] - time[index])
    return time[index] - above[index] / slope


def delay_modulo(reference, output, period):
    """Mean delay of the output edges after a periodic reference, within one period."""
    reference = numpy.asarray(reference, dtype=float)
    output = numpy.asarray(output, dtype=float)
    if reference.size == 0 or output.size == 0:
        raise ValueError("no reference or no output edge")
    delays = numpy.mod(output - reference[0], period)
    delays = delays[0] + numpy.mod(delays - delays[0] + period / 2, period) - period / 2
    return float(numpy.mod(numpy.mean(delays), period))


def unwrap(delays, period):
    """Delays taken modulo one period, made continuous from the first code on."""
    delays = numpy.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not numpy.all(numpy.isfinite(delays)):
        raise ValueError("need two or more finite delays")
    jumps = numpy.diff(delays)
    jumps -= period * numpy.round(jumps / period)
    return numpy.concatenate(([delays[0]], delays[0] + numpy.cumsum(jumps)))


def steps(delays):
    delays = numpy.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not numpy.all(numpy.isfinite(delays)):
        raise ValueError("need two or more finite delays")
    return numpy.diff(delays)


def monotonic(delays):
    return bool(numpy.all(steps(delays) > 0))


def delay_range(delays):
    return float(steps(delays).sum())


def duty_error(rises, falls):
    """Half of (high time - low time), averaged over whole cycles."""
    rises = numpy.asarray(rises, dtype=float)
    falls = numpy.asarray(falls, dtype=float)
    falls = falls[falls > rises[0]] if rises.size else falls[:0]
    cycles = min(rises.size - 1, falls.size)
    if cycles < 1:
        raise ValueError("need one whole cycle: a rise, a fall and the next rise")
    rises, falls = rises[:cycles + 1], falls[:cycles]
    if numpy.any(falls >= rises[1:]) or numpy.any(falls <= rises[:-1]):
        raise ValueError("rises and falls do not alternate")
    high = falls - rises[:-1]
    low = rises[1:] - falls
    return float(numpy.mean(high - low) / 2)


def skew(clk_rises, clk_falls, clkb_rises, clkb_falls):
    """Worst of the two crossings, clkb edge time minus clk edge time."""
    pairs = []
    for clk, clkb in ((clk_rises, clkb_falls), (clk_falls, clkb_rises)):
        clk = numpy.asarray(clk, dtype=float)
        clkb = numpy.asarray(clkb, dtype=float)
        if clk.size == 0 or clkb.size == 0:
            raise ValueError("a clock has no edge")
        nearest = clkb[numpy.abs(clkb[None, :] - clk[:, None]).argmin(axis=1)]
        pairs.append(float(numpy.mean(nearest - clk)))
    return max(pairs, key=abs)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def segment(code):
    begin = SETTLE + code * SEGMENT
    return begin + SKIP, begin + SEGMENT


def code_source(bit, vdd):
    """PWL for the inverted code bit; a kit inverter restores it on the code net."""
    points, level = [], None
    for code in range(CODES):
        value = 0.0 if (code >> bit) & 1 else vdd
        if value != level:
            time = max(SETTLE + code * SEGMENT - CODE_EDGE, 0.0) if code else 0.0
            if level is not None:
                points.append(f"{time:.4g} {level}")
                time += CODE_EDGE
            points.append(f"{time:.4g} {value}")
            level = value
    return f"vcode{bit} codeb{bit} 0 pwl({' '.join(points)})"


def spine(clock):
    """60 um of metal 3 from ck_split, then the column sections of rx_dq with their loads."""
    metal = "sky130_fd_pr__res_generic_m3 w=0.5"
    lines = [f"rwire{clock} {clock} {clock}1 {metal} l=60"]
    for column in range(2, COLUMNS + 1):
        lines.append(f"rwire{clock}{column} {clock}{column - 1} {clock}{column} {metal} l=40")
    for column, cap in enumerate(SPINE_CAP_FF, start=1):
        lines.append(f"cwire{clock}{column} {clock}{column} 0 {cap}f")
    for column, (wn, wp) in TAP_GATES[clock].items():
        tap = f"{clock}{column}"
        lines.append(spice.inverter(f"gate{tap}", tap, f"sink{tap}", "vdd_fix", wn, wp))
    return lines


def deck(where, folder):
    vdd = where["vdd"]
    stop = SETTLE + CODES * SEGMENT
    code_bus = " ".join(f"code{bit}" for bit in reversed(range(BITS)))
    high, low, mid = "{vdd}", "0", "{vdd/2}"
    half = PERIOD / 2
    source = (f"pwl(0 {mid} {EDGE / 2:.4g} {high} {half:.4g} {high} {half + EDGE:.4g} {low} "
              f"{PERIOD:.4g} {low} {PERIOD + EDGE:.4g} {high} {PERIOD + half:.4g} {high}) r={half:.4g}")
    lines = [
        "* delay_line bench",
        spice.preamble(where, ["chan_clk.sp"]),
        "",
        "* supplies, one per block",
        "vrx      vdd_rx     0  {vdd}",
        "vline    vdd_line   0  {vdd}",
        "vsplit   vdd_split  0  {vdd}",
        "vfixture vdd_fix    0  {vdd}",
        "",
        "* clock lane's driver: rail to rail behind 50 ohm into the matched clock trace",
        f"vsource source 0 {source}",
        "xsource source launch sky130_fd_pr__res_generic_po w=5 l=5.2",
        "xtrace launch pad 0 chan_clk",
        "",
        "* pad: centre-tapped termination, pad capacitance",
        "xtermup vdd_fix pad sky130_fd_pr__res_generic_po w=5 l=10.4",
        "xtermdn pad 0 sky130_fd_pr__res_generic_po w=5 l=10.4",
        "xpad pad 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "",
        "* clock path",
        "xrx pad vdd_rx received vdd_rx 0 ck_rx",
        f"xline received {code_bus} delayed vdd_line 0 dly_line",
        "xsplit delayed clk clkb vdd_split 0 ck_split",
        "",
        "* clock spines and the slicer, deserialiser and divider clock gates at each column",
        *spine("clk"),
        *spine("clkb"),
        "",
        "* code, one step every segment after the receiver has settled",
    ]
    for bit in range(BITS):
        lines.append(code_source(bit, vdd))
        lines.append(spice.inverter(f"code{bit}", f"codeb{bit}", f"code{bit}", "vdd_fix", 1, 3))
    nodes = " ".join(f"v({node})" for node in NODES)
    lines += [
        "",
        ".control",
        f"tran {STEP:.4g} {stop:.4g} {SETTLE:.4g}",
        f"wrdata {folder / 'sweep.txt'} {nodes}",
    ]
    lines += [f"meas tran current_{block} avg i(v{block}) from={SETTLE:.4g} to={stop:.4g}"
              for block in ("rx", "line", "split")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(where, folder, log):
    vdd = where["vdd"]
    found = spice.measures(log)
    try:
        time, wave = spice.waveforms(folder / "sweep.txt", NODES)
    except (OSError, ValueError) as failure:
        raise spice.SimulationError(f"sweep: {failure}") from None
    rises = {node: crossings(time, wave[node], vdd / 2, True) for node in NODES}
    falls = {node: crossings(time, wave[node], vdd / 2, False) for node in NODES}

    hops, duty, skews = {True: [], False: []}, [], []
    for code in range(CODES):
        begin, end = segment(code)
        rise = {node: edges[(edges >= begin) & (edges < end)] for node, edges in rises.items()}
        fall = {node: edges[(edges >= begin) & (edges < end)] for node, edges in falls.items()}
        for rising, edges in ((True, rise), (False, fall)):
            hops[rising].append([delay_modulo(edges[start], edges[stop], PERIOD)
                                 for start, stop in zip(NODES, NODES[1:4])])
        duty.append(max((duty_error(rise[tap], fall[tap]) for tap in TAPS), key=abs))

        # clkb's edges come from the whole run, so a clk edge at the start of a segment
        # still pairs with its clkb edge just before the segment instead of one a period on.
        skews.append(skew(rise["clk"], fall["clk"], rises["clkb"], falls["clkb"]))

    # Each hop is measured within one period and only the line's hop can pass
    # a period, so it alone is unwrapped over the codes.
    delays = {}
    for rising, table in hops.items():
        table = numpy.array(table)
        delays[rising] = table[:, 0] + unwrap(table[:, 1], PERIOD) + table[:, 2]
    step = numpy.concatenate([steps(line) for line in delays.values()])
    duty = numpy.abs(duty)

    power = {}
    for block in ("rx", "line", "split"):
        if f"current_{block}" not in found:
            raise spice.SimulationError(f"measure current_{block} is missing")
        power[block] = -found[f"current_{block}"] * vdd
    return {
        "step_min_ps":          step.min() * 1e12,
        "step_max_ps":          step.max() * 1e12,
        "range_ps":             min(delay_range(line) for line in delays.values()) * 1e12,
        "delay_code0_ps":       delays[True][0] * 1e12,
        "duty_error_ps":        duty.max() * 1e12,
        "duty_worst_code":      float(duty.argmax()),
        "duty_error_code0_ps":  duty[0] * 1e12,
        "duty_error_code15_ps": duty[15] * 1e12,
        "duty_error_code31_ps": duty[31] * 1e12,
        "skew_ps":              abs(max(skews, key=abs)) * 1e12,
        "rx_power_mw":          power["rx"] * 1e3,
        "clock_path_mw":        sum(power.values()) * 1e3,
    }


def main():
    where = spice.corner()
    folder = where["folder"].resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = spice.run(deck(where, folder), folder, "delay_line")
    for name, value in figures(where, folder, log).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
