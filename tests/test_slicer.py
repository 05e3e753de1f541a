# ----------------------------------------------------------------------------
# test_slicer.py    Trim, aperture and capture arithmetic of the slicer bench
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import slicer  # noqa: E402
from rospam.measure import MeasureError  # noqa: E402

VDD = 1.8
PS = 1e-12
MV = 1e-3


# ----------------------------------------------------------------------------
# Search results
# ----------------------------------------------------------------------------

def search_result(flip, code=33, step=5.0 * MV, settled=0.9009, before_edge=0.9003):
    """One mid channel's printed search: flip code, DAC levels about the trim, brackets."""
    estimate = code + int(numpy.floor((0.9 - flip) / step + 0.5))
    levels = {name: settled + (estimate + shift - code) * step
              for shift, name in zip(slicer.NEIGHBOURS, slicer.NEIGHBOUR_NAMES)}
    flips = {estimate + shift: flip + (estimate + shift - code) * step for shift in slicer.NEIGHBOURS}
    trimmed = min(flips, key=lambda one: abs(flips[one] - 0.9))
    resolution = (slicer.INPUT_BELOW + slicer.INPUT_ABOVE) * VDD / slicer.DAC_STEPS / 2 ** slicer.INPUT_CYCLES
    return {"lo": code - 1, "hi": code, "vo": settled, "vk": before_edge, "cs": estimate,
            "il": flip - resolution / 2, "ih": flip + resolution / 2, "fl": flip, "ct": trimmed, "ft": flips[trimmed],
            "al": 0.0, "ah": 0.0, "aa": 0.0, "au": 0.0, **levels}


def test_trim_of_a_known_flip():
    found = slicer.trim(search_result(0.9012), VDD, "mid")
    assert found["code"] == 33
    assert found["trimmed"] == pytest.approx(1.2 * MV, abs=1e-9)
    assert found["untrimmed"] == pytest.approx(0.9 * MV, abs=1e-9)


def test_trim_keeps_the_sign_of_a_flip_below_the_target():
    found = slicer.trim(search_result(0.8988, before_edge=0.9003), VDD, "mid")
    assert found["code"] == 33
    assert found["trimmed"] == pytest.approx(-1.2 * MV, abs=1e-9)
    assert found["untrimmed"] == pytest.approx(-1.5 * MV, abs=1e-9)


def test_trim_moves_to_another_code():
    # the flip in operation lies two codes below the target at the searched code
    found = slicer.trim(search_result(0.8912), VDD, "mid")
    assert found["code"] == 35
    assert found["trimmed"] == pytest.approx(1.2 * MV, abs=1e-9)


def test_trim_refuses_a_code_that_is_not_the_nearest():
    result = search_result(0.9012)
    result["ct"], result["ft"] = 34, result["fl"] + 5 * MV
    with pytest.raises(slicer.BenchError):
        slicer.trim(result, VDD, "mid")


def test_trim_refuses_a_flip_at_the_edge_of_its_window():
    step = VDD / slicer.DAC_STEPS
    edge = 0.9 - slicer.INPUT_BELOW * step
    result = search_result(edge)
    result["il"] = edge
    with pytest.raises(slicer.BenchError):
        slicer.trim(result, VDD, "mid")


def test_trim_refuses_an_open_code_search():
    result = search_result(0.9012)
    result["lo"] = 30
    with pytest.raises(slicer.BenchError):
        slicer.trim(result, VDD, "mid")


def test_missing_search_result_fails():
    found = {f"{name}_mid": 0.0 for name in slicer.RESULTS if name != "fl"}
    with pytest.raises(slicer.BenchError):
        slicer.channel_results(found, "mid")


# ----------------------------------------------------------------------------
# Aperture
# ----------------------------------------------------------------------------

def aperture_result(flip, level):
    half = slicer.RAMP_SLOPE * slicer.APERTURE_HALF
    resolution = 2 * half / 2 ** slicer.APERTURE_CYCLES
    return {"fl": flip, "aa": level, "al": level - resolution / 2, "ah": level + resolution / 2}


def test_aperture_of_a_known_level():
    # 8 mV above the flip under a 0.4 mV/ps ramp samples 20 ps before the ramp's centre
    moment = slicer.aperture_after_edge(aperture_result(0.9, 0.908), "mid")
    assert moment == pytest.approx(slicer.RAMP_CENTRE - 20 * PS, abs=1e-15)


def test_aperture_with_the_level_below_the_flip_is_later():
    moment = slicer.aperture_after_edge(aperture_result(0.9, 0.892), "mid")
    assert moment == pytest.approx(slicer.RAMP_CENTRE + 20 * PS, abs=1e-15)


def test_aperture_refuses_a_bracket_at_the_window_edge():
    half = slicer.RAMP_SLOPE * slicer.APERTURE_HALF
    result = aperture_result(0.9, 0.9 + half)
    result["ah"] = 0.9 + half
    with pytest.raises(slicer.BenchError):
        slicer.aperture_after_edge(result, "mid")


def test_input_lag_of_a_delayed_ramp():
    cycle = slicer.INPUT_CYCLES
    time = numpy.arange(0, slicer.search_read(cycle) + 0.1e-9, 1 * PS)
    applied = 0.9
    node = applied + numpy.array([slicer.ramp_value(moment - 6 * PS, cycle) for moment in time])
    assert slicer.input_lag(time, node, applied, cycle) == pytest.approx(6 * PS, abs=0.05 * PS)


# ----------------------------------------------------------------------------
# Timing run
# ----------------------------------------------------------------------------

EDGE = 40 * PS
CLOCK_DELAY = 100 * PS
RESOLVE = {"small": 400 * PS, "big": 150 * PS}
CLKN_DELAY = 40 * PS
CLKP_DELAY = 80 * PS
SETTLE = 30 * PS


def ramp(time, changes, values):
    """Linear edges of EDGE centred on each change, from values[k] to values[k + 1]."""
    points, volts = [time[0]], [values[0]]
    for moment, before, after in zip(changes, values[:-1], values[1:]):
        if before != after:
            points += [moment - EDGE / 2, moment + EDGE / 2]
            volts += [before, after]
    points.append(time[-1])
    volts.append(values[-1])
    return numpy.interp(time, points, volts)


def timing_waves(late_s0=0.0, wrong=None):
    """Ideal waveforms of the timing run with known delays; wrong flips one decision."""
    time = numpy.arange(0, slicer.timing_stop(), 1 * PS)
    edges = [slicer.timing_edge(index) + CLOCK_DELAY for index in range(len(slicer.PATTERN))]
    rises = [edge for edge in edges]
    falls = [edge + slicer.PERIOD / 2 for edge in edges]
    changes = sorted(rises + falls)
    clock = [0.0] + [VDD if index % 2 == 0 else 0.0 for index in range(len(changes))]
    waves = {"v(clk)": ramp(time, changes, clock), "v(clkb)": VDD - ramp(time, changes, clock)}
    for channel in slicer.CHANNELS:
        bits = slicer.expected_decisions(VDD, channel)
        if wrong is not None:
            bits = bits[:wrong] + [1 - bits[wrong]] + bits[wrong + 1:]
        q_changes, q_values, s0_changes, s1_values = [], [1 - bits[0]], [], [0.0]
        for index, bit in enumerate(bits):
            size = "small" if "small" in slicer.PATTERN[index] else "big"
            moment = edges[index] + RESOLVE[size]
            q_changes.append(moment)
            q_values.append(VDD * bit)
            s0_changes.append(max(moment, falls[index]) + SETTLE + late_s0)
        q = ramp(time, q_changes, [VDD * (1 - bits[0])] + q_values[1:])
        s0 = VDD - ramp(time, s0_changes, [VDD * (1 - bits[0])] + q_values[1:])
        s1 = ramp(time, [edge + 50 * PS for edge in edges[1:]], [0.0] + [VDD * bit for bit in bits[:-1]])
        waves.update({
            f"v(in_{channel})": numpy.full(time.size, 0.9),
            f"v(vth_{channel})": 0.9 + 1 * MV * (numpy.sin(2 * numpy.pi * time / slicer.PERIOD) > 0),
            f"v(q_{channel})": q, f"v(qb_{channel})": VDD - q,
            f"v(xd_{channel}.s0)": s0, f"v(xd_{channel}.s1)": s1,
            f"v(xd_{channel}.clkn)": VDD - ramp(time, [c + CLKN_DELAY for c in changes], clock),
            f"v(xd_{channel}.clkp)": ramp(time, [c + CLKP_DELAY for c in changes], clock),
        })
    return time, waves


def test_timing_figures_of_known_waveforms():
    time, waves = timing_waves()
    figures = slicer.timing_figures(time, waves, VDD)
    for channel in slicer.CHANNELS:
        found = figures[channel]
        assert found["resolve"] == pytest.approx(RESOLVE["small"], abs=0.5 * PS)
        # s0 settles 30 ps after clk falls, half a period before the next clk rise
        assert found["setup"] == pytest.approx(slicer.PERIOD / 2 - SETTLE, abs=0.5 * PS)
        # q leaves its rail at 10 % of its 40 ps edge; clkp shuts the falling q's path
        assert found["hold"] == pytest.approx(RESOLVE["big"] - 0.4 * EDGE - CLKP_DELAY, abs=0.5 * PS)
        assert found["kickback"] == pytest.approx(1 * MV, abs=1e-9)


def test_late_capture_gives_a_negative_setup():
    time, waves = timing_waves(late_s0=slicer.PERIOD / 2)
    figures = slicer.timing_figures(time, waves, VDD)
    assert figures["mid"]["setup"] == pytest.approx(-SETTLE, abs=0.5 * PS)


def test_wrong_decision_fails():
    time, waves = timing_waves(wrong=2)
    with pytest.raises(slicer.BenchError):
        slicer.timing_figures(time, waves, VDD)


def test_missing_probe_fails():
    time, waves = timing_waves()
    del waves["v(xd_hi.s0)"]
    with pytest.raises(slicer.BenchError):
        slicer.timing_figures(time, waves, VDD)


def test_no_edge_in_the_window_fails():
    with pytest.raises(MeasureError):
        slicer.first_after([1e-9, 2e-9], 2.5e-9, 1e-9)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("0 1 0\n1e-12 1 1e-12\n")
    with pytest.raises(slicer.BenchError):
        slicer.read_waves(path, slicer.timing_probes())


# ----------------------------------------------------------------------------
# Banks and apertures
# ----------------------------------------------------------------------------

def test_slicer_p_takes_the_other_spine_in_each_bank():
    assert [slicer.pin(channel, 0) for channel in slicer.CHANNELS] == ["clkb", "clk", "clk"]
    assert [slicer.pin(channel, 1) for channel in slicer.CHANNELS] == ["clk", "clkb", "clkb"]


def test_each_spine_carries_the_lane_load_in_both_banks():
    # one slicer_p (23 um), two slicer_n (10 um) and three deser4 (2 um) a spine
    assert slicer.missing_gates(0, False) == {"clk": pytest.approx(29), "clkb": pytest.approx(26)}
    assert slicer.missing_gates(1, False) == {"clk": pytest.approx(26), "clkb": pytest.approx(29)}
    assert slicer.missing_gates(0, True) == {"clk": pytest.approx(23), "clkb": pytest.approx(26)}


def test_bank_one_has_no_timing_run():
    where = {"vdd": VDD, "header": pathlib.Path("h"), "netlist": pathlib.Path("n")}
    with pytest.raises(slicer.BenchError):
        slicer.deck(where, True, 1)
    assert "xs_lo in_lo vth_lo clk " in slicer.deck(where, False, 1)
    assert "xs_lo in_lo vth_lo clkb " in slicer.deck(where, False, 0)


def search_waves(edge_after, rising, lag):
    """clk crossing edge_after the last aperture cycle's edge, inputs lag behind the ramp."""
    last = slicer.INPUT_CYCLES + slicer.APERTURE_CYCLES - 1
    time = numpy.arange(slicer.search_edge(last) - 0.2e-9, slicer.search_read(last), 0.5 * PS)
    crossing = slicer.search_edge(last) + edge_after
    step = numpy.clip((time - crossing) / (40 * PS) + 0.5, 0, 1)
    clock = VDD * (step if rising else 1 - step)
    waves = {"v(clk)": clock, "v(clkb)": VDD - clock}
    for channel in slicer.CHANNELS:
        waves[f"v(in_{channel})"] = 0.9 + numpy.array([slicer.ramp_value(moment - lag, last) for moment in time])
    return time, waves


def bank_results(levels):
    return {channel: {**aperture_result(0.9, level), "au": 0.9} for channel, level in zip(slicer.CHANNELS, levels)}


def test_apertures_after_each_bank_edge():
    # levels 8, 0 and -4 mV from the flip sample 20 ps before, at and 10 ps after the ramp
    # centre, which the inputs reach 6 ps late; clk crosses 100 ps after the source edge
    results = bank_results([0.908, 0.9, 0.896])
    for bank, rising in ((0, True), (1, False)):
        time, waves = search_waves(100 * PS, rising, 6 * PS)
        found = slicer.bank_apertures(time, waves, results, VDD, bank)
        expected = slicer.RAMP_CENTRE + 6 * PS - 100 * PS + numpy.array([-20, 0, 10]) * PS
        assert [found[channel] for channel in slicer.CHANNELS] == pytest.approx(expected, abs=0.1 * PS)


def test_aperture_refuses_the_other_edge():
    results = bank_results([0.9, 0.9, 0.9])
    time, waves = search_waves(100 * PS, False, 0.0)
    with pytest.raises(MeasureError):
        slicer.bank_apertures(time, waves, results, VDD, 0)
    with pytest.raises(slicer.BenchError):
        slicer.bank_apertures(time, waves, results, VDD, 2)


def test_worst_spread_in_either_bank():
    narrow = {"lo": 10 * PS, "mid": 20 * PS, "hi": 15 * PS}
    wide = {"lo": 10 * PS, "mid": 50 * PS, "hi": -5 * PS}
    assert slicer.worst_spread({0: narrow, 1: wide}) == (pytest.approx(55 * PS), 1)
    assert slicer.worst_spread({0: wide, 1: narrow}) == (pytest.approx(55 * PS), 0)
    with pytest.raises(slicer.BenchError):
        slicer.worst_spread({0: wide})
    with pytest.raises(slicer.BenchError):
        slicer.worst_spread({0: wide, 1: {"lo": 0.0, "mid": 0.0}})
