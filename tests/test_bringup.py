# ----------------------------------------------------------------------------
# test_bringup.py    Pulse fit and edge phases of the bring-up bench
# ----------------------------------------------------------------------------

import numpy
import pytest

from rospam import bringup, measure

UI = bringup.UI
ORIGIN = 2e-9


def waveform(symbols, pulse, steps, baseline, step=1e-12):
    """v = baseline + sum s(x_k) p(t - origin - k UI) on a fine grid."""
    time = numpy.arange(0, ORIGIN + (len(symbols) + 2) * UI, step)
    grid = numpy.arange(len(pulse)) * bringup.STEP
    volts = numpy.full(time.shape, baseline)
    levels = numpy.array([0.0] + list(steps))
    for index, symbol in enumerate(symbols):
        volts += levels[symbol] * numpy.interp(time - ORIGIN - index * UI, grid, pulse, left=0, right=0)
    return time, volts


def known_pulse():
    """A smooth pulse whose top sits 3 UI after its launch, with a post-cursor tail."""
    grid = numpy.arange(bringup.TAPS * int(round(UI / bringup.STEP))) * bringup.STEP
    centre = 3.2 * UI
    return 0.24 * numpy.exp(-((grid - centre) / (0.45 * UI)) ** 4) + 0.02 * numpy.exp(-(grid - centre) / UI) * (grid > centre)


def test_fit_recovers_a_known_pulse_and_level_steps():
    pulse = known_pulse()
    symbols = bringup.front_pattern()
    time, volts = waveform(symbols, pulse, [1.05, 2.1, 3.0], 0.47)
    baseline, steps, fitted, residual = bringup.fit_pulse(time, volts, symbols, ORIGIN)
    assert baseline == pytest.approx(0.47, abs=2e-3)
    assert steps == pytest.approx([1.05, 2.1, 3.0], abs=0.02)
    assert numpy.max(numpy.abs(numpy.array(fitted) - pulse)) < 3e-3
    assert residual < 5e-3


def test_fit_scales_with_the_swing_and_sees_a_late_pulse():
    pulse = known_pulse()
    symbols = bringup.front_pattern()
    time, volts = waveform(symbols, 2 * pulse, [1.0, 2.0, 3.0], 0.5)
    _, _, fitted, _ = bringup.fit_pulse(time, volts, symbols, ORIGIN)
    assert max(fitted) == pytest.approx(2 * max(pulse), rel=0.02)
    late = numpy.roll(pulse, int(round(UI / bringup.STEP)))
    time, volts = waveform(symbols, late, [1.0, 2.0, 3.0], 0.5)
    _, _, fitted, _ = bringup.fit_pulse(time, volts, symbols, ORIGIN)
    assert numpy.argmax(fitted) - numpy.argmax(pulse) == pytest.approx(UI / bringup.STEP, abs=2)


def square(time, first_edge, period, vdd=1.8, duty=0.5):
    phase = numpy.mod(time - first_edge, period)
    return numpy.where((time >= first_edge) & (phase < duty * period), vdd, 0.0)


def test_clock_phases_of_rising_and_falling_edges():
    time = numpy.arange(0, 30e-9, 2e-12)
    clock = square(time, ORIGIN + 0.3 * UI, 2 * UI, duty=0.48)
    rise = bringup.clock_phase_of(time, clock, 1.8, ORIGIN, True, 5e-9)
    fall = bringup.clock_phase_of(time, clock, 1.8, ORIGIN, False, 5e-9)
    assert rise == pytest.approx(0.3 * UI, abs=2e-12)
    assert fall == pytest.approx(0.3 * UI + 0.96 * UI, abs=2e-12)
    with pytest.raises(bringup.BringupError):
        bringup.clock_phase_of(time, numpy.zeros(time.shape), 1.8, ORIGIN, True, 5e-9)


def test_pad_phase_and_the_aggressor_delay_that_meets_it():
    time = numpy.arange(0, 30e-9, 2e-12)
    pad = 0.5 + 0.3 * square(time, ORIGIN + 0.42 * UI, 2 * UI)
    phase = bringup.pad_phase(time, pad, ORIGIN, 5e-9)
    assert phase == pytest.approx(0.42 * UI, abs=2e-12)
    delay = bringup.aggressor_delay({"aggressor_delay_ns": 1.962}, phase)
    assert 1.962e-9 <= delay < 1.962e-9 + UI
    crossing = delay + bringup.AGGRESSOR_EDGE / 2
    assert numpy.mod(crossing - phase + UI / 2, UI) - UI / 2 == pytest.approx(0, abs=1e-15)
    with pytest.raises(bringup.BringupError):
        bringup.pad_phase(time, numpy.full(time.shape, 0.5), ORIGIN, 5e-9)


def test_dac_lines_from_the_two_ends_of_the_code():
    time = numpy.arange(0, 10e-9, 1e-11)
    table = {}
    for name, low in (("l", 0.44), ("m", 0.74), ("h", 1.04)):
        table[f"v(xrxd.v{name}0)"] = numpy.full(time.shape, low)
        table[f"v(xrxd.v{name}1)"] = numpy.full(time.shape, low + 63 * 0.005)
    found = bringup.dac_lines(table, time, 1e-9)
    assert found["mid"]["offset_v"][0] == pytest.approx(0.74)
    assert found["mid"]["step_v"][1] == pytest.approx(0.005)
    table["v(xrxd.vh1)"] = numpy.full(time.shape, 1.04 - 63 * 0.005)
    assert bringup.dac_lines(table, time, 1e-9)["high"]["step_v"][0] < 0
    del table["v(xrxd.vl0)"]
    with pytest.raises(KeyError):
        bringup.dac_lines(table, time, 1e-9)


# ----------------------------------------------------------------------------
# TX slot errors and measured terms
# ----------------------------------------------------------------------------

def tx_pad(errors, latency=180e-12, edge=40e-12, step=1e-12):
    """The tx bench's pattern at the pad, each symbol's transition late by its slot's error."""
    symbols = bringup.bench_module("tx").pattern(bringup.TX_WORDS)
    ideal = ORIGIN + UI * numpy.arange(len(symbols))
    levels = 0.3 + 0.1 * symbols
    points, volts = [0.0], [levels[0]]
    for index in range(1, len(symbols)):
        if symbols[index] != symbols[index - 1]:
            centre = ideal[index] + latency + errors[index % 4]
            points += [centre - edge / 2, centre + edge / 2]
            volts += [levels[index - 1], levels[index]]
    time = numpy.arange(0, ideal[-1] + 2 * UI, step)
    return time, numpy.interp(time, points, volts), symbols, ideal


@pytest.mark.parametrize("errors", [[3e-12, -1e-12, 0.0, -2e-12], [-2e-12, 0.0, 3e-12, -1e-12]])
def test_slot_errors_of_a_known_pad(errors):
    time, pad, symbols, ideal = tx_pad(errors)
    delays, indices, classes = bringup.pad_delays(time, pad, symbols, ideal)
    found = bringup.slot_offsets(delays, numpy.mod(indices, 4), classes)
    assert found == pytest.approx(numpy.array(errors) - numpy.mean(errors), abs=0.05e-12)
    assert {(1, 2), (2, 1), (0, 1), (3, 2)} <= set(classes)


def test_slot_errors_refuse_a_missing_slot_and_a_flat_pad():
    time, pad, symbols, ideal = tx_pad([0.0] * 4)
    delays, indices, classes = bringup.pad_delays(time, pad, symbols, ideal)
    slots = numpy.mod(indices, 4)
    keep = ~((slots == 2) & numpy.array([item == (0, 1) for item in classes]))
    with pytest.raises(bringup.BringupError):
        bringup.slot_offsets(numpy.array(delays)[keep], slots[keep], [item for item, kept in zip(classes, keep) if kept])
    with pytest.raises(bringup.BringupError):
        bringup.slot_offsets(delays[:-1], slots, classes)
    with pytest.raises(measure.MeasureError):
        bringup.pad_delays(time, numpy.full(time.shape, 0.45), symbols, ideal)


def test_term_figures_name_each_bank_and_slot():
    params = {"clock": {"aperture_s": {name: [10e-12 * index, 10e-12 * index + 1e-12]
                                       for index, name in enumerate(("low", "mid", "high"))}},
              "thresholds": {"slicer_offset_v": {name: [1e-3, -2e-3] for name in ("low", "mid", "high")}},
              "tx": {"slot_error_s": [1e-12, -1e-12, 2e-12, -2e-12]}}
    figures = bringup.term_figures(params)
    assert figures["aperture_mid1_ps"] == pytest.approx(11.0)
    assert figures["aperture_high0_ps"] == pytest.approx(20.0)
    assert figures["slicer_offset_low1_mv"] == pytest.approx(-2.0)
    assert figures["slot_error_2_ps"] == pytest.approx(2.0)
    del params["tx"]["slot_error_s"]
    with pytest.raises(KeyError):
        bringup.term_figures(params)
