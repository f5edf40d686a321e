# ============================================================================
# figures.py   Frequency, amplitude, phase and settling time
# ============================================================================

import math

import numpy as np

from .waveform import WaveformError


def crossings(time, value, level=0.0, rising=True):
    """Linearly interpolated times where value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level=None, minimum_cycles=5):
    """Mean frequency over whole cycles between the first and last rising crossing."""
    if level is None:
        level = 0.5 * (np.max(value) + np.min(value))
    edges = crossings(time, value, level)
    if len(edges) < minimum_cycles + 1:
        raise WaveformError(f"only {len(edges)} rising crossings, need {minimum_cycles + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def trapezoid_frequency(time, value, level=0.0, minimum_cycles=5, iterations=4):
    """Frequency of the resonance behind a record made by the trapezoidal rule.

    One trapezoidal step h turns a resonance at w by 2 atan(w h / 2), not
    w h, so the record runs slow by about (w h)^2 / 12. The record's own time
    points are the solver's steps, and the lost phase is added back over the
    whole cycles between the first and last rising crossing.
    """
    edges = crossings(time, value, level)
    if len(edges) < minimum_cycles + 1:
        raise WaveformError(f"only {len(edges)} rising crossings, need {minimum_cycles + 1}")
    first, last = edges[0], edges[-1]
    span = last - first
    step = np.diff(time)
    if np.any(step <= 0):
        raise WaveformError("time does not increase")
    share = (np.clip(time[1:], first, last) - np.clip(time[:-1], first, last)) / step

    turned = 2 * math.pi * (len(edges) - 1)
    omega = turned / span
    for _ in range(iterations):
        lost = np.sum(share * (omega * step - 2 * np.arctan(0.5 * omega * step)))
        omega = (turned + lost) / span
    return omega / (2 * math.pi)


def count_rising(time, value, level, start, stop):
    edges = crossings(time, value, level)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def amplitude(value):
    """Single-ended peak amplitude, half the peak-to-peak swing."""
    if len(value) < 3:
        raise WaveformError("too few points for an amplitude")
    return 0.5 * (np.max(value) - np.min(value))


def phase_lag_deg(time, lead, lag, minimum_cycles=5):
    """Mean lag of the second differential signal behind the first, in (-180, 180]."""
    edges_lead = crossings(time, lead)
    edges_lag = crossings(time, lag)
    if len(edges_lead) < minimum_cycles + 1 or len(edges_lag) < minimum_cycles + 1:
        raise WaveformError("too few cycles for a phase")

    period = (edges_lead[-1] - edges_lead[0]) / (len(edges_lead) - 1)
    angles = []
    for edge in edges_lead[:-1]:
        later = edges_lag[edges_lag >= edge]
        if len(later) == 0:
            break
        angles.append(2 * math.pi * (later[0] - edge) / period)
    if len(angles) < minimum_cycles:
        raise WaveformError("too few paired edges for a phase")

    # circular mean avoids a jump where the lag sits near 0 or 360 degrees
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    degrees = math.degrees(mean)
    if degrees <= -180.0:
        degrees += 360.0
    return degrees


def envelope(time, value, centre):
    """Peak deviation from centre in each half cycle, at the time of the peak."""
    deviation = value - centre
    sign = np.signbit(deviation)
    turns = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    if len(turns) < 2:
        return np.array([]), np.array([])
    times, peaks = [], []
    for first, last in zip(turns[:-1], turns[1:]):
        segment = np.abs(deviation[first:last])
        if len(segment) == 0:
            continue
        peak = int(np.argmax(segment))
        times.append(time[first + peak])
        peaks.append(segment[peak])
    return np.array(times), np.array(peaks)


def settle_time(time, value, centre, final, start, tolerance=0.1):
    """Time from start until the envelope stays within tolerance of final.

    Returns infinity when the envelope never settles inside the record.
    """
    if final <= 0:
        raise WaveformError("final amplitude must be positive")
    times, peaks = envelope(time, value, centre)
    if len(peaks) == 0:
        return math.inf
    outside = np.abs(peaks - final) > tolerance * final
    if not np.any(outside):
        return max(0.0, times[0] - start)
    last = int(np.nonzero(outside)[0][-1])
    if last == len(peaks) - 1:
        return math.inf
    return max(0.0, times[last + 1] - start)


def worst(values, pick):
    """The worst of named figures: pick is min or max. Returns (name, value)."""
    if not values:
        raise WaveformError("no values to choose from")
    name = pick(values, key=values.get)
    return name, values[name]
