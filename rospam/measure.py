# ----------------------------------------------------------------------------
# measure.py    Bit comparison, eye and energy of the lane
# ----------------------------------------------------------------------------

import numpy


class MeasureError(ValueError):
    pass


def _vector(values, name):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not numpy.isfinite(array).all():
        raise MeasureError(f"{name} must be a finite, non-empty 1-D vector")
    return array


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, volts, level, rising=True):
    """Interpolated times at which volts crosses level in the given direction."""
    time, volts = _vector(time, "time"), _vector(volts, "volts")
    if time.size != volts.size or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time must rise strictly and match volts")
    above = volts > level
    index = numpy.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ----------------------------------------------------------------------------
# Bit comparison
# ----------------------------------------------------------------------------

def compare(sent, received, offsets):
    """Errors of received symbols' bits against the sent ones, at the best offset.

    sent and received are bit vectors, two bits a symbol. received[k] is compared with
    sent[k + 2 * offset], for each offset tried; the offset with fewest errors wins.
    Returns (bits compared, errors, offset in symbols).
    """
    sent = numpy.asarray(sent)
    received = numpy.asarray(received)
    for name, bits in (("sent", sent), ("received", received)):
        if bits.ndim != 1 or bits.size == 0 or bits.size % 2 or not numpy.isin(bits, (0, 1)).all():
            raise MeasureError(f"{name} must be a non-empty, even-length vector of 0/1 bits")
    best = None
    for offset in offsets:
        start = 2 * offset
        if offset < 0 or start + received.size > sent.size:
            continue
        errors = int(numpy.count_nonzero(sent[start:start + received.size] != received))
        if best is None or errors < best[1]:
            best = (received.size, errors, offset)
    if best is None:
        raise MeasureError("no offset leaves the received bits inside the sent ones")
    return best


# ----------------------------------------------------------------------------
# Eye at the slicer input
# ----------------------------------------------------------------------------

def eyes(time, volts, instants, levels, unit, points=200):
    """Opening of each of the three PAM4 eyes against phase about the sampling instants.

    instants are the sampling times of successive symbols and levels the sent level
    (0 to 3) that each instant samples. Phase runs one unit interval either side of the
    instant, so an eye away from the instant is still found whole. Returns one
    (height, width, centre) a eye: width is the longest span of phase (in units of unit)
    over which the eye is open, centre its middle (0 at the instant) and height the
    opening there. An eye that never opens has width 0 and its least-bad
    opening as height.
    """
    time, volts = _vector(time, "time"), _vector(volts, "volts")
    instants = _vector(instants, "instants")
    levels = numpy.asarray(levels, dtype=int)
    if levels.shape != instants.shape or not numpy.isin(levels, (0, 1, 2, 3)).all():
        raise MeasureError("levels must be 0 to 3, one for each instant")
    if unit <= 0 or points < 3:
        raise MeasureError("unit must be positive and points at least 3")
    if instants.min() - unit < time[0] or instants.max() + unit > time[-1]:
        raise MeasureError("a sampling instant lies outside the waveform")
    phases = (numpy.arange(2 * points) - points) / points
    sampled = numpy.interp(instants[:, None] + phases[None, :] * unit, time, volts)
    found = []
    for eye in range(3):
        upper, lower = levels == eye + 1, levels == eye
        if not upper.any() or not lower.any():
            raise MeasureError(f"eye {eye} has no symbols on one side")
        opening = sampled[upper].min(axis=0) - sampled[lower].max(axis=0)
        span = _longest_run(opening > 0)
        if span is None:
            found.append((float(opening.max()), 0.0, float(phases[opening.argmax()])))
            continue
        first, length = span
        centre = first + (length - 1) // 2
        found.append((float(opening[centre]), (length - 1) / points, float(phases[centre])))
    return found


def _longest_run(flags):
    """(first index, length) of the longest run of True."""
    best, start = None, None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if best is None or index - start > best[1]:
                best = (start, index - start)
            start = None
    return best


def worst_eye(found):
    """Smallest height and smallest width over the eyes."""
    if len(found) != 3:
        raise MeasureError("worst_eye() takes three eyes")
    return min(eye[0] for eye in found), min(eye[1] for eye in found)


# ----------------------------------------------------------------------------
# Supply energy
# ----------------------------------------------------------------------------

def energy_per_bit(time, current, vdd, start, stop, bit_rate):
    """Mean supply energy per bit over [start, stop]; current is what the supply delivers."""
    time, current = _vector(time, "time"), _vector(current, "current")
    if time.size != current.size or not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the window must lie inside the waveform")
    if vdd <= 0 or bit_rate <= 0:
        raise MeasureError("vdd and bit rate must be positive")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(grid, time, current)
    charge = numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(grid))
    power = vdd * charge / (stop - start)
    if power < 0:
        raise MeasureError(f"the supply absorbs {-power:.3g} W: current has the wrong sign")
    return power / bit_rate
