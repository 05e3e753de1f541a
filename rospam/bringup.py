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
AGGRESSOR_EDGE = 60e-12
DAC_WINDOW     = 10e-9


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
    victim's crossings, half an aggressor edge after each source transition starts.
    """
    nominal = timing["aggressor_delay_ns"] * 1e-9
    return nominal + float(numpy.mod(phase - AGGRESSOR_EDGE / 2 - nominal, UI))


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
# FEXT: each aggressor's pulse at the victim's slicer input, channel and pads only
# ----------------------------------------------------------------------------

def fext_deck(where, aggressor):
    """A one-level-step pulse on one aggressor behind 50 ohm; the victim's driver is 50 ohm to vdd/2."""
    vdd = where["vdd"]
    step = vdd / 3
    pulse = f"pulse(0 {step:.4f} 1n 60p 60p {UI - 60e-12:.4g} 100n)"
    lines = ["* bringup, far-end crosstalk", spice.preamble(where, ["chan_pkg.sp"]), "",
             f"vhigh high 0 {vdd}", f"vpad vdd_pad 0 {vdd}"]
    for index in (1, 2):
        source = pulse if index == aggressor else "0"
        lines += [f"va{index} agg{index}_s 0 {source}", lane.poly(f"ra{index}", f"agg{index}_s", f"txa{index}", 50)]
    lines += [lane.poly("rvup", "high", "txpad", 100), lane.poly("rvdn", "txpad", "0", 100)]
    for name in ("txpad", "txa1", "txa2", "rxpad", "rxa1", "rxa2"):
        lines.append(f"xp{name} {name} vdd_pad 0 pad_esd")
    for name in ("rxpad", "rxa1", "rxa2"):
        lines.append(f"xt{name} {name} high vdd_pad 0 term")
    lines += ["xchan txpad txa1 txa2 rxpad rxa1 rxa2 0 chan_pkg", "",
              ".control", f"tran {STEP:.4g} {1e-9 + RESPONSE_UI * UI:.4g}",
              "wrdata fext.txt v(rxpad)", ".endc", ".end", ""]
    return "\n".join(lines)


def fext_pulses(where):
    responses = []
    for aggressor in (1, 2):
        folder = (where["folder"] / f"fext{aggressor}").resolve()
        spice.run(fext_deck(where, aggressor), folder, "fext")
        time, wave = spice.waveforms(folder / "fext.txt", ["v(rxpad)"])
        grid = 1e-9 + numpy.arange(0, RESPONSE_UI * UI, STEP)
        volts = numpy.interp(grid, time, wave["v(rxpad)"])
        responses.append((volts - volts[0]).tolist())
    return responses


# ----------------------------------------------------------------------------
# Corner parameter set for the model
# ----------------------------------------------------------------------------

def parameter_set(where, codes, timing, front, delays, shifts, fext):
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
            "aperture_s":    {"low": 0.0, "mid": 0.0, "high": 0.0},
        },
        "thresholds": {
            **dac_lines(table, time, time[-1] - DAC_WINDOW),
            "slicer_offset_v": {name: [0.0, 0.0] for name in ("low", "mid", "high")},
        },
        "tx":    {"slot_error_s": [0.0, 0.0, 0.0, 0.0]},
        "noise": {"jitter_rms_s": 2e-12, "slicer_noise_v": 1.5e-3},
    }


# ----------------------------------------------------------------------------
# Bring-up at the corner
# ----------------------------------------------------------------------------

def characterise(where, codes, timing):
    """The corner parameter set at the calibrated codes, from transistor runs of the blocks."""
    time, table, symbols, front_seconds = front_run(where, codes, timing)
    delays, _ = delay_table(where)
    shifts, shift_seconds = phase_table(where)
    fext = fext_pulses(where)
    params = parameter_set(where, codes, timing, (time, table, symbols), delays, shifts, fext)
    return params, front_seconds + shift_seconds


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


def run(where, timing):
    """Calibrate, characterise and train at the corner; returns the set, the codes and figures."""
    logic = bench_module("logic")
    replica_tables = replica.tables(where)

    # The blocks are characterised at the codes that the replica search gives, which
    # the logic's calibration must then find as well; a difference means the logic
    # and the replica disagree, and the set is made again at the logic's codes.
    search, _ = replica.calibrate(replica_tables)
    codes = trained_codes(UNTRAINED, search)
    params, seconds = characterise(where, codes, timing)
    params["replica"] = replica_tables
    found = logic.train(params, ffe_max=int(os.environ.get("ROSPAM_FFE_MAX", "3")))
    calibrated = {name: found[name] for name in ("zpu", "zpd", "trim1", "trim2")}
    if calibrated != {name: search[name] for name in calibrated}:
        codes = trained_codes(UNTRAINED, calibrated)
        params, more = characterise(where, codes, timing)
        params["replica"] = replica_tables
        seconds += more
        found = logic.train(params, ffe_max=int(os.environ.get("ROSPAM_FFE_MAX", "3")))
    codes = trained_codes(found, calibrated)
    driver = replica.driver(where, codes)
    trained = {"ck_sel": codes["clock_phase"], "dly": codes["delay"], "bank_swap": codes["bank_swap"]}
    left, right = model.margins(params, trained, weight=codes["ffe"] / 24)
    estimate = model.eye_estimate(params, weight=codes["ffe"] / 24)

    figures = {
        "zout_pu_ohm":       driver["zout_pu_ohm"],
        "zout_pd_ohm":       driver["zout_pd_ohm"],
        "rlm_trimmed":       driver["rlm"],
        "rlm_untrimmed":     driver["rlm_untrimmed"],
        "margin_left_ui":    left,
        "margin_right_ui":   right,
        "model_height_mv":   estimate["height_v"] * 1e3,
        "model_width_ui":    estimate["width_ui"],
        "timeout":           float(found.get("timeout", 0)),
        "analysis_s":        seconds,
    }
    figures.update({f"code_{name}": float(value) for name, value in codes.items() if name != "thresholds"})
    for name, pair in codes["thresholds"].items():
        figures.update({f"code_{name}_{bank}": float(value) for bank, value in enumerate(pair)})
    return params, codes, figures, found["trace"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="rospam bring-up and lane benches")
    parser.add_argument("bench", choices=["bringup", "lane"])
    parser.add_argument("--write-set", help="write the corner parameter set and the trained codes as JSON")
    parser.add_argument("--plot", help="lane: write the eye as a PNG")
    parser.add_argument("--trace-plot", help="write the logic's training trace as a PNG")
    arguments = parser.parse_args(argv)
    with open(lane.DEFAULTS, "rb") as handle:
        settings = tomllib.load(handle)
    where = spice.corner()
    try:
        params, codes, figures, trace = run(where, settings["timing"])
        if arguments.trace_plot:
            title = f"Calibration and training of DQ 0 on the model at {where['name']} (logic in Icarus)"
            bench_module("logic").plot_trace(trace, title, arguments.trace_plot)
        if arguments.write_set:
            with open(arguments.write_set, "w") as handle:
                json.dump({"generated_by": f"python3 -m rospam.bringup {arguments.bench} --write-set {arguments.write_set} "
                                           f"(corner {where['name']}, schematic)", **params, "trained": codes},
                          handle, indent=1)
        if arguments.bench == "lane":
            bringup_figures = figures
            timing = dict(settings["timing"], aggressor_delay_ns=params["aggressor_delay_s"] * 1e9)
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
