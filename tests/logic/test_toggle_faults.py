# ----------------------------------------------------------------------------
# test_toggle_faults.py    Neighbour toggling logged during the fine scans
# ----------------------------------------------------------------------------

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent.parent)]

import driver  # noqa: E402

ODD = 0xAAAA
EVEN = 0x5555


def test_other_parity_passes():
    assert driver.toggle_faults([(10, 2, ODD), (11, 2, ODD), (40, 3, EVEN)]) == []


def test_own_parity_fails():
    assert len(driver.toggle_faults([(10, 2, EVEN), (40, 3, ODD)])) == 2


def test_part_of_a_parity_fails():
    assert len(driver.toggle_faults([(10, 2, ODD & ~0x0008)])) == 1


def test_toggling_outside_training_fails():
    assert len(driver.toggle_faults([(10, None, ODD)])) == 1


def test_both_parities_fail():
    assert len(driver.toggle_faults([(10, 1, 0xFFFF)])) == 1
