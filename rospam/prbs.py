# ----------------------------------------------------------------------------
# prbs.py    PRBS patterns and the Gray map of PAM4 symbols
# ----------------------------------------------------------------------------

import numpy

PERIOD = 127

# Feedback taps (x^n + x^k + 1) as (n, k)
PRBS7  = (7, 6)
PRBS9  = (9, 5)
PRBS11 = (11, 9)

# (msb, lsb) to level, Gray coded
LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
PAIR = {level: pair for pair, level in LEVEL.items()}


def lfsr(count, taps, state):
    """Fibonacci LFSR of x^n + x^k + 1, one new bit a shift."""
    length, tap = taps
    mask = (1 << length) - 1
    if not 0 < state <= mask:
        raise ValueError(f"PRBS{length} state {state} must be 1 to {mask}")
    bits = numpy.empty(count, dtype=numpy.uint8)
    for index in range(count):
        new = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits


def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1, as the logic's generator runs it."""
    return lfsr(count, PRBS7, state)


def symbols(bits):
    """Bit pairs, MSB first, to Gray-coded levels 0 to 3."""
    bits = numpy.asarray(bits, dtype=int)
    if bits.ndim != 1 or len(bits) % 2 or not numpy.isin(bits, (0, 1)).all():
        raise ValueError("symbols() takes an even number of 0/1 bits")
    return numpy.array([LEVEL[(int(m), int(l))] for m, l in bits.reshape(-1, 2)], dtype=int)


def bits_of(levels):
    levels = numpy.asarray(levels, dtype=int)
    if levels.ndim != 1 or not numpy.isin(levels, (0, 1, 2, 3)).all():
        raise ValueError("bits_of() takes levels 0 to 3")
    return numpy.array([bit for level in levels for bit in PAIR[int(level)]], dtype=numpy.uint8)


def thermometer(levels):
    """Slicer decisions (low, mid, high) of each level."""
    levels = numpy.asarray(levels, dtype=int)
    return numpy.stack([levels >= 1, levels >= 2, levels >= 3], axis=1).astype(numpy.uint8)


def decode(low, mid, high):
    """Gray bits from the three slicers: msb = mid, lsb = low xor high."""
    low, mid, high = (numpy.asarray(x, dtype=numpy.uint8) for x in (low, mid, high))
    if not (low.shape == mid.shape == high.shape) or low.ndim != 1:
        raise ValueError("decode() takes three equal 1-D decision vectors")
    return numpy.stack([mid, low ^ high], axis=1).reshape(-1)
