import importlib.util
from pathlib import Path

import pytest

from cusplib.sizing import SizingError

spec = importlib.util.spec_from_file_location("allowance", Path(__file__).with_name("allowance.py"))
allowance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(allowance)


def test_crossing_between_two_points_in_either_order():
    rising = [(0.0, 4.0), (50e-15, 7.0), (100e-15, 11.0)]
    for points in (rising, rising[::-1]):
        assert allowance.crossing(points, 10.0) == pytest.approx(87.5e-15)
    falling = [(0.0, 66.0), (100e-15, 56.0), (200e-15, 50.0)]
    for points in (falling, falling[::-1]):
        assert allowance.crossing(points, 55.0) == pytest.approx(100e-15 + 100e-15 / 6)


def test_crossing_just_past_the_limit():
    assert allowance.crossing([(0.0, 9.99), (20e-15, 10.01)], 10.0) == pytest.approx(10e-15)
    with pytest.raises(SizingError, match="never reaches"):
        allowance.crossing([(0.0, 9.98), (20e-15, 9.99)], 10.0)


@pytest.mark.parametrize("points", [[], [(0.0, 4.0)], [(0.0, 4.0), (20e-15, float("nan"))], [(0.0, 4.0), (0.0, 12.0)],
                                    [(0.0, 4.0), (20e-15, "12")]])
def test_crossing_refuses_a_short_or_garbled_sweep(points):
    with pytest.raises(SizingError):
        allowance.crossing(points, 10.0)


def test_worst_margin_in_either_order():
    figures = {"ff_m40": {"phase_margin_deg": 61.0}, "tt_27": {"phase_margin_deg": 64.0}}
    assert allowance.worst_margin(figures) == ("ff_m40", 61.0)
    assert allowance.worst_margin(dict(reversed(list(figures.items())))) == ("ff_m40", 61.0)
    with pytest.raises(SizingError, match="no phase margin at tt_27"):
        allowance.worst_margin({"tt_27": {}})
    with pytest.raises(SizingError):
        allowance.worst_margin({})
