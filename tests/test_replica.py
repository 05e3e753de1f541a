# ----------------------------------------------------------------------------
# test_replica.py    Comparator inputs and searches on hand-made replica tables
# ----------------------------------------------------------------------------

import numpy
import pytest

from rospam import replica

VDD = 1.8
TERM = 1 / 50.0              # termination conductance, Thevenin at vdd / 2
STEP = 1 / 150.0 / 40        # conductance of one code step
TRIM_A = 20e-6               # current of one trim step


def pull_up(code):
    """A linear segment that reaches 150 ohm at code 10.4."""
    return 1 / 150.0 + (code - 10.4) * STEP


def pull_down(code):
    return 1 / 150.0 + (code - 10.7) * STEP


def hand_made():
    grid = numpy.linspace(0.05 * VDD, 0.95 * VDD, 37)
    table = {"grid_v": grid.tolist(), "vdd": VDD, "half_v": VDD / 2, "ladder_ohm": 1e15,
             "tap_fractions": [1 / 3, 2 / 3], "zq_sink_a": {}, "zmid_sink_a": {}, "level_sink_a": {},
             "half_trim_sink_a": {"trim1": [0.0] * grid.size, "trim2": [0.0] * grid.size},
             "trim_sink_a": {"trim1": {}, "trim2": {}}}
    for code in range(32):
        up = (VDD - grid) * pull_up(code)
        down = grid * pull_down(code)
        term = (grid - VDD / 2) * TERM
        table["zq_sink_a"][str(code)] = (-up).tolist()
        table["zmid_sink_a"][str(code)] = (down - up).tolist()
        table["level_sink_a"][str(code)] = {"0": (3 * down + term).tolist(), "3": (term - 3 * up).tolist()}
    for trim in range(-7, 8):
        for name in ("trim1", "trim2"):
            table["trim_sink_a"][name][str(trim)] = [-trim * TRIM_A] * grid.size
    return table


def level_one(zpu, zpd, trim):
    up, down = pull_up(zpu), pull_down(zpd)
    return (VDD * up + VDD / 2 * TERM + trim * TRIM_A) / (up + 2 * down + TERM)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_pull_up_against_the_reference():
    table = hand_made()
    for code in (4, 10, 23):
        resistance = 1 / pull_up(code)
        expected = VDD / 2 - VDD * 150 / (resistance + 150)
        assert replica.compare_volts(table, 0, code, 0, 0, 0) == pytest.approx(expected, abs=1e-7)


def test_pull_down_against_the_pull_up():
    table = hand_made()
    expected = VDD * pull_up(12) / (pull_up(12) + pull_down(7)) - VDD / 2
    assert replica.compare_volts(table, 1, 12, 7, 0, 0) == pytest.approx(expected, abs=1e-7)


def test_level_one_against_its_tap():
    table = hand_made()
    zpu, zpd, trim = 11, 9, 3
    low = VDD / 2 * TERM / (3 * pull_down(zpd) + TERM)
    high = (3 * VDD * pull_up(zpu) + VDD / 2 * TERM) / (3 * pull_up(zpu) + TERM)
    expected = low + (high - low) / 3 - level_one(zpu, zpd, trim)
    assert replica.compare_volts(table, 2, zpu, zpd, trim, 0) == pytest.approx(expected, abs=1e-7)


# ----------------------------------------------------------------------------
# Signs and searches
# ----------------------------------------------------------------------------

def test_a_code_too_high_says_lower():
    table = hand_made()
    assert replica.compare_volts(table, 0, 11, 12, 0, 0) < 0
    assert replica.compare_volts(table, 0, 10, 12, 0, 0) > 0
    assert replica.compare_volts(table, 1, 11, 12, 0, 0) < 0
    assert replica.compare_volts(table, 1, 11, 11, 0, 0) > 0
    for cal_sel in (2, 3):
        trims = [replica.compare_volts(table, cal_sel, 11, 12, trim, trim) for trim in range(-7, 8)]
        assert numpy.all(numpy.diff(trims) < 0)
        assert trims[0] > 0 > trims[-1]
    volts = replica.compare_volts(table, 0, 11, 12, 0, 0)
    assert replica.reads_lower(volts, swap=0, offset_v=0.0)
    assert not replica.reads_lower(-volts, swap=0, offset_v=0.0)
    assert replica.reads_lower(volts, swap=1, offset_v=0.0)


def test_swap_average_takes_out_an_offset():
    table = hand_made()
    codes, found = replica.calibrate(table)
    assert found and (codes["zpu"], codes["zpd"]) == (11, 12)
    plain, _ = replica.calibrate(table, offset_v=0.03, swap_average=False)
    averaged, _ = replica.calibrate(table, offset_v=0.03, swap_average=True)
    assert abs(plain["zpu"] - codes["zpu"]) >= 2
    assert abs(averaged["zpu"] - codes["zpu"]) <= 1


# ----------------------------------------------------------------------------
# Missing entries
# ----------------------------------------------------------------------------

def test_a_missing_entry_fails():
    table = hand_made()
    del table["zq_sink_a"]["12"]
    with pytest.raises(replica.ReplicaError):
        replica.compare_volts(table, 0, 12, 10, 0, 0)
    table = hand_made()
    del table["trim_sink_a"]["trim2"]["-4"]
    with pytest.raises(replica.ReplicaError):
        replica.compare_volts(table, 3, 10, 10, 0, -4)
    with pytest.raises(replica.ReplicaError):
        replica.compare_volts(hand_made(), 0, 32, 10, 0, 0)
