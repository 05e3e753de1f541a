# ----------------------------------------------------------------------------
# bringup.py    Block characterisation, calibration and training at a corner
# ----------------------------------------------------------------------------

import argparse
import importlib.util
import json
import os
import sys
import tomllib

import numpy

from rospam import lane, measure, model, prbs, replica, spice

UI             = lane.UI
TAPS           = 20
PRECURSORS     = 2
STEP           = 5e-12
RESPONSE_UI    = 20
DAC_CODES      = (0, 63)
DAC_WINDOW     = 10e-9
TX_WORDS       = 10
SLICER_NAMES   = {"lo": "low", "mid": "mid", "hi": "high"}
EDGE_WINDOW    = UI / 2
EDGE_STEP      = 1e-12
EDGE_ROUNDS    = 4
EDGE_AIM       = 0.04           # aggressor against victim edge, aimed inside the 10 % limit
EDGE_NOISE     = 1e-5           # Wiener term of the edge correction, of the pad's peak power
EDGE_POINTS    = 0.04           # source edge breakpoint spacing, in parts of the swing
EDGE_LONGEST   = 40e-12
FEXT_START     = 1e-9


class BringupError(RuntimeError):
    pass


def bench_module(name):
    """A bench script of benches/ as a module, for its deck and edge arithmetic."""
    path = spice.ROOT / "benches" / f"{name}.py"
    specification = importlib.util.spec_from_file_location(f"benches_{name}", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Front run: both transmit lanes, the channel, the receiver at dly 0, ck_sel 0
# ----------------------------------------------------------------------------

def front_pattern():
    """A quiet word, four words of PRBS9 symbols, then quiet words for the tail."""
    data = prbs.symbols(prbs.lfsr(64, prbs.PRBS9, 0x0F3))
    return numpy.concatenate([numpy.zeros(8, dtype=int), data, numpy.zeros(16, dtype=int)])


def front_codes(codes):
    """The found codes with the clock at ck_sel 0 and dly 0, and each bank's DACs at one end."""
    front = dict(codes)
    front["clock_phase"], front["delay"] = 0, 0
    front["thresholds"] = {name: [DAC_CODES[0], DAC_CODES[1]] for name in ("low", "mid", "high")}
    return front


def front_run(where, codes, timing):
    symbols = front_pattern()
    quiet = [numpy.zeros(len(symbols), dtype=int)] * 2
    settings = dict(timing, words=len(symbols) // 8)
    dacs = [f"v(xrxd.v{name}{bank})" for bank in (0, 1) for name in ("l", "m", "h")]
    text, probes, _ = lane.deck(where, front_codes(codes), settings, symbols, quiet, dacs)
    folder = where["folder"] / "front"
    log = spice.run(text, folder, "lane")
    time, table = lane.read_table(folder / "lane.txt", probes)
    return time, table, symbols, spice.analysis_seconds(log)


def fit_pulse(time, volts, symbols, origin, rounds=6):
    """Baseline, level steps and one-level-step pulse of v = b + sum s(x_k) p(t - origin - k UI).

    The pulse is fitted on a grid of STEP, TAPS unit intervals long, by least squares at
    each phase; the three level steps alternate with it and are scaled so the third is 3.
    Taps more than PRECURSORS before the main cursor are held at zero, because they come
    before the symbol leaves the driver and would only carry the fit's noise into the
    peak-distortion sums.
    """
    symbols = numpy.asarray(symbols, dtype=int)
    phases = numpy.arange(int(round(UI / STEP))) * STEP
    count = len(symbols)
    first = TAPS - 1

    def rows(phase):
        moments = origin + phase + numpy.arange(first, count) * UI
        inside = moments < time[-1]
        history = numpy.array([symbols[m - numpy.arange(TAPS)] for m in numpy.arange(first, count)[inside]])
        return numpy.interp(moments[inside], time, volts), history

    sampled = [rows(phase) for phase in phases]
    steps_of = numpy.array([0.0, 1.0, 2.0, 3.0])
    used = numpy.arange(TAPS)
    pulse = numpy.zeros((len(phases), TAPS))
    baseline = 0.0
    for round_ in range(rounds):
        # pulse and baseline at fixed level steps
        offsets = []
        for index, (values, history) in enumerate(sampled):
            matrix = numpy.column_stack([steps_of[history[:, used]], numpy.ones(len(values))])
            solution = numpy.linalg.lstsq(matrix, values, rcond=None)[0]
            pulse[index] = 0.0
            pulse[index, used] = solution[:-1]
            offsets.append(solution[-1])
        baseline = float(numpy.median(offsets))
        if round_ == 0:
            main = int(numpy.argmax(pulse.max(axis=0)))
            used = numpy.arange(max(main - PRECURSORS, 0), TAPS)

        # level steps at a fixed pulse
        matrix, target = [], []
        for index, (values, history) in enumerate(sampled):
            weights = numpy.zeros((len(values), 3))
            for level in (1, 2, 3):
                weights[:, level - 1] = ((history == level) * pulse[index]).sum(axis=1)
            matrix.append(weights)
            target.append(values - baseline)
        solution = numpy.linalg.lstsq(numpy.vstack(matrix), numpy.concatenate(target), rcond=None)[0]
        scale = 3.0 / solution[2]
        steps_of = numpy.concatenate([[0.0], solution * scale])
        pulse /= scale

    residual = max(float(numpy.max(numpy.abs(values - baseline - (steps_of[history] * pulse[index]).sum(axis=1))))
                   for index, (values, history) in enumerate(sampled))
    return baseline, steps_of[1:].tolist(), pulse.T.reshape(-1).tolist(), residual


def pad_phase(time, volts, origin, start):
    """Mean phase, modulo one UI after origin, at which the victim's transmit pad crosses its mid level."""
    settled = time > start
    middle = (numpy.percentile(volts[settled], 2) + numpy.percentile(volts[settled], 98)) / 2
    edges = numpy.concatenate([measure.crossings(time, volts, middle, rising) for rising in (True, False)])
    edges = edges[edges > start]
    if edges.size < 8:
        raise BringupError("the victim's transmit pad has too few edges in the front run")
    return mean_phase(edges, origin, UI)


def aggressor_delay(timing, phase):
    """Aggressor source delay that puts their pad crossings on the victim's at this corner.

    The aggressors are bench sources, so their edges do not follow the corner's transmit
    delay by themselves; the nominal delay is moved by less than one UI to meet the
    victim's crossings, which come the measured pad lag after each source edge's middle.
    """
    nominal = timing["aggressor_delay_ns"] * 1e-9
    lag = timing["aggressor_pad_lag_ns"] * 1e-9
    return nominal + float(numpy.mod(phase - lag - nominal, UI))


def clock_phase_of(time, volts, vdd, origin, rising, start):
    edges = measure.crossings(time, volts, vdd / 2, rising=rising)
    edges = edges[edges > start]
    if edges.size < 4:
        raise BringupError("the slicer clock has too few edges in the front run")
    return mean_phase(edges, origin, 2 * UI)


def mean_phase(edges, origin, period):
    """Mean of periodic edges modulo period after origin, taken about the first edge."""
    phases = numpy.mod(edges - origin, period)
    wrapped = phases[0] + numpy.mod(phases - phases[0] + period / 2, period) - period / 2
    return float(numpy.mod(numpy.mean(wrapped), period))


def dac_lines(table, time, start):
    """Threshold offset and step of each DAC type and bank from the two ends of the code."""
    settled = time > start
    found = {}
    for name, key in (("l", "low"), ("m", "mid"), ("h", "high")):
        ends = [float(numpy.mean(table[f"v(xrxd.v{name}{bank})"][settled])) for bank in (0, 1)]
        step = (ends[1] - ends[0]) / (DAC_CODES[1] - DAC_CODES[0])
        found[key] = {"offset_v": [ends[0] - step * DAC_CODES[0]] * 2, "step_v": [step] * 2}
    return found


# ----------------------------------------------------------------------------
# Clock path tables: delay at every code, ck_phase shift at every setting
# ----------------------------------------------------------------------------

def delay_table(where):
    """Rising and falling clk delay at each dly code, from the delay_line bench's sweep."""
    bench = bench_module("delay_line")
    folder = (where["folder"] / "delay").resolve()
    log = spice.run(bench.deck(where, folder), folder, "delay_line")
    time, wave = spice.waveforms(folder / "sweep.txt", bench.NODES)
    vdd = where["vdd"]
    pad = {rising: bench.crossings(time, wave["pad"], vdd / 2, rising) for rising in (True, False)}
    clk = {rising: bench.crossings(time, wave["clk"], vdd / 2, rising) for rising in (True, False)}
    delays = {True: [], False: []}
    for code in range(bench.CODES):
        begin, end = bench.segment(code)
        for rising in (True, False):
            inside = lambda edges: edges[(edges >= begin) & (edges < end)]
            delays[rising].append(bench.delay_modulo(inside(pad[rising]), inside(clk[rising]), bench.PERIOD))
    table = {}
    for rising, key in ((True, "delay_rise_s"), (False, "delay_fall_s")):
        line = bench.unwrap(numpy.array(delays[rising]), bench.PERIOD)
        table[key] = (line - line[0]).tolist()
    return table, spice.analysis_seconds(log) if "Transient analysis time" in log else 0.0


def phase_table(where):
    """ck_phase's p0 shift at ck_sel 0 to 3, both edges averaged."""
    bench = bench_module("tx")
    folder = (where["folder"] / "shift").resolve()
    text, probes = bench.shift_deck(where)
    log = spice.run(text, folder, "shift")
    time, table = lane.read_table(folder / "shift.txt", probes)
    settled = time > bench.SHIFT_STOP - bench.SHIFT_CYCLES * bench.PHASE_PERIOD
    shifts = []
    for sel in range(4):
        phases = [bench.mean_phase(measure.crossings(time[settled], table[f"v(p0_{sel})"][settled], where["vdd"] / 2, rising),
                                   bench.PHASE_START["ck0"], bench.PHASE_PERIOD) for rising in (True, False)]
        shifts.append(phases)
    shifts = numpy.array(shifts)
    relative = numpy.mod(shifts - shifts[0] + bench.PHASE_PERIOD / 2, bench.PHASE_PERIOD) - bench.PHASE_PERIOD / 2
    relative = numpy.where(relative < -UI / 8, relative + bench.PHASE_PERIOD, relative)
    return relative.mean(axis=1).tolist(), spice.analysis_seconds(log)


# ----------------------------------------------------------------------------
# Slicer apertures and offsets, TX slot errors
# ----------------------------------------------------------------------------

def slicer_terms(where):
    """Each slicer's aperture after its bank's clk edge and its offset, both banks.

    The slicer bench's searches run at nominal devices, one deck a bank, each slicer at
    its own threshold level. The offset is the flip level in operation less the
    slicer's reference just before its edge, at the search's flip code, which lies
    within two codes of the trimmed one. The model adds it to the DAC line that the
    front run measures.
    """
    bench = bench_module("slicer")
    apertures = {name: [None, None] for name in SLICER_NAMES.values()}
    offsets = {name: [None, None] for name in SLICER_NAMES.values()}
    seconds = 0.0
    for bank in bench.BANKS:
        folder = (where["folder"] / f"slicer{bank}").resolve()
        try:
            results, found, log = bench.search_bank(where, folder, bank)
            for channel, name in SLICER_NAMES.items():
                apertures[name][bank] = found[channel]
                offsets[name][bank] = bench.trim(results[channel], where["vdd"], channel)["untrimmed"]
        except bench.BenchError as failure:
            raise BringupError(f"slicer bank {bank}: {failure}") from None
        seconds += spice.analysis_seconds(log)
    return apertures, offsets, seconds


def slot_offsets(delays, slots, classes):
    """Each slot's mean delay against the four slots' mean, averaged over the classes.

    Delays are grouped by class (a transition between two levels) and each class must
    appear in every slot, so the pattern's mix of classes does not bias a slot.
    """
    delays, slots = numpy.asarray(delays, dtype=float), numpy.asarray(slots)
    classes = [tuple(item) for item in classes]
    if not delays.size or delays.shape != slots.shape or len(classes) != delays.size:
        raise BringupError("one slot and one class are needed for each TX edge")
    errors = []
    for kind in sorted(set(classes)):
        mask = numpy.array([item == kind for item in classes])
        means = []
        for slot in range(4):
            inside = mask & (slots == slot)
            if not inside.any():
                raise BringupError(f"TX edges of class {kind} are missing from slot {slot}")
            means.append(delays[inside].mean())
        errors.append(numpy.array(means) - numpy.mean(means))
    return numpy.mean(errors, axis=0).tolist()


def pad_delays(time, pad, symbols, ideal):
    """Pad crossing delay after its ideal launch of each single-bit transition, as the tx bench finds it.

    Returns the delays, the symbol indices and the (before, after) levels.
    """
    return bench_module("tx").single_bit_edges(time, pad, numpy.asarray(symbols, dtype=int), ideal)[:3]


def tx_slot_errors(where, codes, timing):
    """Each TX slot's error at the pad, slot k mod 4 for the pattern's symbol k.

    The tx bench's lane deck runs at the calibrated driver codes, with the tx bench's
    pattern, whose every single-bit transition falls in every slot. A symbol's launch
    is its mux window's opening, which the tx bench matches to the symbols sent.
    """
    bench = bench_module("tx")
    symbols = bench.pattern(TX_WORDS)
    text, probes = bench.lane_deck(where, codes, timing, symbols)
    folder = (where["folder"] / "slots").resolve()
    log = spice.run(text, folder, "tx")
    time, table = lane.read_table(folder / "tx.txt", probes)
    rows = bench.serialised(time, table, where["vdd"])
    start = bench.align(rows[:, 3].astype(int), symbols)
    ideal = rows[start, 0] + UI * numpy.arange(len(symbols))
    delays, indices, classes = pad_delays(time, table["v(txpad)"], symbols, ideal)
    return slot_offsets(delays, numpy.mod(indices, 4), classes), spice.analysis_seconds(log)


def tx_tap_weights(where, codes, timing):
    """The post-tap weight of ffe 1 to 3 at the pad, at the calibrated driver codes.

    The FFE legs are fixed shares of the nominal segment, while calibration rescales the
    rest of it, so the weight follows the corner and is measured there by the tx bench's
    tap deck.
    """
    bench = bench_module("tx")
    result, _, seconds = bench.tap_run(dict(where, folder=where["folder"] / "taps"), codes, timing)
    return [result[f"tap_w{code}"] for code in (1, 2, 3)], seconds


def term_figures(params):
    """The measured terms of a parameter set as printed figures."""
    figures = {}
    for name in ("low", "mid", "high"):
        for bank in (0, 1):
            figures[f"aperture_{name}{bank}_ps"] = params["clock"]["aperture_s"][name][bank] * 1e12
            figures[f"slicer_offset_{name}{bank}_mv"] = params["thresholds"]["slicer_offset_v"][name][bank] * 1e3
    for slot, error in enumerate(params["tx"]["slot_error_s"]):
        figures[f"slot_error_{slot}_ps"] = error * 1e12
    for code, weight in enumerate(params["tx"]["ffe_weight"], start=1):
        figures[f"ffe_weight_{code}"] = weight
    return figures


# ----------------------------------------------------------------------------
# Aggressor edges: the victim transmitter's own pad edge, behind 50 ohm
# ----------------------------------------------------------------------------

def victim_edges(time, volts, timing):
    """Full-swing edges of the victim's transmit pad in the front run, after its first word."""
    settled = time > timing["first_word_ns"] * 1e-9 + 8 * UI
    low, high = numpy.percentile(volts[settled], [2, 98])
    return measure.edge_figures(time[settled], volts[settled], low, high, EDGE_WINDOW, EDGE_STEP)


def source_edges(shapes):
    """PWL breakpoints of each direction's source shape.

    Every breakpoint of an aggressor source is a time step of the whole lane, so the
    edges keep about 30 points each; the edge runs correct the source as thinned.
    """
    return {name: [values.tolist() for values in lane.breakpoints(grid, shape, EDGE_POINTS, EDGE_LONGEST)]
            for name, (grid, shape) in shapes.items()}


def channel_deck(where, sources, probes, stop, output):
    """Aggressor sources behind 50 ohm on the package; the victim's driver is 50 ohm to vdd/2."""
    vdd = where["vdd"]
    lines = ["* bringup, aggressors on the package", spice.preamble(where, ["chan_pkg.sp"]), "",
             f"vhigh high 0 {vdd}", f"vpad vdd_pad 0 {vdd}"]
    for index in (1, 2):
        lines += [f"va{index} agg{index}_s 0 {sources.get(index, 'dc 0')}",
                  lane.poly(f"ra{index}", f"agg{index}_s", f"txa{index}", 50)]
    lines += [lane.poly("rvup", "high", "txpad", 100), lane.poly("rvdn", "txpad", "0", 100)]
    for name in ("txpad", "txa1", "txa2", "rxpad", "rxa1", "rxa2"):
        lines.append(f"xp{name} {name} vdd_pad 0 pad_esd")
    for name in ("rxpad", "rxa1", "rxa2"):
        lines.append(f"xt{name} {name} high vdd_pad 0 term")
    lines += ["xchan txpad txa1 txa2 rxpad rxa1 rxa2 0 chan_pkg", "",
              ".control", f"tran {EDGE_STEP:.4g} {stop:.4g}",
              f"wrdata {output} " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def edge_deck(where, source):
    """Aggressor 1 sends the front run's symbols, full swing, with the given edges."""
    symbols = front_pattern()
    volts = [where["vdd"] * level / 3 for level in symbols]
    text = f"pwl({lane.shaped_pwl(FEXT_START, UI, volts, source)})"
    return channel_deck(where, {1: text}, ["v(txa1)"], FEXT_START + (len(symbols) + 2) * UI, "edges.txt")


def aggressor_edges(where, victim):
    """Aggressor source edges whose pad edges match the victim's, and their pad lag.

    The source starts as the victim pad's mean edge. The aggressor's own pad and line
    slow what the source gives them, so after each run the source is corrected by the
    two pads' mean edges, the aggressor's taken at its lag from the source. A mean edge
    is smoother than the edges it averages, so after the second run the edge aimed at is
    the victim's squeezed in time by that run's peak slope ratio over its 20-80 % time
    ratio; the pad passes about half of the squeeze, which splits the miss between the
    two figures. Of at most EDGE_ROUNDS runs, the one closest to the victim's figures and
    mean edges is kept; it stops early once all lie within EDGE_AIM.
    """
    shapes = {name: (numpy.asarray(edge["grid_s"]), numpy.asarray(edge["shape"])) for name, edge in victim.items()}
    squeeze = {name: 1.0 for name in shapes}
    best = None
    for round_ in range(EDGE_ROUNDS):
        source = source_edges(shapes)
        folder = (where["folder"] / f"edges{round_}").resolve()
        spice.run(edge_deck(where, source), folder, "edges")
        time, wave = spice.waveforms(folder / "edges.txt", ["v(txa1)"])
        pad = wave["v(txa1)"]
        settled = time > FEXT_START + 8 * UI
        low, high = numpy.percentile(pad[settled], [2, 98])
        found = measure.edge_figures(time[settled], pad[settled], low, high, EDGE_WINDOW, EDGE_STEP)
        phase = pad_phase(time, pad, FEXT_START, FEXT_START + 8 * UI)
        lag = float(numpy.mod(phase + UI / 2, UI) - UI / 2)
        ratios = {name: {key: found[name][key] / victim[name][key] for key in ("time_s", "slope_v_per_s")}
                  for name in shapes}
        error = max(max(abs(ratio - 1) for pair in ratios.values() for ratio in pair.values()),
                    max(shape_miss(victim[name], found[name]) for name in shapes))
        if best is None or error < best["error"]:
            best = {"source": source, "round": round_, "error": error, "lag_s": lag, "time": time, "pad": pad,
                    "figures": edge_table(victim, found)}
        if error <= EDGE_AIM:
            break
        for name, (grid, shape) in shapes.items():
            if round_ == 1:
                squeeze[name] = ratios[name]["slope_v_per_s"] / ratios[name]["time_s"]
            wanted = numpy.interp((grid - lag) / squeeze[name], victim[name]["grid_s"], victim[name]["shape"],
                                  left=0.0, right=1.0)
            given = numpy.interp(grid - lag, found[name]["grid_s"], found[name]["shape"], left=0.0, right=1.0)
            shapes[name] = (grid, corrected(shape, wanted, given))
    return best


def shape_miss(victim, aggressor):
    """Largest gap between two mean edges, each about its own 50 % crossing, in parts of the swing.

    A correction can ring ahead of the edge while the 20-80 % time and the peak slope
    still match, so the kept source is judged on its whole shape as well.
    """
    grid = numpy.asarray(victim["grid_s"])
    return float(numpy.max(numpy.abs(numpy.interp(grid, aggressor["grid_s"], aggressor["shape"]) - victim["shape"])))


def corrected(source, wanted, given):
    """The source edge that turns a pad edge given into the one wanted, all on one grid.

    The pad is taken as linear between source and pad, so the source's spectrum is
    scaled by wanted over given, with a Wiener term where the pad passes little. The
    result is pinned to 0 and 1 at the grid's ends.
    """
    size = 4 * len(source)
    spectra = [numpy.fft.rfft(numpy.diff(shape), size) for shape in (source, wanted, given)]
    floor = EDGE_NOISE * numpy.max(numpy.abs(spectra[2]) ** 2)
    pulse = numpy.fft.irfft(spectra[0] * spectra[1] * numpy.conj(spectra[2]) / (numpy.abs(spectra[2]) ** 2 + floor), size)
    shape = numpy.concatenate([[0.0], numpy.cumsum(pulse[:len(source) - 1])])
    return (shape - shape[0]) / (shape[-1] - shape[0])


def edge_table(victim, aggressor):
    """Printed edge figures of the victim's and an aggressor's transmit pads."""
    figures = {}
    for pad, found in (("victim", victim), ("aggressor", aggressor)):
        for name in ("rising", "falling"):
            figures[f"{pad}_{name}_20_80_ps"] = found[name]["time_s"] * 1e12
            figures[f"{pad}_{name}_slope_v_per_ns"] = found[name]["slope_v_per_s"] * 1e-9
            figures[f"{pad}_{name}_steepest_v_per_ns"] = found[name]["steepest_v_per_s"] * 1e-9
    return figures


# ----------------------------------------------------------------------------
# FEXT: each aggressor's pulse at the victim's slicer input, channel and pads only
# ----------------------------------------------------------------------------

def fext_deck(where, aggressor, source):
    """A one-level-step pulse on one aggressor, with the given edges, from FEXT_START."""
    pulse = f"pwl({lane.shaped_pwl(FEXT_START - UI, UI, [0.0, where['vdd'] / 3, 0.0], source)})"
    return channel_deck(where, {aggressor: pulse}, ["v(rxpad)"], FEXT_START + RESPONSE_UI * UI, "fext.txt")


def fext_pulses(where, source):
    """Each aggressor's one-level-step FEXT at the victim's receive pad, from its middle crossing."""
    responses = []
    for aggressor in (1, 2):
        folder = (where["folder"] / f"fext{aggressor}").resolve()
        spice.run(fext_deck(where, aggressor, source), folder, "fext")
        time, wave = spice.waveforms(folder / "fext.txt", ["v(rxpad)"])
        grid = FEXT_START + numpy.arange(0, RESPONSE_UI * UI, STEP)
        volts = numpy.interp(grid, time, wave["v(rxpad)"])
        quiet = float(numpy.interp(FEXT_START - UI, time, wave["v(rxpad)"]))
        responses.append((volts - quiet).tolist())
    return responses


# ----------------------------------------------------------------------------
# Corner parameter set for the model
# ----------------------------------------------------------------------------

def parameter_set(where, codes, timing, front, delays, shifts, fext, terms):
    time, table, symbols = front
    origin = timing["first_word_ns"] * 1e-9
    baseline, level_steps, pulse, residual = fit_pulse(time, table["v(rxpad)"], symbols, origin)
    start = origin + 8 * UI
    vdd = where["vdd"]

    # The aggressors' sources switch their corner's delay after the victim's slot on
    # the model's time axis, so their responses are shifted by it.
    delay = aggressor_delay(timing, pad_phase(time, table["v(txpad)"], origin, start))
    lead = numpy.zeros(int(round(delay / STEP)))
    fext = [numpy.concatenate([lead, response, numpy.zeros(len(pulse))])[:len(pulse)].tolist() for response in fext]
    return {
        "corner":          where["name"],
        "unit_interval_s": UI,
        "step_s":          STEP,
        "pulse_v":         pulse,
        "fext_v":          fext,
        "baseline_v":      baseline,
        "level_steps":     level_steps,
        "fit_residual_v":  residual,
        "aggressor_delay_s": delay,
        "clock": {
            "rise_s":        clock_phase_of(time, table["v(clk)"], vdd, origin, True, start),
            "fall_s":        clock_phase_of(time, table["v(clk)"], vdd, origin, False, start),
            "phase_shift_s": shifts,
            **delays,
            "aperture_s":    terms["aperture_s"],
        },
        "thresholds": {
            **dac_lines(table, time, time[-1] - DAC_WINDOW),
            "slicer_offset_v": terms["slicer_offset_v"],
        },
        "tx":    {"slot_error_s": terms["slot_error_s"], "ffe_weight": terms["ffe_weight"]},
        "noise": {"jitter_rms_s": 2e-12, "slicer_noise_v": 1.5e-3},
    }


# ----------------------------------------------------------------------------
# Bring-up at the corner
# ----------------------------------------------------------------------------

def characterise(where, codes, timing):
    """The corner parameter set at the calibrated codes, from transistor runs of the blocks."""
    time, table, symbols, front_seconds = front_run(where, codes, timing)
    edges = aggressor_edges(where, victim_edges(time, table["v(txpad)"], timing))
    delays, _ = delay_table(where)
    shifts, shift_seconds = phase_table(where)
    fext = fext_pulses(where, edges["source"])
    apertures, offsets, slicer_seconds = slicer_terms(where)
    slots, slot_seconds = tx_slot_errors(where, codes, timing)
    taps, tap_seconds = tx_tap_weights(where, codes, timing)
    terms = {"aperture_s": apertures, "slicer_offset_v": offsets, "slot_error_s": slots, "ffe_weight": taps}
    timing = dict(timing, aggressor_pad_lag_ns=edges["lag_s"] * 1e9)
    params = parameter_set(where, codes, timing, (time, table, symbols), delays, shifts, fext, terms)
    params["aggressor_edges"] = edges["source"]
    params["aggressor_pad_lag_s"] = edges["lag_s"]
    params["edge_figures"] = edges["figures"]
    return params, front_seconds + shift_seconds + slicer_seconds + slot_seconds + tap_seconds


UNTRAINED = {"ck_sel": 0, "dly": 0, "bank_swap": 0, "ffe": 0,
             "thresholds": {name: [31, 31] for name in ("low", "mid", "high")}}


def trained_codes(found, calibrated):
    """Lane codes from the logic's registers."""
    return {
        "zpu": calibrated["zpu"], "zpd": calibrated["zpd"],
        "trim1": calibrated["trim1"], "trim2": calibrated["trim2"],
        "clock_phase": found["ck_sel"], "delay": found["dly"], "bank_swap": found["bank_swap"],
        "ffe": found["ffe"],
        "thresholds": {name: list(found["thresholds"][name]) for name in ("low", "mid", "high")},
    }


def ffe_limit():
    """Largest FFE code training may choose; ROSPAM_FFE_MAX=0 runs the lane without the tap."""
    return int(os.environ.get("ROSPAM_FFE_MAX", "3"))


def trained_margins(params, found, logic):
    """Margins at the logic's trained points, aligned and at the model's worst phase pair.

    The logic trains a second time with the aggressors at the worst pair the model finds
    in the byte's skew window. Calibration does not change the model's waveforms, so the
    second run skips it. Each margin is read at that run's own trained point and phase,
    and each side of the row is the smaller of the two runs'.
    """
    aligned = (0.0, 0.0)
    weight = model.ffe_weight(params, found["ffe"])
    worst = model.worst_phases(params, weight, window_s=model.SKEW_WINDOW_S)
    stress = model.stress(params, weight)
    launches = worst["aggressor_phases_s"]
    skewed_params = {key: value for key, value in params.items() if key != "replica"}
    skewed = logic.train(dict(skewed_params, aggressor_phases_s=launches), ffe_max=ffe_limit())

    runs = {}
    for name, run_found, phases in (("aligned", found, aligned), ("worst", skewed, launches)):
        trained = {"ck_sel": run_found["ck_sel"], "dly": run_found["dly"], "bank_swap": run_found["bank_swap"]}
        run_weight = model.ffe_weight(params, run_found["ffe"])
        left, right = model.margins(params, trained, run_weight, aggressor_phases_s=phases)
        best = model.eye_estimate(params, run_weight, aggressor_phases_s=phases)
        runs[name] = {"left": left, "right": right, "loss": min(best["left_ui"], best["right_ui"]) - min(left, right),
                      "best": min(best["left_ui"], best["right_ui"]), "estimate": best}

    estimate = runs["worst"]["estimate"]
    figures = {
        "margin_left_ui":          min(run["left"] for run in runs.values()),
        "margin_right_ui":         min(run["right"] for run in runs.values()),
        "margin_aligned_left_ui":  runs["aligned"]["left"],
        "margin_aligned_right_ui": runs["aligned"]["right"],
        "margin_worst_left_ui":    runs["worst"]["left"],
        "margin_worst_right_ui":   runs["worst"]["right"],
        "aggressor1_phase_ps":     launches[0] * 1e12,
        "aggressor2_phase_ps":     launches[1] * 1e12,
        "skew_window_ps":          model.SKEW_WINDOW_S * 1e12,
        "model_margin_aligned_ui": runs["aligned"]["best"],
        "model_margin_worst_ui":   runs["worst"]["best"],
        "training_loss_ui":        max(run["loss"] for run in runs.values()),
        "stress_margin_ui":        stress["margin_ui"],
        "stress_phase_ps":         stress["aggressor_phases_s"][0] * 1e12,
        "model_height_mv":         estimate["height_v"] * 1e3,
        "model_width_ui":          estimate["width_ui"],
        "code_delay_worst":        float(skewed["dly"]),
        "code_clock_phase_worst":  float(skewed["ck_sel"]),
    }
    return figures, skewed


def run(where, timing):
    """Calibrate, characterise and train at the corner; returns the set, the codes and figures."""
    logic = bench_module("logic")
    replica_tables = replica.tables(where)

    # The blocks are characterised at the codes that the replica search gives, which
    # the logic's calibration must then find as well; a difference means the logic
    # and the replica disagree, and the set is made again at the logic's codes. The
    # search reads cal_cmp with the offset that the logic's front end applies.
    search, _ = replica.calibrate(replica_tables, offset_v=replica_tables["offset_v"])
    codes = trained_codes(UNTRAINED, search)
    params, seconds = characterise(where, codes, timing)
    params["replica"] = replica_tables
    found = logic.train(params, ffe_max=ffe_limit())
    calibrated = {name: found[name] for name in ("zpu", "zpd", "trim1", "trim2")}
    if calibrated != {name: search[name] for name in calibrated}:
        codes = trained_codes(UNTRAINED, calibrated)
        params, more = characterise(where, codes, timing)
        params["replica"] = replica_tables
        seconds += more
        found = logic.train(params, ffe_max=ffe_limit())
    codes = trained_codes(found, calibrated)
    driver = replica.driver(where, codes)
    timing_figures, skewed = trained_margins(params, found, logic)

    figures = {
        "zout_pu_ohm":       driver["zout_pu_ohm"],
        "zout_pd_ohm":       driver["zout_pd_ohm"],
        "rlm_trimmed":       driver["rlm"],
        "rlm_untrimmed":     driver["rlm_untrimmed"],
        **timing_figures,
        **params["edge_figures"],
        "aggressor_pad_lag_ps": params["aggressor_pad_lag_s"] * 1e12,
        "timeout":           float(max(found["flags"]["timeout"], skewed["flags"]["timeout"])),
        "analysis_s":        seconds,
    }
    figures.update({f"code_{name}": float(value) for name, value in codes.items() if name != "thresholds"})
    for name, pair in codes["thresholds"].items():
        figures.update({f"code_{name}_{bank}": float(value) for bank, value in enumerate(pair)})
    return params, codes, figures, (found, skewed)


def from_set(path):
    """Training and margins on a written parameter set, with no transistor run."""
    with open(path) as handle:
        params = json.load(handle)
    logic = bench_module("logic")
    found = logic.train(params, ffe_max=ffe_limit())
    figures, skewed = trained_margins(params, found, logic)
    figures.update({f"code_{name}": float(found[name]) for name in ("ck_sel", "dly", "bank_swap", "ffe")})
    return params, figures, (found, skewed)


def draw(params, figures, runs, arguments):
    """The training trace of the aligned run and the contours at the worst pair, as asked."""
    found, skewed = runs
    if arguments.trace_plot:
        title = f"Calibration and training of DQ 0 on the model at {params['corner']} (logic in Icarus)"
        bench_module("logic").plot_trace(found["trace"], title, arguments.trace_plot)
    if arguments.bathtub_plot:
        phases = (figures["aggressor1_phase_ps"] * 1e-12, figures["aggressor2_phase_ps"] * 1e-12)
        point = {name: skewed[name] for name in ("ck_sel", "dly", "bank_swap")}
        model.plot_bathtub(params, arguments.bathtub_plot, model.ffe_weight(params, skewed["ffe"]), point, phases)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rospam bring-up and lane benches")
    parser.add_argument("bench", choices=["bringup", "lane", "plots"])
    parser.add_argument("--write-set", help="write the corner parameter set and the trained codes as JSON")
    parser.add_argument("--plot", help="lane: write the eye as a PNG")
    parser.add_argument("--trace-plot", help="write the logic's training trace as a PNG")
    parser.add_argument("--bathtub-plot", help="write the model's contours at the worst aggressor pair as a PNG")
    parser.add_argument("--set", help="plots: a parameter set written by --write-set, trained again on the model")
    arguments = parser.parse_args(argv)
    if arguments.bench == "plots":
        if not arguments.set:
            parser.error("plots needs --set")
        try:
            params, figures, runs = from_set(arguments.set)
            draw(params, figures, runs, arguments)
        except (OSError, ValueError, KeyError) as failure:
            print(f"plots failed: {failure}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    with open(lane.DEFAULTS, "rb") as handle:
        settings = tomllib.load(handle)
    where = spice.corner()
    try:
        params, codes, figures, runs = run(where, settings["timing"])
        figures.update(term_figures(params))
        draw(params, figures, runs, arguments)
        if arguments.write_set:
            with open(arguments.write_set, "w") as handle:
                json.dump({"generated_by": f"python3 -m rospam.bringup {arguments.bench} --write-set {arguments.write_set} "
                                           f"(corner {where['name']}, schematic)", **params, "trained": codes},
                          handle, indent=1)
        if arguments.bench == "lane":
            bringup_figures = figures
            timing = dict(settings["timing"], aggressor_delay_ns=params["aggressor_delay_s"] * 1e9,
                          aggressor_edges=params["aggressor_edges"],
                          aggressor_ffe_weight=model.ffe_weight(params, codes["ffe"]))
            figures = lane.run_lane({"codes": codes, "timing": timing}, params, arguments.plot)
            for name, value in bringup_figures.items():
                figures["bringup_analysis_s" if name == "analysis_s" else name] = value
    except (spice.SimulationError, measure.MeasureError, BringupError, OSError, ValueError) as failure:
        print(f"{arguments.bench} failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
