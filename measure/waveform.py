# ============================================================================
# waveform.py   Reads ngspice wrdata tables
# ============================================================================

import math

import numpy as np


class WaveformError(ValueError):
    pass


class Waveform:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(f"no vector {name!r}; have {sorted(self.columns)}") from None

    def window(self, start, stop):
        keep = (self.time >= start) & (self.time <= stop)
        if np.count_nonzero(keep) < 3:
            raise WaveformError(f"fewer than 3 points between {start:g} and {stop:g} s")
        return Waveform(self.time[keep], {k: v[keep] for k, v in self.columns.items()})


def read_wrdata(path, names, until=None):
    """Table written with wr_singlescale and wr_vecnames; until is the run's end time."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise WaveformError(f"missing waveform file {path}") from None

    if not header:
        raise WaveformError(f"empty waveform file {path}")
    if not rows:
        raise WaveformError(f"waveform file {path} has a header and no data")

    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise WaveformError(f"{path}:{number}: {len(row)} columns where the header has {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: NaN or infinite value")

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise WaveformError(f"{path}: truncated at {time[-1]:g} s, the run ends at {until:g} s")

    columns = {}
    lowered = [h.lower() for h in header]
    for name in names:
        key = name.lower()
        if key not in lowered:
            raise WaveformError(f"{path}: no column {name!r}")
        columns[name] = table[:, lowered.index(key)]
    return Waveform(time, columns)


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise WaveformError(f"{what} could not be measured")
    return value
