# ----------------------------------------------------------------------------
# test_logic_trace.py    Training-trace plot of the logic bench
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402


def row(word, dly, zpu=16):
    return {"word": word, "dly": dly, "bank_swap": 0, "zpu": zpu, "zpd": 16, "ck_sel": 0, "ffe": 0,
            "trim1": 0, "trim2": 0, "thr_lo": [32, 32], "thr_mid": [32, 32], "thr_hi": [32, 32]}


def test_trace_is_a_small_png(tmp_path):
    trace = [row(1, 16), row(20, 16, zpu=15), row(40, 0), row(60, 2)]
    path = tmp_path / "trace.png"
    logic.plot_trace(trace, "test trace", path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000


def test_empty_trace_fails(tmp_path):
    with pytest.raises(logic.LogicBenchError):
        logic.plot_trace([], "empty", tmp_path / "trace.png")


def test_row_without_a_code_fails(tmp_path):
    broken = row(1, 16)
    del broken["zpd"]
    with pytest.raises(KeyError):
        logic.plot_trace([broken], "broken", tmp_path / "trace.png")
