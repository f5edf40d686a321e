# ============================================================================
# test_oscillation.py   Settled quadrature figures on known waveforms
# ============================================================================

import math

import numpy as np
import pytest

from measure import oscillation
from measure.waveform import Waveform

FREQ = 403e6
STEP = 20e-12
CENTRE = 1.2
START = 100e-9
FINAL = (1.2e-6, 1.5e-6)


def tanks(lag_deg=90.0, amplitude=0.5, tau=100e-9, freq=FREQ, dead=()):
    """Four growing tank nodes, ip and in opposite, Q lagging I by lag_deg."""
    time = np.arange(0.0, FINAL[1], STEP)
    grow = np.where(time > START, 1.0 - np.exp(-(time - START) / tau), 0.0)
    # the phase a trapezoidal solver gives a resonance at freq, 2 atan(w h / 2) a step
    turn = 2 * math.atan(math.pi * freq * STEP)
    phase = turn * np.arange(len(time))
    i = amplitude * grow * np.sin(phase)
    q = amplitude * grow * np.sin(phase - math.radians(lag_deg))
    columns = {"v(ip)": CENTRE + i, "v(in)": CENTRE - i,
               "v(qp)": CENTRE + q, "v(qn)": CENTRE - q}
    for node in dead:
        columns[node] = np.full_like(time, CENTRE)
    return Waveform(time, columns)


def test_known_quadrature():
    result = oscillation.settled(tanks(), FINAL, START)
    assert result.amplitude == pytest.approx(0.5, rel=2e-3)
    assert result.frequency == pytest.approx(FREQ, rel=1e-5)
    slow = (2 * math.pi * FREQ * STEP) ** 2 / 12
    assert result.record_frequency == pytest.approx(FREQ * (1 - slow), rel=1e-5)
    assert result.lag_deg == pytest.approx(90.0, abs=0.1)
    assert result.i_leads
    assert result.settle == pytest.approx(100e-9 * math.log(10), abs=3e-9)


def test_half_and_double_frequency():
    assert oscillation.settled(tanks(freq=FREQ / 2), FINAL, START).frequency == \
        pytest.approx(FREQ / 2, rel=1e-5)
    assert oscillation.settled(tanks(freq=2 * FREQ), FINAL, START).frequency == \
        pytest.approx(2 * FREQ, rel=1e-5)


def test_swapped_i_and_q_flip_the_order():
    wave = tanks(lag_deg=87.0)
    swapped = Waveform(wave.time, {"v(ip)": wave["v(qp)"], "v(in)": wave["v(qn)"],
                                   "v(qp)": wave["v(ip)"], "v(qn)": wave["v(in)"]})
    forward = oscillation.settled(wave, FINAL, START)
    backward = oscillation.settled(swapped, FINAL, START)
    assert forward.lag_deg == pytest.approx(87.0, abs=0.1)
    assert backward.lag_deg == pytest.approx(-87.0, abs=0.1)
    assert forward.i_leads and not backward.i_leads


def test_slowest_node_sets_the_settling_time():
    wave = tanks()
    slow = tanks(tau=200e-9)
    wave.columns["v(qn)"] = slow["v(qn)"]
    result = oscillation.settled(wave, FINAL, START)
    assert result.settle == pytest.approx(200e-9 * math.log(10), abs=5e-9)
    assert max(result.settles, key=result.settles.get) == "v(qn)"


def test_dead_node_never_settles_and_has_no_amplitude():
    result = oscillation.settled(tanks(dead=("v(qp)", "v(qn)")), FINAL, START)
    assert result.amplitude == pytest.approx(0.0, abs=1e-12)
    assert math.isinf(result.settle)
    assert math.isnan(result.lag_deg)
    assert not result.i_leads


def test_window_outside_the_record_is_rejected():
    with pytest.raises(ValueError):
        oscillation.settled(tanks(), (2e-6, 3e-6), START)
