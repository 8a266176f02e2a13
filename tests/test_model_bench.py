# ------------------------------------------------------------------------------
# test_model_bench.py   agreement measure of the model bench
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_known_error():
    errors, worst = bench.fall_errors([(0.95e-6, 1.0e-6), (4.2e-6, 4.0e-6)])
    assert errors == pytest.approx([5.0, 5.0])
    assert worst == pytest.approx(5.0)


def test_worst_in_both_orders():
    pairs = [(0.9e-6, 1.0e-6), (2.0e-6, 2.0e-6), (3.03e-6, 3.0e-6)]
    assert bench.fall_errors(pairs)[1] == pytest.approx(10.0)
    assert bench.fall_errors(pairs[::-1])[1] == pytest.approx(10.0)


@pytest.mark.parametrize("pair", [(1e-6, 0.0), (1e-6, math.nan), (math.inf, 1e-6), (-1e-6, 1e-6)])
def test_unusable_delay_fails(pair):
    with pytest.raises(bench.BenchError):
        bench.fall_errors([pair])


def test_nothing_compared_fails():
    with pytest.raises(bench.BenchError):
        bench.fall_errors([])


def test_missing_crossing_fails():
    with pytest.raises(bench.BenchError):
        bench.crossing([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.6)
    assert bench.crossing([0.0, 1.0, 2.0], [0.0, 0.4, 0.8], 0.6) == pytest.approx(1.5)
