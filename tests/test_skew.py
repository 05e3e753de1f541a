# ----------------------------------------------------------------------------
# test_skew.py    Pad, phase-run and package skew of neighbouring DQs
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import skew  # noqa: E402
from rospam import lane  # noqa: E402
from rospam.measure import MeasureError  # noqa: E402

PS      = 1e-12
UI      = skew.UI
START   = 3e-9
LATENCY = 2.1e-9
EDGE    = 60e-12


def pad(symbols, lags=None, delay_of=None, held=None):
    """PAM4 pad with linear edges, each after its ideal launch by LATENCY and its lag.

    lags maps a symbol index to an extra delay, delay_of a (before, after) pair to one;
    held keeps the level of the symbol before it, so that edge is lost.
    """
    symbols = numpy.asarray(symbols, dtype=int).copy()
    if held is not None:
        symbols[held] = symbols[held - 1]
    ideal = START + UI * numpy.arange(len(symbols))
    time = numpy.arange(0, ideal[-1] + LATENCY + 2e-9, 1e-12)
    levels = 0.45 + 0.3 * symbols
    points, volts = [0.0], [levels[0]]
    for index in range(1, len(symbols)):
        if symbols[index] == symbols[index - 1]:
            continue
        moment = ideal[index] + LATENCY + (lags or {}).get(index, 0.0)
        moment += (delay_of or {}).get((symbols[index - 1], symbols[index]), 0.0)
        points += [moment - EDGE / 2, moment + EDGE / 2]
        volts += [levels[index - 1], levels[index]]
    points.append(time[-1])
    volts.append(levels[-1])
    return time, numpy.interp(time, points, volts), ideal


# ----------------------------------------------------------------------------
# Pad skew
# ----------------------------------------------------------------------------

def test_a_known_skew_is_recovered_with_its_sign():
    lags = {index: (7.3 * PS if index % 4 == 2 else -3.0 * PS) for index in range(len(skew.SYMBOLS))}
    time, victim, ideal = pad(skew.SYMBOLS)
    _, neighbour, _ = pad(skew.SYMBOLS, lags)
    worst, rows = skew.pad_skew(time, victim, neighbour, skew.SYMBOLS, skew.SYMBOLS, ideal)
    assert worst == pytest.approx(-7.3 * PS, abs=1 * PS)
    assert len(rows) == numpy.count_nonzero(numpy.diff(skew.SYMBOLS))


def test_a_swapped_pair_gives_the_same_magnitude():
    lags = {index: 4.0 * PS * (index % 4) for index in range(len(skew.SYMBOLS))}
    time, victim, ideal = pad(skew.SYMBOLS)
    _, neighbour, _ = pad(skew.SYMBOLS, lags)
    forward, _ = skew.pad_skew(time, victim, neighbour, skew.SYMBOLS, skew.SYMBOLS, ideal)
    backward, _ = skew.pad_skew(time, neighbour, victim, skew.SYMBOLS, skew.SYMBOLS, ideal)
    assert forward == pytest.approx(-12.0 * PS, abs=1 * PS)
    assert backward == pytest.approx(-forward, abs=0.1 * PS)


def test_one_late_edge_sets_the_worst():
    time, victim, ideal = pad(skew.SYMBOLS)
    _, neighbour, _ = pad(skew.SYMBOLS, {13: 21.0 * PS, 20: -9.0 * PS})
    worst, _ = skew.pad_skew(time, victim, neighbour, skew.SYMBOLS, skew.SYMBOLS, ideal)
    assert worst == pytest.approx(-21.0 * PS, abs=1 * PS)


def test_a_pattern_difference_is_not_skew():
    # The full swings are 15 ps later on both pads; the neighbour's other pattern turns
    # some of its single steps into full swings, which a comparison by time alone
    # would take for skew.
    other = skew.SYMBOLS.copy()
    other[9:14] = [0, 3, 0, 3, 0]
    slower = {(0, 3): 15 * PS, (3, 0): 15 * PS}
    time, victim, ideal = pad(skew.SYMBOLS, delay_of=slower)
    _, neighbour, _ = pad(other, delay_of=slower)
    worst, rows = skew.pad_skew(time, victim, neighbour, skew.SYMBOLS, other, ideal)
    assert worst == pytest.approx(0.0, abs=0.1 * PS)
    alike = [index for index in range(1, len(other)) if skew.SYMBOLS[index - 1] != skew.SYMBOLS[index]
             and (skew.SYMBOLS[index - 1], skew.SYMBOLS[index]) == (other[index - 1], other[index])]
    assert [index for index, _, _ in rows] == alike
    assert len(alike) < numpy.count_nonzero(numpy.diff(skew.SYMBOLS))


def test_a_missing_edge_fails():
    time, victim, ideal = pad(skew.SYMBOLS)
    _, neighbour, _ = pad(skew.SYMBOLS, held=14)
    with pytest.raises(MeasureError):
        skew.pad_skew(time, victim, neighbour, skew.SYMBOLS, skew.SYMBOLS, ideal)


def test_slots_without_a_compared_edge_fail():
    symbols = numpy.array([0, 1, 2, 2, 2, 3, 0, 0] * 4)
    time, victim, ideal = pad(symbols)
    with pytest.raises(MeasureError):
        skew.pad_skew(time, victim, victim, symbols, symbols, ideal)


def test_a_garbled_table_fails(tmp_path):
    time, victim, ideal = pad(skew.SYMBOLS)
    broken = victim.copy()
    broken[len(broken) // 2] = numpy.nan
    with pytest.raises(MeasureError):
        skew.pad_skew(time, victim, broken, skew.SYMBOLS, skew.SYMBOLS, ideal)
    with pytest.raises(MeasureError):
        skew.pad_skew(time, victim, victim[:-5], skew.SYMBOLS, skew.SYMBOLS, ideal)
    with pytest.raises(MeasureError):
        skew.column({"v(txpad)": victim}, skew.NEIGHBOUR_PAD)

    path = tmp_path / "skew.txt"
    path.write_text("time v(txpad) v(txpadn)\n0 0.1 0.2\n1e-12 0.1\n")
    with pytest.raises((MeasureError, ValueError)):
        lane.read_table(path, [skew.VICTIM_PAD, skew.NEIGHBOUR_PAD])
    path.write_text("time v(txpad)\n0 0.1\n1e-12 0.1\n")
    with pytest.raises(MeasureError):
        lane.read_table(path, [skew.VICTIM_PAD, skew.NEIGHBOUR_PAD])


# ----------------------------------------------------------------------------
# Slices on the byte's phases
# ----------------------------------------------------------------------------

def test_the_slice_takes_its_phases_at_the_far_ends():
    ports, own, shared = skew.split_slice(skew.TX_DQ.read_text())
    lines, slice_ports = skew.slice_subcircuit(ports, own)
    assert [words[0] for words in shared].count("xphase") == 1
    assert slice_ports[-4:] == skew.FAR_ENDS
    assert not {"ck0", "p0", "p180", "sel[0]"} & set(slice_ports)
    assert lines[0].startswith(".subckt tx_dq_slice") and lines[-1] == ".ends tx_dq_slice"


def test_a_slice_line_on_the_near_end_fails():
    text = skew.TX_DQ.read_text().replace("xserm dm[7]", "xserm p90_1 dm[6]", 1)
    with pytest.raises(ValueError):
        skew.split_slice(text)


# ----------------------------------------------------------------------------
# Phase run
# ----------------------------------------------------------------------------

def taps(steps, missing=None):
    """Clocks along a run, each tap later than the one before by its step."""
    time = numpy.arange(0, 12e-9, 1e-12)
    waves, delay = [], 0.0
    for index in range(len(steps) + 1):
        if index:
            delay += steps[index - 1]
        phase = numpy.mod(time - 1e-9 - delay, 2e-9)
        wave = numpy.clip((numpy.minimum(phase, 2e-9 - phase) - 0.5e-9) / 100e-12 + 0.5, 0, 1) * 1.8
        if index == missing:
            wave[(time > 6e-9) & (time < 7.5e-9)] = 0.0
        waves.append(wave)
    return time, waves


def test_the_worst_adjacent_taps_are_found():
    steps = [9.0 * PS, 6.0 * PS, 4.0 * PS, 2.0 * PS]
    time, waves = taps(steps)
    worst, where = skew.tap_skew(time, waves, 0.9, 2e-9, 11e-9)
    assert worst == pytest.approx(9.0 * PS, abs=0.1 * PS)
    assert where == 0
    worst, where = skew.tap_skew(time, waves[::-1], 0.9, 2e-9, 11e-9)
    assert worst == pytest.approx(-9.0 * PS, abs=0.1 * PS)
    assert where == 3


def test_a_tap_missing_a_pulse_fails():
    time, waves = taps([5.0 * PS] * 3, missing=2)
    with pytest.raises(MeasureError):
        skew.tap_skew(time, waves, 0.9, 2e-9, 11e-9)
    with pytest.raises(MeasureError):
        skew.tap_skew(time, waves[:1], 0.9, 2e-9, 11e-9)


# ----------------------------------------------------------------------------
# Package
# ----------------------------------------------------------------------------

def test_spice_numbers():
    assert skew.spice_number("780.7p") == pytest.approx(780.7e-12)
    assert skew.spice_number("6.483e+05") == pytest.approx(6.483e5)
    assert skew.spice_number("2Meg") == pytest.approx(2e6)
    assert skew.spice_number("9.5731f") == pytest.approx(9.5731e-15)
    with pytest.raises(ValueError):
        skew.spice_number("{rdc}")


def lossless(**changes):
    parameters = {"rdc": 0.0, "lext": 400e-12, "cg_inner": 140e-15, "cm": 10e-15}
    for k in range(4):
        parameters.update({f"rs{k}": 0.0, f"ls{k}": 1e-12, f"rd{k}": 1e30, f"cd{k}": 1e-15})
    return dict(parameters, **changes)


def test_a_lossless_line_has_the_delay_of_its_l_and_c():
    expected = numpy.sqrt(400e-12 * 160e-15)
    assert skew.delay_per_mm(lossless(), 1e9) == pytest.approx(expected, rel=1e-6)
    assert skew.delay_per_mm(lossless(lext=1600e-12), 1e9) == pytest.approx(2 * expected, rel=1e-6)
    parameters = lossless()
    del parameters["cm"]
    with pytest.raises(ValueError):
        skew.delay_per_mm(parameters, 1e9)


def test_the_package_section_is_read_whole():
    parameters = skew.section_parameters(skew.PACKAGE.read_text())
    assert parameters["lext"] == pytest.approx(250e-12)
    assert 5 * PS < skew.delay_per_mm(parameters, skew.NYQUIST) < 15 * PS
    with pytest.raises(ValueError):
        skew.section_parameters(".subckt other a b\n.param x=1\n.ends\n")
