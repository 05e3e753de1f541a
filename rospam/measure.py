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


def _full_swing(time, volts, low, high, rising):
    """(20 % crossing, 80 % crossing, peak slope) of each full-swing edge."""
    time, volts = _vector(time, "time"), _vector(volts, "volts")
    if time.size != volts.size or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time must rise strictly and match volts")
    if not numpy.isfinite([low, high]).all() or high <= low:
        raise MeasureError(f"the levels {low}, {high} must be finite and rising")
    swing = high - low
    near, far = (low + 0.2 * swing, low + 0.8 * swing) if rising else (low + 0.8 * swing, low + 0.2 * swing)
    starts = crossings(time, volts, near, rising)
    ends = crossings(time, volts, far, rising)
    backs = crossings(time, volts, near, not rising)
    slope = numpy.diff(volts) / numpy.diff(time)

    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0 or numpy.any((backs > start) & (backs < later[0])):
            continue
        inside = (time[1:] > start) & (time[:-1] < later[0])
        found.append((start, later[0], float(numpy.max(slope[inside] if rising else -slope[inside]))))
    if not found:
        raise MeasureError(f"no full-swing {'rising' if rising else 'falling'} edge between {low:.4g} and {high:.4g} V")
    return found


def full_swing_edges(time, volts, low, high, rising=True):
    """20-80 % time and peak slope (V/s, a magnitude) of each full-swing edge, in time order.

    A full-swing edge runs from below 20 % of the swing between low and high to above
    80 % (or back, falling) without turning back across 20 %, so PAM4 steps of one or
    two levels are left out, and a staircase of them that never turns back counts as one
    slow edge. The peak slope is the steepest segment between the two crossings.
    """
    found = _full_swing(time, volts, low, high, rising)
    return numpy.array([end - start for start, end, _ in found]), numpy.array([peak for _, _, peak in found])


def edge_shape(time, volts, low, high, rising, window, step):
    """Mean full-swing edge, 0 to 1, on a grid of step over +-window about its 50 % crossing.

    Falling edges are turned over so that both directions rise. The ends of the mean
    are pinned to 0 and 1 by a linear rescale, so a stream built of the shape meets each
    level exactly.
    """
    found = _full_swing(time, volts, low, high, rising)
    time, volts = numpy.asarray(time, dtype=float), numpy.asarray(volts, dtype=float)
    if not 0 < step < window:
        raise MeasureError("the shape's step must be positive and shorter than its window")
    grid = numpy.arange(-window, window + step / 2, step)
    shapes = []
    for start, end, _ in found:
        inside = (time > start) & (time < end)
        piece = numpy.concatenate([[start], time[inside], [end]])
        moment = crossings(piece, numpy.interp(piece, time, volts), (low + high) / 2, rising)[0]
        if moment - window < time[0] or moment + window > time[-1]:
            continue
        sampled = (numpy.interp(moment + grid, time, volts) - low) / (high - low)
        shapes.append(sampled if rising else 1 - sampled)
    if not shapes:
        raise MeasureError("no full-swing edge lies wholly inside the waveform")
    mean = numpy.mean(shapes, axis=0)
    return grid, (mean - mean[0]) / (mean[-1] - mean[0])


def shape_time(grid, shape):
    """20-80 % time of a rising 0 to 1 shape: first 80 % crossing less the last 20 % before it."""
    grid, shape = _vector(grid, "grid"), _vector(shape, "shape")
    top = crossings(grid, shape, 0.8, rising=True)
    if top.size == 0:
        raise MeasureError("the shape never reaches 80 %")
    bottom = crossings(grid, shape, 0.2, rising=True)
    bottom = bottom[bottom < top[0]]
    if bottom.size == 0:
        raise MeasureError("the shape does not start below 20 %")
    return float(top[0] - bottom[-1])


def edge_figures(time, volts, low, high, window, step=1e-12):
    """20-80 % time of the mean full-swing edge and the edges' peak slopes, each direction.

    The mean edge takes its levels window either side of its 50 % crossing, so the
    slow settling that the channel adds long after an edge does not count in its time.
    Returns {"rising": {"time_s", "slope_v_per_s" (mean of the edges' peak slopes),
    "steepest_v_per_s", "grid_s", "shape"}, "falling": ...}.
    """
    found = {}
    for name, rising in (("rising", True), ("falling", False)):
        _, peaks = full_swing_edges(time, volts, low, high, rising)
        grid, shape = edge_shape(time, volts, low, high, rising, window, step)
        found[name] = {"time_s": shape_time(grid, shape), "slope_v_per_s": float(peaks.mean()),
                       "steepest_v_per_s": float(peaks.max()), "grid_s": grid, "shape": shape}
    return found


# ----------------------------------------------------------------------------
# Bit comparison
# ----------------------------------------------------------------------------

def compare(sent, received, offset):
    """Bits compared and bit errors of received symbols against the sent ones.

    received[k] is compared with sent[k + 2 * offset], offset in symbols; it is the
    lane's fixed latency, never searched.
    """
    sent = numpy.asarray(sent)
    received = numpy.asarray(received)
    for name, bits in (("sent", sent), ("received", received)):
        if bits.ndim != 1 or bits.size == 0 or bits.size % 2 or not numpy.isin(bits, (0, 1)).all():
            raise MeasureError(f"{name} must be a non-empty, even-length vector of 0/1 bits")
    start = 2 * int(offset)
    if start < 0 or start + received.size > sent.size:
        raise MeasureError(f"latency {offset} leaves the received bits outside the sent ones")
    return received.size, int(numpy.count_nonzero(sent[start:start + received.size] != received))


# ----------------------------------------------------------------------------
# Eye at the slicer input
# ----------------------------------------------------------------------------

def eyes(time, volts, instants, levels, unit, points=200):
    """Opening of each of the three PAM4 eyes against phase about the sampling instants.

    instants are the sampling times of successive symbols and levels the sent level
    (0 to 3) that each instant samples. Phase runs one unit interval either side of the
    instant. Returns one (height, width, centre) a eye for the open span of phase that
    holds the instant itself: width in units of unit, centre its middle (0 at the
    instant) and height the opening there. An eye that is shut at the instant has
    width 0 and the opening at the instant as height, however wide it is elsewhere.
    """
    time, volts = _vector(time, "time"), _vector(volts, "volts")
    if time.size != volts.size or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time must rise strictly and match volts")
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
        if opening[points] <= 0:
            found.append((float(opening[points]), 0.0, 0.0))
            continue
        first, last = _run_around(opening > 0, points)
        centre = (first + last) // 2
        found.append((float(opening[centre]), (last - first) / points, float(phases[centre])))
    return found


def _run_around(flags, index):
    """First and last index of the run of True that holds index."""
    first = last = index
    while first > 0 and flags[first - 1]:
        first -= 1
    while last < len(flags) - 1 and flags[last + 1]:
        last += 1
    return first, last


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
    if time.size != current.size or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time must rise strictly and match current")
    if not time[0] <= start < stop <= time[-1]:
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
