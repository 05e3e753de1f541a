# ----------------------------------------------------------------------------
# test_margin_loss.py    Margin lost at a trained point against the model's best
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent.parent)]

import driver  # noqa: E402
from rospam import model  # noqa: E402

CASE = HERE.parent / "cases" / "lopsided_tt.json"


@pytest.fixture(scope="module")
def params():
    return model.load(CASE)


@pytest.fixture(scope="module")
def best(params):
    return model.eye_estimate(params, aggressor_phases_s=(driver.ALIGNED_PHASE_S, driver.ALIGNED_PHASE_S))["trained"]


def test_best_point_loses_nothing(params, best):
    loss, margins, found = driver.margin_loss(params, best)
    assert loss == 0.0
    assert (found["ck_sel"], found["dly"]) == (best["ck_sel"], best["dly"])
    assert min(margins) > 0.05


def test_points_either_side_lose_their_own_margin(params, best):
    top = min(model.margins(params, best, aggressor_phases_s=(0.0, 0.0)))
    for step in (-2, 2):
        point = dict(best, dly=best["dly"] + step)
        loss, margins, _ = driver.margin_loss(params, point)
        assert loss == pytest.approx(top - min(margins))
        assert loss > 0.04
    early = driver.margin_loss(params, dict(best, dly=best["dly"] - 2))[1]
    late = driver.margin_loss(params, dict(best, dly=best["dly"] + 2))[1]
    assert early[0] < early[1] and late[0] > late[1]


def test_point_without_a_delay_code_fails(params, best):
    with pytest.raises(model.ModelError):
        driver.margin_loss(params, {"ck_sel": best["ck_sel"]})
