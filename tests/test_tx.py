# ----------------------------------------------------------------------------
# test_tx.py    Edge, window and margin arithmetic of the tx bench
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import tx  # noqa: E402
from rospam import prbs  # noqa: E402
from rospam.measure import MeasureError, crossings  # noqa: E402

VDD = 1.8
PS = 1e-12


def ramp(time, changes, values, edge=40e-12):
    """Linear edges centred on each change, from values[k] to values[k + 1]."""
    points, volts = [time[0]], [values[0]]
    for moment, before, after in zip(changes, values[:-1], values[1:]):
        if before != after:
            points += [moment - edge / 2, moment + edge / 2]
            volts += [before, after]
    points.append(time[-1])
    volts.append(values[-1])
    return numpy.interp(time, points, volts)


def clock(time, first, high, period, count):
    changes = [first + cycle * period + offset for cycle in range(count) for offset in (0.0, high)]
    return ramp(time, changes, [0.0] + [VDD, 0.0] * count)


# ----------------------------------------------------------------------------
# Windows and alignment
# ----------------------------------------------------------------------------

def test_windows_open_on_their_phase_and_close_on_the_one_before():
    time = numpy.arange(0, 12e-9, 2e-12)
    phases = [clock(time, 0.3e-9 + slot * tx.UI, 1e-9, 2e-9, 5) for slot in range(4)]
    highs = [tx.high_intervals(crossings(time, wave, VDD / 2, True), crossings(time, wave, VDD / 2, False))
             for wave in phases]
    spans = tx.windows(highs[1], highs[0])
    assert spans[:, 0] == pytest.approx(0.8e-9 + 2e-9 * numpy.arange(5), abs=0.01 * PS)
    assert spans[:, 1] == pytest.approx(1.3e-9 + 2e-9 * numpy.arange(5), abs=0.01 * PS)


def test_high_intervals_refuse_missing_edges():
    with pytest.raises(MeasureError):
        tx.high_intervals([1.0, 2.0], [3.0])
    with pytest.raises(MeasureError):
        tx.high_intervals([5.0], [1.0])


def test_align_finds_the_one_place():
    sent = numpy.array([1, 2, 3, 0])
    assert tx.align([0, 0, 0, 1, 2, 3, 0, 0], sent) == 3
    with pytest.raises(MeasureError):
        tx.align([1, 2, 3, 0, 1, 2, 3, 0], sent)
    with pytest.raises(MeasureError):
        tx.align([0, 0, 1, 2, 2, 0, 0], sent)


def test_unique_edge_needs_exactly_one():
    edges = numpy.array([1.0, 2.0, 2.3])
    assert tx.unique_edge(edges, 1.1, 0.25) == 1.0
    with pytest.raises(MeasureError):
        tx.unique_edge(edges, 2.1, 0.25)
    with pytest.raises(MeasureError):
        tx.unique_edge(edges, 1.5, 0.25)


def test_pattern_puts_each_single_bit_transition_in_each_slot():
    symbols = tx.pattern(tx.WORDS)
    assert symbols.size == 8 * tx.WORDS
    moves = [(index % 4, symbols[index - 1], symbols[index]) for index in range(1, symbols.size)]
    for offset in range(4):
        seen = {((slot + offset) % 4, before, after) for slot, before, after in moves}
        for before, after in ((0, 1), (1, 2), (2, 3), (3, 0), (0, 3), (3, 2), (2, 1), (1, 0)):
            assert all((slot, before, after) in seen for slot in range(4))
    assert {(0, 2), (2, 0), (1, 3), (3, 1)} <= {(before, after) for _, before, after in moves}


# ----------------------------------------------------------------------------
# Slot error, margins, clock and shifts
# ----------------------------------------------------------------------------

def test_slot_error_against_the_mean_of_slot_means():
    slots = [0, 1, 2, 3, 0, 1, 2, 3]
    classes = ["rise"] * 4 + ["fall"] * 4
    delays = numpy.array([10, 10, 14, 10, 20, 20, 20, 20]) * PS
    worst, spread = tx.slot_error(delays, slots, classes)
    assert worst == pytest.approx(3 * PS)
    assert spread == pytest.approx(3 * PS)
    delays = numpy.array([20, 20, 20, 20, 10, 10, 10, 4]) * PS
    assert tx.slot_error(delays, slots, classes)[0] == pytest.approx(4.5 * PS)


def test_slot_error_single_edges_and_missing_slots():
    worst, spread = tx.slot_error(numpy.array([8, 12, 10, 10, 10]) * PS, [0, 0, 1, 2, 3], ["x"] * 5)
    assert worst == pytest.approx(0.0, abs=1e-18)
    assert spread == pytest.approx(2 * PS)
    with pytest.raises(MeasureError):
        tx.slot_error([1.0, 2.0, 3.0], [0, 1, 2], ["x"] * 3)
    with pytest.raises(MeasureError):
        tx.slot_error([1.0, 2.0], [0, 1, 2], ["x"] * 3)


def test_setup_and_hold_against_their_windows():
    spans = numpy.array([[0.0, 500.0], [2000.0, 2500.0], [4000.0, 4500.0]]) * PS
    assert tx.setup_hold(numpy.array([1200.0, 3300.0]) * PS, spans) == pytest.approx((700 * PS, 700 * PS))
    assert tx.setup_hold(numpy.array([3300.0, 1200.0]) * PS, spans) == pytest.approx((700 * PS, 700 * PS))
    assert tx.setup_hold(numpy.array([1100.0]) * PS, spans) == pytest.approx((900 * PS, 600 * PS))
    assert tx.setup_hold(numpy.array([2100.0]) * PS, spans) == pytest.approx((-100 * PS, -400 * PS))
    with pytest.raises(MeasureError):
        tx.setup_hold(numpy.array([5000.0]) * PS, spans)


def test_clock_even_and_odd_periods():
    rises = numpy.array([0, 1004, 2000, 3004, 4000]) * PS
    falls = rises + numpy.array([490, 500, 490, 500, 490]) * PS
    timing = tx.clock_timing(rises, falls)
    assert timing["rise_period"] == pytest.approx((1004 * PS, 996 * PS))
    assert timing["fall_period"] == pytest.approx((1014 * PS, 986 * PS))
    assert timing["high"] == pytest.approx((490 * PS, 500 * PS))


def test_shift_errors_have_the_sign_of_a_late_edge():
    period = 2e-9
    delays = numpy.array([1900, 2030, 2150, 2280]) % 2000 * PS
    errors = tx.shift_errors(delays, 125 * PS, period)
    assert errors == pytest.approx(numpy.array([5, 0, 5]) * PS)
    errors = tx.shift_errors(numpy.array([100, 215, 350, 470]) * PS, 125 * PS, period)
    assert errors == pytest.approx(numpy.array([-10, 0, -5]) * PS)
    with pytest.raises(MeasureError):
        tx.shift_errors([100 * PS], 125 * PS, period)


def test_mean_phase_across_the_period_boundary():
    edges = numpy.array([1990, 4010, 5995, 8005]) * PS
    assert tx.mean_phase(edges, 0.0, 2e-9) == pytest.approx(2000 * PS, abs=0.01 * PS)
    assert tx.mean_phase(edges + 300 * PS, 0.0, 2e-9) == pytest.approx(300 * PS, abs=0.01 * PS)
    with pytest.raises(MeasureError):
        tx.mean_phase(numpy.array([0, 2700, 4000]) * PS, 0.0, 2e-9)


def test_phase_run_matches_the_lane_model():
    lines = tx.phase_run("p0_1", "p0_1_end")
    resistors = [line for line in lines if line.startswith("rw")]
    capacitors = [line for line in lines if line.startswith("cw")]
    assert len(resistors) == tx.RUN_SECTIONS
    assert resistors[-1].split()[2] == "p0_1_end"
    assert sum(float(line.split()[3][:-1]) for line in capacitors) == pytest.approx(tx.RUN_FF)
    model = pathlib.Path(tx.__file__).resolve().parent.parent / "spice" / "tx_dq.sp"
    wires = [line.split() for line in model.read_text().splitlines() if line.startswith(("rw_p0_", "cw_p0_"))]
    section = [f"W={tx.RUN_WIDTH}", f"L={tx.RUN_LENGTH / tx.RUN_SECTIONS:g}"]
    assert [words[4:6] for words in wires if words[0].startswith("rw")] == [section] * tx.RUN_SECTIONS
    assert sum(float(words[3][:-1]) for words in wires if words[0].startswith("cw")) == pytest.approx(tx.RUN_FF)


def test_shift_deck_loads_both_ends_of_the_run():
    where = {"vdd": VDD, "header": pathlib.Path("header.spice"), "netlist": pathlib.Path("cells.spice")}
    text, _ = tx.shift_deck(where)
    gates = [line.split() for line in text.splitlines() if line.startswith("xload")]
    width = lambda words: float(next(word for word in words if word.startswith("W="))[2:])
    near = sum(width(words) for words in gates if words[2] == "p0_0")
    far = sum(width(words) for words in gates if words[2] == "p0_0_end")
    assert near == pytest.approx(tx.NEAR_LOAD_UM, abs=0.02)
    assert far == pytest.approx(tx.FAR_LOAD_UM, abs=0.02)


# ----------------------------------------------------------------------------
# Whole lane on synthetic waveforms
# ----------------------------------------------------------------------------

INSERTION  = 700e-12
LATENCY    = 1600e-12
GATE_DELAY = 1100e-12
FIRST      = 40
SETUP      = 700e-12
ENCODE     = 120e-12
SLOT_LAG   = {2: 4e-12}
B_LAG      = 6e-12


def synthetic_lane(symbols, codes, timing, held=None, encode=None, latency=LATENCY, lead=0):
    """Phases, ser2 outputs, words, gates and pads of a lane; the pad repeats a symbol at held.

    lead is the start-up symbol just ahead of the pattern.
    """
    origin = timing["phase_start_ns"] * 1e-9 + tx.SOURCE_EDGE / 2
    count = FIRST + len(symbols) + 12
    stream = numpy.zeros(count, dtype=int)
    stream[FIRST:FIRST + len(symbols)] = symbols
    stream[FIRST - 1] = lead
    ideal = origin + tx.UI * numpy.arange(count)
    time = numpy.arange(0, ideal[-1] + 3e-9, 2e-12)
    table = {}

    # phases and serialiser outputs
    for slot, name in enumerate(tx.PHASE_NETS):
        table[name] = clock(time, origin + INSERTION + slot * tx.UI, 1e-9, 2e-9, count // 4 + 1)
        shown = stream[slot::4]
        changes = ideal[slot::4] + INSERTION - SETUP
        for bit, position in (("m", 0), ("l", 1)):
            values = [VDD * prbs.PAIR[int(level)][position] for level in shown]
            table[f'"xtxd.q{bit}[{slot}]"'] = ramp(time, changes[1:], values)
        for word, levels in (("qa", (1, 2, 3)), ("qb", (2, 3)), ("qc", (3,)), ("qmid1", (1,)), ("qmid2", (2,))):
            values = [VDD * (level in levels) for level in shown]
            delay = (encode or {}).get((word, slot), ENCODE)
            table[f'"xtxd.{word}[{slot}]"'] = ramp(time, changes[1:] + delay, values)

    # pad and gates follow the symbols
    moments = ideal[1:] + numpy.array([SLOT_LAG.get(index % 4, 0.0) for index in range(1, count)])
    sent = stream.copy()
    if held is not None:
        sent[FIRST + held] = sent[FIRST + held - 1]
    table["v(txpad)"] = ramp(time, moments + latency, list(0.45 + 0.3 * sent), 60e-12)
    table["v(txck)"] = clock(time, origin, 0.49e-9, 1e-9, count // 2)
    for nets in tx.gate_nets(codes).values():
        for segment, net in enumerate(nets):
            lag = GATE_DELAY + (B_LAG if segment == 1 and net.startswith('"xtxd.pg') else 0.0)
            table[net] = ramp(time, ideal[1:] + lag, list(VDD * (stream <= segment)))
    return time, table


def test_figures_of_a_synthetic_lane():
    codes, timing = tx.defaults()
    symbols = tx.pattern(tx.WORDS)
    time, table = synthetic_lane(symbols, codes, timing)
    result, ideal = tx.data_figures(time, table, VDD, symbols, codes, timing)
    assert result["slot_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["pad_latency_ps"] == pytest.approx(1600.0, abs=0.05)
    assert result["abc_skew_ps"] == pytest.approx(6.0, abs=0.05)
    assert result["ser2_setup_ps"] == pytest.approx(580.0, abs=0.5)
    assert result["ser2_hold_ps"] == pytest.approx(300.0, abs=0.5)
    assert result["level_span_mv"] == pytest.approx(900.0, abs=0.5)
    clock_result = tx.clock_figures(time, table, ideal)
    assert clock_result["clock_period_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert clock_result["clock_high_even_ps"] == pytest.approx(490.0, abs=0.05)


def test_a_late_thermometer_word_sets_the_setup():
    codes, timing = tx.defaults()
    symbols = tx.pattern(tx.WORDS)
    time, table = synthetic_lane(symbols, codes, timing, encode={("qmid2", 2): 450e-12})
    result, _ = tx.data_figures(time, table, VDD, symbols, codes, timing)
    assert result["ser2_setup_ps"] == pytest.approx(250.0, abs=0.5)
    assert result["ser2_hold_ps"] == pytest.approx(300.0, abs=0.5)


def test_the_post_tap_mux_holds_only_the_segment_words_twice():
    codes, timing = tx.defaults()
    symbols = tx.pattern(tx.WORDS)
    time, table = synthetic_lane(symbols, codes, timing, encode={("qmid1", 1): -200e-12})
    result, _ = tx.data_figures(time, table, VDD, symbols, codes, timing)
    assert result["ser2_hold_ps"] == pytest.approx(300.0, abs=0.5)
    time, table = synthetic_lane(symbols, codes, timing, encode={("qc", 3): -200e-12})
    result, _ = tx.data_figures(time, table, VDD, symbols, codes, timing)
    assert result["ser2_hold_ps"] == pytest.approx(100.0, abs=0.5)


def test_reading_spans_join_the_next_window():
    rows = numpy.array([(0.0, 0.5, 0, 0), (0.5, 1.0, 1, 0), (1.0, 1.5, 2, 0), (1.5, 2.0, 3, 0), (2.0, 2.5, 0, 0)])
    assert tx.reading_spans(rows, 0, True).tolist() == [[0.0, 1.0]]
    assert tx.reading_spans(rows, 0, False).tolist() == [[0.0, 0.5], [2.0, 2.5]]
    assert tx.reading_spans(rows, 3, True).tolist() == [[1.5, 2.5]]
    with pytest.raises(MeasureError):
        tx.reading_spans(rows[[0, 2]], 0, True)
    with pytest.raises(MeasureError):
        tx.reading_spans(rows[:1], 1, False)


# ----------------------------------------------------------------------------
# FFE tap, pad slopes and impedance
# ----------------------------------------------------------------------------

def ffe_pad(symbols, codes, block, edge=80e-12, late=None):
    """Pad of an SST driver into a divider: (1 - w) of the present level, w of the previous inverted."""
    time = numpy.arange(0, (len(symbols) + 8) * tx.UI, 2e-12)
    start = 2 * tx.UI
    levels = []
    for index, level in enumerate(symbols):
        weight = codes[index // block] * tx.FFE_STEP
        previous = symbols[index - 1] if index else symbols[0]
        levels.append(0.45 + 0.3 * ((1 - weight) * level + weight * (3 - previous)))
    changes = start + tx.UI * numpy.arange(1, len(symbols))
    if late is not None:
        changes[late] += 0.6 * tx.UI
    return time, ramp(time, changes, levels, edge)


def test_tap_weight_of_a_known_step():
    assert tx.tap_weight(0.0, 1.0, 0.8) == pytest.approx(0.1 / 0.6)
    assert tx.tap_weight(1.0, 0.0, 0.2) == pytest.approx(0.1 / 0.6)
    assert tx.tap_weight(0.0, 1.0, 1.0) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        tx.tap_weight(0.5, 0.5, 0.5)


def test_tap_figures_find_each_code():
    symbols = tx.tap_pattern()
    time, pad = ffe_pad(symbols, tx.FFE_CODES, len(tx.TAP_BLOCK))
    weights, worst = tx.tap_figures(time, pad, symbols, tx.FFE_CODES, len(tx.TAP_BLOCK))
    for code in tx.FFE_CODES:
        assert weights[code] == pytest.approx(code / 24, abs=1e-6)
    assert worst == pytest.approx(0.0, abs=1e-6)


def test_tap_figures_catch_a_doubled_or_swapped_code():
    symbols = tx.tap_pattern()
    block = len(tx.TAP_BLOCK)
    time, pad = ffe_pad(symbols, [0, 2, 2, 3], block)
    weights, worst = tx.tap_figures(time, pad, symbols, tx.FFE_CODES, block)
    assert weights[1] == pytest.approx(2 / 24, abs=1e-6)
    assert worst == pytest.approx(1 / 24, abs=1e-6)
    time, pad = ffe_pad(symbols, [0, 2, 1, 3], block)
    _, worst = tx.tap_figures(time, pad, symbols, tx.FFE_CODES, block)
    assert worst == pytest.approx(1 / 24, abs=1e-6)


def test_tap_figures_fail_on_a_missing_or_uneven_step():
    symbols = tx.tap_pattern()
    block = len(tx.TAP_BLOCK)
    time, pad = ffe_pad(symbols, tx.FFE_CODES, block, late=19)
    with pytest.raises(MeasureError):
        tx.tap_figures(time, pad, symbols, tx.FFE_CODES, block)
    time, pad = ffe_pad(symbols[:40], tx.FFE_CODES, block)
    with pytest.raises(MeasureError):
        tx.tap_figures(time, pad, symbols, tx.FFE_CODES, block)


def test_peak_slopes_of_known_ramps():
    time = numpy.arange(0, 4e-9, 1e-12)
    volts = ramp(time, [1e-9, 3e-9], [0.0, 0.9, 0.0], 100e-12)
    rise, fall = tx.peak_slopes(time, volts)
    assert rise == pytest.approx(9e9, rel=1e-6)
    assert fall == pytest.approx(9e9, rel=1e-6)
    volts = ramp(time, [1e-9], [0.0, 0.9], 50e-12) - ramp(time, [3e-9], [0.0, 0.9], 200e-12)
    rise, fall = tx.peak_slopes(time, volts)
    assert rise == pytest.approx(18e9, rel=1e-6)
    assert fall == pytest.approx(4.5e9, rel=1e-6)
    rise, fall = tx.peak_slopes(time, -volts)
    assert rise == pytest.approx(4.5e9, rel=1e-6)
    assert fall == pytest.approx(18e9, rel=1e-6)


def test_peak_slopes_refuse_a_one_way_or_broken_waveform():
    time = numpy.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        tx.peak_slopes(time, ramp(time, [1e-9], [0.0, 0.9]))
    with pytest.raises(MeasureError):
        tx.peak_slopes(time[:-1], ramp(time, [0.5e-9, 1e-9], [0.0, 0.9, 0.0]))
    with pytest.raises(MeasureError):
        tx.peak_slopes([], [])


def test_thevenin_ohms_from_two_held_points():
    assert tx.thevenin_ohms(0.010, 0.006, 0.1) == pytest.approx(50.0)
    assert tx.thevenin_ohms(-0.006, -0.010, 0.1) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        tx.thevenin_ohms(0.006, 0.010, 0.1)


def test_impedance_figures_need_every_current():
    lines = []
    for code in tx.FFE_CODES:
        for side, (low, high) in (("pu", (0.010, 0.006)), ("pd", (-0.006, -0.0105))):
            lines += [f"i{side}{code}lo = {low}", f"i{side}{code}hi = {high}"]
    result = tx.impedance_figures("\n".join(lines))
    assert result["zout_pu_w3_ohm"] == pytest.approx(50.0)
    assert result["zout_pd_w0_ohm"] == pytest.approx(0.2 / 0.0045)
    with pytest.raises(MeasureError):
        tx.impedance_figures("\n".join(lines[:-1]))


def test_a_start_up_symbol_ahead_of_a_long_latency():
    codes, timing = tx.defaults()
    symbols = tx.pattern(tx.WORDS)
    time, table = synthetic_lane(symbols, codes, timing, latency=2300e-12, lead=2)
    result, _ = tx.data_figures(time, table, VDD, symbols, codes, timing)
    assert result["pad_latency_ps"] == pytest.approx(2300.0, abs=0.05)
    assert result["slot_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["abc_skew_ps"] == pytest.approx(6.0, abs=0.05)


def test_steady_delay_passes_over_a_lone_early_edge():
    instants = numpy.arange(5) * 2e-9
    edges = numpy.concatenate([[0.4e-9], instants + 1.1e-9])
    assert tx.steady_delay(edges, instants) == pytest.approx(1.1e-9)
    with pytest.raises(MeasureError):
        tx.steady_delay(edges, instants + 20e-9)


def test_a_lost_symbol_fails():
    codes, timing = tx.defaults()
    symbols = tx.pattern(tx.WORDS)
    time, table = synthetic_lane(symbols, codes, timing)
    net = table['"xtxd.qm[1]"']
    net[(time > 40e-9) & (time < 42e-9)] = VDD - net[(time > 40e-9) & (time < 42e-9)]
    with pytest.raises(MeasureError):
        tx.data_figures(time, table, VDD, symbols, codes, timing)


def test_a_missing_pad_edge_fails():
    codes, timing = tx.defaults()
    symbols = tx.pattern(tx.WORDS)
    time, table = synthetic_lane(symbols, codes, timing, held=2)
    with pytest.raises(MeasureError):
        tx.data_figures(time, table, VDD, symbols, codes, timing)
