# ============================================================================
# oscillation.py   Settled quadrature oscillation of the four tank nodes
# ============================================================================

import math
from dataclasses import dataclass

from . import figures
from .waveform import WaveformError

NODES = ("v(ip)", "v(in)", "v(qp)", "v(qn)")

# A node below this amplitude is taken as not oscillating.
DEAD_V = 0.02


@dataclass
class Oscillation:
    amplitudes: dict
    settles: dict
    lag_deg: float
    frequency: float
    record_frequency: float

    @property
    def amplitude(self):
        return figures.worst(self.amplitudes, min)[1]

    @property
    def settle(self):
        return figures.worst(self.settles, max)[1]

    @property
    def i_leads(self):
        return 0.0 < self.lag_deg < 180.0


def settled(wave, final, start, nodes=NODES):
    """Amplitude and settling of each node, Q's lag behind I and the frequency.

    final is the (start, stop) window taken as settled; settling counts from
    start. A node that never oscillates has an infinite settling time, and a
    record with no usable cycles gives a NaN lag and frequency. frequency is
    the circuit's, with the trapezoidal rule's phase loss added back;
    record_frequency is the simulated waveform's own, which a counter in the
    same run sees.
    """
    ip, in_, qp, qn = nodes
    end = wave.window(*final)
    amplitudes, settles = {}, {}
    for node in nodes:
        amplitudes[node] = figures.amplitude(end[node])
        if amplitudes[node] < DEAD_V:
            settles[node] = math.inf
        else:
            settles[node] = figures.settle_time(wave.time, wave[node], end[node].mean(),
                                                amplitudes[node], start)
    i_diff = end[ip] - end[in_]
    q_diff = end[qp] - end[qn]
    try:
        lag = figures.phase_lag_deg(end.time, i_diff, q_diff)
        frequency = figures.trapezoid_frequency(end.time, i_diff)
        record = figures.frequency(end.time, i_diff)
    except WaveformError:
        lag, frequency, record = math.nan, math.nan, math.nan
    return Oscillation(amplitudes, settles, lag, frequency, record)
