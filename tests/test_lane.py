# ----------------------------------------------------------------------------
# test_lane.py    Stimulus and word capture of the lane bench
# ----------------------------------------------------------------------------

import numpy
import pytest

from rospam import lane, measure, prbs, spice


def test_pwl_holds_each_value_one_period():
    text = lane.pwl(1e-9, 4e-9, [0.0, 1.8, 1.8, 0.0], 100e-12)
    points = [float(word.rstrip("n")) for word in text.split()]
    times, volts = points[0::2], points[1::2]
    assert times == pytest.approx([0.0, 5.0, 5.1, 13.0, 13.1])
    assert volts == pytest.approx([0.0, 0.0, 1.8, 1.8, 0.0])


def test_shaped_pwl_follows_each_direction_s_shape():
    edges = {"rising": [[-20e-12, 0.0, 20e-12], [0.0, 0.4, 1.0]], "falling": [[-10e-12, 10e-12], [0.0, 1.0]]}
    text = lane.shaped_pwl(1e-9, lane.UI, [0.0, 1.2, 1.2, 0.0, 0.6], edges)
    points = [(float(time[:-1]), float(volts)) for time, volts in zip(text.split()[::2], text.split()[1::2])]
    assert points == pytest.approx([(0.0, 0.0), (1.48, 0.0), (1.5, 0.48), (1.52, 1.2),
                                    (2.49, 1.2), (2.51, 0.0), (2.98, 0.0), (3.0, 0.24), (3.02, 0.6)])


def test_breakpoints_keep_the_ends_and_the_fast_part():
    times = numpy.arange(-250, 251) * 1e-12
    shape = numpy.clip((times + 10e-12) / 20e-12, 0, 1)
    kept, values = lane.breakpoints(times, shape)
    assert kept[0] == times[0] and kept[-1] == times[-1]
    assert numpy.max(numpy.abs(numpy.interp(times, kept, values) - shape)) < 0.011
    assert len(kept) < 60


def test_switching_aggressors_need_the_transmitter_edges():
    where = {"vdd": 1.71, "header": "header.spice", "netlist": "cells.spice"}
    codes = {"zpu": 14, "zpd": 13, "trim1": 0, "trim2": -1, "clock_phase": 2, "delay": 20, "ffe": 0,
             "thresholds": {"low": [44, 44], "mid": [31, 31], "high": [17, 17]}}
    timing = {"words": 2, "first_word_ns": 7.36, "word_launch_ns": 1.24, "aggressor_delay_ns": 2.1,
              "tail_ns": 1.0, "phase_start_ns": 0.2, "reset_release_ns": 2.9}
    symbols, aggressors = lane.patterns(2)
    with pytest.raises(ValueError):
        lane.deck(where, codes, timing, symbols, aggressors)
    quiet = [numpy.zeros(len(symbols), dtype=int)] * 2
    assert "va1 agg1_s 0 dc 0.0000" in lane.deck(where, codes, timing, symbols, quiet)[0]
    edges = {"rising": [[-20e-12, 20e-12], [0.0, 1.0]], "falling": [[-20e-12, 20e-12], [0.0, 1.0]]}
    with pytest.raises(ValueError):
        lane.deck(where, codes, dict(timing, aggressor_edges=edges), symbols, aggressors)
    text = lane.deck(where, codes, dict(timing, aggressor_edges=edges, aggressor_ffe_weight=0.1), symbols,
                     aggressors)[0]
    assert "va1 agg1_s 0 pwl(" in text and "va2 agg2_s 0 pwl(" in text


def test_aggressor_levels_carry_the_post_tap():
    vdd = 1.8
    assert lane.ffe_levels([0, 3, 3, 0], 0.0, vdd) == pytest.approx([0.0, 1.8, 1.8, 0.0])
    # w = 0.1: a step to 3 lands w of the swing above its settled level, a fall as far below
    assert lane.ffe_levels([0, 3, 3, 0, 0], 0.1, vdd) == pytest.approx([0.18, 1.8, 1.62, 0.0, 0.18])
    assert lane.ffe_levels([1, 2], 0.05, vdd)[1] == pytest.approx(0.6 * (0.95 * 2 + 0.05 * 2))
    for weight in (-0.01, 0.5):
        with pytest.raises(ValueError):
            lane.ffe_levels([0, 3], weight, vdd)


def test_signed_trim_codes():
    assert lane.signed_trim(0) == 0
    assert lane.signed_trim(3) == 0b1011
    assert lane.signed_trim(-3) == 0b0011
    with pytest.raises(ValueError):
        lane.signed_trim(8)


def word_clock_table(levels, swap):
    """Deserialiser outputs as the lane writes them, four symbols a bank a word."""
    vdd = 1.8
    words = len(levels) // 8
    time = numpy.arange(0, (words + 1) * 4e-9, 10e-12)
    table = {"v(rclk250)": numpy.where((time % 4e-9) < 2e-9, 0.0, vdd)}
    decisions = prbs.thermometer(levels)
    for bank in (0, 1):
        source = bank ^ swap
        for column, name in enumerate(("lo", "mid", "hi")):
            for bit in range(4):
                values = numpy.zeros(time.shape)
                for word in range(words):
                    inside = (time >= word * 4e-9 + 1e-9) & (time < (word + 1) * 4e-9 + 1e-9)
                    values[inside] = vdd * decisions[8 * word + 2 * bit + source, column]
                table[f"v({name}{bank}_{bit})"] = values
    return time, table


@pytest.mark.parametrize("swap", [0, 1])
def test_received_bits_in_the_trained_bank_order(swap):
    levels = prbs.symbols(prbs.prbs7(2 * 80))
    time, table = word_clock_table(levels, swap)
    moments, streams = lane.received_bits(time, table, 1.8, "rising", 0.0)
    sent = prbs.bits_of(levels)
    right = lane.interleave(streams, swap)
    wrong = lane.interleave(streams, 1 - swap)
    assert measure.compare(sent, right[:sent.size - 32], 0)[1] == 0
    assert measure.compare(sent, wrong[:sent.size - 32], 0)[1] > 20


def test_received_bits_refuses_a_dead_word_clock_or_an_unknown_edge():
    levels = prbs.symbols(prbs.prbs7(2 * 40))
    time, table = word_clock_table(levels, 0)
    with pytest.raises(measure.MeasureError):
        lane.received_bits(time, table, 1.8, "rise", 0.0)
    table["v(rclk250)"] = numpy.zeros(time.shape)
    with pytest.raises(measure.MeasureError):
        lane.received_bits(time, table, 1.8, "rising", 0.0)


def test_trace_capture_finds_the_pipeline_and_its_faults():
    decisions = prbs.thermometer(prbs.symbols(prbs.prbs7(2 * 120)))
    captured = decisions[9:9 + 80].copy()
    assert lane.trace_capture(decisions, captured) == (9, 0)
    captured[[5, 40]] ^= 1
    assert lane.trace_capture(decisions, captured) == (9, 2)
    with pytest.raises(measure.MeasureError):
        lane.trace_capture(decisions, 1 - captured)


def test_aggressor_patterns_are_not_the_victim():
    victim, aggressors = lane.patterns(20)
    sent = prbs.bits_of(victim)
    for pattern in aggressors:
        bits = prbs.bits_of(pattern)
        for offset in range(24):
            compared, errors = measure.compare(sent, bits[2 * offset:2 * offset + 256], offset)
            assert errors > 0.3 * compared


def test_read_table_drops_repeated_times(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text(" time v(a) \n0 0.1\n1e-12 0.2\n1e-12 0.3\n2e-12 0.4\n")
    time, table = lane.read_table(path, ["v(a)"])
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(table["v(a)"]) == [0.1, 0.3, 0.4]


def test_read_table_refuses_backward_time_and_missing_columns(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text(" time v(a) \n0 0.1\n2e-12 0.2\n1e-12 0.3\n")
    with pytest.raises(measure.MeasureError):
        lane.read_table(path, ["v(a)"])
    with pytest.raises(measure.MeasureError):
        lane.read_table(path, ["v(a)", "v(b)"])


def test_device_count_expands_the_hierarchy():
    cell = """.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 pd='2 * (W + 0.29)'
+ m=4
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw y vss 2f
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends
"""
    top = "x1 in out vdd 0 buf\nx2 out in2 vdd 0 inv\nxr in2 0 sky130_fd_pr__res_generic_po W=1 L=2\n"
    assert spice.device_count([cell, top]) == 7
    with pytest.raises(spice.SimulationError):
        spice.device_count([cell, "x1 a b vdd 0 nand2\n"])


def test_analysis_time_from_rusage():
    log = "Total elapsed time (seconds) = 12.5\nTransient analysis time = 9.25\n"
    assert spice.analysis_seconds(log) == 9.25
    with pytest.raises(spice.SimulationError):
        spice.analysis_seconds("no rusage here")


# ----------------------------------------------------------------------------
# Alignment by the model's timing
# ----------------------------------------------------------------------------

def test_symbol_centre_is_the_middle_of_the_pulse_top():
    step = 5e-12
    pulse = numpy.zeros(800)
    pulse[200:300] = 0.24
    assert lane.symbol_centre({"pulse_v": pulse, "step_s": step}) == pytest.approx(249.5 * step)
    twin = pulse.copy()
    twin[400:450] = 0.2
    with pytest.raises(measure.MeasureError):
        lane.symbol_centre({"pulse_v": twin, "step_s": step})


def slicer_table(levels, first_edge, origin, pipelines):
    """Slicer clock, latched slicer decisions and each bank's deserialised decisions.

    Symbol k's eye centre is at origin + k UI; the clock edge after first_edge samples
    the symbol whose centre is nearest it. Each bank's deserialiser lags its slicer by
    that bank's pipeline, in decisions.
    """
    vdd, unit = 1.8, 500e-12
    time = numpy.arange(0, origin + (len(levels) + 4) * unit, 5e-12)
    edges = first_edge + unit * numpy.arange(int((time[-1] - first_edge) / unit) - 3)
    clock = numpy.zeros(time.shape)
    for index, edge in enumerate(edges):
        clock[time >= edge] = vdd * (index % 2 == 0)
    table = {"v(clk)": clock}
    sampled = numpy.rint((edges - origin) / unit).astype(int)
    decisions = prbs.thermometer(levels[numpy.clip(sampled, 0, len(levels) - 1)])
    streams = {}
    for bank in (0, 1):
        mine = numpy.arange(bank, len(edges), 2)
        for column, name in enumerate(lane.SLICER_OUTPUTS):
            values = numpy.zeros(time.shape)
            for edge_index in mine:
                values[time >= edges[edge_index] + 50e-12] = vdd * decisions[edge_index, column]
            table[f"v(xrxd.{name}{bank})"] = values
        streams[bank] = decisions[mine][pipelines[bank]:pipelines[bank] + 30]
    return time, table, streams, sampled


@pytest.mark.parametrize("pipelines, bank", [((3, 3), 0), ((4, 3), 1)])
def test_alignment_takes_latency_and_bank_order_from_the_model(pipelines, bank):
    levels = prbs.symbols(prbs.prbs7(2 * 60))
    origin = 2e-9
    time, table, streams, sampled = slicer_table(levels, 10.1e-9, origin, pipelines)
    latency, first_bank, wrong, moments, symbols_of = lane.alignment(time, table, 1.8, streams, origin, 0.0)
    assert wrong == 0
    assert first_bank == bank
    assert latency == sampled[bank::2][pipelines[bank]]
    assert list(symbols_of[bank][:3]) == [latency, latency + 2, latency + 4]
    assert list(symbols_of[1 - bank][:3]) == [latency + 1, latency + 3, latency + 5]

    # a centre half a UI off moves every symbol by one
    shifted = lane.alignment(time, table, 1.8, streams, origin, -0.6 * 500e-12)
    assert shifted[0] == latency + 1


def test_alignment_refuses_words_that_are_not_the_slicers():
    levels = prbs.symbols(prbs.prbs7(2 * 60))
    time, table, streams, _ = slicer_table(levels, 10.1e-9, 2e-9, (3, 3))
    streams[1] = 1 - streams[1]
    with pytest.raises(measure.MeasureError):
        lane.alignment(time, table, 1.8, streams, 2e-9, 0.0)


def test_alignment_refuses_banks_a_word_apart():
    levels = prbs.symbols(prbs.prbs7(2 * 60))
    time, table, streams, _ = slicer_table(levels, 10.1e-9, 2e-9, (3, 5))
    with pytest.raises(measure.MeasureError):
        lane.alignment(time, table, 1.8, streams, 2e-9, 0.0)


def test_model_agreement_in_per_cent_of_the_transistors():
    assert lane.agreement(90.0, 100.0) == pytest.approx(10.0)
    assert lane.agreement(0.66, 0.60) == pytest.approx(10.0)
    assert lane.agreement(50.0, 100.0) != lane.agreement(100.0, 50.0)
    with pytest.raises(measure.MeasureError):
        lane.agreement(80.0, -5.0)
