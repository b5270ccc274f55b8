"""Comparator trip point from a ramp of clocked decisions"""

from typing import NamedTuple

import numpy as np

HIGH_FRACTION = 0.5


class TripPoint(NamedTuple):
    offset: float
    width: float
    step: float


def crossings(time, signal, threshold, rising):
    """Interpolated instants at which signal crosses threshold in one direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("crossings needs equal 1-D time and signal records")
    above = signal > threshold
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def decisions(outp, outn, vdd):
    """+1 where only outp is above vdd/2, -1 where only outn is, 0 where neither or both are."""
    high_p = np.asarray(outp) > HIGH_FRACTION * vdd
    high_n = np.asarray(outn) > HIGH_FRACTION * vdd
    return high_p.astype(int) - high_n.astype(int)


def trip_point(inputs, votes, max_width):
    """Input at which decisions change from -1 to +1 on a rising ramp.

    The transition window runs from the last input of the unbroken -1 run at the low end to
    the first input of the unbroken +1 run at the high end. Inside it, each -1 counts one
    step and each 0 half a step, so that dither around the trip point averages out.
    """
    inputs = np.asarray(inputs, dtype=float)
    votes = np.asarray(votes)
    if inputs.ndim != 1 or inputs.shape != votes.shape or inputs.size < 3:
        raise ValueError("trip_point needs equal 1-D records of at least three decisions")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("trip_point got a non-finite input")
    if not np.all(np.isin(votes, (-1, 0, 1))):
        raise ValueError("decisions must be -1, 0 or +1")

    order = np.argsort(inputs, kind="stable")
    inputs, votes = inputs[order], votes[order]
    if votes[0] != -1 or votes[-1] != 1:
        raise ValueError("the ramp does not cross: it must start at -1 and end at +1")

    # ends of the clean runs
    low_end = np.flatnonzero(votes != -1)[0] - 1
    high_start = np.flatnonzero(votes != 1)[-1] + 1
    width = inputs[high_start] - inputs[low_end]
    rises = np.diff(inputs)
    step = np.median(rises[rises > 0])
    if width > max_width:
        raise ValueError(f"decisions change over {width:.4g}, more than {max_width:.4g}")

    inside = votes[low_end + 1 : high_start]
    share = (np.sum(inside == -1) + np.sum(inside == 0) / 2 + 0.5) / (inside.size + 1)
    offset = inputs[low_end] + share * width
    return TripPoint(float(offset), float(width), float(step))
