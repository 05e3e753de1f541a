# ----------------------------------------------------------------------------
# channel.py    Loss, cursors and eye from channel simulations
# ----------------------------------------------------------------------------

import numpy


class ChannelError(ValueError):
    pass


def _finite(name, values):
    values = numpy.asarray(values)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ChannelError(f"{name} is empty or holds a value that is not finite")
    return values


# ----------------------------------------------------------------------------
# Two-port figures between 50 ohm ports
# ----------------------------------------------------------------------------

def transmission_db(received, source):
    """20 log10 |S21| from the far-end voltage and the open-circuit source voltage."""
    received = complex(_finite("received voltage", received))
    source = complex(_finite("source voltage", source))
    if source == 0:
        raise ChannelError("source voltage is zero")
    ratio = abs(2 * received / source)
    if ratio == 0:
        raise ChannelError("received voltage is zero")
    return 20 * numpy.log10(ratio)


def loss_db(received, source):
    return -transmission_db(received, source)


def weaker_coupling_db(couplings):
    couplings = [float(value) for value in _finite("coupling", couplings)]
    if len(couplings) < 2:
        raise ChannelError("need one coupling figure for each aggressor")
    return min(couplings)


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------

def pulse_spectrum(frequency, height, width, edge, start):
    """Trapezoid of the given 50 % width whose rising edge starts at start."""
    frequency = numpy.asarray(frequency, dtype=float)
    centre = start + (width + edge) / 2
    return (height * width * numpy.sinc(frequency * width) * numpy.sinc(frequency * edge)
            * numpy.exp(-2j * numpy.pi * frequency * centre))


def predicted_pulse(frequency, transfer, dc_gain, height, width, edge, start, points=4096):
    """Inverse FFT of the transfer function times the pulse spectrum.

    frequency must be the uniform grid k * df, k = 1 .. n, so that the DC term is dc_gain.
    """
    frequency = _finite("frequency", frequency).astype(float)
    transfer = _finite("transfer", transfer).astype(complex)
    if frequency.shape != transfer.shape or frequency.ndim != 1:
        raise ChannelError("frequency and transfer differ in shape")
    step = frequency[0]
    if step <= 0 or not numpy.allclose(frequency, step * numpy.arange(1, len(frequency) + 1),
                                       rtol=1e-6, atol=0):
        raise ChannelError("frequency is not the uniform grid k * df from k = 1")
    if 2 * len(frequency) + 1 > points:
        raise ChannelError("too few time points for the frequency grid")
    spectrum = numpy.zeros(points // 2 + 1, dtype=complex)
    spectrum[0] = dc_gain * height * width
    spectrum[1:len(frequency) + 1] = transfer * pulse_spectrum(frequency, height, width, edge, start)
    period = 1 / step
    waveform = numpy.fft.irfft(spectrum, n=points) * points / period
    time = numpy.arange(points) * period / points
    return time, waveform


def peak_error_pct(time, waveform, reference_time, reference):
    """Largest difference over the span of time, in % of the reference peak."""
    time = _finite("time", time)
    waveform = _finite("waveform", waveform)
    reference_time = _finite("reference time", reference_time)
    reference = _finite("reference", reference)
    if time.shape != waveform.shape or reference_time.shape != reference.shape:
        raise ChannelError("time and waveform differ in length")
    if numpy.any(numpy.diff(time) <= 0) or numpy.any(numpy.diff(reference_time) <= 0):
        raise ChannelError("time is not increasing")
    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    if inside.sum() < 10:
        raise ChannelError("waveform and reference hardly overlap")
    crest = int(numpy.argmax(numpy.abs(reference)))
    peak = abs(reference[crest])
    if peak == 0:
        raise ChannelError("reference is zero")
    if not inside[crest]:
        raise ChannelError("waveform does not span the reference peak")
    difference = numpy.interp(reference_time[inside], time, waveform) - reference[inside]
    return 100 * numpy.max(numpy.abs(difference)) / peak


def check_pulse_error(error_pct, limit_pct):
    """The transient pulse agrees with the inverse FFT of S21 within limit_pct of its peak."""
    error_pct = float(_finite("pulse error", [error_pct])[0])
    if limit_pct <= 0:
        raise ChannelError("pulse error limit must be positive")
    if error_pct > limit_pct:
        raise ChannelError(f"transient pulse differs from the inverse FFT of S21 by {error_pct:.3g} % "
                           f"of its peak, more than {limit_pct:g} %")
    return error_pct


# ----------------------------------------------------------------------------
# Cursors and PAM4 peak distortion
# ----------------------------------------------------------------------------

def cursors(time, pulse, unit_interval, before=2, after=14):
    """Main cursor at the pulse peak and the others at whole unit intervals from it."""
    time = _finite("time", time)
    pulse = _finite("pulse", pulse)
    if time.shape != pulse.shape or time.ndim != 1:
        raise ChannelError("time and pulse differ in length")
    if numpy.any(numpy.diff(time) <= 0):
        raise ChannelError("time is not increasing")
    if unit_interval <= 0:
        raise ChannelError("unit interval must be positive")
    peak = int(numpy.argmax(pulse))
    main = pulse[peak]
    if main <= 0:
        raise ChannelError("pulse has no positive peak")
    centre = time[peak]
    if centre - before * unit_interval < time[0] or centre + after * unit_interval > time[-1]:
        raise ChannelError("pulse window does not cover the cursors asked for")
    offsets = [k for k in range(-before, after + 1) if k != 0]
    others = numpy.interp(centre + unit_interval * numpy.array(offsets), time, pulse)
    return main, dict(zip(offsets, others))


def cursor_sum(others):
    if not others:
        raise ChannelError("no cursors besides the main one")
    return float(numpy.sum(numpy.abs(list(others.values()))))


def pam4_worst_eye(spacing, main, others_sum):
    """Level spacing times (h0 - 3 x sum), with h0 and the sum as fractions of the DC step."""
    if spacing <= 0 or main <= 0 or others_sum < 0:
        raise ChannelError("spacing and main cursor must be positive, the sum not negative")
    return spacing * (main - 3 * others_sum)
