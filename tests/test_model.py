# ----------------------------------------------------------------------------
# test_model.py    Known answers for the slice's linear model
# ----------------------------------------------------------------------------

import copy
import itertools

import numpy
import pytest
from scipy import stats

from rospam import model

UI = 500e-12
STEP = 5e-12
TIME = numpy.arange(1600) * STEP
Q = stats.norm.isf(1e-12)


def corners(*points):
    """A response linear between (time in UI, volts) corners and zero outside them."""
    times, volts = zip(*points)
    return numpy.interp(TIME, numpy.array(times) * UI, volts, left=0.0, right=0.0)


def parameter_set(pulse, fext=None, **changes):
    """A synthetic corner: ideal levels, banks one UI apart, no skew, jitter or noise.

    A change's keyword reaches a nested key with a double underscore for each dot.
    """
    quiet = numpy.zeros(TIME.size)
    fext = [quiet, quiet] if fext is None else fext
    params = {
        "corner":          "synthetic",
        "unit_interval_s": UI,
        "step_s":          STEP,
        "pulse_v":         list(pulse),
        "fext_v":          [list(response) for response in fext],
        "baseline_v":      0.45,
        "level_steps":     [1.0, 2.0, 3.0],
        "clock": {
            "rise_s":        0.0,
            "fall_s":        UI,
            "phase_shift_s": [0.0, UI / 4, UI / 2, 3 * UI / 4],
            "delay_rise_s":  [code * 5e-12 for code in range(32)],
            "delay_fall_s":  [code * 5e-12 for code in range(32)],
            "aperture_s":    {name: [0.0, 0.0] for name in ("low", "mid", "high")},
        },
        "thresholds": {
            **{name: {"offset_v": [0.30, 0.31], "step_v": [5e-3, 4.9e-3]} for name in ("low", "mid", "high")},
            "slicer_offset_v": {name: [0.0, 0.0] for name in ("low", "mid", "high")},
        },
        "tx":    {"slot_error_s": [0.0, 0.0, 0.0, 0.0], "ffe_weight": [1 / 24, 2 / 24, 3 / 24]},
        "noise": {"jitter_rms_s": 0.0, "slicer_noise_v": 0.0},
    }
    for name, value in changes.items():
        params = changed(params, name.replace("__", "."), value)
    return params


def changed(params, name, value):
    params = copy.deepcopy(params)
    *outer, last = name.split(".")
    table = params
    for key in outer:
        table = table[key]
    table[last] = value
    return params


def two_cursor(main=0.25, post=0.03):
    return corners((0, 0), (1, main), (2, post), (3, 0))


def trapezoid(height=0.1):
    """No ISI at all on its flat top: adjacent symbols meet in linear ramps of 0.2 UI."""
    return corners((0, 0), (0.2, height), (1.0, height), (1.2, 0))


# ----------------------------------------------------------------------------
# Peak distortion
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("weight", [0.0, 1 / 12])
def test_two_cursor_bounds_in_closed_form(weight):
    main, post = 0.25, 0.03
    params = parameter_set(two_cursor(main, post), noise__slicer_noise_v=1.5e-3)
    found = model.peak_distortion(params, weight, phases=[UI])

    # q(UI) = (1 - w) h0, q(2 UI) = (1 - w) h1 - w h0, q(3 UI) = -w h1
    cursor = (1 - weight) * main
    others = [(1 - weight) * post - weight * main, -weight * post]
    constant = 0.45 + 3 * weight * (main + post)
    for eye in range(3):
        upper = constant + (eye + 1) * cursor + 3 * sum(min(0, h) for h in others) - Q * 1.5e-3
        lower = constant + eye * cursor + 3 * sum(max(0, h) for h in others) + Q * 1.5e-3
        assert found["eyes"][eye]["upper_v"][0] == pytest.approx(upper, abs=1e-9)
        assert found["eyes"][eye]["lower_v"][0] == pytest.approx(lower, abs=1e-9)
    if weight == 0:
        assert upper - lower == pytest.approx(main - 3 * post - 2 * Q * 1.5e-3, abs=1e-9)


def test_two_cursor_width_in_closed_form():
    main, post = 0.25, 0.03
    params = parameter_set(two_cursor(main, post), noise__slicer_noise_v=1.5e-3, noise__jitter_rms_s=2e-12)
    estimate = model.eye_estimate(params)

    # The opening falls as 4 h0 per UI before the peak and 4 (h0 - h1) after it, and the
    # jitter takes Q sigma off each side.
    opening = main - 3 * post - 2 * Q * 1.5e-3
    width = opening / 4 * (1 / main + 1 / (main - post)) - 2 * Q * numpy.hypot(2e-12, 2e-12) / UI
    for eye in estimate["eyes"]:
        assert eye["width_ui"] == pytest.approx(width, abs=1e-6)
    assert estimate["width_ui"] == pytest.approx(width, abs=1e-6)
    assert estimate["left_ui"] + estimate["right_ui"] == pytest.approx(width, abs=1e-6)
    assert min(estimate["left_ui"], estimate["right_ui"]) > width / 2 - 0.006
    assert estimate["height_v"] <= opening


@pytest.mark.parametrize("steps", [[1.0, 2.0, 3.0], [0.96, 2.03, 3.1]])
def test_cursor_sum_closes_the_eye_by_the_top_level(steps):
    """PAM4 closes each eye by s(3) times the cursor sum, 3 with ideal levels."""
    def pulse(scale):
        return corners((-1, 0), (0, 0.01 * scale), (1, 0.25), (2, 0.02 * scale), (3, -0.015 * scale), (4, 0))

    heights = []
    for scale in (1, 2):
        found = model.peak_distortion(parameter_set(pulse(scale), level_steps=steps), phases=[UI])
        heights.append([eye["upper_v"][0] - eye["lower_v"][0] for eye in found["eyes"]])
    for eye in range(3):
        assert heights[0][eye] - heights[1][eye] == pytest.approx(steps[2] * 0.045, abs=1e-9)


def doublet(start, height):
    return corners((start, 0), (start + 0.05, height), (start + 0.1, -height), (start + 0.15, 0))


def test_aggressor_phases():
    """Each aggressor's launch moves its own doublet against the eye's sharp peak.

    Both launched 0.1 UI late, the doublets add to 7 mV at the peak, 3 x 7 mV of closure;
    with the second half a UI later still they never meet and the first alone closes
    3 x 4 mV.
    """
    first, second = doublet(0.8, 4e-3), doublet(0.85, 3e-3)
    cases = {"together": ([first, second], (0.1 * UI, 0.1 * UI)), "swapped": ([second, first], (0.1 * UI, 0.1 * UI)),
             "half a UI": ([first, second], (0.1 * UI, 0.6 * UI)), "one UI": ([first, second], (0.1 * UI, 1.1 * UI))}
    found = {name: model.peak_distortion(parameter_set(two_cursor(), fext), aggressor_phases_s=launches)
             for name, (fext, launches) in cases.items()}

    def bounds(name):
        return numpy.array([[eye["upper_v"], eye["lower_v"]] for eye in found[name]["eyes"]])

    assert numpy.allclose(bounds("swapped"), bounds("together"), atol=1e-12)
    assert numpy.allclose(bounds("one UI"), bounds("together"), atol=1e-9)
    assert found["half a UI"]["aggressor_phases_s"] == pytest.approx([0.1 * UI, 0.6 * UI], abs=1e-15)
    for name, closure in (("together", 21e-3), ("half a UI", 12e-3)):
        assert found[name]["crosstalk_v"] == pytest.approx(closure, abs=1e-9)
        for upper, lower in bounds(name):
            assert numpy.max(upper - lower) == pytest.approx(0.16 - closure, abs=1e-9)


def bump(centre, height=0.2, half=0.02):
    return corners((centre - half, 0), (centre, height), (centre + half, 0))


def test_training_point_and_margin_agree_at_a_fixed_phase():
    params = parameter_set(two_cursor(), [doublet(0.8, 4e-3), doublet(0.9, 6e-3)], noise__jitter_rms_s=2e-12)
    launches = (20e-12, -35e-12)
    estimate = model.eye_estimate(params, aggressor_phases_s=launches)
    left, right = model.margins(params, estimate["trained"], aggressor_phases_s=launches)
    assert (left, right) == pytest.approx((estimate["left_ui"], estimate["right_ui"]), abs=1e-12)

    # The point trained with the aggressors aligned is worse at the skewed phases.
    aligned = model.eye_estimate(params)["trained"]
    assert aligned != estimate["trained"]
    assert min(model.margins(params, aligned, aggressor_phases_s=launches)) < min(left, right)


@pytest.mark.parametrize("centre, worst", [(0.66, -30e-12), (0.54, 30e-12)])
def test_worst_phase_in_the_window_by_margin(centre, worst):
    """A tall bump on aggressor 1 cuts the flat-topped eye; the worst cut is at its centre.

    The eye is open from 0.15 to 1.05 UI, so a cut at 0.6 UI leaves 0.45 UI less the cut
    (0.033 UI) each side, and the best code's smaller margin is half of that.
    """
    params = parameter_set(trapezoid(), [bump(centre), numpy.zeros(TIME.size)])
    found = model.worst_phases(params)
    assert found["aggressor_phases_s"][0] == pytest.approx(worst, abs=1e-15)
    assert found["margin_ui"] == pytest.approx((0.45 - 0.0333) / 2, abs=0.006)
    assert found["margin_ui"] == min(found["left_ui"], found["right_ui"])
    estimate = model.eye_estimate(params, aggressor_phases_s=found["aggressor_phases_s"])
    assert found["trained"] == estimate["trained"]


def test_worst_pair_is_found_in_either_order():
    params = parameter_set(trapezoid(), [bump(0.68), bump(0.4)])
    found = model.worst_phases(params)
    assert found["aggressor_phases_s"] == pytest.approx([-25e-12, -10e-12], abs=1e-15)
    swapped = model.worst_phases(parameter_set(trapezoid(), [bump(0.4), bump(0.68)]))
    assert swapped["aggressor_phases_s"] == pytest.approx([-10e-12, -25e-12], abs=1e-15)
    assert swapped["margin_ui"] == pytest.approx(found["margin_ui"], abs=1e-12)

    # the worst of a coarser grid is no worse, and of two unequal pairs the worse is
    # found whichever comes first
    grid = model.window_phases(params)[::2]
    coarse = model.worst_of(params, [(first, second) for first in grid for second in grid])
    assert coarse["margin_ui"] > found["margin_ui"]
    pairs = [(-25e-12, -10e-12), (0.0, 0.0)]
    for order in (pairs, pairs[::-1]):
        assert model.worst_of(params, order)["aggressor_phases_s"] == pytest.approx(pairs[0], abs=1e-15)


def test_stress_sweeps_the_whole_unit_interval():
    """A bump the window cannot bring to the eye's centre: the window's edge is its worst,
    while the common phase anywhere in the UI finds the centre."""
    params = parameter_set(trapezoid(), [bump(0.76), numpy.zeros(TIME.size)])
    found = model.worst_phases(params)
    assert found["aggressor_phases_s"][0] == pytest.approx(-50e-12, abs=1e-15)
    stress = model.stress(params)
    assert stress["aggressor_phases_s"][0] == stress["aggressor_phases_s"][1]
    assert numpy.mod(0.76 + stress["aggressor_phases_s"][0] / UI, 1) == pytest.approx(0.6, abs=0.011)
    assert stress["margin_ui"] < found["margin_ui"] - 0.025
    narrow = model.worst_phases(params, window_s=20e-12)
    assert narrow["aggressor_phases_s"][0] == pytest.approx(-20e-12, abs=1e-15)
    assert narrow["margin_ui"] > found["margin_ui"]


@pytest.mark.parametrize("window", [-5e-12, float("nan"), 300e-12, "wide", [50e-12, 50e-12], None])
def test_garbled_phase_window_fails(window):
    params = parameter_set(two_cursor())
    with pytest.raises(model.ModelError):
        model.worst_phases(params, window_s=window)


@pytest.mark.parametrize("launches", [(0.0,), (0.0, float("inf")), "aligned", (0.0, 0.0, 0.0), None])
def test_garbled_aggressor_phases_fail(launches):
    params = parameter_set(two_cursor())
    for call in (lambda: model.peak_distortion(params, aggressor_phases_s=launches),
                 lambda: model.margins(params, {"ck_sel": 0, "dly": 4}, aggressor_phases_s=launches),
                 lambda: model.worst_of(params, [launches])):
        with pytest.raises(model.ModelError):
            call()
    with pytest.raises(model.ModelError):
        model.worst_of(params, [])


def test_peak_distortion_is_the_worst_received_sequence():
    pulse = corners((0, 0), (0.6, 0.05), (1.2, 0.25), (2.0, 0.06), (3.0, 0))
    fext = corners((0.5, 0), (0.9, 0.012), (1.2, -0.01), (1.5, 0))
    params = model.load(parameter_set(pulse, [fext, numpy.zeros(TIME.size)], level_steps=[0.97, 2.02, 3.05]))
    weight, phase = 1 / 12, 1.2 * UI
    moment = [2 * UI + phase]
    found = model.peak_distortion(params, weight, phases=[phase])

    # Symbol 2 is sampled; victim symbols 0 to 3 and aggressor symbols 1 and 2 reach it.
    quiet = model.received(params, [0, 0, 0, 0], [], moment, weight)[0]
    crosstalk = [model.received(params, [0, 0, 0, 0], [[0, near, far, 0]], moment, weight)[0] - quiet
                 for near, far in itertools.product(range(4), repeat=2)]
    sampled = {level: [] for level in range(4)}
    for first, before, level, after in itertools.product(range(4), repeat=4):
        sampled[level].append(model.received(params, [first, before, level, after], [], moment, weight)[0])
    for eye in range(3):
        assert found["eyes"][eye]["upper_v"][0] == pytest.approx(min(sampled[eye + 1]) + min(crosstalk), abs=1e-9)
        assert found["eyes"][eye]["lower_v"][0] == pytest.approx(max(sampled[eye]) + max(crosstalk), abs=1e-9)


def test_slot_error_narrows_the_eye():
    """Slots alternating by +-d move each bank's flat-topped eye by d / 2 the other way.

    A ramp of 0.2 UI that leaves 0.9 UI open gives edges at 0.15 -+ d / 2 and
    1.05 -+ d / 2 UI for slots 0 and 2 and for slots 1 and 3. One clock serves both banks,
    so the eye the slice sees is 0.9 UI - d wide. Pooling all four slots, as a scope
    would, leaves 0.9 UI - 2 d of the lowest eye.
    """
    error = 10e-12
    plain = model.eye_estimate(parameter_set(trapezoid()))
    params = parameter_set(trapezoid(), tx__slot_error_s=[error, -error, error, -error])
    skewed = model.eye_estimate(params)
    assert plain["width_ui"] == pytest.approx(0.9, abs=1e-6)
    assert skewed["width_ui"] == pytest.approx(0.9 - error / UI, abs=1e-6)
    for eye in range(3):
        assert skewed["eyes"][eye]["width_ui"] == pytest.approx(0.9 - error / UI, abs=1e-6)

    found = model.peak_distortion(params)
    phases = found["phases_s"] / UI
    for eyes, edges in ((found["by_parity"][0], (0.14, 1.04)), (found["by_parity"][1], (0.16, 1.06)),
                        (found["eyes"][:1], (0.17, 1.03))):
        for eye in eyes:
            opened = phases[eye["upper_v"] - eye["lower_v"] > 1e-9]
            assert (opened.min(), opened.max()) == pytest.approx(edges, abs=0.006)


def test_inner_dq_is_the_worst():
    params = parameter_set(two_cursor(), [doublet(0.8, 4e-3), doublet(0.85, 3e-3)])
    estimate = model.eye_estimate(params, aggressor_phases_s=(0.1 * UI, 0.1 * UI))
    assert estimate["dqs"] == {"inner": 14, "edge": 2}
    assert estimate["height_v"] < estimate["edge_dq"]["height_v"]
    assert estimate["width_ui"] <= estimate["edge_dq"]["width_ui"]


# ----------------------------------------------------------------------------
# Clock, margins and thresholds
# ----------------------------------------------------------------------------

# Two-cursor eye, no noise: open from 0.84 UI to 1.1818 UI after the launch.
@pytest.mark.parametrize("change, expected", [
    ({},                                  (0.20, 0.141818)),
    ({"clock__fall_s": UI + 10e-12},      (0.20, 0.121818)),
    ({"clock__fall_s": UI - 10e-12},      (0.18, 0.141818)),
    ({"clock__aperture_s__high": [15e-12, 15e-12]}, (0.20, 0.111818)),
    ({"clock__aperture_s__high": [0.0, 15e-12]},    (0.20, 0.111818)),
    ({"clock__aperture_s__low": [15e-12, 0.0]},     (0.20, 0.111818)),
    ({"clock__aperture_s__mid": [-15e-12, 0.0]},    (0.17, 0.141818)),
])
def test_margins_about_the_trained_point(change, expected):
    params = parameter_set(two_cursor(), **change)
    for swap in (0, 1):
        left, right = model.margins(params, {"ck_sel": 0, "dly": 4, "bank_swap": swap})
        assert (left, right) == pytest.approx(expected, abs=1e-5)
    left, right = model.margins(params, {"ck_sel": 0, "dly": 5, "bank_swap": 0})
    assert (left, right) == pytest.approx((expected[0] + 0.01, expected[1] - 0.01), abs=1e-5)


@pytest.mark.parametrize("bank", [0, 1])
@pytest.mark.parametrize("slicer", model.SLICERS)
def test_aperture_of_one_slicer_costs_its_own_width(bank, slicer):
    def one_slicer(aperture):
        values = [0.0, 0.0]
        values[bank] = aperture
        return parameter_set(two_cursor(), **{f"clock__aperture_s__{slicer}": values})

    # 30 ps late takes 0.06 UI off the right margin at a fixed point, and early off the left
    for aperture, expected in ((30e-12, (0.20, 0.081818)), (-30e-12, (0.14, 0.141818))):
        margins = model.margins(one_slicer(aperture), {"ck_sel": 0, "dly": 4, "bank_swap": 0})
        assert margins == pytest.approx(expected, abs=1e-5)

    # the model's own trained point keeps the common window, 0.06 UI narrower
    wide = model.eye_estimate(parameter_set(two_cursor()))
    narrow = model.eye_estimate(one_slicer(30e-12))
    assert wide["width_ui"] - narrow["width_ui"] == pytest.approx(0.06, abs=0.011)


def test_instant_and_threshold():
    params = parameter_set(two_cursor(), clock__rise_s=900e-12, clock__aperture_s__mid=[60e-12, 20e-12])
    assert model.instant(params, 0, "mid", 3, 31) == pytest.approx((900 + 375 + 155 + 60) * 1e-12 - 1e-9)
    assert model.instant(params, 1, "mid", 0, 0) == pytest.approx(UI + 20e-12)
    assert model.instant(params, 1, "low", 0, 0) == pytest.approx(UI)
    assert model.threshold(params, "high", 1, 40) == pytest.approx(0.31 + 40 * 4.9e-3)

    # an edge 10 ps before 2 UI keeps a bank's slicers in one sample, either sign of aperture
    near = parameter_set(two_cursor(), clock__rise_s=990e-12, clock__aperture_s__mid=[30e-12, 0.0],
                         clock__aperture_s__high=[-12e-12, 0.0])
    assert model.instant(near, 0, "mid", 0, 0) == pytest.approx(1020e-12)
    assert model.instant(near, 0, "low", 0, 0) == pytest.approx(990e-12)
    early = parameter_set(two_cursor(), clock__rise_s=5e-12, clock__aperture_s__high=[-12e-12, 0.0])
    assert model.instant(early, 0, "high", 0, 0) == pytest.approx(-7e-12)
    for call in (lambda: model.instant(params, 2, "mid", 0, 0), lambda: model.instant(params, 0, "middle", 0, 0),
                 lambda: model.instant(params, 0, "mid", 4, 0), lambda: model.threshold(params, "low", 0, 64)):
        with pytest.raises(model.ModelError):
            call()


# ----------------------------------------------------------------------------
# Received waveform
# ----------------------------------------------------------------------------

def test_single_symbol_reproduces_the_pulse():
    pulse = two_cursor()
    fext = doublet(0.8, 4e-3)
    params = parameter_set(pulse, [fext, numpy.zeros(TIME.size)], level_steps=[1.0, 2.05, 3.0])
    volts = model.received(params, [0, 0, 2], [], 2 * UI + TIME)
    assert volts == pytest.approx(0.45 + 2.05 * pulse, abs=1e-12)
    volts = model.received(params, [0, 0], [[0, 3]], UI + TIME)
    assert volts == pytest.approx(0.45 + 3 * fext, abs=1e-12)


def test_ffe_keeps_the_centre_and_compresses_the_swing():
    """A level held long settles at (1 - w) x - w x + 3 w times the DC response, h0 + h1."""
    params = parameter_set(two_cursor(0.25, 0.03))
    weight = 2 / 24
    pattern = [3] * 20 + [0] * 20
    settled = model.received(params, pattern, [], [18.5 * UI, 38.5 * UI], weight)
    assert settled == pytest.approx([0.45 + (3 - 3 * weight) * 0.28, 0.45 + 3 * weight * 0.28], abs=1e-12)
    cursors = model.sampled_pulse(params, UI, weight)
    assert cursors[:4] == pytest.approx([(1 - weight) * 0.25, (1 - weight) * 0.03 - weight * 0.25,
                                         -weight * 0.03, 0.0], abs=1e-12)


def test_same_pattern_eye_of_a_clean_channel():
    levels = numpy.random.default_rng(5).integers(0, 4, 200)
    params = parameter_set(trapezoid(0.1), [doublet(0.8, 4e-3), doublet(0.85, 3e-3)])
    instants = (numpy.arange(4, 196) + 0.6) * UI
    height, width = model.same_pattern_eye(params, levels, [], instants, levels[4:196])
    assert height == pytest.approx(0.1, abs=1e-6)
    assert width == pytest.approx(0.9, abs=0.011)

    # FEXT doublets that cross the eye's centre take up to 3 x 7 mV off it
    params = parameter_set(trapezoid(0.1), [doublet(0.5, 4e-3), doublet(0.45, 3e-3)])
    aggressors = [numpy.random.default_rng(6).integers(0, 4, 200), numpy.random.default_rng(7).integers(0, 4, 200)]
    crowded = model.same_pattern_eye(params, levels, aggressors, instants, levels[4:196])
    assert 0.1 - 21e-3 - 1e-9 <= crowded[0] < 0.1 - 5e-3


# ----------------------------------------------------------------------------
# Parameter set faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["corner", "pulse_v", "level_steps", "clock.aperture_s.mid",
                                  "clock.delay_fall_s", "thresholds.high", "thresholds.slicer_offset_v.low",
                                  "tx.slot_error_s", "tx.ffe_weight", "noise.jitter_rms_s", "noise"])
def test_missing_parameter_fails(name):
    params = parameter_set(two_cursor())
    *outer, last = name.split(".")
    table = params
    for key in outer:
        table = table[key]
    del table[last]
    with pytest.raises(model.ModelError, match=name):
        model.load(params)
    with pytest.raises(model.ModelError):
        model.received(params, [1, 2], [], [UI])


@pytest.mark.parametrize("name, value", [
    ("pulse_v",               list(two_cursor())[:1500]),
    ("pulse_v",               list(two_cursor())[:800] + [float("nan")] + list(two_cursor())[801:]),
    ("fext_v",                [list(numpy.zeros(1600))]),
    ("fext_v",                [list(numpy.zeros(1600)), list(numpy.zeros(1599))]),
    ("fext_v",                [list(numpy.zeros(1599)), list(numpy.zeros(1599))]),
    ("level_steps",           [1.0, 2.0]),
    ("level_steps",           [1.0, 0.9, 3.0]),
    ("clock.phase_shift_s",   [0.0, 125e-12, 250e-12]),
    ("clock.rise_s",          1.2e-9),
    ("noise.slicer_noise_v",  -1e-3),
    ("tx.slot_error_s",       [0.0, float("inf"), 0.0, 0.0]),
    ("tx.ffe_weight",         [0.04, 0.08]),
    ("tx.ffe_weight",         0.04),
    ("clock.aperture_s.high", [12e-12]),
    ("clock.aperture_s.low",  12e-12),
    ("clock.aperture_s.mid",  [12e-12, None]),
])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(model.ModelError):
        model.load(changed(parameter_set(two_cursor()), name, value))


def test_ffe_weight_is_the_measured_one():
    params = parameter_set(two_cursor(), tx__ffe_weight=[0.03, 0.065, 0.095])
    assert model.ffe_weight(params, 0) == 0.0
    assert model.ffe_weight(params, 2) == pytest.approx(0.065)
    assert model.ffe_weight(params, 3) == pytest.approx(0.095)
    for code in (-1, 4, 1.5):
        with pytest.raises(model.ModelError):
            model.ffe_weight(params, code)
    with pytest.raises(model.ModelError):
        model.ffe_weight(parameter_set(two_cursor(), tx__ffe_weight=[0.03, 1.2, 0.095]), 2)


def test_bad_arguments_fail():
    params = parameter_set(two_cursor())
    for call in (lambda: model.received(params, [1, 4], [], [UI]),
                 lambda: model.received(params, [1, 2], [[1]], [UI]),
                 lambda: model.received(params, [1, 2], [], [UI], weight=1.0),
                 lambda: model.peak_distortion(params, ber=0.0),
                 lambda: model.margins(params, {"dly": 3}),
                 lambda: model.same_pattern_eye(params, [1, 2, 3], [], [100 * UI], [1])):
        with pytest.raises(model.ModelError):
            call()


# ----------------------------------------------------------------------------
# Bathtub
# ----------------------------------------------------------------------------

def test_bathtub_is_a_small_png(tmp_path):
    path = tmp_path / "bathtub.png"
    params = parameter_set(two_cursor(), noise__slicer_noise_v=1.5e-3)
    model.plot_bathtub(params, path, trained={"ck_sel": 0, "dly": 2, "bank_swap": 0})
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < len(data) < 100_000
