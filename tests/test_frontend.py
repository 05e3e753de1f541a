# ----------------------------------------------------------------------------
# test_frontend.py    Model front end of the logic bench
# ----------------------------------------------------------------------------

import copy
import json
import pathlib

import numpy
import pytest

from rospam import frontend, model, prbs

PARAMS = pathlib.Path(__file__).resolve().parent / "cases" / "corner_tt.json"


def parameter_set():
    with open(PARAMS) as handle:
        return json.load(handle)


def words_of(levels):
    """Levels (dqs, 8 k) to TX msb and lsb words (dqs, k)."""
    pairs = numpy.array([[prbs.PAIR[int(level)] for level in row] for row in levels])
    weights = 1 << numpy.arange(8)
    msb = (pairs[..., 0].reshape(len(levels), -1, 8) * weights).sum(axis=-1)
    lsb = (pairs[..., 1].reshape(len(levels), -1, 8) * weights).sum(axis=-1)
    return msb, lsb


def codes_for(dqs, ffe=0, ck_sel=1, dly=9):
    return {"ffe": ffe, "ck_sel": ck_sel, "dly": numpy.full(dqs, dly),
            "thr_lo": numpy.full(dqs, 32 * 65), "thr_mid": numpy.full(dqs, 32 * 65),
            "thr_hi": numpy.full(dqs, 32 * 65)}


def test_matches_model_received():
    params = parameter_set()
    params["tx"]["ffe_weight"] = [0.03, 0.07, 0.1]
    levels = numpy.random.default_rng(5).integers(0, 4, size=(3, 256))
    front = frontend.FrontEnd(params, dqs=3, noise=False)
    front.send(*words_of(levels))
    for ffe in (0, 2):
        volts, _ = front.sampled(codes_for(3, ffe), numpy.full(3, 40), 24)
        instants = [model.instant(params, bank, slicer, 1, 9) + 1e-9 * (40 + numpy.arange(24))
                    for bank in (0, 1) for slicer in model.SLICERS]
        expected = [model.received(params, levels[1], [levels[0], levels[2]], times,
                                   weight=model.ffe_weight(params, ffe))
                    for times in instants]
        assert numpy.allclose(volts[1].reshape(6, 24), expected, atol=1e-9)
        if ffe:
            nominal = [model.received(params, levels[1], [levels[0], levels[2]], times, weight=ffe / 24)
                       for times in instants]
            assert not numpy.allclose(volts[1].reshape(6, 24), nominal, atol=1e-4)


def test_aggressor_phases_match_model_received():
    params = parameter_set()
    levels = numpy.random.default_rng(8).integers(0, 4, size=(3, 256))
    launches = (30e-12, -45e-12)
    instants = [model.instant(params, bank, slicer, 1, 9) + 1e-9 * (40 + numpy.arange(24))
                for bank in (0, 1) for slicer in model.SLICERS]
    found = {}
    for name, front in (("argument", frontend.FrontEnd(params, dqs=3, noise=False, aggressor_phases_s=launches)),
                        ("set", frontend.FrontEnd(dict(params, aggressor_phases_s=list(launches)), dqs=3, noise=False))):
        front.send(*words_of(levels))
        found[name] = front.sampled(codes_for(3, 2), numpy.full(3, 40), 24)[0][1].reshape(6, 24)
    weight = model.ffe_weight(params, 2)
    expected = [model.received(params, levels[1], [levels[0], levels[2]], times, weight, launches)
                for times in instants]
    aligned = [model.received(params, levels[1], [levels[0], levels[2]], times, weight) for times in instants]
    for name in found:
        assert numpy.allclose(found[name], expected, atol=1e-9)
    assert not numpy.allclose(expected, aligned, atol=1e-4)


def test_swapped_clock_edges_swap_the_banks():
    params = parameter_set()
    swapped = copy.deepcopy(params)
    clock = swapped["clock"]
    clock["rise_s"], clock["fall_s"] = clock["fall_s"], clock["rise_s"]
    clock["delay_rise_s"], clock["delay_fall_s"] = clock["delay_fall_s"], clock["delay_rise_s"]
    levels = prbs.symbols(prbs.prbs7(2 * 8 * 64))[None]
    received = []
    for values in (params, swapped):
        front = frontend.FrontEnd(values, dqs=1, noise=False)
        front.send(*words_of(levels))
        received.append(front.receive(codes_for(1), 20, groups=8)[0])
    normal, exchanged = received
    assert (exchanged == ((normal & 15) << 4 | normal >> 4)).all()
    assert (normal != exchanged).any()


def test_some_dqs_as_all():
    params = parameter_set()
    levels = numpy.random.default_rng(9).integers(0, 4, size=(4, 256))
    front = frontend.FrontEnd(params, dqs=4, noise=False)
    front.send(*words_of(levels))
    codes = codes_for(4)
    codes["dly"] = numpy.array([3, 9, 14, 20])
    every = front.receive(codes, 12, groups=6)
    for active in ([1, 2], [0, 3], [2]):
        some = front.receive(codes, 12, groups=6, active=numpy.array(active))
        assert (some[active] == every[active]).all()
        assert not some[[d for d in range(4) if d not in active]].any()


def test_refuses_missing_inputs():
    params = parameter_set()
    del params["pulse_v"]
    with pytest.raises(model.ModelError):
        frontend.FrontEnd(params)
    for launches in ((0.0,), (float("nan"), 0.0), "aligned"):
        with pytest.raises(frontend.FrontEndError):
            frontend.FrontEnd(parameter_set(), aggressor_phases_s=launches)
    front = frontend.FrontEnd(parameter_set(), dqs=2, noise=False)
    with pytest.raises(frontend.FrontEndError):
        front.compare(0, 0, 16, 16, 0, 0)
    with pytest.raises(frontend.FrontEndError):
        front.send(numpy.zeros((3, 1), dtype=int), numpy.zeros((3, 1), dtype=int))
    with pytest.raises(frontend.FrontEndError):
        front.receive(codes_for(2), 4)


def test_each_bank_takes_its_own_aperture():
    params = parameter_set()
    before = frontend.FrontEnd(params, dqs=1, noise=False).instants()
    params["clock"]["aperture_s"]["mid"][1] += 30e-12
    after = frontend.FrontEnd(params, dqs=1, noise=False).instants()
    moved = numpy.mod(after - before + 0.5e-9, 1e-9) - 0.5e-9
    assert numpy.allclose(moved[1, 1], 30e-12, atol=1e-15)
    assert numpy.allclose(moved[0], 0.0, atol=1e-15) and numpy.allclose(moved[1, [0, 2]], 0.0, atol=1e-15)
    for bank in (0, 1):
        for slicer in model.SLICERS:
            assert after[bank, model.SLICERS.index(slicer), 2, 7] == pytest.approx(
                model.instant(params, bank, slicer, 2, 7), abs=1e-15)


def test_refuses_a_set_without_one_bank_aperture():
    params = parameter_set()
    params["clock"]["aperture_s"]["high"] = params["clock"]["aperture_s"]["high"][:1]
    with pytest.raises(model.ModelError):
        frontend.FrontEnd(params)
    del params["clock"]["aperture_s"]
    with pytest.raises(model.ModelError):
        frontend.FrontEnd(params)
