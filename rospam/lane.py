# ----------------------------------------------------------------------------
# lane.py    Whole transistor lane: PRBS7 through pads and channel
# ----------------------------------------------------------------------------

import sys

import numpy

from rospam import measure, model, prbs, spice

UI = 500e-12
WORD = 8 * UI
BIT_RATE = 4e9
LEVELS = ["tx_dq.sp", "tx_clk.sp", "rx_dq.sp", "rx_clk.sp", "chan_pkg.sp", "chan_clk.sp"]
SLICER_OUTPUTS = ["ql", "qm", "qh"]
DEFAULTS = spice.ROOT / "config" / "lane_defaults.toml"
SUPPLY_RAMP = 100e-12
RX_WAKE = 2.0e-9

# Without a bound ngspice stretches the step to a fiftieth of the run, and the ss lane
# then failed to converge in the clock lane's pre-driver at 10.9 ns.
MAX_STEP = 50e-12


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def pwl(start, period, values, edge):
    """A PWL list for a stream that holds each value for one period."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            moment = start + index * period
            points += [(moment, values[index - 1]), (moment + edge, values[index])]
    return " ".join(f"{time * 1e9:.4f}n {volts:.4f}" for time, volts in points)


def shaped_pwl(start, period, values, edges):
    """A PWL list for a stream whose every change follows a measured edge shape.

    edges["rising"] and edges["falling"] are (times, shape) with the shape rising from 0
    to 1 and its 50 % crossing at time 0; a change at start + k period goes from the old
    value to the new one along the shape of its direction.
    """
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        old, new = values[index - 1], values[index]
        if new == old:
            continue
        times, shape = edges["rising" if new > old else "falling"]
        moment = start + index * period
        for offset, fraction in zip(times, shape):
            if moment + offset > points[-1][0] + 1e-14:
                points.append((moment + offset, old + (new - old) * fraction))
    return " ".join(f"{time * 1e9:.5f}n {volts:.4f}" for time, volts in points)


def ffe_levels(pattern, weight, vdd):
    """Pad levels of a PAM4 stream behind a driver with a post-tap of weight w.

    A share w of the driver follows the previous symbol inverted, so level k is
    vdd / 3 ((1 - w) x_k + w (3 - x_(k-1))), with level 0 before the stream.
    """
    if not 0 <= weight < 0.5:
        raise ValueError(f"FFE weight {weight} is outside [0, 0.5)")
    levels = numpy.asarray(pattern, dtype=float)
    previous = numpy.concatenate([[0.0], levels[:-1]])
    return list(vdd / 3 * ((1 - weight) * levels + weight * (3 - previous)))


def breakpoints(times, shape, resolution=0.01, longest=20e-12):
    """The shape's points kept before it moves by resolution or longest passes, corners included."""
    times, shape = numpy.asarray(times, dtype=float), numpy.asarray(shape, dtype=float)
    kept = [0]
    for index in range(1, len(times) - 1):
        if abs(shape[index + 1] - shape[kept[-1]]) >= resolution or times[index + 1] - times[kept[-1]] >= longest:
            kept.append(index)
    kept.append(len(times) - 1)
    return times[kept], shape[kept]


def bus(name, width):
    return " ".join(f"{name}[{bit}]" for bit in reversed(range(width)))


def poly(name, plus, minus, ohms):
    """A kit poly resistor, 1 um wide above 100 ohm and 2 um wide below."""
    width = 1.0 if ohms >= 100 else 2.0
    return f"x{name} {plus} {minus} sky130_fd_pr__res_generic_po W={width} L={ohms * width / 48.2:.3f} m=1"


def static_code(name, width, value, high):
    lines = []
    for bit in range(width):
        level = high if value >> bit & 1 else "0"
        lines.append(poly(f"r{name}_{bit}", f"{name}[{bit}]", level, 1000))
    return lines


def signed_trim(value):
    """Trim code as the pre-driver reads it: bit 3 raises, bits 2:0 the size."""
    if not -7 <= value <= 7:
        raise ValueError(f"trim {value} is outside -7 to 7")
    return (8 | value) if value > 0 else -value


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def probe_names():
    probes = ["v(txpad)", "v(txa1)", "v(rxpad)", "v(clk)", "v(clkb)", "v(rclk250)"]
    probes += [f"v(xrxd.{name}{bank})" for bank in (0, 1) for name in SLICER_OUTPUTS]
    probes += [f"v({name}{bank}_{bit})" for bank in (0, 1) for name in ("lo", "mid", "hi") for bit in range(4)]
    return probes + ["i(vtxd)", "i(vrxd)", "i(vtxc)", "i(vrxc)"]


def phase_sources(vdd, start_ns):
    """The four 500 MHz bench phases behind 50 ohm, 50 ps edges."""
    lines = []
    for phase, delay in (("ck0", 0), ("ck90", 0.5), ("ck180", 1.0), ("ck270", 1.5)):
        lines += [f"v{phase} {phase}_s 0 pulse(0 {vdd} {start_ns + delay}n 50p 50p 950p 2n)",
                  poly(f"r{phase}", f"{phase}_s", phase, 50)]
    return lines


def transmit_side(vdd, codes, timing, symbols, clock=True):
    """Phases, reset, ser_div, the RTL words and the data and, with clock, the clock transmit lane."""
    words = len(symbols) // 8
    first = timing["first_word_ns"] * 1e-9
    launch = timing["word_launch_ns"] * 1e-9

    # phases and reset
    lines = phase_sources(vdd, timing["phase_start_ns"])
    lines += [f"vrst rst_s 0 pwl(0 0 {timing['reset_release_ns']}n 0 "
              f"{timing['reset_release_ns'] + 0.1}n {vdd})", poly("rrst", "rst_s", "rst_n", 1000), ""]
    lines += ["xdiv txp0 txp180 rst_n clk250 clk250_n vdd_txd 0 ser_div"]

    # victim words from the RTL, one PWL a bit through the flop's output resistance
    for name, position in (("dm", 0), ("dl", 1)):
        stream = numpy.array([prbs.PAIR[int(level)][position] for level in symbols])
        for bit in range(8):
            values = [vdd * stream[8 * word + bit] for word in range(words)]
            start = first - WORD + launch
            lines += [f"v{name}{bit} {name}s{bit} 0 pwl({pwl(start, WORD, [0.0] + values, 80e-12)})",
                      poly(f"r{name}{bit}", f"{name}s{bit}", f"{name}[{bit}]", 200)]
    lines.append("")

    # data and clock lanes, transmit side
    lines += ["xtxd " + " ".join([bus("dm", 8), bus("dl", 8), "clk250 ck0 ck90 ck180 ck270",
                                  "0 0 txp0 txp180 high", bus("zpu", 5), bus("zpd", 5), bus("t1", 4),
                                  bus("t2", 4), bus("ffe", 2), "txpad vdd_txd 0 tx_dq"])]
    lines += static_code("zpu", 5, codes["zpu"], "high") + static_code("zpd", 5, codes["zpd"], "high")
    lines += static_code("ffe", 2, codes["ffe"], "high")
    lines += static_code("t1", 4, signed_trim(codes["trim1"]), "high")
    lines += static_code("t2", 4, signed_trim(codes["trim2"]), "high")
    if clock:
        lines += ["xtxc " + " ".join(["ck0 ck90 ck180 ck270", bus("csel", 2), "high",
                                      bus("zpu", 5), bus("zpd", 5), "txck vdd_txc 0 tx_clk"])]
        lines += static_code("csel", 2, codes["clock_phase"], "high")
    return lines


def deck(where, codes, timing, symbols, aggressors, extra=()):
    vdd = where["vdd"]
    words = len(symbols) // 8
    first = timing["first_word_ns"] * 1e-9
    launch = timing["word_launch_ns"] * 1e-9
    stop = first + launch + words * WORD + timing["tail_ns"] * 1e-9

    lines = ["* rospam lane", spice.preamble(where, LEVELS), ""]
    # The slice powers up from zero with the supplies ramped, because its dividers and
    # latches give the operating point several solutions, and Newton found none of
    # them at ff with some clock codes.
    supply = f"pwl(0 0 {SUPPLY_RAMP * 1e9:.3f}n {vdd})"
    lines += [f"vhigh high 0 {supply}", f"vtxd vdd_txd 0 {supply}", f"vtxc vdd_txc 0 {supply}",
              f"vrxd vdd_rxd 0 {supply}", f"vrxc vdd_rxc 0 {supply}", f"vagg vdd_agg 0 {supply}", ""]

    lines += transmit_side(vdd, codes, timing, symbols)
    lines.append("")

    # aggressors: PAM4 sources behind 50 ohm with the victim transmitter's edges and FFE
    # weight at the corner; a quiet aggressor needs neither
    for index, pattern in enumerate(aggressors, start=1):
        start = first + timing["aggressor_delay_ns"] * 1e-9
        if len(set(pattern)) == 1:
            source = f"dc {vdd * pattern[0] / 3:.4f}"
        elif "aggressor_edges" in timing and "aggressor_ffe_weight" in timing:
            volts = ffe_levels(pattern, timing["aggressor_ffe_weight"], vdd)
            source = f"pwl({shaped_pwl(start, UI, volts, timing['aggressor_edges'])})"
        else:
            raise ValueError("switching aggressors need the transmitter's edges and FFE weight at the corner")
        lines += [f"va{index} agg{index}_s 0 {source}",
                  poly(f"ra{index}", f"agg{index}_s", f"txa{index}", 50),
                  f"xpa{index} txa{index} vdd_agg 0 pad_esd",
                  f"xpr{index} rxa{index} vdd_agg 0 pad_esd",
                  f"xta{index} rxa{index} high vdd_agg 0 term"]
    lines.append("")

    # package
    lines += ["xchan txpad txa1 txa2 rxpad rxa1 rxa2 0 chan_pkg", "xchck txck rxck 0 chan_clk", ""]

    # receive side
    lines += ["xrxc rxck high " + bus("dly", 5) + " clk clkb vdd_rxc 0 rx_clk"]
    lines += static_code("dly", 5, codes["delay"], "high")
    thresholds = []
    for bank in (0, 1):
        for name in ("lc", "mc", "hc"):
            thresholds.append(bus(f"{name}{bank}", 6))
            key = {"lc": "low", "mc": "mid", "hc": "high"}[name]
            lines += static_code(f"{name}{bank}", 6, codes["thresholds"][key][bank], "high")
    # ngspice's front end reads brackets in a vector name as an index, so the top-level
    # copies of the deserialiser outputs are named without them.
    outputs = " ".join(f"{name}{bank}_{bit}" for bank in (0, 1) for name in ("lo", "mid", "hi")
                       for bit in reversed(range(4)))
    # The receive slice wakes from idle after the supplies are up, so its DAC strings
    # start from their idle state, every node at vdd, and settle as they do at a wake.
    lines += [f"vrxen rx_en_s 0 pwl(0 0 {RX_WAKE * 1e9:.3f}n 0 {RX_WAKE * 1e9 + 0.1:.3f}n {vdd})",
              poly("rrxen", "rx_en_s", "rx_en", 1000)]
    lines += ["xrxd rxpad clk clkb rst_n rx_en " + " ".join(thresholds) + " " + outputs +
              " rclk250 vdd_rxd 0 rx_dq", ""]

    probes = probe_names() + list(extra)
    saved = " ".join(probe[2:-1] + "#branch" if probe.startswith("i(") else probe for probe in probes)
    lines += [".options klu", ".control", "save " + saved, "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran 20p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p uic", "wrdata lane.txt " + " ".join(probes), "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, stop


# ----------------------------------------------------------------------------
# Measurements on the waveforms
# ----------------------------------------------------------------------------

def read_table(path, probes):
    with open(path) as handle:
        header = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(probes) + 1 or len(header) != len(probes) + 1:
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns for {len(probes)} probes")

    # Two time points closer than the printed digits come out equal; keep the later one.
    keep = numpy.append(numpy.diff(data[:, 0]) != 0, True)
    if numpy.any(numpy.diff(data[keep, 0]) <= 0):
        raise measure.MeasureError(f"{path}: time runs backwards")
    data = data[keep]
    return data[:, 0], {probe: data[:, index + 1] for index, probe in enumerate(probes)}


def received_bits(time, table, vdd, capture_edge, start):
    """Deserialiser words at each capture edge of the receive word clock after start.

    Returns the capture moments and, for each bank, the low, mid and high decisions
    in the order they were sampled, four a word.
    """
    if capture_edge not in ("rising", "falling"):
        raise measure.MeasureError(f"unknown capture edge {capture_edge!r}")
    moments = measure.crossings(time, table["v(rclk250)"], vdd / 2, rising=capture_edge == "rising")
    moments = moments[moments > start]
    if moments.size < 4:
        raise measure.MeasureError("the receive word clock has too few edges")
    streams = {}
    for bank in (0, 1):
        columns = []
        for name in ("lo", "mid", "hi"):
            bits = [numpy.interp(moments, time, table[f"v({name}{bank}_{bit})"]) > vdd / 2 for bit in range(4)]
            columns.append(numpy.stack(bits, axis=1).reshape(-1))
        streams[bank] = numpy.stack(columns, axis=1).astype(numpy.uint8)
    return moments, streams


def interleave(streams, first_bank):
    """Received Gray bits with the banks taken in the trained order."""
    order = (first_bank, 1 - first_bank)
    decisions = numpy.stack([streams[order[0]], streams[order[1]]], axis=1).reshape(-1, 3)
    return prbs.decode(decisions[:, 0], decisions[:, 1], decisions[:, 2])


def sampling_instants(time, table, vdd, start):
    """Slicer clock edges after start: bank 0 samples as clk rises, bank 1 as it falls."""
    instants = {}
    for bank, rising in ((0, True), (1, False)):
        edges = measure.crossings(time, table["v(clk)"], vdd / 2, rising=rising)
        instants[bank] = edges[(edges > start) & (edges < time[-1] - 2 * UI)]
    return instants


def slicer_decisions(time, table, vdd, instants, bank):
    """Each slicer's latched decision 1.5 UI after its clock edge, before it evaluates again."""
    columns = [numpy.interp(instants + 1.5 * UI, time, table[f"v(xrxd.{name}{bank})"]) > vdd / 2
               for name in SLICER_OUTPUTS]
    return numpy.stack(columns, axis=1).astype(numpy.uint8)


def trace_capture(decisions, captured, depth=48):
    """Offset p at which the deserialiser's k-th decision is the slicer's (k + p)-th.

    The deserialiser only delays the slicer's decisions, so the offset is found on the
    receiver's own data with no reference to the sent pattern. Returns (offset,
    decisions that the deserialiser captured differently at that offset).
    """
    best = None
    for offset in range(-depth, depth + 1):
        first = max(0, -offset)
        last = min(len(captured), len(decisions) - offset)
        if last - first < len(captured) // 2:
            continue
        wrong = int(numpy.count_nonzero(numpy.any(captured[first:last] != decisions[first + offset:last + offset], axis=1)))
        if best is None or wrong < best[1]:
            best = (offset, wrong, last - first)
    if best is None or best[1] > best[2] // 4:
        raise measure.MeasureError("the deserialiser's words do not follow the slicers' decisions")
    return best[0], best[1]


def symbol_centre(params):
    """Middle of the victim pulse's top on the model's axis: where symbol 0 is best sampled."""
    pulse = numpy.asarray(params["pulse_v"], dtype=float)
    above = numpy.flatnonzero(pulse > pulse.max() / 2)
    if above.size == 0 or numpy.any(numpy.diff(above) != 1):
        raise measure.MeasureError("the model's pulse has no single top")
    return (above[0] + above[-1]) / 2 * params["step_s"]


def alignment(time, table, vdd, streams, origin, centre):
    """Symbol that each deserialised decision sampled, by the model's timing.

    Each bank's words are traced back to its slicers' clock edges on the receiver's own
    data; the symbol of an edge is the one whose eye centre the model places nearest it,
    so the latency and the bank order come from the model, never from the sent bits.
    Returns (latency in symbols, first bank, capture errors, sampling instants and
    symbol indices of each bank's decisions).
    """
    instants = sampling_instants(time, table, vdd, 0.0)
    moments, symbols_of, capture_errors = {}, {}, 0
    for bank in (0, 1):
        decisions = slicer_decisions(time, table, vdd, instants[bank], bank)
        offset, wrong = trace_capture(decisions, streams[bank])
        capture_errors += wrong
        indices = numpy.arange(len(streams[bank])) + offset
        if indices[0] < 0 or indices[-1] >= len(instants[bank]):
            raise measure.MeasureError("a deserialised word has no slicer clock edge in the run")
        moments[bank] = instants[bank][indices]
        symbols_of[bank] = numpy.rint((moments[bank] - origin - centre) / UI).astype(int)
    first, second = symbols_of[0][0], symbols_of[1][0]
    if second == first + 1:
        first_bank, latency = 0, int(first)
    elif first == second + 1:
        first_bank, latency = 1, int(second)
    else:
        raise measure.MeasureError(f"the banks' first decisions sample symbols {first} and {second}")
    return latency, first_bank, capture_errors, moments, symbols_of


def lane_figures(time, table, vdd, symbols, timing, params):
    """Bits, errors and energy over the compared words, and the alignment the eye needs."""
    sent = prbs.bits_of(symbols)
    start = timing["settle_ns"] * 1e-9
    origin = timing["first_word_ns"] * 1e-9
    moments, streams = received_bits(time, table, vdd, timing["capture_edge"], start)
    aligned = alignment(time, table, vdd, streams, origin, symbol_centre(params))
    latency, first_bank = aligned[0], aligned[1]
    compared, errors = measure.compare(sent, interleave(streams, first_bank), latency)

    window = (moments[0], moments[-1])
    data_current = -(table["i(vtxd)"] + table["i(vrxd)"])
    clock_current = -(table["i(vtxc)"] + table["i(vrxc)"])
    energy = measure.energy_per_bit(time, data_current, vdd, *window, BIT_RATE)
    clock_power = measure.energy_per_bit(time, clock_current, vdd, *window, 1.0)
    return {
        "bits": compared, "errors": errors,
        "latency_symbols": latency, "first_bank": first_bank, "capture_errors": aligned[2],
        "energy_pj_per_bit": energy * 1e12, "data_path_mw": energy * BIT_RATE * 1e3,
        "clock_path_mw": clock_power * 1e3,
        "startup_ns": (time[-1] - compared / 2 * UI) * 1e9,
    }, aligned


def pad_edges(time, table, timing):
    """20-80 % time and peak slopes of the victim's and aggressor 1's transmit pads."""
    settled = time > timing["settle_ns"] * 1e-9
    figures = {}
    for pad in ("txpad", "txa1"):
        volts = table[f"v({pad})"][settled]
        low, high = numpy.percentile(volts, [2, 98])
        found = measure.edge_figures(time[settled], volts, low, high, UI / 2)
        for name, edge in found.items():
            figures[f"{pad}_{name}_20_80_ps"] = edge["time_s"] * 1e12
            figures[f"{pad}_{name}_slope_v_per_ns"] = edge["slope_v_per_s"] * 1e-9
            figures[f"{pad}_{name}_steepest_v_per_ns"] = edge["steepest_v_per_s"] * 1e-9
    return figures


def sampled_eye(time, table, symbols, aligned):
    """Worst eye at the slicer input about the clock edges that sampled the compared symbols."""
    _, _, _, moments, symbols_of = aligned
    for bank in (0, 1):
        if symbols_of[bank].min() < 0 or symbols_of[bank].max() >= len(symbols):
            raise measure.MeasureError("a sampled symbol lies outside the sent pattern")
    sampled_times = numpy.concatenate([moments[0], moments[1]])
    sampled_levels = symbols[numpy.concatenate([symbols_of[0], symbols_of[1]])]
    order = numpy.argsort(sampled_times)
    found = measure.eyes(time, table["v(rxpad)"], sampled_times[order], sampled_levels[order], UI)
    height, width = measure.worst_eye(found)
    return {
        "eye_height_mv": height * 1e3, "eye_width_ui": width,
        "eye_centre_ui": min((abs(eye[2]), eye[2]) for eye in found)[1],
    }, (sampled_times[order], sampled_levels[order])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def patterns(words):
    """Victim PRBS7 and two aggressors on other polynomials, so no shift of either is the victim's."""
    count = 8 * words
    victim = prbs.symbols(prbs.prbs7(2 * count))
    first = prbs.symbols(prbs.lfsr(2 * count, prbs.PRBS9, 0x1FF))
    second = prbs.symbols(prbs.lfsr(2 * count, prbs.PRBS11, 0x7FF))
    return victim, [first, second]


def run_lane(settings, params, plot=None, waveforms=None):
    where, log = spice.corner(), None
    codes, timing = settings["codes"], settings["timing"]
    symbols, aggressors = patterns(timing["words"])
    text, probes, _ = deck(where, codes, timing, symbols, aggressors)
    sources = [where["netlist"].read_text()] + [(spice.ROOT / "spice" / level).read_text() for level in LEVELS]
    devices = spice.device_count(sources + [text])
    if waveforms is None:
        folder = where["folder"] / "lane"
        log = spice.run(text, folder, "lane")
        waveforms = folder / "lane.txt"
    time, table = read_table(waveforms, probes)
    figures, aligned = lane_figures(time, table, where["vdd"], symbols, timing, params)
    figures.update(pad_edges(time, table, timing))
    figures["devices"] = devices
    if log is not None:
        figures["analysis_s"] = spice.analysis_seconds(log)

    # A receiver whose eye cannot be measured leaves its eye and model rows
    # unmeasured, and they fail, while the bits are still counted.
    try:
        eye, sampled = sampled_eye(time, table, symbols, aligned)
        origin = timing["first_word_ns"] * 1e-9
        height, width = model.same_pattern_eye(params, symbols, aggressors, sampled[0] - origin, sampled[1],
                                               weight=model.ffe_weight(params, codes["ffe"]))
    except (measure.MeasureError, model.ModelError) as failure:
        print(f"eye not measured: {failure}", file=sys.stderr)
        return figures
    figures.update(eye)
    figures["model_eye_height_mv"] = height * 1e3
    figures["model_eye_width_ui"] = width
    figures["model_height_error_pct"] = agreement(height * 1e3, eye["eye_height_mv"])
    figures["model_width_error_pct"] = agreement(width, eye["eye_width_ui"])
    if plot:
        plot_eye(time, table, where, sampled, plot)
    return figures


def agreement(model_value, lane_value):
    """Model against transistors in per cent of the transistors' figure."""
    if lane_value <= 0:
        raise measure.MeasureError("the transistor eye is shut, so the model has nothing to agree with")
    return abs(model_value - lane_value) / lane_value * 100


def plot_eye(time, table, where, sampled, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    for instant in sampled[0]:
        inside = (time > instant - UI) & (time < instant + UI)
        axes.plot((time[inside] - instant) / UI, table["v(rxpad)"][inside], color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlim(-1, 1)
    axes.set_xlabel("phase from the slicer clock edge that sampled each symbol (UI)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(f"Received DQ at {where['name']}, transistor lane (schematic)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
