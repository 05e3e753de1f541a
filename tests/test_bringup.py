# ----------------------------------------------------------------------------
# test_bringup.py    Pulse fit and edge phases of the bring-up bench
# ----------------------------------------------------------------------------

import json
import pathlib

import numpy
import pytest

from rospam import bringup, measure, model

UI = bringup.UI
ORIGIN = 2e-9
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def waveform(symbols, pulse, steps, baseline, step=1e-12):
    """v = baseline + sum s(x_k) p(t - origin - k UI) on a fine grid."""
    time = numpy.arange(0, ORIGIN + (len(symbols) + 2) * UI, step)
    grid = numpy.arange(len(pulse)) * bringup.STEP
    volts = numpy.full(time.shape, baseline)
    levels = numpy.array([0.0] + list(steps))
    for index, symbol in enumerate(symbols):
        volts += levels[symbol] * numpy.interp(time - ORIGIN - index * UI, grid, pulse, left=0, right=0)
    return time, volts


def known_pulse():
    """A smooth pulse whose top sits 3 UI after its launch, with a post-cursor tail."""
    grid = numpy.arange(bringup.TAPS * int(round(UI / bringup.STEP))) * bringup.STEP
    centre = 3.2 * UI
    return 0.24 * numpy.exp(-((grid - centre) / (0.45 * UI)) ** 4) + 0.02 * numpy.exp(-(grid - centre) / UI) * (grid > centre)


def test_fit_recovers_a_known_pulse_and_level_steps():
    pulse = known_pulse()
    symbols = bringup.front_pattern()
    time, volts = waveform(symbols, pulse, [1.05, 2.1, 3.0], 0.47)
    baseline, steps, fitted, residual = bringup.fit_pulse(time, volts, symbols, ORIGIN)
    assert baseline == pytest.approx(0.47, abs=2e-3)
    assert steps == pytest.approx([1.05, 2.1, 3.0], abs=0.02)
    assert numpy.max(numpy.abs(numpy.array(fitted) - pulse)) < 3e-3
    assert residual < 5e-3


def test_fit_scales_with_the_swing_and_sees_a_late_pulse():
    pulse = known_pulse()
    symbols = bringup.front_pattern()
    time, volts = waveform(symbols, 2 * pulse, [1.0, 2.0, 3.0], 0.5)
    _, _, fitted, _ = bringup.fit_pulse(time, volts, symbols, ORIGIN)
    assert max(fitted) == pytest.approx(2 * max(pulse), rel=0.02)
    late = numpy.roll(pulse, int(round(UI / bringup.STEP)))
    time, volts = waveform(symbols, late, [1.0, 2.0, 3.0], 0.5)
    _, _, fitted, _ = bringup.fit_pulse(time, volts, symbols, ORIGIN)
    assert numpy.argmax(fitted) - numpy.argmax(pulse) == pytest.approx(UI / bringup.STEP, abs=2)


def square(time, first_edge, period, vdd=1.8, duty=0.5):
    phase = numpy.mod(time - first_edge, period)
    return numpy.where((time >= first_edge) & (phase < duty * period), vdd, 0.0)


def test_clock_phases_of_rising_and_falling_edges():
    time = numpy.arange(0, 30e-9, 2e-12)
    clock = square(time, ORIGIN + 0.3 * UI, 2 * UI, duty=0.48)
    rise = bringup.clock_phase_of(time, clock, 1.8, ORIGIN, True, 5e-9)
    fall = bringup.clock_phase_of(time, clock, 1.8, ORIGIN, False, 5e-9)
    assert rise == pytest.approx(0.3 * UI, abs=2e-12)
    assert fall == pytest.approx(0.3 * UI + 0.96 * UI, abs=2e-12)
    with pytest.raises(bringup.BringupError):
        bringup.clock_phase_of(time, numpy.zeros(time.shape), 1.8, ORIGIN, True, 5e-9)


def test_pad_phase_and_the_aggressor_delay_that_meets_it():
    time = numpy.arange(0, 30e-9, 2e-12)
    pad = 0.5 + 0.3 * square(time, ORIGIN + 0.42 * UI, 2 * UI)
    phase = bringup.pad_phase(time, pad, ORIGIN, 5e-9)
    assert phase == pytest.approx(0.42 * UI, abs=2e-12)
    for lag in (18e-12, -7e-12):
        delay = bringup.aggressor_delay({"aggressor_delay_ns": 1.962, "aggressor_pad_lag_ns": lag * 1e9}, phase)
        assert 1.962e-9 <= delay < 1.962e-9 + UI
        crossing = delay + lag
        assert numpy.mod(crossing - phase + UI / 2, UI) - UI / 2 == pytest.approx(0, abs=1e-15)
    with pytest.raises(KeyError):
        bringup.aggressor_delay({"aggressor_delay_ns": 1.962}, phase)
    with pytest.raises(bringup.BringupError):
        bringup.pad_phase(time, numpy.full(time.shape, 0.5), ORIGIN, 5e-9)


def test_dac_lines_from_the_two_ends_of_the_code():
    time = numpy.arange(0, 10e-9, 1e-11)
    table = {}
    for name, low in (("l", 0.44), ("m", 0.74), ("h", 1.04)):
        table[f"v(xrxd.v{name}0)"] = numpy.full(time.shape, low)
        table[f"v(xrxd.v{name}1)"] = numpy.full(time.shape, low + 63 * 0.005)
    found = bringup.dac_lines(table, time, 1e-9)
    assert found["mid"]["offset_v"][0] == pytest.approx(0.74)
    assert found["mid"]["step_v"][1] == pytest.approx(0.005)
    table["v(xrxd.vh1)"] = numpy.full(time.shape, 1.04 - 63 * 0.005)
    assert bringup.dac_lines(table, time, 1e-9)["high"]["step_v"][0] < 0
    del table["v(xrxd.vl0)"]
    with pytest.raises(KeyError):
        bringup.dac_lines(table, time, 1e-9)


# ----------------------------------------------------------------------------
# TX slot errors and measured terms
# ----------------------------------------------------------------------------

def tx_pad(errors, latency=180e-12, edge=40e-12, step=1e-12):
    """The tx bench's pattern at the pad, each symbol's transition late by its slot's error."""
    symbols = bringup.bench_module("tx").pattern(bringup.TX_WORDS)
    ideal = ORIGIN + UI * numpy.arange(len(symbols))
    levels = 0.3 + 0.1 * symbols
    points, volts = [0.0], [levels[0]]
    for index in range(1, len(symbols)):
        if symbols[index] != symbols[index - 1]:
            centre = ideal[index] + latency + errors[index % 4]
            points += [centre - edge / 2, centre + edge / 2]
            volts += [levels[index - 1], levels[index]]
    time = numpy.arange(0, ideal[-1] + 2 * UI, step)
    return time, numpy.interp(time, points, volts), symbols, ideal


@pytest.mark.parametrize("errors", [[3e-12, -1e-12, 0.0, -2e-12], [-2e-12, 0.0, 3e-12, -1e-12]])
def test_slot_errors_of_a_known_pad(errors):
    time, pad, symbols, ideal = tx_pad(errors)
    delays, indices, classes = bringup.pad_delays(time, pad, symbols, ideal)
    found = bringup.slot_offsets(delays, numpy.mod(indices, 4), classes)
    assert found == pytest.approx(numpy.array(errors) - numpy.mean(errors), abs=0.05e-12)
    assert {(1, 2), (2, 1), (0, 1), (3, 2)} <= set(classes)


def test_slot_errors_refuse_a_missing_slot_and_a_flat_pad():
    time, pad, symbols, ideal = tx_pad([0.0] * 4)
    delays, indices, classes = bringup.pad_delays(time, pad, symbols, ideal)
    slots = numpy.mod(indices, 4)
    keep = ~((slots == 2) & numpy.array([item == (0, 1) for item in classes]))
    with pytest.raises(bringup.BringupError):
        bringup.slot_offsets(numpy.array(delays)[keep], slots[keep], [item for item, kept in zip(classes, keep) if kept])
    with pytest.raises(bringup.BringupError):
        bringup.slot_offsets(delays[:-1], slots, classes)
    with pytest.raises(measure.MeasureError):
        bringup.pad_delays(time, numpy.full(time.shape, 0.45), symbols, ideal)


def test_term_figures_name_each_bank_and_slot():
    params = {"clock": {"aperture_s": {name: [10e-12 * index, 10e-12 * index + 1e-12]
                                       for index, name in enumerate(("low", "mid", "high"))}},
              "thresholds": {"slicer_offset_v": {name: [1e-3, -2e-3] for name in ("low", "mid", "high")}},
              "tx": {"slot_error_s": [1e-12, -1e-12, 2e-12, -2e-12], "ffe_weight": [0.03, 0.06, 0.1]}}
    figures = bringup.term_figures(params)
    assert figures["aperture_mid1_ps"] == pytest.approx(11.0)
    assert figures["aperture_high0_ps"] == pytest.approx(20.0)
    assert figures["slicer_offset_low1_mv"] == pytest.approx(-2.0)
    assert figures["slot_error_2_ps"] == pytest.approx(2.0)
    assert figures["ffe_weight_3"] == pytest.approx(0.1)
    del params["tx"]["slot_error_s"]
    with pytest.raises(KeyError):
        bringup.term_figures(params)


class ModelTrainer:
    """Stands in for the logic's trainer: the model's own best code, late by one delay code."""

    def __init__(self):
        self.calls = []
        self.limits = []

    def train(self, params, ffe_max=0):
        self.calls.append(params)
        self.limits.append(ffe_max)
        launches = params.get("aggressor_phases_s", (0.0, 0.0))
        trained = model.eye_estimate(params, aggressor_phases_s=launches)["trained"]
        return {"ck_sel": trained["ck_sel"], "dly": min(trained["dly"] + 1, 31), "bank_swap": 0, "ffe": 0,
                "flags": {"timeout": 0}}


def test_trained_margins_take_the_worse_run_at_each_runs_own_point():
    with open(CASES / "corner_tt.json") as handle:
        params = json.load(handle)
    aligned = ModelTrainer().train(params)
    trainer = ModelTrainer()
    figures, skewed = bringup.trained_margins(params, aligned, trainer)

    # the second training sees the worst pair of the window and skips calibration
    worst = model.worst_phases(params)
    assert len(trainer.calls) == 1 and "replica" not in trainer.calls[0]
    assert trainer.limits == [bringup.ffe_limit()]
    assert trainer.calls[0]["aggressor_phases_s"] == worst["aggressor_phases_s"]
    assert [figures["aggressor1_phase_ps"], figures["aggressor2_phase_ps"]] == pytest.approx(
        [phase * 1e12 for phase in worst["aggressor_phases_s"]])
    assert figures["model_margin_worst_ui"] == pytest.approx(worst["margin_ui"], abs=1e-12)

    sides = {}
    for name, found, launches in (("aligned", aligned, (0.0, 0.0)), ("worst", skewed, worst["aggressor_phases_s"])):
        sides[name] = model.margins(params, found, aggressor_phases_s=launches)
        assert (figures[f"margin_{name}_left_ui"], figures[f"margin_{name}_right_ui"]) == pytest.approx(sides[name])
    assert figures["margin_left_ui"] == min(sides["aligned"][0], sides["worst"][0])
    assert figures["margin_right_ui"] == min(sides["aligned"][1], sides["worst"][1])
    losses = [figures["model_margin_aligned_ui"] - min(sides["aligned"]), worst["margin_ui"] - min(sides["worst"])]
    assert figures["training_loss_ui"] == pytest.approx(max(losses), abs=1e-12)
    assert min(losses) > 0
    assert figures["stress_margin_ui"] < figures["model_margin_worst_ui"]


def smoothed(shape, width):
    """A linear pad: the shape through a Gaussian of the given width in grid points."""
    taps = numpy.exp(-0.5 * (numpy.arange(-4 * width, 4 * width + 1) / width) ** 2)
    padded = numpy.concatenate([numpy.zeros(4 * width), shape, numpy.ones(4 * width)])
    return numpy.convolve(padded, taps / taps.sum(), mode="valid")


def test_corrected_source_gives_the_wanted_pad_edge():
    grid = numpy.arange(-250, 251) * 1e-12
    source = numpy.clip((grid + 40e-12) / 80e-12, 0, 1)
    target = numpy.clip((grid + 15e-12) / 30e-12, 0, 1)
    width = 8
    given, wanted = smoothed(source, width), smoothed(target, width)
    found = bringup.corrected(source, wanted, given)
    assert found[0] == 0 and found[-1] == 1
    assert numpy.max(numpy.abs(smoothed(found, width) - wanted)) < 0.02
    assert measure.shape_time(grid, smoothed(found, width)) == pytest.approx(measure.shape_time(grid, wanted), rel=0.03)
    # the source must be steeper than the one that gave the slow pad edge
    assert measure.shape_time(grid, found) < 0.6 * measure.shape_time(grid, source)


def test_channel_decks_drive_the_aggressors_through_kit_poly():
    where = {"vdd": 1.71, "header": pathlib.Path("header.spice"), "netlist": pathlib.Path("cells.spice")}
    edges = {"rising": [[-20e-12, 0.0, 20e-12], [0.0, 0.5, 1.0]], "falling": [[-10e-12, 0.0, 10e-12], [0.0, 0.5, 1.0]]}
    text = bringup.fext_deck(where, 2, edges)
    assert "va1 agg1_s 0 dc 0" in text
    source = next(line for line in text.splitlines() if line.startswith("va2 "))
    assert "0.98000n 0.0000" in source and "1.00000n 0.2850" in source and "1.51000n 0.0000" in source
    assert "xra2 agg2_s txa2 sky130_fd_pr__res_generic_po" in text
    assert "wrdata fext.txt v(rxpad)" in text
    deck = bringup.edge_deck(where, edges)
    assert "wrdata edges.txt v(txa1)" in deck and "va2 agg2_s 0 dc 0" in deck


def test_shape_miss_of_a_ringing_edge():
    grid = numpy.arange(-250, 251) * 1e-12
    edge = numpy.clip((grid + 25e-12) / 50e-12, 0, 1)
    ringing = edge - 0.2 * numpy.exp(-((grid + 75e-12) / 15e-12) ** 2)
    victim = {"grid_s": grid, "shape": edge}
    assert bringup.shape_miss(victim, {"grid_s": grid, "shape": edge}) == 0
    assert bringup.shape_miss(victim, {"grid_s": grid, "shape": ringing}) == pytest.approx(0.2, abs=1e-3)
    assert bringup.shape_miss({"grid_s": grid, "shape": ringing}, victim) == pytest.approx(0.2, abs=1e-3)
    late = {"grid_s": grid + 10e-12, "shape": edge}
    assert bringup.shape_miss(victim, late) == pytest.approx(0.2, abs=1e-3)


def test_plots_need_a_readable_set(tmp_path):
    with pytest.raises(SystemExit):
        bringup.main(["plots"])
    assert bringup.main(["plots", "--set", str(tmp_path / "missing.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"corner\": ")
    assert bringup.main(["plots", "--set", str(garbled)]) == 1


def test_replica_search_reads_cal_cmp_with_the_logic_offset(monkeypatch):
    # At ff a 29 uV offset moves trim1 by one code; a search at zero offset disagreed
    # with the logic there and the whole set was made twice.
    tables = {"offset_v": 2.93e-5}
    logic_codes = {"zpu": 6, "zpd": 3, "trim1": 0, "trim2": 0}
    asked, made = [], []

    def calibrate(replica_tables, offset_v=0.0, **_):
        asked.append(offset_v)
        return (dict(logic_codes) if offset_v == tables["offset_v"] else dict(logic_codes, trim1=1)), True

    class Logic:
        @staticmethod
        def train(params, ffe_max):
            return dict(logic_codes, ck_sel=0, dly=19, bank_swap=0, ffe=3, flags={"timeout": 0},
                        thresholds={name: [31, 31] for name in ("low", "mid", "high")})

    monkeypatch.setattr(bringup.replica, "tables", lambda where: tables)
    monkeypatch.setattr(bringup.replica, "calibrate", calibrate)
    monkeypatch.setattr(bringup.replica, "driver", lambda where, codes: dict.fromkeys(
        ("zout_pu_ohm", "zout_pd_ohm", "rlm", "rlm_untrimmed"), 1.0))
    monkeypatch.setattr(bringup, "bench_module", lambda name: Logic)
    monkeypatch.setattr(bringup, "characterise", lambda where, codes, timing: (made.append(codes) or {"edge_figures": {},
                        "aggressor_pad_lag_s": 0.0}, 1.0))
    monkeypatch.setattr(bringup, "trained_margins", lambda params, found, logic: ({}, {"flags": {"timeout": 0}}))
    monkeypatch.setattr(bringup.model, "ffe_weight", lambda params, code: 0.0)
    _, codes, _, _ = bringup.run({}, {})
    assert codes["trim1"] == 0
    assert asked == [tables["offset_v"]]
    assert len(made) == 1 and made[0]["trim1"] == 0
