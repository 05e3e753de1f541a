# ----------------------------------------------------------------------------
# test_wake.py    Pulse, divider, settling and word checks of the wake bench
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import wake  # noqa: E402
from rospam import prbs  # noqa: E402
from rospam.measure import MeasureError  # noqa: E402

VDD  = 1.8
NS   = 1e-9
EDGE = 20e-12
TIME = numpy.arange(0, 40 * NS, 5e-12)


def toggling(moments, first=0.0, other=VDD, peaks=None):
    """Wave that starts at first and toggles at each moment with linear edges.

    peaks, one a moment, sets how far each toggle away from first goes.
    """
    points, volts, away = [0.0], [first], False
    for index, moment in enumerate(moments):
        away = not away
        target = (other if peaks is None else peaks[index]) if away else first
        points += [moment - EDGE / 2, moment + EDGE / 2]
        volts += [volts[-1], target]
    points.append(TIME[-1])
    volts.append(volts[-1])
    return numpy.interp(TIME, points, volts)


def clock(rises, high=0.5 * NS):
    return sorted([moment for rise in rises for moment in (rise, rise + high)])


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_clock_rests_then_rises_first():
    text = wake.clock_wave(VDD, 0.45, 2 * NS, 4 * NS)
    points = [float(word.rstrip("n")) for word in text.split()]
    times, volts = points[0::2], points[1::2]
    assert volts[:3] == pytest.approx([0.45, 0.45, VDD])
    assert times[1] == pytest.approx(2.0)
    assert volts[4] == pytest.approx(0.0)


def test_data_symbols_are_centred_on_the_given_instant():
    text = wake.data_wave(VDD, [3, 0], 2 * NS)
    points = [float(word.rstrip("n")) for word in text.split()]
    times, volts = points[0::2], points[1::2]
    assert volts[:5] == pytest.approx([VDD / 2, VDD / 2, VDD, VDD, 0.0])
    assert times[1] == pytest.approx(1.75)
    assert times[3] == pytest.approx(2.25)


def test_deck_holds_only_kit_devices_and_bench_sources():
    where = {"vdd": VDD, "header": pathlib.Path("corner.spice"), "netlist": pathlib.Path("cells.spice")}
    codes = wake.bench_codes({"delay": 20, "thresholds": {"low": [44, 44], "mid": [31, 31], "high": [17, 17]}})
    text = wake.deck(where, codes, wake.clock_wave(VDD, 0.0, NS, 3 * NS), "0 0.9 3n 0.9", NS, 3 * NS)
    circuit = text.split(".control")[0]
    heads = {line[0].lower() for line in circuit.splitlines() if line and line[0].isalpha()}
    assert heads <= {"v", "x"}
    assert "xrxd rxpad clk clkb rst_n en" in text
    assert codes["thresholds"]["mid"] == [31, wake.CENTRE_CODE]


# ----------------------------------------------------------------------------
# Clock pulses
# ----------------------------------------------------------------------------

def test_clock_phase_of_a_known_delay_and_across_the_period():
    reference = 0.6 * NS
    rises = reference + numpy.arange(6) * NS + 0.3 * NS
    assert wake.clock_phase(rises, reference, NS) == pytest.approx(0.3 * NS)
    rises = reference + numpy.arange(6) * NS + numpy.array([-1, 1, -1, 1, -1, 1]) * 5e-12
    assert min(wake.clock_phase(rises, reference, NS), NS - wake.clock_phase(rises, reference, NS)) < 1e-15
    with pytest.raises(MeasureError):
        wake.clock_phase([], reference, NS)


def test_clean_pulses_and_the_faults_that_spoil_them():
    rises = [2 * NS + k * NS for k in range(10)]
    moments = clock(rises)
    moments[3] = rises[1] + 0.15 * NS
    peaks = [VDD] * len(moments)
    peaks[8] = 0.7 * VDD
    volts = toggling(moments, peaks=peaks)
    found, clean = wake.pulses(TIME, volts, VDD, NS, NS)
    assert found == pytest.approx(rises, abs=10e-12)
    assert list(clean) == [True, False, False, True, False, True, True, True, True, True]


def test_pulses_after_start_only():
    volts = toggling(clock([2 * NS + k * NS for k in range(5)]))
    found, clean = wake.pulses(TIME, volts, VDD, 3.5 * NS, NS)
    assert len(found) == 3 and clean.all()


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

def divider(skip_quarter=0, drop=None, start=12):
    """clk at 1 GHz; clk500 leaves reset high on rise number start, clk250 low with it."""
    rises = [1.2 * NS + k * NS for k in range(36)]
    half = [rise + 0.15 * NS for rise in rises[start:]]
    if drop is not None:
        del half[drop]
    quarter = [moment + 10e-12 for moment in half[skip_quarter::2]]
    return (toggling(clock(rises)), toggling(half, first=VDD, other=0.0), toggling(quarter))


def test_divider_in_phase_from_its_first_edge():
    clk, clk500, clk250 = divider()
    assert wake.divider_start(TIME, clk500, VDD, NS) == pytest.approx(13.35 * NS, abs=1e-12)
    assert wake.divider_phase(TIME, clk, clk500, clk250, VDD, NS, NS) == (True, 0)


def test_divider_whose_quarter_rate_output_leaves_reset_late():
    clk, clk500, clk250 = divider(skip_quarter=1)
    in_phase, slips = wake.divider_phase(TIME, clk, clk500, clk250, VDD, NS, NS)
    assert not in_phase and slips == 0


def test_divider_that_misses_a_clock_edge():
    clk, clk500, clk250 = divider(drop=6)
    in_phase, slips = wake.divider_phase(TIME, clk, clk500, clk250, VDD, NS, NS)
    assert not in_phase and slips > 0


def test_divider_that_never_starts():
    clk, _, clk250 = divider()
    with pytest.raises(MeasureError):
        wake.divider_phase(TIME, clk, numpy.full(TIME.shape, VDD), clk250, VDD, NS, NS)


# ----------------------------------------------------------------------------
# DAC settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_known_exponential_either_way(sign):
    start, tau = 2 * NS, 5 * NS
    volts = 0.6 + sign * 0.1 * numpy.exp(-numpy.clip(TIME - start, 0, None) / tau)
    settled = wake.settling_time(TIME, volts, 0.6, start, 2e-3)
    assert settled == pytest.approx(tau * numpy.log(0.1 / 2e-3), abs=10e-12)


def test_settling_counts_a_late_excursion():
    volts = numpy.full(TIME.shape, 0.6)
    volts[(TIME > 20 * NS) & (TIME < 21 * NS)] += 3e-3
    assert wake.settling_time(TIME, volts, 0.6, 2 * NS, 2e-3) == pytest.approx(19 * NS, abs=10e-12)


def test_settling_refuses_a_wave_that_never_settles():
    volts = numpy.full(TIME.shape, 0.6 + 5e-3)
    with pytest.raises(MeasureError):
        wake.settling_time(TIME, volts, 0.6, 2 * NS, 2e-3)
    with pytest.raises(MeasureError):
        wake.settling_time(TIME, volts, 0.6, 50 * NS, 2e-3)


# ----------------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------------

def streams_of(symbols, latency, first_bank, words):
    decisions = prbs.thermometer(symbols[latency:latency + 8 * words])
    streams = {first_bank: decisions[0::2].copy(), 1 - first_bank: decisions[1::2].copy()}
    return streams


@pytest.mark.parametrize("first_bank", [0, 1])
def test_first_good_word_with_the_framing_found(first_bank):
    symbols = prbs.symbols(prbs.prbs7(2 * 100))
    streams = streams_of(symbols, 6, first_bank, 7)
    streams[first_bank][:8] ^= 1
    assert wake.first_good_word(streams, symbols) == (2, 6, first_bank)


def test_a_late_wrong_word_moves_the_first_good_word():
    symbols = prbs.symbols(prbs.prbs7(2 * 100))
    streams = streams_of(symbols, 11, 0, 7)
    streams[1][13] ^= 1
    assert wake.first_good_word(streams, symbols) == (4, 11, 0)


def test_complemented_or_short_words_have_no_framing():
    symbols = prbs.symbols(prbs.prbs7(2 * 100))
    streams = streams_of(symbols, 6, 0, 7)
    with pytest.raises(MeasureError):
        wake.first_good_word({bank: 1 - bits for bank, bits in streams.items()}, symbols)
    with pytest.raises(MeasureError):
        wake.first_good_word({bank: bits[:8] for bank, bits in streams.items()}, symbols)


# ----------------------------------------------------------------------------
# Figures of one wake
# ----------------------------------------------------------------------------

def test_a_dead_divider_leaves_the_dacs_measured():
    table = {"v(clk)": toggling(clock([2 * NS + k * NS for k in range(30)])),
             "v(xrxd.clk500)": numpy.full(TIME.shape, VDD), "v(rclk250)": numpy.zeros(TIME.shape)}
    finals = {dac: 0.6 for dac in wake.DACS}
    for dac in wake.DACS:
        table[f"v(xrxd.{dac})"] = 0.6 + 0.1 * numpy.exp(-numpy.clip(TIME - wake.WAKE, 0, None) / NS)
    figures, missing = wake.wake_figures(TIME, table, VDD, finals, prbs.symbols(prbs.prbs7(200)), "rising")
    assert figures["dac_settle_ns"] == pytest.approx(numpy.log(50), abs=0.01)
    assert "rx_div_start_ns" not in figures and "first_good_word_ns" not in figures
    assert [reason.split(":")[0] for reason in missing] == ["clock", "words"]
