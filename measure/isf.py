# ============================================================================
# isf.py   Phase steps, impulse sensitivity and its cycle mean
# ============================================================================

import math

import numpy as np

from .waveform import WaveformError


def cubic_crossings(time, value, rising=True):
    """Zero crossings in one direction, each from a cubic through four points.

    Linear interpolation leaves an error that moves with the crossing's place
    between two time points, which a small phase step would read as ripple.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 4:
        raise WaveformError("a crossing needs at least four points of equal length")
    above = value > 0.0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for i in index:
        first = min(max(i - 1, 0), len(time) - 4)
        t = time[first:first + 4] - time[i]
        coefficients = np.polyfit(t, value[first:first + 4], 3)
        low, high = 0.0, time[i + 1] - time[i]
        low_value = value[i]
        for _ in range(50):
            middle = 0.5 * (low + high)
            middle_value = np.polyval(coefficients, middle)
            if (middle_value > 0.0) == (low_value > 0.0):
                low, low_value = middle, middle_value
            else:
                high = middle
        found.append(time[i] + 0.5 * (low + high))
    return np.array(found)


def edges(time, value):
    """Rising and falling crossings, in time order, with +1 for rising and -1 for falling."""
    rising = cubic_crossings(time, value, True)
    falling = cubic_crossings(time, value, False)
    times = np.concatenate([rising, falling])
    sense = np.concatenate([np.ones(len(rising)), -np.ones(len(falling))])
    order = np.argsort(times)
    return times[order], sense[order]


def phase_difference(reference, injected, minimum_edges=8):
    """Phase of the injected record against the reference, edge by edge.

    Each record is (time, value). Returns the reference's edge times and the
    phase lead of the injected record at each, in radians, from the local
    period of the reference. Both records must hold the same run, so the
    injected one may neither stop early nor lose or gain an edge.
    """
    (t_ref, v_ref), (t_inj, v_inj) = reference, injected
    for name, t, v in (("reference", t_ref, v_ref), ("injected", t_inj, v_inj)):
        if len(t) == 0 or len(v) == 0:
            raise WaveformError(f"the {name} record is empty")
        if len(t) != len(v):
            raise WaveformError(f"the {name} record's time and value differ in length")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
            raise WaveformError(f"the {name} record holds a NaN or infinite value")
        if np.any(np.diff(t) <= 0):
            raise WaveformError(f"time does not increase in the {name} record")
    if abs(t_inj[-1] - t_ref[-1]) > 1e-3 * (t_ref[-1] - t_ref[0]):
        raise WaveformError(f"the records end at {t_ref[-1]:g} and {t_inj[-1]:g} s; "
                            "one of them is truncated")
    ref_edges, ref_sense = edges(t_ref, v_ref)
    inj_edges, inj_sense = edges(t_inj, v_inj)
    if len(ref_edges) < minimum_edges:
        raise WaveformError(f"only {len(ref_edges)} edges in the reference record")
    # An edge may sit on either side of the record's end; no other may differ.
    count = min(len(ref_edges), len(inj_edges))
    if abs(len(ref_edges) - len(inj_edges)) > 1 or np.any(ref_sense[:count] != inj_sense[:count]):
        raise WaveformError("the records' edges do not pair up: the injection moved an edge by "
                            "more than half a cycle or one record is another run")
    ref_edges, inj_edges = ref_edges[:count], inj_edges[:count]
    half_period = np.gradient(ref_edges)
    lead = math.pi * (ref_edges - inj_edges) / half_period
    if np.any(np.abs(lead) > 0.5 * math.pi):
        raise WaveformError("the records' edges do not pair up: an edge moved by more than a "
                            "quarter cycle, far beyond a small injection's step")
    return ref_edges, lead


def window_step(edge_times, lead, start, stop, minimum=8):
    """Mean phase lead over the edges from start to before stop."""
    keep = (edge_times >= start) & (edge_times < stop)
    if np.count_nonzero(keep) < minimum:
        raise WaveformError(f"only {np.count_nonzero(keep)} edges between {start:g} and "
                            f"{stop:g} s, need {minimum}")
    return float(np.mean(lead[keep]))


def phase_at(rising, times):
    """Phase in cycles, 0 at a rising edge, of each time between the first and last edge."""
    rising = np.asarray(rising, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if len(rising) < 2:
        raise WaveformError("a phase needs two rising edges")
    if np.any(times < rising[0]) or np.any(times >= rising[-1]):
        raise WaveformError("a time lies outside the rising edges that give its phase")
    cycle = np.searchsorted(rising, times, side="right") - 1
    return (times - rising[cycle]) / (rising[cycle + 1] - rising[cycle])


# ----------------------------------------------------------------------------
# Sensitivity over a cycle
# ----------------------------------------------------------------------------

class Periodic:
    """Truncated Fourier series through samples at phases in cycles."""

    def __init__(self, phases, values, harmonics=None):
        phases = np.asarray(phases, dtype=float)
        values = np.asarray(values, dtype=float)
        if len(phases) != len(values) or len(phases) < 3:
            raise WaveformError("a periodic fit needs at least three samples")
        if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
            raise WaveformError("a periodic fit was given a NaN sample")
        self.harmonics = (len(phases) - 1) // 2 if harmonics is None else harmonics
        if 2 * self.harmonics + 1 > len(phases):
            raise WaveformError(f"{len(phases)} samples cannot fix {self.harmonics} harmonics")
        self.coefficients, *_ = np.linalg.lstsq(self._basis(phases), values, rcond=None)

    def _basis(self, phases):
        columns = [np.ones_like(phases)]
        for k in range(1, self.harmonics + 1):
            columns += [np.cos(2 * math.pi * k * phases), np.sin(2 * math.pi * k * phases)]
        return np.stack(columns, axis=1)

    def __call__(self, phases):
        phases = np.atleast_1d(np.asarray(phases, dtype=float))
        return self._basis(phases) @ self.coefficients

    def shifted(self, cycles):
        """The same function delayed by a fraction of a cycle: g(p) = f(p - cycles)."""
        copy = object.__new__(Periodic)
        copy.harmonics = self.harmonics
        rotated = [self.coefficients[0]]
        for k in range(1, self.harmonics + 1):
            a, b = self.coefficients[2 * k - 1], self.coefficients[2 * k]
            angle = 2 * math.pi * k * cycles
            rotated += [a * math.cos(angle) - b * math.sin(angle),
                        a * math.sin(angle) + b * math.cos(angle)]
        copy.coefficients = np.array(rotated)
        return copy

    def rms(self):
        a0 = self.coefficients[0]
        return math.sqrt(a0 ** 2 + 0.5 * float(np.sum(self.coefficients[1:] ** 2)))


def time_mean(time, values):
    """Trapezoidal mean of values over the record's span."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 2 or len(time) != len(values):
        raise WaveformError("a mean needs two or more points of equal length")
    span = time[-1] - time[0]
    if span <= 0:
        raise WaveformError("a mean needs a record of positive length")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / span)


def phase_noise_dbc(power_sum, offset):
    """L at offset from the sum of cycle means of (phase per charge)^2 times density.

    power_sum is in rad^2/C^2 times A^2/Hz, so the normalising charge has
    already cancelled: L = sum / (2 (2 pi df)^2).
    """
    if not power_sum > 0 or not offset > 0:
        raise WaveformError("phase noise needs a positive noise sum and offset")
    return 10 * math.log10(power_sum / (2 * (2 * math.pi * offset) ** 2))
