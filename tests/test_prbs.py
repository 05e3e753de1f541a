# ----------------------------------------------------------------------------
# test_prbs.py    PRBS7 and the Gray map
# ----------------------------------------------------------------------------

import numpy
import pytest

from rospam import prbs


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(3 * prbs.PERIOD)
    assert (bits[:127] == bits[127:254]).all()
    assert bits[:127].sum() == 64
    assert not (bits[:126] == bits[1:127]).all()


def test_gray_map_round_trip():
    assert list(prbs.symbols([0, 0, 0, 1, 1, 1, 1, 0])) == [0, 1, 2, 3]
    levels = numpy.array([3, 0, 2, 1, 1, 3])
    assert (prbs.symbols(prbs.bits_of(levels)) == levels).all()


def test_slicer_decisions_decode_to_bits():
    levels = numpy.array([0, 1, 2, 3, 2, 0])
    low, mid, high = prbs.thermometer(levels).T
    assert list(prbs.decode(low, mid, high)) == list(prbs.bits_of(levels))


def test_refuses_bad_input():
    with pytest.raises(ValueError):
        prbs.prbs7(10, state=0)
    with pytest.raises(ValueError):
        prbs.symbols([0, 1, 1])
    with pytest.raises(ValueError):
        prbs.bits_of([4])
    with pytest.raises(ValueError):
        prbs.decode([0, 1], [0], [1, 1])
