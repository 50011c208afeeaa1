import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("core_bench", Path(__file__).parent.parent / "benches" / "core.py")
core_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_bench)


def test_zero_between_codes():
    slopes = [-3.0, -1.0, 1.0, 3.0]
    assert core_bench.zero_crossing(slopes) == pytest.approx(1.5)


def test_zero_nearer_the_lower_code():
    slopes = [-4.0, -1.0, 3.0]
    assert core_bench.zero_crossing(slopes) == pytest.approx(1.25)


def test_falling_slope_found_too():
    slopes = [2.0, 1.0, -3.0]
    assert core_bench.zero_crossing(slopes) == pytest.approx(1.25)


def test_first_crossing_kept():
    slopes = [-1.0, 1.0, -1.0, 1.0]
    assert core_bench.zero_crossing(slopes) == pytest.approx(0.5)


def test_no_crossing():
    assert core_bench.zero_crossing([-3.0, -2.0, -1.0]) is None
