# ----------------------------------------------------------------------------
# test_delay_line.py    Edge arithmetic and deck of the delay_line bench
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import delay_line  # noqa: E402

PERIOD = 1e-9


def square(high, delay=0.0, cycles=4, points=2000):
    """Clock of one period with a high time, 1 V rails and linear 50 ps edges."""
    time = numpy.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = numpy.mod(time - delay, PERIOD)
    edge = 50e-12
    rise = numpy.clip(phase / edge, 0, 1)
    fall = numpy.clip((phase - high) / edge, 0, 1)
    return time, rise - fall


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_of_a_known_clock():
    time, values = square(400e-12, delay=100e-12)
    rises = delay_line.crossings(time, values, 0.5, True)
    falls = delay_line.crossings(time, values, 0.5, False)
    assert rises[:3] == pytest.approx([125e-12, 1125e-12, 2125e-12], abs=1e-15)
    assert falls[:3] == pytest.approx([525e-12, 1525e-12, 2525e-12], abs=1e-15)


@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, numpy.nan, 1.0]),
])
def test_crossings_refuse_garbled_waveforms(time, values):
    with pytest.raises(ValueError):
        delay_line.crossings(time, values, 0.5, True)


# ----------------------------------------------------------------------------
# Delays, steps and range
# ----------------------------------------------------------------------------

def test_delay_modulo_across_the_period_boundary():
    reference = numpy.array([0.0, 1.0, 2.0, 3.0]) * PERIOD
    output = reference + 999e-12 + numpy.array([0.0, 2e-12, -2e-12, 0.0])
    assert delay_line.delay_modulo(reference, output, PERIOD) == pytest.approx(999e-12, abs=1e-15)


def test_delay_modulo_refuses_missing_edges():
    with pytest.raises(ValueError):
        delay_line.delay_modulo([], [1e-10], PERIOD)
    with pytest.raises(ValueError):
        delay_line.delay_modulo([0.0], [], PERIOD)


def test_unwrap_restores_delays_past_one_period():
    raw = numpy.array([900e-12, 960e-12, 20e-12, 80e-12])
    assert delay_line.unwrap(raw, PERIOD) == pytest.approx([900e-12, 960e-12, 1020e-12, 1080e-12])


def test_steps_and_range_of_known_delays():
    delays = [100e-12, 110e-12, 130e-12, 160e-12]
    assert delay_line.steps(delays) == pytest.approx([10e-12, 20e-12, 30e-12])
    assert delay_line.delay_range(delays) == pytest.approx(60e-12)
    assert delay_line.monotonic(delays)


@pytest.mark.parametrize("delays", [
    [0.0, 30e-12, 40e-12, 45e-12],
    [0.0, 5e-12, 15e-12, 45e-12],
])
def test_worst_steps_in_either_order(delays):
    step = delay_line.steps(delays)
    assert step.max() == pytest.approx(30e-12)
    assert step.min() == pytest.approx(5e-12)


def test_a_step_back_is_not_monotonic():
    assert not delay_line.monotonic([0.0, 20e-12, 15e-12, 40e-12])
    assert delay_line.steps([0.0, 20e-12, 15e-12])[1] == pytest.approx(-5e-12)


@pytest.mark.parametrize("delays", [[], [1e-12], [0.0, numpy.inf], [[0.0, 1e-12], [2e-12, 3e-12]]])
def test_steps_refuse_garbled_delays(delays):
    with pytest.raises(ValueError):
        delay_line.steps(delays)


# ----------------------------------------------------------------------------
# Duty error and skew
# ----------------------------------------------------------------------------

def test_duty_error_has_sign_and_size():
    time, values = square(520e-12)
    rises = delay_line.crossings(time, values, 0.5, True)
    falls = delay_line.crossings(time, values, 0.5, False)
    assert delay_line.duty_error(rises, falls) == pytest.approx(20e-12, abs=1e-15)

    time, values = square(470e-12)
    rises = delay_line.crossings(time, values, 0.5, True)
    falls = delay_line.crossings(time, values, 0.5, False)
    assert delay_line.duty_error(rises, falls) == pytest.approx(-30e-12, abs=1e-15)


def test_duty_error_with_swapped_edges_changes_sign():
    rises = numpy.array([0.0, 1.0, 2.0]) * PERIOD
    falls = rises[:2] + 540e-12
    assert delay_line.duty_error(rises, falls) == pytest.approx(40e-12)
    assert delay_line.duty_error(falls, rises[1:]) == pytest.approx(-40e-12)


@pytest.mark.parametrize("rises, falls", [
    ([0.0], [0.5e-9]),
    ([0.0, 1e-9], []),
    ([0.0, 1e-9, 2e-9], [0.4e-9, 0.6e-9]),
])
def test_duty_error_refuses_broken_cycles(rises, falls):
    with pytest.raises(ValueError):
        delay_line.duty_error(rises, falls)


def test_skew_of_known_clocks():
    clk_rises = numpy.array([0.0, 1.0]) * PERIOD + 100e-12
    clk_falls = clk_rises + 500e-12
    assert delay_line.skew(clk_rises, clk_falls, clk_falls + 2e-12, clk_rises - 1e-12) == pytest.approx(2e-12)


@pytest.mark.parametrize("early, late", [(1e-12, -4e-12), (-4e-12, 1e-12)])
def test_skew_picks_the_worse_crossing_in_either_order(early, late):
    clk_rises = numpy.array([0.0, 1.0]) * PERIOD
    clk_falls = clk_rises + 500e-12
    assert delay_line.skew(clk_rises, clk_falls, clk_falls + late, clk_rises + early) == pytest.approx(-4e-12)


def test_skew_refuses_a_silent_clock():
    with pytest.raises(ValueError):
        delay_line.skew([0.0], [0.5e-9], [], [0.5e-9])


def test_skew_pairs_a_clk_edge_with_a_clkb_edge_before_the_segment():
    clk_rises = numpy.array([1.0, 2.0]) * PERIOD
    clk_falls = clk_rises + 500e-12
    clkb_falls = numpy.array([0.0, 1.0, 2.0]) * PERIOD - 1e-12
    clkb_rises = clkb_falls + 500e-12
    assert delay_line.skew(clk_rises, clk_falls, clkb_rises, clkb_falls) == pytest.approx(-1e-12)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_drives_the_pad_through_the_clock_trace_and_loads_every_slicer_tap():
    where = {"vdd": 1.8, "header": pathlib.Path("header.spice"), "netlist": pathlib.Path("cells.spice")}
    text = delay_line.deck(where, pathlib.Path("run"))
    assert "chan_clk.sp" in text
    assert "xtrace launch pad 0 chan_clk" in text
    for tap in delay_line.TAPS:
        assert f"xgate{tap}n" in text and f"xgate{tap}p" in text
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert wrdata.split()[2:] == [f"v({node})" for node in delay_line.NODES]
