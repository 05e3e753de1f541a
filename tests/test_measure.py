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
# Full-swing edges
# ----------------------------------------------------------------------------

def two_ramp_wave(levels, rise, fall, voltages=(0.45, 0.75, 1.05, 1.35), step=1e-12):
    """PAM4 whose rising changes take rise and falling ones fall, centred on each boundary."""
    voltages = numpy.asarray(voltages)
    time = numpy.arange(0, (len(levels) + 1) * UI, step)
    values = numpy.full(time.shape, voltages[levels[0]])
    for index in range(1, len(levels)):
        jump = voltages[levels[index]] - voltages[levels[index - 1]]
        ramp = rise if jump > 0 else fall
        values += jump * numpy.clip((time - index * UI + ramp / 2) / ramp, 0, 1)
    return time, values


def test_full_swing_edges_of_known_ramps():
    """Full swing 0.9 V: 100 ps rising ramps give 60 ps and 9 V/ns, 50 ps falling ones 30 ps and 18 V/ns."""
    levels = [0, 3, 3, 0, 1, 2, 0, 2, 0, 3, 0, 3, 2]
    time, volts = two_ramp_wave(levels, 100e-12, 50e-12)
    rising, rising_peaks = measure.full_swing_edges(time, volts, 0.45, 1.35, rising=True)
    falling, falling_peaks = measure.full_swing_edges(time, volts, 0.45, 1.35, rising=False)

    # 0 to 3 three times and 3 to 0 twice; the smaller steps are left out
    assert rising == pytest.approx([60e-12] * 3, abs=0.1e-12)
    assert rising_peaks == pytest.approx([9e9] * 3, rel=1e-6)
    assert falling == pytest.approx([30e-12] * 2, abs=0.1e-12)
    assert falling_peaks == pytest.approx([18e9] * 2, rel=1e-6)

    found = measure.edge_figures(time, volts, 0.45, 1.35, UI / 2)
    assert found["rising"]["time_s"] == pytest.approx(60e-12, abs=0.2e-12)
    assert found["falling"]["time_s"] == pytest.approx(30e-12, abs=0.2e-12)
    assert found["rising"]["slope_v_per_s"] == pytest.approx(9e9, rel=1e-6)
    assert found["falling"]["steepest_v_per_s"] == pytest.approx(18e9, rel=1e-6)


def test_swapped_edges_swap_the_figures():
    levels = [0, 3, 0, 3, 0, 3, 0]
    time, volts = two_ramp_wave(levels, 50e-12, 100e-12)
    found = measure.edge_figures(time, volts, 0.45, 1.35, UI / 2)
    assert found["rising"]["time_s"] == pytest.approx(30e-12, abs=0.2e-12)
    assert found["falling"]["time_s"] == pytest.approx(60e-12, abs=0.2e-12)
    assert found["rising"]["slope_v_per_s"] == pytest.approx(2 * found["falling"]["slope_v_per_s"], rel=1e-6)


def test_edge_shape_is_the_mean_edge_turned_over():
    time, volts = two_ramp_wave([0, 3, 0, 3, 0, 3, 0], 100e-12, 50e-12)
    grid, rising = measure.edge_shape(time, volts, 0.45, 1.35, True, UI / 2, 1e-12)
    _, falling = measure.edge_shape(time, volts, 0.45, 1.35, False, UI / 2, 1e-12)
    assert rising[0] == 0 and rising[-1] == 1 and falling[0] == 0 and falling[-1] == 1
    assert numpy.interp(25e-12, grid, rising) == pytest.approx(0.75, abs=1e-3)
    assert numpy.interp(-12.5e-12, grid, falling) == pytest.approx(0.25, abs=1e-3)
    assert measure.shape_time(grid, falling) == pytest.approx(30e-12, abs=0.2e-12)


def test_edges_refuse_missing_or_garbled_input():
    time, volts = two_ramp_wave([0, 3, 0, 3], 100e-12, 50e-12)
    steps = two_ramp_wave([0, 1, 2, 1, 0], 100e-12, 50e-12)
    for call in (lambda: measure.full_swing_edges([], [], 0.45, 1.35),
                 lambda: measure.full_swing_edges(time, volts[:-1], 0.45, 1.35),
                 lambda: measure.full_swing_edges(time, numpy.where(time > 1e-9, numpy.nan, volts), 0.45, 1.35),
                 lambda: measure.full_swing_edges(time, volts, 1.35, 0.45),
                 lambda: measure.full_swing_edges(time, volts, 0.45, float("nan")),
                 lambda: measure.full_swing_edges(*steps, 0.45, 1.35),
                 lambda: measure.edge_shape(time, volts, 0.45, 1.35, True, UI / 2, 0.0),
                 lambda: measure.edge_shape(time, volts, 0.45, 1.35, True, 2 * UI, 1e-12),
                 lambda: measure.shape_time([0.0, 1e-12, 2e-12], [0.0, 0.5, 0.7]),
                 lambda: measure.shape_time([0.0, 1e-12, 2e-12], [0.3, 0.5, 0.9])):
        with pytest.raises(measure.MeasureError):
            call()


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
