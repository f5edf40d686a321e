# ============================================================================
# modes.py   Growth rates of the two quadrature modes
# ============================================================================

import math

import numpy as np

from .waveform import WaveformError


def poles(time, channels, start, stop, frequency, order=6, per_cycle=16):
    """Complex poles s (1/s) shared by the channels between start and stop, with each channel's residue.

    The channels are sampled per_cycle times a cycle of frequency, and the
    matrix pencil of their stacked Hankel matrices, cut to order singular
    values, gives the poles. Returns (poles, residues), residues one row a channel.
    """
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    step = 1.0 / (frequency * per_cycle)
    grid = np.arange(start, stop, step)
    if len(grid) < 6 * order or start < time[0] or stop > time[-1]:
        raise WaveformError(f"{len(grid)} samples between {start:.3g} and {stop:.3g} s, too few for order {order}")
    data = [np.interp(grid, time, channel) for channel in channels]
    width = len(grid) // 2
    rows = len(grid) - width
    hankel = np.vstack([np.array([values[row:row + width + 1] for row in range(rows)]) for values in data])
    _, _, right = np.linalg.svd(hankel, full_matrices=False)
    basis = right[:order].conj().T
    shift = np.linalg.pinv(basis[:-1]) @ basis[1:]
    roots = np.linalg.eigvals(shift)
    powers = roots[None, :] ** np.arange(len(grid))[:, None]
    residues = np.array([np.linalg.lstsq(powers, values, rcond=None)[0] for values in data])
    # samples start at grid[0], so the residues hold the amplitudes there
    return np.log(roots.astype(complex)) / step, residues


def seeded_pole(time, i_diff, q_diff, start, stop, frequency, seeded, span=0.2):
    """Growth rate (1/s) and frequency of the largest pole near frequency, the seeded mode.

    seeded is 'lead' for the mode with I leading Q, whose Q residue lies a
    quarter cycle behind its I residue, or 'lag' for the other.
    """
    if seeded not in ("lead", "lag"):
        raise ValueError(f"seeded is 'lead' or 'lag', not {seeded!r}")
    found, residues = poles(time, [i_diff, q_diff], start, stop, frequency)
    size = np.hypot(np.abs(residues[0]), np.abs(residues[1]))
    hertz = found.imag / (2 * math.pi)
    near = np.nonzero((hertz > 0) & (np.abs(hertz / frequency - 1) <= span))[0]
    if len(near) == 0:
        raise WaveformError(f"no pole within {100 * span:.0f}% of {frequency / 1e6:.1f} MHz")
    largest = near[np.argmax(size[near])]
    turn = float(np.angle(residues[1][largest] / residues[0][largest], deg=True))
    wanted = (-135, -45) if seeded == "lead" else (45, 135)
    if not wanted[0] < turn < wanted[1]:
        raise WaveformError(f"the largest pole, at {hertz[largest] / 1e6:.1f} MHz, has Q {turn:.0f} degrees "
                            f"from I, not the {seeded} mode")
    return {"rate": float(found[largest].real), "hertz": float(hertz[largest]), "turn": turn}


def ratio(lead_rate, lag_rate, cap=100.0):
    """Ratio of the growth rates, held at cap where the lagging mode does not grow."""
    if lead_rate <= 0:
        raise WaveformError(f"the I-leading mode does not grow ({lead_rate:.3g} per s)")
    if lag_rate <= 0 or lead_rate / lag_rate > cap:
        return cap
    return lead_rate / lag_rate
