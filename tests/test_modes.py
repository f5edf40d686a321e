# ============================================================================
# test_modes.py   Mode poles and growth rates on synthetic records
# ============================================================================

import math

import numpy as np
import pytest

from measure import modes
from measure.waveform import WaveformError

F_LEAD, F_LAG = 422e6, 378e6
RATE_LEAD, RATE_LAG = 247e6, 67e6


def record(lead, lag, stop=30e-9, step=20e-12):
    """I and Q differential voltages of two growing modes, an offset and a decaying term."""
    time = np.arange(0, stop, step)
    grow_lead = lead * np.exp(RATE_LEAD * time)
    grow_lag = lag * np.exp(RATE_LAG * time)
    i_diff = (grow_lead * np.cos(2 * math.pi * F_LEAD * time) + grow_lag * np.cos(2 * math.pi * F_LAG * time)
              + 2e-6 + 5e-6 * np.exp(-1e9 * time))
    q_diff = (grow_lead * np.cos(2 * math.pi * F_LEAD * time - math.pi / 2)
              + grow_lag * np.cos(2 * math.pi * F_LAG * time + math.pi / 2) - 1e-6)
    return time, i_diff, q_diff


def test_each_seeded_mode_gives_its_own_rate():
    time, i_diff, q_diff = record(10e-6, 1e-6)
    lead = modes.seeded_pole(time, i_diff, q_diff, 3e-9, 25e-9, 403e6, "lead")
    assert lead["rate"] == pytest.approx(RATE_LEAD, rel=0.002)
    assert lead["hertz"] == pytest.approx(F_LEAD, rel=0.001)
    time, i_diff, q_diff = record(1e-6, 10e-6)
    lag = modes.seeded_pole(time, i_diff, q_diff, 3e-9, 25e-9, 403e6, "lag")
    assert lag["rate"] == pytest.approx(RATE_LAG, rel=0.01)
    assert lag["hertz"] == pytest.approx(F_LAG, rel=0.001)


def test_swapping_i_and_q_swaps_the_modes():
    time, i_diff, q_diff = record(10e-6, 1e-6)
    swapped = modes.seeded_pole(time, q_diff, i_diff, 3e-9, 25e-9, 403e6, "lag")
    assert swapped["rate"] == pytest.approx(RATE_LEAD, rel=0.002)
    with pytest.raises(WaveformError, match="not the lead mode"):
        modes.seeded_pole(time, q_diff, i_diff, 3e-9, 25e-9, 403e6, "lead")


def test_ratio_orders_and_cap():
    assert modes.ratio(247e6, 67e6) == pytest.approx(3.687, rel=1e-3)
    assert modes.ratio(67e6, 247e6) == pytest.approx(0.2713, rel=1e-3)
    assert modes.ratio(247e6, -10e6) == 100
    with pytest.raises(WaveformError):
        modes.ratio(-1e6, 67e6)


def test_short_garbled_or_empty_records_fail():
    time, i_diff, q_diff = record(10e-6, 1e-6, stop=3e-9)
    with pytest.raises(WaveformError):
        modes.seeded_pole(time, i_diff, q_diff, 1e-9, 3e-9, 403e6, "lead")
    time, i_diff, q_diff = record(10e-6, 1e-6)
    with pytest.raises(WaveformError):
        modes.seeded_pole(time[::-1], i_diff, q_diff, 3e-9, 25e-9, 403e6, "lead")
    with pytest.raises(WaveformError, match="no pole"):
        modes.seeded_pole(time, i_diff, q_diff, 3e-9, 25e-9, 200e6, "lead")
    with pytest.raises(ValueError):
        modes.seeded_pole(time, i_diff, q_diff, 3e-9, 25e-9, 403e6, "both")
