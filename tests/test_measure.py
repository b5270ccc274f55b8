"""Measurement tests"""

import numpy as np
import pytest

from mouflon import measure

LENGTH = 64
SIGNAL_BIN = 31


def sine(amplitude, bin_index, length=LENGTH, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(length) / length + phase)


def quantised_sine(n_bits=6, length=LENGTH, bin_index=SIGNAL_BIN, phase=0.3, margin=0.1):
    half_range = 2 ** (n_bits - 1)
    analog = sine(half_range - margin, bin_index, length, phase) + half_range - 0.5
    return np.clip(np.round(analog), 0, 2**n_bits - 1)


def sine_fit_sndr_db(record, bin_index):
    """SNDR from a least-squares sine fit at the known frequency."""
    phase = 2 * np.pi * bin_index * np.arange(len(record)) / len(record)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(len(record))])
    coefficients, *_ = np.linalg.lstsq(basis, record, rcond=None)
    residual = record - basis @ coefficients
    signal = (coefficients[0] ** 2 + coefficients[1] ** 2) / 2
    return 10 * np.log10(signal / np.mean(residual**2))


def ramp_codes(transition_levels, samples_per_lsb=2000):
    """Codes of a ramp through transition levels T[1] .. T[M]."""
    levels = np.asarray(transition_levels)
    ramp = np.linspace(levels[0] - 1, levels[-1] + 1, int((levels[-1] - levels[0] + 2) * samples_per_lsb))
    return np.searchsorted(levels, ramp, side="right")


def sine_codes(transition_levels, length=2**18, cycles=2**18 // 7 + 3):
    """Codes of a coherent sine that overdrives transition levels T[1] .. T[M]."""
    levels = np.asarray(transition_levels)
    centre = (levels[0] + levels[-1]) / 2
    amplitude = (levels[-1] - levels[0]) / 2 + 1.5
    analog = centre + amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + 0.1)
    return np.searchsorted(levels, analog, side="right")


def ideal_levels(n_bits=6):
    return np.arange(1, 2**n_bits) - 0.5


# spectrum


def test_quantised_sine_matches_sine_fit():
    codes = quantised_sine()
    result = measure.spectrum(codes)
    assert result.signal_bin == SIGNAL_BIN
    assert result.sndr_db == pytest.approx(sine_fit_sndr_db(codes, SIGNAL_BIN), abs=0.3)
    assert result.sndr_db == pytest.approx(6.02 * 6 + 1.76, abs=2.0)
    assert result.enob_bits == pytest.approx((result.sndr_db - 1.76) / 6.02)


def test_quantised_sine_over_phases():
    for phase in (0.0, 0.1, 0.45, 1.0):
        codes = quantised_sine(phase=phase)
        expected = sine_fit_sndr_db(codes, SIGNAL_BIN)
        assert measure.spectrum(codes).sndr_db == pytest.approx(expected, abs=0.3)


def test_added_harmonic_sets_sfdr():
    third_bin = measure.alias_bin(3 * SIGNAL_BIN, LENGTH)
    second_bin = measure.alias_bin(2 * SIGNAL_BIN, LENGTH)
    record = 0.4 + sine(1.0, SIGNAL_BIN) + sine(0.01, third_bin, phase=0.7) + sine(0.003, second_bin, phase=0.2)
    result = measure.spectrum(record)
    assert third_bin == 29 and second_bin == 2
    assert result.sfdr_db == pytest.approx(40.0, abs=1e-6)
    assert result.harmonic_dbc[3] == pytest.approx(-40.0, abs=1e-6)
    assert result.harmonic_dbc[2] == pytest.approx(20 * np.log10(0.003), abs=1e-6)
    assert result.sndr_db == pytest.approx(-10 * np.log10(0.01**2 + 0.003**2), abs=1e-6)


def test_largest_spur_wins_in_either_order():
    low = 0.4 + sine(1.0, 5) + sine(0.01, 9) + sine(0.02, 13)
    high = 0.4 + sine(1.0, 5) + sine(0.02, 9) + sine(0.01, 13)
    for record in (low, high):
        assert measure.spectrum(record).sfdr_db == pytest.approx(20 * np.log10(1 / 0.02), abs=1e-6)


def test_nyquist_tone_power():
    nyquist = LENGTH // 2
    record = sine(1.0, SIGNAL_BIN) + 0.01 * np.cos(np.pi * np.arange(LENGTH))
    result = measure.spectrum(record)
    assert result.sfdr_db == pytest.approx(-20 * np.log10(0.01) - 10 * np.log10(2), abs=1e-6)
    assert result.power[nyquist] == pytest.approx(0.01**2)


def test_signal_bin_given_or_found():
    record = sine(1.0, 7) + sine(0.5, 20)
    assert measure.spectrum(record).signal_bin == 7
    forced = measure.spectrum(record, signal_bin=20)
    assert forced.signal_bin == 20
    assert forced.sfdr_db == pytest.approx(-6.0206, abs=1e-3)


def test_dc_is_excluded():
    record = 50.0 + sine(1.0, 7) + sine(0.1, 11)
    result = measure.spectrum(record)
    assert result.signal_bin == 7
    assert result.sndr_db == pytest.approx(20.0, abs=1e-6)


def test_spectrum_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.spectrum([])
    with pytest.raises(ValueError):
        measure.spectrum(np.r_[sine(1.0, 3)[:-1], np.nan])
    with pytest.raises(ValueError):
        measure.spectrum(sine(1.0, 3), signal_bin=0)
    with pytest.raises(ValueError):
        measure.spectrum(np.zeros(LENGTH) + 3.0)


# linearity from transitions


def test_wide_code_from_transitions():
    levels = ideal_levels()
    levels[20:] += 0.5
    result = measure.dnl_inl_transitions(levels, lsb=1.0)
    assert result.dnl_lsb[20] == pytest.approx(0.5)
    others = np.delete(result.dnl_lsb[1:-1], 19)
    assert np.allclose(others, 0.0)
    assert result.inl_lsb[21] == pytest.approx(0.5)
    assert result.inl_lsb[20] == pytest.approx(0.0)
    assert result.dnl_max_lsb == pytest.approx(0.5)


def test_end_point_fit():
    levels = ideal_levels()
    levels[20:] += 0.5
    result = measure.dnl_inl_transitions(levels)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    assert result.dnl_lsb[20] == pytest.approx(1.5 / lsb - 1)
    assert result.inl_lsb[1] == pytest.approx(0.0, abs=1e-12)
    assert result.inl_lsb[-1] == pytest.approx(0.0, abs=1e-12)
    assert np.isnan(result.dnl_lsb[0]) and np.isnan(result.dnl_lsb[-1]) and np.isnan(result.inl_lsb[0])


def test_narrow_code_is_negative():
    levels = ideal_levels()
    levels[39:] -= 0.25
    result = measure.dnl_inl_transitions(levels, lsb=1.0)
    assert result.dnl_lsb[39] == pytest.approx(-0.25)
    assert measure.worst(result.dnl_lsb[1:-1]) == pytest.approx(-0.25)


def test_transitions_reject_bad_input():
    with pytest.raises(ValueError):
        measure.dnl_inl_transitions([0.5, 1.5])
    with pytest.raises(ValueError):
        measure.dnl_inl_transitions(ideal_levels()[::-1])
    with pytest.raises(ValueError):
        measure.dnl_inl_transitions(np.r_[ideal_levels()[:-1], np.inf])


# linearity from a sine histogram


def test_histogram_finds_wide_code():
    levels = ideal_levels()
    levels[20:] += 0.5
    result = measure.dnl_inl_histogram(sine_codes(levels), 6)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    assert result.dnl_lsb[20] == pytest.approx(1.5 / lsb - 1, abs=0.03)
    assert int(np.nanargmax(np.abs(result.dnl_lsb))) == 20
    assert result.dnl_max_lsb == pytest.approx(1.5 / lsb - 1, abs=0.03)


def test_histogram_finds_narrow_code():
    levels = ideal_levels()
    levels[39:] -= 0.5
    result = measure.dnl_inl_histogram(sine_codes(levels), 6)
    assert int(np.nanargmax(np.abs(result.dnl_lsb))) == 39
    assert result.dnl_lsb[39] < -0.45


def test_histogram_of_ideal_converter():
    result = measure.dnl_inl_histogram(sine_codes(ideal_levels()), 6)
    assert result.dnl_max_lsb < 0.03
    assert result.inl_max_lsb < 0.03


def test_histogram_without_arcsine_correction_would_fail():
    """A ramp histogram read as a sine shows a large bow, so the correction matters."""
    result = measure.dnl_inl_histogram(ramp_codes(ideal_levels()), 6)
    assert result.inl_max_lsb > 2


def test_histogram_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.dnl_inl_histogram([], 6)
    with pytest.raises(ValueError):
        measure.dnl_inl_histogram([0, 1, 64, 63], 6)
    with pytest.raises(ValueError):
        measure.dnl_inl_histogram([0, 1.5, 63], 6)
    with pytest.raises(ValueError):
        measure.dnl_inl_histogram(np.arange(1, 64), 6)


# step spread and worst


def test_step_spread_uses_sample_sigma():
    steps = [9.0, 10.0, 11.0]
    assert measure.step_spread(steps) == pytest.approx(0.1)
    assert measure.step_spread(np.array([2.0, 4.0])) == pytest.approx(np.sqrt(2) / 3)


def test_step_spread_rejects_bad_input():
    for steps in ([], [1.0], [1.0, np.nan], [1.0, np.inf], [-1.0, -2.0], [1.0, -1.0]):
        with pytest.raises(ValueError):
            measure.step_spread(steps)


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([0.2, -0.7]) == -0.7
    assert measure.worst([-0.7, 0.2]) == -0.7
    assert measure.worst([0.9, -0.3]) == 0.9
    assert measure.worst([-0.3, 0.9]) == 0.9


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([0.1, np.nan])


# sine fit and full scale from codes


@pytest.mark.parametrize("cycles", [31 / 64, 7 / 16, 0.1])
def test_sine_fit_recovers_amplitude_phase_and_offset(cycles):
    angle = 2 * np.pi * cycles * np.arange(32)
    record = 12.5 * np.sin(angle + 0.7) + 31.5
    fit = measure.sine_fit(record, cycles)
    assert fit.amplitude == pytest.approx(12.5, rel=1e-9)
    assert fit.phase == pytest.approx(0.7, abs=1e-9)
    assert fit.offset == pytest.approx(31.5, rel=1e-9)
    assert fit.residual_rms == pytest.approx(0.0, abs=1e-9)


def test_sine_fit_of_quantised_sine_within_a_tenth_of_an_lsb():
    angle = 2 * np.pi * 31 / 64 * np.arange(32)
    record = np.round(27.3 * np.sin(angle + 1.1) + 31.6)
    assert measure.sine_fit(record, 31 / 64).amplitude == pytest.approx(27.3, abs=0.1)


def test_sine_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.sine_fit([1.0, 2.0], 0.25)
    with pytest.raises(ValueError):
        measure.sine_fit(np.r_[np.ones(10), np.nan], 0.25)
    with pytest.raises(ValueError):
        measure.sine_fit(np.ones(16), 0.6)
    with pytest.raises(ValueError):
        measure.sine_fit(np.full(16, 3.0), 31 / 64)


def test_code_full_scale_is_64_lsb():
    # 0.25 V peak shown as 25 LSB peak: 10 mV a code, 0.64 V for 64 codes
    assert measure.code_full_scale(0.25, 25.0, 6) == pytest.approx(0.64)
    # a converter with twice the gain shows twice the codes and half the full scale
    assert measure.code_full_scale(0.25, 50.0, 6) == pytest.approx(0.32)
    with pytest.raises(ValueError):
        measure.code_full_scale(0.25, 0.0, 6)
    with pytest.raises(ValueError):
        measure.code_full_scale(-0.25, 25.0, 6)
