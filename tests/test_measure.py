# ----------------------------------------------------------------------------
# test_measure.py    Known answers for the lane's measurements
# ----------------------------------------------------------------------------

import numpy
import pytest

from rospam import measure, prbs

UI = 500e-12


def pam4_wave(levels, voltages=(0.45, 0.75, 1.05, 1.35), ramp=100e-12, step=2e-12):
    """Piecewise-linear PAM4 with linear ramps centred on each symbol boundary."""
    voltages = numpy.asarray(voltages)
    time = numpy.arange(0, (len(levels) + 1) * UI, step)
    boundaries = numpy.arange(1, len(levels)) * UI
    values = numpy.full(time.shape, voltages[levels[0]])
    for index, edge in enumerate(boundaries):
        jump = voltages[levels[index + 1]] - voltages[levels[index]]
        values += jump * numpy.clip((time - edge + ramp / 2) / ramp, 0, 1)
    return time, values


def random_levels(count=400, seed=3):
    return numpy.random.default_rng(seed).integers(0, 4, count)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_of_a_sine():
    time = numpy.linspace(0.25e-9, 2.25e-9, 4001)
    volts = 0.9 + 0.5 * numpy.sin(2 * numpy.pi * 1e9 * time)
    rising = measure.crossings(time, volts, 0.9, rising=True)
    falling = measure.crossings(time, volts, 0.9, rising=False)
    assert rising == pytest.approx([1e-9, 2e-9], abs=1e-13)
    assert falling == pytest.approx([0.5e-9, 1.5e-9], abs=1e-13)


def test_crossings_refuses_garbled_time():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([], [], 0.5)


# ----------------------------------------------------------------------------
# Bit comparison
# ----------------------------------------------------------------------------

def test_compare_counts_errors_at_the_latency():
    sent = prbs.prbs7(400)
    received = sent[14:14 + 260].copy()
    received[[3, 100, 201]] ^= 1
    assert measure.compare(sent, received, 7) == (260, 3)
    assert measure.compare(sent, received, 6)[1] > 60


def test_compare_counts_bits_not_symbols():
    sent = prbs.prbs7(300)
    assert measure.compare(sent, sent[:254], 0) == (254, 0)


def test_compare_fails_on_an_aggressor_pattern():
    victim = prbs.bits_of(prbs.symbols(prbs.prbs7(2 * 200)))
    for taps, state in ((prbs.PRBS9, 0x1FF), (prbs.PRBS11, 0x7FF)):
        aggressor = prbs.bits_of(prbs.symbols(prbs.lfsr(2 * 200, taps, state)))
        for offset in range(30):
            bits, errors = measure.compare(victim, aggressor[2 * offset:2 * offset + 256], offset)
            assert errors > 0.3 * bits


def test_compare_refuses_missing_or_garbled_bits():
    sent = prbs.prbs7(100)
    with pytest.raises(measure.MeasureError):
        measure.compare(sent, [], 0)
    with pytest.raises(measure.MeasureError):
        measure.compare(sent, [0, 2, 1, 0], 0)
    with pytest.raises(measure.MeasureError):
        measure.compare(sent[:10], sent[:20], 0)
    with pytest.raises(measure.MeasureError):
        measure.compare(sent, sent[:20], -1)


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def centres(levels):
    return (numpy.arange(2, len(levels) - 2) + 0.5) * UI, numpy.asarray(levels[2:-2])


def test_eye_of_linear_ramps():
    levels = random_levels()
    time, volts = pam4_wave(levels)
    instants, sampled = centres(levels)
    found = measure.eyes(time, volts, instants, sampled, UI)
    for height, width, centre in found:
        assert height == pytest.approx(0.3, abs=1e-3)
        assert width == pytest.approx(0.9, abs=0.021)
        assert centre == pytest.approx(0.0, abs=0.011)


def test_eye_centre_follows_a_late_instant():
    levels = random_levels()
    time, volts = pam4_wave(levels)
    instants, sampled = centres(levels)
    found = measure.eyes(time, volts, instants + 0.2 * UI, sampled, UI)
    for height, width, centre in found:
        assert centre == pytest.approx(-0.2, abs=0.011)
        assert width == pytest.approx(0.9, abs=0.021)
        assert height == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("squeezed", [0, 2])
def test_worst_eye_in_either_order(squeezed):
    levels = random_levels()
    voltages = [0.45, 0.75, 1.05, 1.35]
    voltages[squeezed + 1] -= 0.06
    time, volts = pam4_wave(levels, voltages)
    instants, sampled = centres(levels)
    found = measure.eyes(time, volts, instants, sampled, UI)
    height, width = measure.worst_eye(found)
    assert found[squeezed][0] == pytest.approx(0.24, abs=2e-3)
    assert found[2 - squeezed][0] == pytest.approx(0.3, abs=2e-3)
    assert height == pytest.approx(0.24, abs=2e-3)
    assert width < found[1][1]


def test_eye_of_known_width():
    levels = random_levels()
    time, volts = pam4_wave(levels, voltages=(0.40, 0.65, 0.90, 1.15), ramp=80e-12, step=1e-12)
    instants, sampled = centres(levels)
    for height, width, centre in measure.eyes(time, volts, instants + 0.1 * UI, sampled, UI):
        assert width == pytest.approx(0.92, abs=0.011)
        assert height == pytest.approx(0.25, abs=1e-3)
        assert centre == pytest.approx(-0.1, abs=0.011)


def test_eye_off_its_instant_is_shut():
    levels = random_levels()
    time, volts = pam4_wave(levels, ramp=40e-12, step=1e-12)
    instants, sampled = centres(levels)
    for late in (0.6, -0.6):
        for height, width, _ in measure.eyes(time, volts, instants + late * UI, sampled, UI):
            assert width == 0 and height < 0
    for height, width, _ in measure.eyes(time, volts, instants[1:], sampled[:-1], UI):
        assert width == 0 and height < 0


def test_closed_eye_has_no_width():
    levels = random_levels()
    time, volts = pam4_wave(levels, ramp=UI * 1.5)
    instants, sampled = centres(levels)
    found = measure.eyes(time, volts, instants, sampled, UI)
    assert any(width < 0.5 for _, width, _ in found)


def test_eye_refuses_bad_input():
    levels = random_levels(50)
    time, volts = pam4_wave(levels)
    instants, sampled = centres(levels)
    with pytest.raises(measure.MeasureError):
        measure.eyes(time, volts, instants, sampled[:-1], UI)
    with pytest.raises(measure.MeasureError):
        measure.eyes(time, volts, instants + 1e-6, sampled, UI)
    with pytest.raises(measure.MeasureError):
        measure.eyes(time, volts, instants, numpy.zeros_like(sampled), UI)
    with pytest.raises(measure.MeasureError):
        measure.worst_eye([(0.1, 0.5, 0.0)])
    backward = time.copy()
    backward[100], backward[101] = backward[101], backward[100]
    with pytest.raises(measure.MeasureError):
        measure.eyes(backward, volts, instants, sampled, UI)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def test_energy_of_a_constant_current():
    time = numpy.linspace(0, 100e-9, 1001)
    current = numpy.full(time.shape, 10e-3)
    energy = measure.energy_per_bit(time, current, 1.8, 10e-9, 90e-9, 4e9)
    assert energy == pytest.approx(4.5e-12, rel=1e-6)


def test_energy_uses_only_its_window():
    time = numpy.linspace(0, 100e-9, 1001)
    current = numpy.where(time < 50e-9, 10e-3, 30e-3)
    early = measure.energy_per_bit(time, current, 1.8, 10e-9, 40e-9, 4e9)
    late = measure.energy_per_bit(time, current, 1.8, 60e-9, 90e-9, 4e9)
    assert early == pytest.approx(4.5e-12, rel=1e-3)
    assert late == pytest.approx(13.5e-12, rel=1e-3)


def test_energy_refuses_sign_and_window_faults():
    time = numpy.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, -numpy.full(time.shape, 1e-3), 1.8, 0, 50e-9, 4e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, numpy.full(time.shape, 1e-3), 1.8, 50e-9, 150e-9, 4e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, numpy.full(time.shape, numpy.nan), 1.8, 0, 50e-9, 4e9)
    backward = time.copy()
    backward[500], backward[501] = backward[501], backward[500]
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(backward, numpy.full(time.shape, 1e-3), 1.8, 0, 50e-9, 4e9)
