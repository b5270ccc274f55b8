"""Waveforms written by ngspice's wrdata"""

from pathlib import Path

import numpy as np


class Waveforms:
    """Named traces on one time axis, read from a wrdata file and its list of names."""

    def __init__(self, path, names):
        try:
            data = np.loadtxt(Path(path))
        except (OSError, ValueError) as error:
            raise ValueError(f"can't read waveforms {path}: {error}") from error
        if data.ndim != 2 or data.shape[1] != 2 * len(names):
            raise ValueError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
        self.time = data[:, 0]
        self.traces = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}

    def __getitem__(self, name):
        return self.traces[name]

    def at(self, name, times):
        """A trace's values at the given times, linearly interpolated; a time outside the run fails."""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        if times.size and (times.min() < self.time[0] or times.max() > self.time[-1]):
            raise ValueError(f"{name} is asked for outside {self.time[0]:.4g} to {self.time[-1]:.4g} s")
        return np.interp(times, self.time, self.traces[name])

    def crossings(self, name, level, edge, start=0.0, stop=np.inf):
        """Interpolated times where a trace crosses level on a 'rise' or 'fall' edge."""
        values = self.traces[name] - level
        if edge == "rise":
            hits = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
        else:
            hits = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
        times = []
        for index in hits:
            fraction = values[index] / (values[index] - values[index + 1])
            when = self.time[index] + fraction * (self.time[index + 1] - self.time[index])
            if start <= when < stop:
                times.append(when)
        return times

    def first(self, name, level, edge, start=0.0, stop=np.inf):
        """First crossing in the window, or None."""
        times = self.crossings(name, level, edge, start, stop)
        return times[0] if times else None


def read_names(path):
    """Trace names, one a line, as the deck wrote them."""
    try:
        return Path(path).read_text().split()
    except OSError as error:
        raise ValueError(f"can't read trace names {path}: {error}") from error


def read_named_table(path):
    """Traces of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"can't read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise ValueError(f"{path} is empty or garbled")
    return {name: table[:, index] for index, name in enumerate(names)}
