# ============================================================================
# test_spread.py   Spread of figures over mismatch runs
# ============================================================================

import math

import pytest

from benches.spread import read_figures, spread


def test_known_mean_and_sigma():
    samples = [{"x": v} for v in (1.0, 2.0, 3.0, 4.0)]
    count, mean, sigma, least, greatest = spread(samples, ["x"])["x"]
    assert (count, least, greatest) == (4, 1.0, 4.0)
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5.0 / 3.0))


def test_worst_in_either_order():
    forward = spread([{"x": 0.3}, {"x": 0.5}], ["x"])["x"]
    backward = spread([{"x": 0.5}, {"x": 0.3}], ["x"])["x"]
    assert forward[3:] == backward[3:] == (0.3, 0.5)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="missing"):
        spread([{"x": 1.0}, {"y": 2.0}], ["x"])


def test_one_sample_is_no_spread():
    with pytest.raises(ValueError):
        spread([{"x": 1.0}], ["x"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("amplitude_v = 0.5\nsettle_us 0.1\n")
    with pytest.raises(ValueError, match="not a figure"):
        read_figures(path)
