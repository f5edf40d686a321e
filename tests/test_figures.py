# ============================================================================
# test_figures.py   Measurements against sines of known answer
# ============================================================================

import math

import numpy as np
import pytest

from measure import figures
from measure.waveform import WaveformError, read_wrdata

FREQ = 403e6
STEP = 20e-12


def sine(amp=0.5, freq=FREQ, phase_deg=0.0, stop=200e-9, offset=0.0):
    time = np.arange(0.0, stop, STEP)
    return time, offset + amp * np.sin(2 * math.pi * freq * time + math.radians(phase_deg))


# ----------------------------------------------------------------------------
# Frequency and amplitude
# ----------------------------------------------------------------------------

def test_frequency_of_known_sine():
    time, value = sine(offset=1.2)
    assert figures.frequency(time, value) == pytest.approx(FREQ, rel=1e-5)


def test_frequency_tells_apart_half_and_double():
    time, value = sine(freq=FREQ / 2, offset=1.2)
    assert figures.frequency(time, value) == pytest.approx(FREQ / 2, rel=1e-5)
    time, value = sine(freq=2 * FREQ, offset=1.2)
    assert figures.frequency(time, value) == pytest.approx(2 * FREQ, rel=1e-5)


def test_amplitude_is_peak_not_peak_to_peak():
    _, value = sine(amp=0.31, offset=1.2)
    assert figures.amplitude(value) == pytest.approx(0.31, rel=1e-3)


def test_count_rising_edges_in_window():
    time, value = sine(freq=50e6, phase_deg=-90.0, stop=1e-6)
    # rising mid-crossings fall at 5 ns plus whole periods of 20 ns
    assert figures.count_rising(time, value, 0.0, 0.0, 100e-9) == 5


# ----------------------------------------------------------------------------
# Phase
# ----------------------------------------------------------------------------

def test_phase_of_q_lagging_i():
    time, i = sine()
    _, q = sine(phase_deg=-90.0)
    assert figures.phase_lag_deg(time, i, q) == pytest.approx(90.0, abs=0.05)


def test_swapping_i_and_q_flips_the_sign():
    time, i = sine()
    _, q = sine(phase_deg=-93.0)
    forward = figures.phase_lag_deg(time, i, q)
    backward = figures.phase_lag_deg(time, q, i)
    assert forward == pytest.approx(93.0, abs=0.05)
    assert backward == pytest.approx(-93.0, abs=0.05)


def test_inverted_q_reads_as_leading():
    time, i = sine()
    _, q = sine(phase_deg=90.0)
    assert figures.phase_lag_deg(time, i, q) == pytest.approx(-90.0, abs=0.05)


def test_small_lag_near_zero_does_not_wrap():
    time, i = sine()
    _, q = sine(phase_deg=-1.0)
    assert figures.phase_lag_deg(time, i, q) == pytest.approx(1.0, abs=0.05)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def growing(tau=100e-9, start=100e-9, stop=1.5e-6, final=0.5):
    time = np.arange(0.0, stop, STEP)
    grow = np.where(time > start, 1.0 - np.exp(-(time - start) / tau), 0.0)
    return time, 1.2 + final * grow * np.sin(2 * math.pi * FREQ * time)


def test_settle_of_exponential_envelope():
    time, value = growing()
    settle = figures.settle_time(time, value, 1.2, 0.5, 100e-9)
    # 10 percent of final is reached at tau times ln 10
    assert settle == pytest.approx(100e-9 * math.log(10), abs=3e-9)


def test_settle_scales_with_time_constant():
    time, value = growing(tau=200e-9)
    settle = figures.settle_time(time, value, 1.2, 0.5, 100e-9)
    assert settle == pytest.approx(200e-9 * math.log(10), abs=3e-9)


def test_never_settled_is_infinite():
    time, value = growing(tau=2e-6)
    assert math.isinf(figures.settle_time(time, value, 1.2, 0.5, 100e-9))


# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------

def test_worst_picks_in_either_order():
    assert figures.worst({"ip": 0.4, "qn": 0.3}, min) == ("qn", 0.3)
    assert figures.worst({"qn": 0.3, "ip": 0.4}, min) == ("qn", 0.3)
    assert figures.worst({"ip": 0.4, "qn": 0.3}, max) == ("ip", 0.4)
    assert figures.worst({"qn": 0.3, "ip": 0.4}, max) == ("ip", 0.4)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def write_table(path, time, value):
    with open(path, "w") as handle:
        handle.write("time v(ip)\n")
        for t, v in zip(time, value):
            handle.write(f"{t:.9e} {v:.9e}\n")


def test_reads_a_good_table(tmp_path):
    time, value = sine(offset=1.2)
    path = tmp_path / "wave.txt"
    write_table(path, time, value)
    wave = read_wrdata(path, ["v(ip)"], until=time[-1])
    assert figures.frequency(wave.time, wave["v(ip)"]) == pytest.approx(FREQ, rel=1e-5)


def test_missing_file_is_rejected(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read_wrdata(tmp_path / "absent.txt", ["v(ip)"])


def test_truncated_run_is_rejected(tmp_path):
    time, value = sine(offset=1.2)
    path = tmp_path / "wave.txt"
    write_table(path, time[: len(time) // 2], value[: len(time) // 2])
    with pytest.raises(WaveformError, match="truncated"):
        read_wrdata(path, ["v(ip)"], until=time[-1])


def test_cut_last_line_is_rejected(tmp_path):
    time, value = sine(offset=1.2)
    path = tmp_path / "wave.txt"
    write_table(path, time, value)
    with open(path, "a") as handle:
        handle.write("2.0e-7\n")
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(path, ["v(ip)"])


def test_garbled_number_is_rejected(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(ip)\n0 1.2\n1e-12 1.2x\n")
    with pytest.raises(WaveformError, match="unparsed"):
        read_wrdata(path, ["v(ip)"])


def test_missing_vector_is_rejected(tmp_path):
    time, value = sine(offset=1.2)
    path = tmp_path / "wave.txt"
    write_table(path, time, value)
    with pytest.raises(WaveformError, match="no column"):
        read_wrdata(path, ["v(qp)"])


def test_flat_line_has_no_frequency():
    time = np.arange(0.0, 100e-9, STEP)
    with pytest.raises(WaveformError):
        figures.frequency(time, np.full_like(time, 1.2))


# ----------------------------------------------------------------------------
# Frequency behind a trapezoidal record
# ----------------------------------------------------------------------------

def trapezoidal_resonance(freq, steps):
    """Sine at freq as the trapezoidal rule integrates it over the given steps."""
    omega = 2 * math.pi * freq
    time = np.concatenate([[0.0], np.cumsum(steps)])
    turn = (1 + 0.5j * omega * steps) / (1 - 0.5j * omega * steps)
    state = np.concatenate([[1.0 + 0j], np.cumprod(turn)])
    return time, state.imag


def test_trapezoid_frequency_with_even_steps():
    step = 50e-12
    time, value = trapezoidal_resonance(FREQ, np.full(4000, step))
    numerical = math.atan(math.pi * FREQ * step) / (math.pi * step)
    assert figures.frequency(time, value) == pytest.approx(numerical, rel=1e-6)
    assert figures.trapezoid_frequency(time, value) == pytest.approx(FREQ, rel=1e-6)


def test_trapezoid_frequency_with_uneven_steps():
    steps = np.random.default_rng(7).uniform(15e-12, 80e-12, 4000)
    time, value = trapezoidal_resonance(FREQ, steps)
    # the record runs about 0.1% slow, and the correction takes all of it back
    assert figures.frequency(time, value) < FREQ * (1 - 5e-4)
    assert figures.trapezoid_frequency(time, value) == pytest.approx(FREQ, rel=1e-6)


def test_trapezoid_frequency_tells_apart_half_and_double():
    steps = np.full(8000, 40e-12)
    for freq in (FREQ / 2, 2 * FREQ):
        time, value = trapezoidal_resonance(freq, steps)
        assert figures.trapezoid_frequency(time, value) == pytest.approx(freq, rel=1e-6)


def test_trapezoid_frequency_rejects_flat_and_unordered_records():
    time = np.arange(0.0, 100e-9, STEP)
    with pytest.raises(WaveformError):
        figures.trapezoid_frequency(time, np.full_like(time, 1.2))
    time, value = trapezoidal_resonance(FREQ, np.full(4000, 50e-12))
    time[100] = time[99]
    with pytest.raises(WaveformError):
        figures.trapezoid_frequency(time, value)
