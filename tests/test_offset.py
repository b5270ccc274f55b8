"""Comparator trip point tests"""

import numpy as np
import pytest

from mouflon import offset

STEP = 0.1e-3
MAX_WIDTH = 1e-3


def ramp(low, count=60):
    return low + STEP * np.arange(count)


def clean_votes(inputs, trip):
    return np.where(inputs > trip, 1, -1)


def test_clean_transition_lands_midway():
    inputs = ramp(-3e-3)
    trip = offset.trip_point(inputs, clean_votes(inputs, 0.83e-3), MAX_WIDTH)
    print(f"clean trip at {trip.offset * 1e3:.3f} mV")
    assert trip.offset == pytest.approx(0.85e-3, abs=1e-9)
    assert trip.width == pytest.approx(STEP)
    assert trip.step == pytest.approx(STEP)


def test_negative_trip_keeps_its_sign():
    inputs = ramp(-5e-3)
    trip = offset.trip_point(inputs, clean_votes(inputs, -2.47e-3), MAX_WIDTH)
    assert trip.offset == pytest.approx(-2.45e-3, abs=1e-9)


def test_order_of_samples_does_not_matter():
    inputs = ramp(-3e-3)
    votes = clean_votes(inputs, 0.42e-3)
    shuffle = np.random.default_rng(3).permutation(inputs.size)
    forward = offset.trip_point(inputs, votes, MAX_WIDTH)
    shuffled = offset.trip_point(inputs[shuffle], votes[shuffle], MAX_WIDTH)
    assert shuffled.offset == pytest.approx(forward.offset)


def test_dither_counts_each_side():
    # last clean N at 0.0 mV, first clean P at 0.5 mV, two N and two P between them
    inputs = ramp(-1e-3, count=21)
    votes = clean_votes(inputs, 0.05e-3)
    votes[11:15] = [1, -1, 1, -1]
    trip = offset.trip_point(inputs, votes, MAX_WIDTH)
    assert trip.width == pytest.approx(0.5e-3)
    assert trip.offset == pytest.approx(0.0 + 0.5e-3 * 2.5 / 5)


def test_undecided_counts_half():
    inputs = ramp(-1e-3, count=21)
    votes = clean_votes(inputs, 0.05e-3)
    votes[11] = 0
    trip = offset.trip_point(inputs, votes, MAX_WIDTH)
    assert trip.offset == pytest.approx(0.1e-3)


def test_wide_transition_is_refused():
    inputs = ramp(-3e-3)
    votes = clean_votes(inputs, 0.0)
    votes[25:40:2] = -votes[25:40:2]
    with pytest.raises(ValueError, match="change over"):
        offset.trip_point(inputs, votes, MAX_WIDTH)


@pytest.mark.parametrize("trip", [-10e-3, 10e-3])
def test_ramp_that_does_not_cross_is_refused(trip):
    inputs = ramp(-3e-3)
    with pytest.raises(ValueError, match="does not cross"):
        offset.trip_point(inputs, clean_votes(inputs, trip), MAX_WIDTH)


def test_garbled_records_are_refused():
    inputs = ramp(-3e-3)
    votes = clean_votes(inputs, 0.0)
    with pytest.raises(ValueError):
        offset.trip_point(inputs[:-1], votes, MAX_WIDTH)
    with pytest.raises(ValueError):
        offset.trip_point(np.where(inputs > 0, np.nan, inputs), votes, MAX_WIDTH)
    with pytest.raises(ValueError):
        offset.trip_point(inputs, votes * 2, MAX_WIDTH)


def test_decisions_from_output_levels():
    votes = offset.decisions([1.1, 0.1, 0.2, 1.0], [0.1, 1.1, 0.2, 1.0], vdd=1.2)
    assert list(votes) == [1, -1, 0, 0]


def test_crossings_of_a_clock():
    time = np.linspace(0, 4e-9, 401)
    clock = np.interp(time, [0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 3e-9, 3.2e-9], [0, 0, 1.2, 1.2, 0, 0, 1.2])
    rises = offset.crossings(time, clock, 0.6, rising=True)
    falls = offset.crossings(time, clock, 0.6, rising=False)
    assert rises == pytest.approx([1.05e-9, 3.1e-9])
    assert falls == pytest.approx([2.05e-9])
