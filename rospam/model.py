# ----------------------------------------------------------------------------
# model.py    Linear PAM4 model of the slice and its eye
# ----------------------------------------------------------------------------

import json
import math

import numpy
from scipy import stats

from rospam import measure

SLICERS          = ("low", "mid", "high")     # deciding eye 0, 1 and 2
SLOTS            = 4
CLOCK_PHASES     = 4
DELAY_CODES      = 32
FFE_CODES        = 4                          # ffe 0 (off) to 3
THRESHOLD_CODES  = 64
RESPONSE_UI      = 16
PHASE_POINTS     = 200                        # sampling phase grid points a unit interval
CROSSTALK_POINTS = 800                        # FEXT grid points a unit interval
STRESS_PHASES    = 50                         # common aggressor phases tried over a unit interval
SKEW_WINDOW_S    = 50e-12                     # byte skew budget each way
WINDOW_STEP_S    = 5e-12                      # aggressor phase step across the skew window
INNER_DQS        = 14                         # of 16; the two edge DQs have one neighbour


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

# Each leaf is a scalar kind or the length of a vector.
SCHEMA = {
    "corner":          "name",
    "unit_interval_s": "positive",
    "step_s":          "positive",
    "pulse_v":         "response",
    "fext_v":          "responses",
    "baseline_v":      "number",
    "level_steps":     3,
    "clock": {
        "rise_s":        "number",
        "fall_s":        "number",
        "phase_shift_s": CLOCK_PHASES,
        "delay_rise_s":  DELAY_CODES,
        "delay_fall_s":  DELAY_CODES,
        "aperture_s":    {name: 2 for name in SLICERS},     # bank 0, bank 1
    },
    "thresholds": {
        **{name: {"offset_v": 2, "step_v": 2} for name in SLICERS},
        "slicer_offset_v": {name: 2 for name in SLICERS},
    },
    "tx":    {"slot_error_s": SLOTS, "ffe_weight": FFE_CODES - 1},     # ffe 1 to 3
    "noise": {"jitter_rms_s": "not negative", "slicer_noise_v": "not negative"},
}


def _checked(value, kind, path):
    if isinstance(kind, dict):
        if not isinstance(value, dict):
            raise ModelError(f"{path} must be a table")
        found = dict(value)
        for key, inner in kind.items():
            name = f"{path}.{key}" if path else key
            if key not in value:
                raise ModelError(f"the parameter set lacks {name}")
            found[key] = _checked(value[key], inner, name)
        return found
    if kind == "name":
        if not isinstance(value, str) or not value:
            raise ModelError(f"{path} must be a name")
        return value
    if kind in ("response", "responses"):
        array = _array(value, path)
        if array.ndim != (1 if kind == "response" else 2) or array.shape[-1] == 0:
            raise ModelError(f"{path} must be {'one sampled response' if kind == 'response' else 'a list of them'}")
        return array
    if isinstance(kind, int):
        array = _array(value, path)
        if array.shape != (kind,):
            raise ModelError(f"{path} must hold {kind} values")
        return array
    number = _array(value, path)
    if number.ndim != 0:
        raise ModelError(f"{path} must be one number")
    number = float(number)
    if kind == "positive" and number <= 0 or kind == "not negative" and number < 0:
        raise ModelError(f"{path} must be {kind}")
    return number


def _array(value, path):
    try:
        array = numpy.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{path} is not numeric or its rows differ in length") from None
    if not numpy.isfinite(array).all():
        raise ModelError(f"{path} holds a value that is not finite")
    return array


def load(path_or_dict):
    """The parameter set of one corner, checked, with its vectors as arrays."""
    if isinstance(path_or_dict, dict):
        raw = path_or_dict
    else:
        try:
            with open(path_or_dict) as handle:
                raw = json.load(handle)
        except (OSError, json.JSONDecodeError) as failure:
            raise ModelError(f"cannot read the parameter set: {failure}") from None
    params = _checked(raw, SCHEMA, "")

    unit, step = params["unit_interval_s"], params["step_s"]
    if unit / step < 4:
        raise ModelError("step_s must be at most a quarter of the unit interval")
    span = params["pulse_v"].size * step
    if span < RESPONSE_UI * unit * (1 - 1e-9):
        raise ModelError(f"pulse_v covers {span / unit:.3g} UI, less than {RESPONSE_UI}")
    if params["fext_v"].shape != (2, params["pulse_v"].size):
        raise ModelError("fext_v must hold two responses of pulse_v's length")
    if not (numpy.diff(numpy.concatenate([[0.0], params["level_steps"]])) > 0).all():
        raise ModelError("level_steps must be positive and rising")
    for key in ("rise_s", "fall_s"):
        if not 0 <= params["clock"][key] < 2 * unit:
            raise ModelError(f"clock.{key} must lie in [0, 2 UI)")
    return params


# ----------------------------------------------------------------------------
# Responses and the received waveform
# ----------------------------------------------------------------------------

def _response(params, values, t):
    """A sampled response at times t after its symbol's launch; zero outside the record."""
    grid = numpy.arange(values.size) * params["step_s"]
    return numpy.interp(t, grid, values, left=0.0, right=0.0)


def _launched(params, values, t, weight, slot=None):
    """One symbol and its FFE post-tap, launched in a slot of the TX.

    q(t) = (1 - w) r(t - e_m) - w r(t - UI - e_(m+1)); the post-tap rides in the next
    slot, and slot None means a TX without slot error.
    """
    unit = params["unit_interval_s"]
    error = params["tx"]["slot_error_s"]
    here, after = (0.0, 0.0) if slot is None else (error[slot % SLOTS], error[(slot + 1) % SLOTS])
    return (1 - weight) * _response(params, values, t - here) - weight * _response(params, values, t - unit - after)


def _every_slot(params, values, t):
    """Response to the same symbol launched in every slot, for ever: sum_j r(t + j UI)."""
    unit = params["unit_interval_s"]
    phase = numpy.mod(t, unit)
    total = numpy.zeros(numpy.shape(t))
    for j in range(math.ceil(values.size * params["step_s"] / unit) + 1):
        total += _response(params, values, phase + j * unit)
    return total


def _level_steps(params):
    return numpy.concatenate([[0.0], params["level_steps"]])


def _pattern(levels, name):
    levels = numpy.asarray(levels)
    if levels.ndim != 1 or levels.size == 0 or not numpy.isin(levels, (0, 1, 2, 3)).all():
        raise ModelError(f"{name} must be a non-empty vector of levels 0 to 3")
    return levels.astype(int)


def aggressor_launches(phases):
    """Each aggressor's launch after the victim's, as two finite seconds."""
    found = _array(phases, "aggressor_phases_s")
    if found.shape != (2,):
        raise ModelError("aggressor_phases_s must hold one phase for each of the two aggressors")
    return found


def _window(params, window_s):
    window = _array(window_s, "window_s")
    if window.ndim != 0 or not 0 <= float(window) <= params["unit_interval_s"] / 2:
        raise ModelError(f"the skew window {window_s!r} must be one number from 0 to half a UI")
    return float(window)


def ffe_weight(params, ffe):
    """The post-tap weight w of an ffe code, as the tx bench measured it at the pad.

    Code 0 switches no leg on the previous symbol, so its weight is 0; codes 1 to 3 take
    the parameter set's measured weights, which follow the calibrated codes at the corner.
    """
    params = load(params)
    if ffe not in range(FFE_CODES):
        raise ModelError(f"ffe code {ffe!r} is not 0 to {FFE_CODES - 1}")
    return 0.0 if ffe == 0 else _weight(params["tx"]["ffe_weight"][ffe - 1])


def _weight(weight):
    if not 0 <= weight < 1:
        raise ModelError(f"FFE weight {weight} is outside [0, 1)")
    return float(weight)


def received(params, victim, aggressors, times, weight=0, aggressor_phases_s=(0.0, 0.0)):
    """Slicer-input voltage for symbol streams launched at k UI, victim and aggressors.

    v(t) = b + sum_k s(x_k) q(t - k UI) + 3 w sum_all_k p(t - k UI)
             + sum_a [sum_k s(y_ak) g_a(t - k UI - d_a) + 3 w sum_all_k f_a(t - k UI - d_a)]

    with q and g_a the victim's pulse and aggressor a's FEXT each with its post-tap, and
    d_a aggressor a's launch after the victim's. The streams are level 0 before and after,
    the FFE's constant is there for ever, and every DQ drives the same level steps s.
    """
    params = load(params)
    weight = _weight(weight)
    victim = _pattern(victim, "victim")
    aggressors = [_pattern(pattern, f"aggressor {index + 1}") for index, pattern in enumerate(aggressors)]
    if len(aggressors) > 2 or any(pattern.size < victim.size for pattern in aggressors):
        raise ModelError("at most two aggressors, each as long as the victim or longer")
    times = _array(times, "times")
    if times.ndim != 1 or times.size == 0:
        raise ModelError("times must be a non-empty vector")
    unit = params["unit_interval_s"]
    steps = _level_steps(params)
    launches = aggressor_launches(aggressor_phases_s)

    streams = [(params["pulse_v"], victim, 0.0)]
    streams += [(params["fext_v"][index], pattern, launches[index]) for index, pattern in enumerate(aggressors)]
    volts = numpy.full(times.shape, params["baseline_v"])
    for response, levels, launch in streams:
        volts += 3 * weight * _every_slot(params, response, times - launch)
        for k in numpy.flatnonzero(levels):
            volts += steps[levels[k]] * _launched(params, response, times - k * unit - launch, weight)
    return volts


def sampled_pulse(params, phase_s, weight=0):
    """Cursors q(phase_s + k UI), k = 0, 1, .. to the end of the record and its post-tap."""
    params = load(params)
    unit = params["unit_interval_s"]
    count = math.ceil(params["pulse_v"].size * params["step_s"] / unit) + 2
    return _launched(params, params["pulse_v"], phase_s + numpy.arange(count) * unit, _weight(weight))


# ----------------------------------------------------------------------------
# Clock and thresholds
# ----------------------------------------------------------------------------

def _code(value, count, name):
    try:
        whole = int(value) == value and 0 <= value < count
    except (TypeError, ValueError):
        whole = False
    if not whole:
        raise ModelError(f"{name} {value!r} is outside 0 to {count - 1}")
    return int(value)


def _slicer(slicer):
    if slicer not in SLICERS:
        raise ModelError(f"unknown slicer {slicer!r}")
    return slicer


def instant(params, bank, slicer, ck_sel, dly):
    """Sampling time of one slicer of one bank: its bank's clock edge modulo 2 UI, plus its aperture."""
    return _instant(load(params), bank, slicer, ck_sel, dly)


def _instant(params, bank, slicer, ck_sel, dly):
    # The aperture is added after the reduction, so the three slicers of a bank stay in
    # one sample, as the deserialisers capture them, even where an edge sits near 2 UI.
    clock = params["clock"]
    bank = _code(bank, 2, "bank")
    edge, delay = (clock["rise_s"], clock["delay_rise_s"]) if bank == 0 else (clock["fall_s"], clock["delay_fall_s"])
    clocked = numpy.mod(edge + clock["phase_shift_s"][_code(ck_sel, CLOCK_PHASES, "ck_sel")]
                        + delay[_code(dly, DELAY_CODES, "dly")], 2 * params["unit_interval_s"])
    return float(clocked + clock["aperture_s"][_slicer(slicer)][bank])


def threshold(params, slicer, bank, code):
    params = load(params)
    line = params["thresholds"][_slicer(slicer)]
    bank = _code(bank, 2, "bank")
    return float(line["offset_v"][bank] + line["step_v"][bank] * _code(code, THRESHOLD_CODES, "code"))


# ----------------------------------------------------------------------------
# PAM4 peak distortion
# ----------------------------------------------------------------------------

def _q_of(ber):
    if not 0 < ber < 0.5:
        raise ModelError(f"BER {ber} is outside (0, 0.5)")
    return float(stats.norm.isf(ber))


def _phase_grid(params):
    """Three unit intervals of sampling phase about the pulse's peak."""
    unit = params["unit_interval_s"]
    peak = int(numpy.argmax(params["pulse_v"])) * params["step_s"]
    return peak + numpy.arange(-3 * PHASE_POINTS // 2, 3 * PHASE_POINTS // 2) / PHASE_POINTS * unit


def _cursor_offsets(params, phases):
    """Symbol offsets j for which q(phase + j UI) can be other than zero."""
    unit = params["unit_interval_s"]
    reach = params["pulse_v"].size * params["step_s"] + unit
    first = math.floor(-numpy.max(phases) / unit) - 1
    last = math.ceil((reach - numpy.min(phases)) / unit) + 1
    return range(first, last + 1)


def _isi_bounds(params, phases, weight, slot):
    """Worst-case inner bounds of the three eyes from the victim alone, sampled symbol in a slot.

    upper_e = b + c + s(e + 1) h_0 + sum_j min(0, s(3) h_j)
    lower_e = b + c + s(e) h_0 + sum_j max(0, s(3) h_j)

    h_j is the symbol launched j UI earlier (slot m - j), c the FFE's constant 3 w.
    """
    pulse, unit = params["pulse_v"], params["unit_interval_s"]
    error = params["tx"]["slot_error_s"]
    steps = _level_steps(params)
    main = _launched(params, pulse, phases, weight, slot)
    constant = numpy.full(phases.shape, params["baseline_v"])
    lowest = numpy.zeros(phases.shape)
    highest = numpy.zeros(phases.shape)
    for j in _cursor_offsets(params, phases):
        constant += 3 * weight * _response(params, pulse, phases + j * unit - error[(slot - j) % SLOTS])
        if j == 0:
            continue
        cursor = steps[3] * _launched(params, pulse, phases + j * unit, weight, slot - j)
        lowest += numpy.minimum(0.0, cursor)
        highest += numpy.maximum(0.0, cursor)
    upper = numpy.array([constant + steps[eye + 1] * main + lowest for eye in range(3)])
    lower = numpy.array([constant + steps[eye] * main + highest for eye in range(3)])
    return upper, lower


def _crosstalk(params, delays, weight, index):
    """Lowest and highest FEXT of one aggressor at a victim sample taken delays after its launch.

    sum_j min(0, s(3) g_a(d + j UI)) + 3 w sum_j f_a(d + j UI), and the same with max.
    """
    unit = params["unit_interval_s"]
    steps = _level_steps(params)
    response = params["fext_v"][index]
    constant = 3 * weight * _every_slot(params, response, delays)
    lowest, highest = constant.copy(), constant.copy()
    for j in _cursor_offsets(params, delays):
        cursor = steps[3] * _launched(params, response, delays + j * unit, weight)
        lowest += numpy.minimum(0.0, cursor)
        highest += numpy.maximum(0.0, cursor)
    return lowest, highest


def _prepared(params, weight, q, phases):
    """The victim's bounds and each aggressor's FEXT bounds, which every aggressor phase shares."""
    unit = params["unit_interval_s"]
    noise = params["noise"]

    # Clock and data jitter each move the sample, so each bound takes its worst over
    # +-Q sigma about the phase, in steps of a quarter of the response's time step.
    jitter = q * math.hypot(noise["jitter_rms_s"], noise["jitter_rms_s"])
    count = math.ceil(2 * jitter / (params["step_s"] / 4)) + 1 if jitter > 0 else 1
    sampled = phases[:, None] + numpy.linspace(-jitter, jitter, count)[None, :]

    # victim ISI for each TX slot; FEXT against the sample's delay after the
    # aggressor's launch, which repeats every UI
    delays = numpy.arange(CROSSTALK_POINTS) / CROSSTALK_POINTS * unit
    return {"phases": phases, "q": q, "sampled": sampled, "delays": delays,
            "isi": [_isi_bounds(params, sampled, weight, slot) for slot in range(SLOTS)],
            "fext": [_crosstalk(params, delays, weight, index) for index in range(2)]}


def _bounds(params, prepared, launches):
    """Eye bounds with aggressor a launched launches[a] after the victim, for each a given."""
    unit, q = params["unit_interval_s"], prepared["q"]
    slicer_noise = q * params["noise"]["slicer_noise_v"]
    sampled, delays, phases = prepared["sampled"], prepared["delays"], prepared["phases"]
    low, high = numpy.zeros(sampled.shape), numpy.zeros(sampled.shape)
    for index, launch in launches.items():
        lowest, highest = prepared["fext"][index]
        low += numpy.interp(sampled - launch, delays, lowest, period=unit)
        high += numpy.interp(sampled - launch, delays, highest, period=unit)
    upper = numpy.array([(isi_upper + low).min(axis=2) for isi_upper, _ in prepared["isi"]]) - slicer_noise
    lower = numpy.array([(isi_lower + high).max(axis=2) for _, isi_lower in prepared["isi"]]) + slicer_noise

    # FEXT closure where the eye is most open
    opening = numpy.min(upper.min(axis=0) - lower.max(axis=0), axis=0)
    best = phases[int(numpy.argmax(opening))]
    crosstalk = sum(float(numpy.interp(best - launch, delays, prepared["fext"][index][1] - prepared["fext"][index][0],
                                       period=unit)) for index, launch in launches.items())

    # A bank samples every other symbol, so it sees slots 0 and 2 or 1 and 3 only.
    return {
        "phases_s": phases, "q": q, "crosstalk_v": crosstalk,
        "aggressor_phases_s": [float(launches[index]) if index in launches else None for index in range(2)],
        "eyes": [{"upper_v": upper[:, eye].min(axis=0), "lower_v": lower[:, eye].max(axis=0)} for eye in range(3)],
        "by_parity": [[{"upper_v": upper[parity::2, eye].min(axis=0), "lower_v": lower[parity::2, eye].max(axis=0)}
                       for eye in range(3)] for parity in (0, 1)],
    }


def peak_distortion(params, weight=0, ber=1e-12, phases=None, aggressor_phases_s=(0.0, 0.0)):
    """Worst-case inner bounds of the three eyes against sampling phase, at the BER's Q.

    Phases are sampling times after the sampled symbol's launch (default three UI about
    the pulse's peak). Each bound is the worst over all level sequences, the four TX
    slots and the random jitter's window. Aggressor a launches aggressor_phases_s[a]
    after the victim; 0 is the byte with no skew, where the aggressors switch with the
    victim at the TX pads. Returns phases_s, aggressor_phases_s, crosstalk_v (the
    aggressors' worst closure where the eye is most open), per eye upper_v and lower_v,
    and by_parity, the same for the symbols of slots 0 and 2 and of slots 1 and 3
    (symbol k leaves in slot k mod 4).
    """
    params = load(params)
    phases = _phase_grid(params) if phases is None else _array(phases, "phases")
    if phases.ndim != 1 or phases.size == 0:
        raise ModelError("phases must be a non-empty vector")
    launches = dict(enumerate(aggressor_launches(aggressor_phases_s)))
    return _bounds(params, _prepared(params, _weight(weight), _q_of(ber), phases), launches)


# ----------------------------------------------------------------------------
# Eye, trained point and margins
# ----------------------------------------------------------------------------

def _view(params, found):
    """Openings, open spans and the reference centre of a peak-distortion result."""
    phases = found["phases_s"]
    openings = numpy.array([eye["upper_v"] - eye["lower_v"] for eye in found["eyes"]])
    by_parity = [numpy.array([eye["upper_v"] - eye["lower_v"] for eye in eyes]) for eyes in found["by_parity"]]
    peak = int(numpy.argmax(params["pulse_v"])) * params["step_s"]
    near = numpy.abs(phases - peak) <= params["unit_interval_s"] / 2

    # The centre is the middle of the worst eye's span about its largest opening, so a
    # flat-topped eye is not referred to one end of its top.
    worst = openings.min(axis=0)
    best = float(phases[near][numpy.argmax(worst[near])])
    span = _span_about(_open_spans(phases, worst), best)
    centre = best if span is None else (span[0] + span[1]) / 2
    return {"phases": phases, "centre": centre, "by_parity": by_parity,
            "parity_spans": [[_open_spans(phases, opening) for opening in eyes] for eyes in by_parity]}


def _open_spans(phases, opening):
    """Spans of phase where the eye is open, edges interpolated at the zero crossings."""
    spans, start = [], None
    for index in range(phases.size):
        if opening[index] > 0 and start is None:
            start = phases[0] if index == 0 else _zero(phases, opening, index - 1)
        if opening[index] <= 0 and start is not None:
            spans.append((start, _zero(phases, opening, index - 1)))
            start = None
    if start is not None:
        spans.append((start, phases[-1]))
    return spans


def _zero(phases, opening, index):
    fraction = opening[index] / (opening[index] - opening[index + 1])
    return phases[index] + fraction * (phases[index + 1] - phases[index])


def _span_about(spans, phase):
    for left, right in spans:
        if left <= phase <= right:
            return left, right
    return None


def _samplers(params, view, ck_sel, dly):
    """(phase after its symbol's launch, parity of its symbols) of each bank and eye."""
    unit, centre = params["unit_interval_s"], view["centre"]
    found = {}
    for eye, slicer in enumerate(SLICERS):
        for bank in (0, 1):
            moment = _instant(params, bank, slicer, ck_sel, dly)
            phase = centre + numpy.mod(moment - centre + unit / 2, unit) - unit / 2
            found[bank, eye] = (phase, round((moment - phase) / unit) % 2)
    return found


def _margins_at(params, view, ck_sel, dly):
    """Left and right margin (s) and height of each eye at one clock setting, worst bank."""
    samplers = _samplers(params, view, ck_sel, dly)
    eyes = []
    for eye in range(3):
        lefts, rights, heights = [], [], []
        for bank in (0, 1):
            phase, parity = samplers[bank, eye]
            heights.append(float(numpy.interp(phase, view["phases"], view["by_parity"][parity][eye])))
            span = _span_about(view["parity_spans"][parity][eye], phase)
            lefts.append(0.0 if span is None else phase - span[0])
            rights.append(0.0 if span is None else span[1] - phase)
        eyes.append((min(lefts), min(rights), min(heights)))
    return eyes


def _trained_point(params, view):
    """The clock setting that centres the eyes best: largest smaller margin, then height."""
    best = None
    for ck_sel in range(CLOCK_PHASES):
        for dly in range(DELAY_CODES):
            eyes = _margins_at(params, view, ck_sel, dly)
            left, right = min(eye[0] for eye in eyes), min(eye[1] for eye in eyes)
            key = (min(left, right), min(eye[2] for eye in eyes))
            if best is None or key > best[0]:
                best = (key, ck_sel, dly)
    return best[1], best[2]


def _best_code(params, found):
    """The model's own best code on a peak-distortion result, with its margins (s) each side."""
    view = _view(params, found)
    ck_sel, dly = _trained_point(params, view)
    eyes = _margins_at(params, view, ck_sel, dly)
    return view, ck_sel, dly, eyes


def _estimate(params, found):
    unit = params["unit_interval_s"]
    view, ck_sel, dly, eyes = _best_code(params, found)
    left, right = min(eye[0] for eye in eyes), min(eye[1] for eye in eyes)
    samplers = _samplers(params, view, ck_sel, dly)
    sampling = samplers[0, 1][0]
    each = []
    for eye, (eye_left, eye_right, height) in enumerate(eyes):
        middle = samplers[0, eye][0] + (eye_right - eye_left) / 2
        each.append({"height_v": float(height), "width_ui": float((eye_left + eye_right) / unit),
                     "centre_ui": float(middle / unit)})
    return {
        "height_v": float(min(eye[2] for eye in eyes)), "width_ui": float((left + right) / unit),
        "centre_ui": float((sampling + (right - left) / 2) / unit), "sampling_ui": float(sampling / unit),
        "left_ui": float(left / unit), "right_ui": float(right / unit),
        "crosstalk_v": found["crosstalk_v"],
        "aggressor_phases_ui": [None if phase is None else phase / unit for phase in found["aggressor_phases_s"]],
        "trained": {"ck_sel": ck_sel, "dly": dly}, "eyes": each,
    }


def eye_estimate(params, weight=0, ber=1e-12, aggressor_phases_s=(0.0, 0.0)):
    """Eye of the worst DQ of the byte at the BER, sampled at the model's own trained point.

    The trained point is the ck_sel and dly that centre all six slicers best. height_v is
    the smallest opening there, width_ui the span over which all six stay open together
    (aperture skew and duty-cycle error included), centre_ui its middle and sampling_ui
    the trained point, both as bank 0's mid slicer's phase after its symbol's launch.
    The inner DQs (two aggressors, each launched at its own phase after the victim) set
    the figures; the edge DQs' are under "edge_dq".
    """
    params = load(params)
    launches = dict(enumerate(aggressor_launches(aggressor_phases_s)))
    prepared = _prepared(params, _weight(weight), _q_of(ber), _phase_grid(params))

    estimate = _estimate(params, _bounds(params, prepared, launches))
    estimate["dqs"] = {"inner": INNER_DQS, "edge": 16 - INNER_DQS}

    edges = [_estimate(params, _bounds(params, prepared, {index: launches[index]})) for index in (0, 1)]
    edge = min(edges, key=lambda figures: (figures["height_v"], figures["width_ui"]))
    estimate["edge_dq"] = {key: edge[key] for key in ("height_v", "width_ui", "left_ui", "right_ui")}
    return estimate


def margins(params, trained, weight=0, ber=1e-12, aggressor_phases_s=(0.0, 0.0)):
    """Margin (UI) each side of the trained sampling instants, the worst of six slicers.

    Swapping the banks only reorders the decisions, so bank_swap leaves the instants and
    the margins as they are. A slicer whose eye is shut at its instant gives (0, 0).
    """
    params = load(params)
    try:
        ck_sel, dly = trained["ck_sel"], trained["dly"]
    except (KeyError, TypeError):
        raise ModelError("trained must give ck_sel and dly") from None
    ck_sel, dly = _code(ck_sel, CLOCK_PHASES, "ck_sel"), _code(dly, DELAY_CODES, "dly")
    found = peak_distortion(params, weight, ber, aggressor_phases_s=aggressor_phases_s)
    eyes = _margins_at(params, _view(params, found), ck_sel, dly)
    unit = params["unit_interval_s"]
    return float(min(eye[0] for eye in eyes) / unit), float(min(eye[1] for eye in eyes) / unit)


# ----------------------------------------------------------------------------
# Aggressor phase searches
# ----------------------------------------------------------------------------

def _search(params, prepared, pairs):
    unit = params["unit_interval_s"]
    worst = None
    for pair in pairs:
        _, ck_sel, dly, eyes = _best_code(params, _bounds(params, prepared, dict(enumerate(pair))))
        left, right = min(eye[0] for eye in eyes), min(eye[1] for eye in eyes)
        if worst is None or min(left, right) < worst[0]:
            worst = (min(left, right), pair, left, right, ck_sel, dly)
    margin, pair, left, right, ck_sel, dly = worst
    return {"aggressor_phases_s": [float(phase) for phase in pair], "margin_ui": float(margin / unit),
            "left_ui": float(left / unit), "right_ui": float(right / unit),
            "trained": {"ck_sel": ck_sel, "dly": dly}}


def worst_of(params, pairs, weight=0, ber=1e-12):
    """The worst of the given aggressor phase pairs, by margin at the model's best code.

    Returns the pair with its smaller margin, both sides and the code; the first of equals.
    """
    params = load(params)
    pairs = [tuple(aggressor_launches(pair)) for pair in pairs]
    if not pairs:
        raise ModelError("no aggressor phase pair to try")
    return _search(params, _prepared(params, _weight(weight), _q_of(ber), _phase_grid(params)), pairs)


def window_phases(params, window_s=SKEW_WINDOW_S):
    """Aggressor phases tried across +-window_s, at most WINDOW_STEP_S apart, 0 among them."""
    window = _window(load(params), window_s)
    count = math.ceil(window / WINDOW_STEP_S - 1e-9)
    return numpy.linspace(-window, window, 2 * count + 1)


def worst_phases(params, weight=0, ber=1e-12, window_s=SKEW_WINDOW_S):
    """The worst aggressor phases inside the byte's skew window, by margin.

    Each aggressor's phase is swept on its own over +-window_s about the aligned phase,
    and at each pair the model trains to its own best code. The pair whose smaller margin
    there is least is returned with that margin, its sides and the code.
    """
    params = load(params)
    grid = window_phases(params, window_s)
    prepared = _prepared(params, _weight(weight), _q_of(ber), _phase_grid(params))
    return _search(params, prepared, [(first, second) for first in grid for second in grid])


def stress(params, weight=0, ber=1e-12):
    """The worst common aggressor phase anywhere in the UI, by margin at the model's best code.

    Both aggressors share one phase, swept over the whole UI in STRESS_PHASES steps. A
    byte whose DQs share one launch never sees most of these phases, so the figure holds
    no limit.
    """
    params = load(params)
    grid = numpy.arange(STRESS_PHASES) / STRESS_PHASES * params["unit_interval_s"]
    prepared = _prepared(params, _weight(weight), _q_of(ber), _phase_grid(params))
    return _search(params, prepared, [(phase, phase) for phase in grid])


# ----------------------------------------------------------------------------
# Eye of a given pattern, for comparison with the transistor lane
# ----------------------------------------------------------------------------

def same_pattern_eye(params, victim, aggressors, instants, levels, weight=0):
    """Worst (height_v, width_ui) of the model's waveform about the given sampling instants.

    Instants are on the model's time axis (victim symbol k launched at k UI), each with
    the level sent in the symbol it samples.
    """
    params = load(params)
    unit, step = params["unit_interval_s"], params["step_s"]
    instants = _array(instants, "instants")
    if instants.ndim != 1 or instants.size == 0:
        raise ModelError("instants must be a non-empty vector")
    first = math.floor((instants.min() - 2 * unit) / step)
    last = math.ceil((instants.max() + 2 * unit) / step)
    time = numpy.arange(first, last + 1) * step
    volts = received(params, victim, aggressors, time, weight)
    try:
        return measure.worst_eye(measure.eyes(time, volts, instants, levels, unit))
    except measure.MeasureError as failure:
        raise ModelError(str(failure)) from None


# ----------------------------------------------------------------------------
# Bathtub
# ----------------------------------------------------------------------------

def plot_bathtub(params, path, weight=0, trained=None, aggressor_phases_s=(0.0, 0.0)):
    """Each eye's open region against phase and BER, with the trained instants if given, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    params = load(params)
    weight = _weight(weight)
    unit = params["unit_interval_s"]
    phases = _phase_grid(params)

    launches = dict(enumerate(aggressor_launches(aggressor_phases_s)))
    view = _view(params, _bounds(params, _prepared(params, weight, _q_of(1e-12), phases), launches))

    exponents = numpy.arange(-3, -16, -1)
    openings = numpy.empty((3, exponents.size, phases.size))
    for index, exponent in enumerate(exponents):
        found = _bounds(params, _prepared(params, weight, _q_of(10.0 ** exponent), phases), launches)
        for eye in range(3):
            openings[eye, index] = found["eyes"][eye]["upper_v"] - found["eyes"][eye]["lower_v"]

    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    for eye, colour in enumerate(("tab:blue", "tab:green", "tab:red")):
        axes.contour(phases / unit, exponents, openings[eye], levels=[0.0], colors=[colour], linewidths=1.2)
        axes.plot([], [], color=colour, label=f"eye {eye}")
    if trained is not None:
        for (bank, _), (phase, _) in _samplers(params, view, trained["ck_sel"], trained["dly"]).items():
            axes.axvline(phase / unit, color="grey", linestyle=":" if bank else "--", linewidth=0.8)
    axes.axhline(-12, color="grey", linewidth=0.6)
    axes.set_xlim((view["centre"] - 0.75 * unit) / unit, (view["centre"] + 0.75 * unit) / unit)
    axes.set_ylim(exponents[-1], exponents[0])
    axes.set_xlabel("sampling phase after the symbol's launch (UI)")
    axes.set_ylabel("log10 BER")
    axes.set_title(f"Worst-case eye contours, {params['corner']}, model, w = {weight:.3g},\n"
                   f"aggressors {launches[0] / unit:.2f} and {launches[1] / unit:.2f} UI after the victim", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
