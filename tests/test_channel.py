# ----------------------------------------------------------------------------
# test_channel.py    Tests of the channel bench figures
# ----------------------------------------------------------------------------

import numpy
import pytest

from rospam import channel

UI = 500e-12


def bumps(time, centres, heights, width=40e-12):
    pulse = numpy.zeros_like(time)
    for centre, height in zip(centres, heights):
        pulse += height * numpy.exp(-0.5 * ((time - centre) / width) ** 2)
    return pulse


# ----------------------------------------------------------------------------
# Loss and crosstalk
# ----------------------------------------------------------------------------

def test_loss_of_a_half_amplitude_port():
    assert channel.loss_db(0.25, 1.0) == pytest.approx(6.0206, abs=1e-3)


def test_loss_ignores_phase():
    assert channel.loss_db(0.25j, -1.0) == pytest.approx(6.0206, abs=1e-3)


def test_coupling_is_negative_in_db():
    assert channel.transmission_db(0.01, 1.0) == pytest.approx(-33.979, abs=1e-3)


@pytest.mark.parametrize("couplings", [[-28.0, -31.0], [-31.0, -28.0]])
def test_weaker_aggressor_in_both_orders(couplings):
    assert channel.weaker_coupling_db(couplings) == -31.0


@pytest.mark.parametrize("received, source", [(0.1, 0.0), (0.0, 1.0), (float("nan"), 1.0)])
def test_loss_rejects_bad_voltages(received, source):
    with pytest.raises(channel.ChannelError):
        channel.loss_db(received, source)


def test_single_aggressor_is_rejected():
    with pytest.raises(channel.ChannelError):
        channel.weaker_coupling_db([-28.0])


# ----------------------------------------------------------------------------
# Cursors and eye
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("before, after", [(0.1, 0.3), (0.3, 0.1)])
def test_cursors_in_both_orders(before, after):
    time = numpy.arange(0, 12e-9, 1e-12)
    centre = 2e-9
    pulse = bumps(time, [centre - UI, centre, centre + UI, centre + 2 * UI], [before, 1.0, after, -0.05])
    main, others = channel.cursors(time, pulse, UI, before=2, after=14)
    assert main == pytest.approx(1.0, abs=1e-9)
    assert others[-1] == pytest.approx(before, abs=1e-6)
    assert others[1] == pytest.approx(after, abs=1e-6)
    assert others[2] == pytest.approx(-0.05, abs=1e-6)
    assert len(others) == 16
    assert channel.cursor_sum(others) == pytest.approx(0.45, abs=1e-5)


def test_worst_eye_takes_three_times_the_sum():
    assert channel.pam4_worst_eye(285.0, 0.84, 0.15) == pytest.approx(111.15)


def test_cursor_window_must_cover_the_tail():
    time = numpy.arange(0, 4e-9, 1e-12)
    pulse = bumps(time, [1e-9], [1.0])
    with pytest.raises(channel.ChannelError):
        channel.cursors(time, pulse, UI, before=2, after=14)


@pytest.mark.parametrize("garble", ["nan", "reversed", "short", "negative"])
def test_cursors_reject_garbled_pulses(garble):
    time = numpy.arange(0, 12e-9, 1e-12)
    pulse = bumps(time, [2e-9], [1.0])
    if garble == "nan":
        pulse[500] = numpy.nan
    elif garble == "reversed":
        time = time[::-1].copy()
    elif garble == "short":
        pulse = pulse[:-1]
    else:
        pulse = -pulse
    with pytest.raises(channel.ChannelError):
        channel.cursors(time, pulse, UI)


@pytest.mark.parametrize("spacing, main, total", [(0.0, 0.8, 0.1), (280.0, 0.0, 0.1), (280.0, 0.8, -0.1)])
def test_worst_eye_rejects_bad_terms(spacing, main, total):
    with pytest.raises(channel.ChannelError):
        channel.pam4_worst_eye(spacing, main, total)


# ----------------------------------------------------------------------------
# Pulse from the transfer function
# ----------------------------------------------------------------------------

def flat_pulse(delay=0.0):
    frequency = 50e6 * numpy.arange(1, 401)
    transfer = numpy.exp(-2j * numpy.pi * frequency * delay)
    return channel.predicted_pulse(frequency, transfer, 1.0, 1.8, UI, 60e-12, 1e-9)


def crossings(time, waveform, level):
    above = waveform >= level
    edges = numpy.flatnonzero(above[1:] != above[:-1])
    return [numpy.interp(level, sorted([waveform[i], waveform[i + 1]]),
                         [time[i], time[i + 1]] if waveform[i] < waveform[i + 1] else [time[i + 1], time[i]])
            for i in edges]


def test_flat_channel_returns_the_pulse():
    time, waveform = flat_pulse()
    plateau = waveform[(time > 1.2e-9) & (time < 1.4e-9)]
    assert plateau.mean() == pytest.approx(1.8, rel=0.02)
    rise, fall = crossings(time, waveform, 0.9)
    assert rise == pytest.approx(1.03e-9, abs=10e-12)
    assert fall == pytest.approx(1.53e-9, abs=10e-12)


def test_delay_moves_the_pulse_later():
    time, waveform = flat_pulse(delay=300e-12)
    rise, _ = crossings(time, waveform, 0.9)
    assert rise == pytest.approx(1.33e-9, abs=10e-12)


def test_transfer_grid_must_start_at_one_step():
    frequency = 50e6 * numpy.arange(0, 400)
    with pytest.raises(channel.ChannelError):
        channel.predicted_pulse(frequency, numpy.ones(400), 1.0, 1.8, UI, 60e-12, 1e-9)


def test_peak_error_of_a_known_offset():
    time, waveform = flat_pulse()
    shifted = waveform + 0.05 * waveform.max()
    assert channel.peak_error_pct(time, shifted, time, waveform) == pytest.approx(5.0, rel=1e-6)
    assert channel.peak_error_pct(time, waveform, time, waveform) == 0.0


def test_peak_error_rejects_disjoint_windows():
    time, waveform = flat_pulse()
    with pytest.raises(channel.ChannelError):
        channel.peak_error_pct(time + 1.0, waveform, time, waveform)


# ----------------------------------------------------------------------------
# Pulse against the inverse FFT of S21
# ----------------------------------------------------------------------------

def rc_pulse(time, tau, height=1.8, width=UI, edge=60e-12, start=1e-9):
    """Closed-form response of a single-pole RC channel to the bench's trapezoid."""
    def ramp(t):
        t = numpy.maximum(t, 0)
        return t - tau * (1 - numpy.exp(-t / tau))
    return height / edge * (ramp(time - start) - ramp(time - start - edge)
                            - ramp(time - start - width) + ramp(time - start - width - edge))


def rc_reference(tau):
    frequency = 50e6 * numpy.arange(1, 401)
    transfer = 1 / (1 + 2j * numpy.pi * frequency * tau)
    return channel.predicted_pulse(frequency, transfer, 1.0, 1.8, UI, 60e-12, 1e-9)


def test_rc_channel_matches_its_closed_form():
    reference_time, reference = rc_reference(100e-12)
    time = numpy.arange(0, 10e-9, 1e-12)
    error = channel.peak_error_pct(time, rc_pulse(time, 100e-12), reference_time, reference)
    assert error < 0.25
    assert channel.check_pulse_error(error, 2.0) == error


def test_late_pulse_fails_the_check():
    reference_time, reference = rc_reference(100e-12)
    time = numpy.arange(0, 10e-9, 1e-12)
    error = channel.peak_error_pct(time + 20e-12, rc_pulse(time, 100e-12), reference_time, reference)
    assert error > 10
    with pytest.raises(channel.ChannelError):
        channel.check_pulse_error(error, 2.0)


@pytest.mark.parametrize("gain, passes", [(1.019, True), (1.021, False)])
def test_pulse_limit_at_a_known_gain_error(gain, passes):
    time, waveform = flat_pulse()
    error = channel.peak_error_pct(time, gain * waveform, time, waveform)
    assert error == pytest.approx(100 * (gain - 1), rel=1e-6)
    if passes:
        channel.check_pulse_error(error, 2.0)
    else:
        with pytest.raises(channel.ChannelError):
            channel.check_pulse_error(error, 2.0)


def test_window_must_span_the_peak():
    time, waveform = flat_pulse()
    late = time > 3e-9
    with pytest.raises(channel.ChannelError):
        channel.peak_error_pct(time[late], waveform[late], time, waveform)


@pytest.mark.parametrize("error, limit", [(float("nan"), 2.0), (0.5, 0.0)])
def test_check_rejects_bad_figures(error, limit):
    with pytest.raises(channel.ChannelError):
        channel.check_pulse_error(error, limit)
