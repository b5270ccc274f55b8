"""Converter model tests"""

import json
from pathlib import Path

import numpy as np
import pytest

from mouflon import measure, model

CASE = Path(__file__).parent / "cases" / "model_parameters_tt.json"
LSB = 10e-3


def typical():
    return model.load_parameters(CASE)


def ideal(**changes):
    """A 6-bit converter with a 10 mV LSB and no error term, changes applied on top."""
    params = typical()
    params.update(
        cell_step_mv=10.0,
        cell_sigma_rel=0.0,
        group_sigma_rel=0.0,
        msb_weight_ratio=1.0,
        step_level_mv=[10.0, 10.0, 10.0, 10.0],
        comparator_offset_sigma_mv=[0.0, 0.0, 0.0],
        comparator_offset_mean_mv=[0.0, 0.0, 0.0],
        comparator_noise_mv=0.0,
        dac_cap_ff=1e12,
        sampler_poly=[1.0, 0.0, 0.0],
    )
    timing = dict(params["timing"], resolve_tau_ns=0.0)
    params["timing"] = timing
    for key, value in changes.items():
        if key in timing:
            timing[key] = value
        else:
            params[key] = value
    model.check_parameters(params)
    return params


def reference_codes(v_in, lsb=LSB):
    return np.clip(np.floor(np.asarray(v_in) / lsb) + 32, 0, 63).astype(int)


def quiet_codes(params, v_in, converters=None, fclk_hz=100e6):
    if converters is None:
        converters = model.nominal_converters(params)
    codes, decided = model.convert(params, converters, np.atleast_1d(v_in), None, fclk_hz=fclk_hz, noise=False)
    return codes[0], decided[0]


def dnl_of(params, converters):
    levels = model.transition_levels(params, converters)[0]
    return measure.dnl_inl_transitions(levels)


# parameter file


def test_example_file_loads():
    params = typical()
    print(f"example full scale {model.full_scale_v(params):.4f} Vpp")
    assert params["corner"] == "tt"
    assert model.full_scale_v(params) == pytest.approx(4 * 16 * 9.64e-3 * 0.99)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(CASE.read_text()[:200])
    with pytest.raises(ValueError, match="not JSON"):
        model.load_parameters(path)


def write_changed(tmp_path, change):
    params = json.loads(CASE.read_text())
    change(params)
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(params))
    return path


TOP_KEYS = list(json.loads(CASE.read_text()))
TIMING_KEYS = list(json.loads(CASE.read_text())["timing"])


@pytest.mark.parametrize("key", TOP_KEYS)
def test_each_missing_key_fails(tmp_path, key):
    path = write_changed(tmp_path, lambda params: params.pop(key))
    with pytest.raises(ValueError, match=key):
        model.load_parameters(path)


@pytest.mark.parametrize("key", TIMING_KEYS)
def test_each_missing_timing_key_fails(tmp_path, key):
    path = write_changed(tmp_path, lambda params: params["timing"].pop(key))
    with pytest.raises(ValueError, match=key):
        model.load_parameters(path)


def test_bad_values_fail(tmp_path):
    path = tmp_path / "nan.json"
    path.write_text(CASE.read_text().replace('"cell_step_mv": 9.64', '"cell_step_mv": NaN'))
    with pytest.raises(ValueError, match="cell_step_mv"):
        model.load_parameters(path)

    cases = {
        "cell_sigma_rel": lambda p: p.update(cell_sigma_rel=-0.01),
        "comparator_offset_sigma_mv": lambda p: p.update(comparator_offset_sigma_mv=[2.0, -1.0, 1.0]),
        "step_level_mv": lambda p: p.update(step_level_mv=[9.6, 9.5, 9.4]),
        "comparator_offset_mean_mv": lambda p: p.update(comparator_offset_mean_mv=[0.1, 0.1]),
        "step_drop_v": lambda p: p.update(step_drop_v=[0.0, 0.25, 0.15, 0.35]),
        "comparator_cm_drop_v": lambda p: p.update(comparator_cm_drop_v=[0.0, 0.3, 0.3]),
        "seed": lambda p: p.update(seed=1.5),
        "timing.bit_ns": lambda p: p["timing"].update(bit_ns="fast"),
    }
    for key, change in cases.items():
        with pytest.raises(ValueError, match=key):
            model.load_parameters(write_changed(tmp_path, change))


# cell steps


def test_step_against_level_is_interpolated_and_flat_beyond_the_table():
    params = typical()
    params.update(cell_step_mv=10.1, step_level_mv=[10.1, 10.0, 9.9, 9.7])
    levels = np.array([-0.1, 0.0, 0.2, 0.3, 0.5])
    expected = 1e-3 * np.array([10.1, 10.1, 9.95, 9.8, 9.7])
    assert model.unit_step_v(params, levels) == pytest.approx(expected)

    # the file's step sets the scale, the table the shape
    params["cell_step_mv"] = 5.05
    assert model.unit_step_v(params, 0.2) == pytest.approx(4.975e-3)


def test_level_dependent_step_moves_a_transition():
    # s(L) = 10 mV (1 - 0.5 L/V), flat above the CM. Code 56 (111000) starts where comparator 3
    # sees zero: v = 0.16 + 0.08 (1 - 0.5 (0.16 - v/2)), so v = (0.24 - 0.0064) / 0.98.
    params = ideal(step_drop_v=[0.0, 0.4], step_level_mv=[10.0, 8.0])
    transition = (0.24 - 0.0064) / 0.98
    codes, _ = quiet_codes(params, [transition - 1e-5, transition + 1e-5])
    assert list(codes) == [55, 56]


def test_event_weights_carry_cell_and_group_errors():
    params = ideal(msb_weight_ratio=0.98)
    converters = model.nominal_converters(params, offsets=False)
    converters.cell_error[0, 0] = 0.1
    converters.cell_error[0, 15] = -0.2
    converters.group_error[0, 4] = 0.05
    converters.group_error[0, 2] = -0.1
    weights = model.event_weights(params, converters)[0]
    assert weights == pytest.approx([1.0, 2.0, 0.9 * 4, 8.1, 0.98 * 1.05 * 15.9])


def test_ideal_converter_has_no_dnl():
    params = ideal()
    result = dnl_of(params, model.nominal_converters(params))
    print(f"ideal worst DNL {result.dnl_max_lsb:.4f}, INL {result.inl_max_lsb:.4f} LSB")
    assert result.dnl_max_lsb < 0.01
    assert result.inl_max_lsb < 0.01


def test_ideal_converter_matches_a_reference_quantiser():
    params = ideal()
    tone = model.tone_v(params, 31, 64, -1.0, 100e6)
    codes, decided = quiet_codes(params, tone)
    reference = reference_codes(tone)
    expected = measure.spectrum(reference - reference.mean(), signal_bin=31).sndr_db
    sndr = model.sndr_nominal(params)
    print(f"ideal 64-point SNDR {sndr:.3f} dB, reference quantiser {expected:.3f} dB")
    assert np.array_equal(codes, reference)
    assert decided.all()
    assert sndr == pytest.approx(expected, abs=1e-9)


def test_bench_full_scale_sets_the_input():
    # the transistor bench's full scale at 0.9 of the model's: the tone is 0.9 times as large
    params = ideal()
    full = model.full_scale_v(params)
    reference = reference_codes(0.9 * model.tone_v(params, 31, 64, -1.0, 100e6))
    expected = measure.spectrum(reference - reference.mean(), signal_bin=31).sndr_db
    assert model.sndr_nominal(params, full_scale=0.9 * full) == pytest.approx(expected, abs=1e-9)
    assert model.sndr_nominal(params, full_scale=full) == pytest.approx(model.sndr_nominal(params), abs=1e-12)
    with pytest.raises(ValueError):
        model.sndr_nominal(params, full_scale=0.0)


def test_group_step_error_gives_its_dnl():
    # pulse generator 2 fires 2.2 unit steps: codes 3 and 4 widen to 1.2 LSB, 7 and 8 narrow to 0.8
    params = ideal()
    converters = model.nominal_converters(params)
    converters.group_error[0, 1] = 0.1
    result = dnl_of(params, converters)
    end_point_lsb = 62.4 / 62
    for code, width in ((2, 1.0), (3, 1.2), (4, 1.2), (7, 0.8), (8, 0.8)):
        assert result.dnl_lsb[code] == pytest.approx(width / end_point_lsb - 1, abs=0.01)


def test_msb_weight_below_one_narrows_the_middle_codes():
    # 15.68 unit steps in the MSB event: codes 31 and 32 are 0.68 LSB wide
    params = ideal(msb_weight_ratio=0.98)
    result = dnl_of(params, model.nominal_converters(params))
    end_point_lsb = 61.36 / 62
    assert result.dnl_lsb[31] == pytest.approx(0.68 / end_point_lsb - 1, abs=0.01)
    assert result.dnl_lsb[32] == pytest.approx(0.68 / end_point_lsb - 1, abs=0.01)
    assert result.dnl_lsb[30] == pytest.approx(1.0 / end_point_lsb - 1, abs=0.01)


# comparators


def test_offset_of_comparator_5_moves_mid_scale():
    params = ideal()
    converters = model.nominal_converters(params)
    converters.offset_v[0, 5] = 3e-3
    codes, _ = quiet_codes(params, [-3e-3 - 1e-7, -3e-3 + 1e-7, LSB - 1e-7, LSB + 1e-7], converters)
    assert list(codes) == [31, 32, 32, 33]
    codes, _ = quiet_codes(params, [-3e-3 + 1e-7])
    assert codes[0] == 31


def test_offsets_are_drawn_at_each_comparators_common_mode():
    # drops before comparators 0 .. 5: 155, 150, 140, 120, 80 and 0 mV
    params = ideal(
        comparator_offset_sigma_mv=[2.0, 1.0, 4.0],
        comparator_offset_mean_mv=[0.5, -0.5, 1.0],
    )
    assert model.comparator_cm_drop_v(params) == pytest.approx([0.155, 0.150, 0.140, 0.120, 0.080, 0.0])
    mean, sigma = model.offset_statistics_v(params)
    assert 1e3 * sigma[0] == pytest.approx(1.1)
    assert 1e3 * sigma[4] == pytest.approx(2.0 - 0.08 / 0.15)
    assert 1e3 * mean[0] == pytest.approx(-0.5 + 1.5 * 0.005 / 0.15)
    assert 1e3 * mean[5] == pytest.approx(0.5)

    draws = model.draw_converters(params, 20000, np.random.default_rng(1))
    assert np.std(draws.offset_v, axis=0) == pytest.approx(sigma, rel=0.03)
    assert np.mean(draws.offset_v, axis=0) == pytest.approx(mean, abs=0.05e-3)
    assert np.array_equal(model.nominal_converters(params).offset_v[0], mean)


def test_cell_and_group_errors_are_drawn_apart():
    params = ideal(cell_sigma_rel=0.02, group_sigma_rel=0.01)
    draws = model.draw_converters(params, 20000, np.random.default_rng(2))
    assert draws.cell_error.std() == pytest.approx(0.02, rel=0.02)
    assert draws.group_error.std() == pytest.approx(0.01, rel=0.02)
    assert abs(np.corrcoef(draws.cell_error[:, 0], draws.group_error[:, 3])[0, 1]) < 0.03


def mid_scale_fraction(params, v_in, count=20000):
    converters = model.nominal_converters(params, count)
    codes, _ = model.convert(params, converters, np.array([v_in]), np.random.default_rng(3))
    return float(np.mean(codes >= 32))


def test_comparator_noise_is_per_decision_rms():
    # P(u > 0) at one sigma above the transition is 0.841
    params = ideal(comparator_noise_mv=0.4)
    assert mid_scale_fraction(params, 0.4e-3) == pytest.approx(0.8413, abs=0.01)


def test_ktc_is_per_side():
    params = ideal(dac_cap_ff=700.0, temp_c=26.85)
    assert model.ktc_rms_v(params) == pytest.approx(76.9e-6, abs=0.05e-6)
    noise_p, noise_n = model.ktc_noise_v(params, 100000, np.random.default_rng(4))
    assert noise_p.std() == pytest.approx(76.9e-6, rel=0.01)
    assert (noise_p - noise_n).std() == pytest.approx(np.sqrt(2) * 76.9e-6, rel=0.01)

    # differential sigma 108.8 uV, so one sigma above the transition reads code 32 84% of the time
    assert mid_scale_fraction(params, np.sqrt(2) * 76.9e-6) == pytest.approx(0.8413, abs=0.01)


# sampler


def test_third_order_term_gives_its_hd3():
    params = ideal(sampler_poly=[1.0, 0.0, -0.05])
    amplitude = 0.3
    tone = amplitude * np.sin(2 * np.pi * 7 * np.arange(256) / 256)
    result = measure.spectrum(model.sampled_input_v(params, tone), signal_bin=7)
    fundamental = amplitude - 0.75 * 0.05 * amplitude**3
    third = 0.05 * amplitude**3 / 4
    assert np.sqrt(2 * result.power[7]) == pytest.approx(fundamental, rel=1e-9)
    assert result.harmonic_dbc[3] == pytest.approx(20 * np.log10(third / fundamental), abs=1e-6)
    assert result.harmonic_dbc[3] == pytest.approx(-58.95, abs=0.01)


# timing


def test_regeneration_time():
    params = ideal(resolve_tau_ns=0.03, resolve_ref_mv=20.0)
    extra = model.regeneration_ns(params, 1e-3 * np.array([20 / np.e, -20 / np.e**2, 25.0, 0.0]))
    assert extra[:3] == pytest.approx([0.03, 0.06, 0.0])
    assert extra[3] == np.inf


def test_late_bits_are_lost_past_the_timeout():
    # at 150 MS/s the deadline is 3.33 + 1.0 ns: comparator 2 holds at 3.6 ns, comparator 1 at 4.55
    params = ideal(first_clock_ns=0.45, bit_ns=0.95, decision_ns=0.3, timeout_ns=1.0)
    codes_in = np.arange(64)
    v_in = (codes_in - 32 + 0.37) * LSB
    codes, decided = quiet_codes(params, v_in, fclk_hz=150e6)
    assert np.array_equal(codes, (codes_in & ~3) | 2)
    assert not decided.any()

    # at 100 MS/s the deadline is 6.0 ns and comparator 0 holds at 5.5
    codes, decided = quiet_codes(params, v_in)
    assert np.array_equal(codes, codes_in)
    assert decided.all()


def test_regeneration_adds_up_to_the_timeout():
    # comparator 0 holds at 5.5 ns plus its own and earlier regeneration times, deadline 5.85.
    # At 5 mV: 0.1 (ln 4 + ln 4/3 + ln 4) = 0.306 ns, in time. At 1 mV: 0.1 (ln 20 + ln 20/19 +
    # ln 20/9) = 0.385 ns, too late, so bit 0 reads 1.
    params = ideal(first_clock_ns=0.45, bit_ns=0.95, decision_ns=0.3, timeout_ns=0.85, resolve_tau_ns=0.1)
    codes, decided = quiet_codes(params, [5e-3, 1e-3])
    assert list(codes) == [32, 33]
    assert list(decided) == [True, False]


def test_output_substitution_follows_sar_out():
    bits = np.array([[1], [1], [0], [1], [0], [1]], dtype=bool)
    decided = np.array([[0], [0], [0], [1], [1], [1]], dtype=bool)
    assert model.output_codes(bits, decided)[0] == 0b101100
    assert model.output_codes(bits, np.ones_like(decided))[0] == 0b101011


def test_capture_window_extends_the_deadline():
    # deadline 5.0 + 0.35 + 0.3 ns at 100 MS/s, so comparator 0, holding at 5.5 ns, is in time;
    # with a 0.1 ns window the deadline is 5.45 ns and bit 0 is lost
    params = ideal(first_clock_ns=0.45, bit_ns=0.95, decision_ns=0.3, timeout_ns=0.35, capture_ns=0.3)
    assert model.deadline_ns(params, 100e6, 0.5) == pytest.approx(5.65)
    codes, decided = quiet_codes(params, [5e-3])
    assert list(decided) == [True]
    params = ideal(first_clock_ns=0.45, bit_ns=0.95, decision_ns=0.3, timeout_ns=0.35, capture_ns=0.1)
    codes, decided = quiet_codes(params, [5e-3])
    assert list(decided) == [False]


# picks and figures


def test_worst_per_draw_in_both_orders():
    values = np.array([[np.nan, -0.7, 0.3, np.nan], [np.nan, 0.3, -0.7, np.nan], [0.2, 0.5, -0.1, 0.4]])
    assert model.worst_per_draw(values) == pytest.approx([0.7, 0.7, 0.5])


def test_percentile_in_both_orders():
    ascending = np.arange(20.0)
    assert model.percentile_over_draws(ascending, 95) == pytest.approx(18.05)
    assert model.percentile_over_draws(ascending[::-1], 95) == pytest.approx(18.05)
    assert model.percentile_over_draws([1.0, 5.0], 95) == pytest.approx(4.8)
    assert model.percentile_over_draws([5.0, 1.0], 95) == pytest.approx(4.8)
    with pytest.raises(ValueError):
        model.percentile_over_draws([1.0, np.nan], 95)


def test_figures_of_an_ideal_converter():
    params = ideal()
    result = model.figures(params, draws=4, seed=5)
    print("ideal figures: " + ", ".join(f"{key} {value:.3f}" for key, value in result.items()))
    assert set(result) == {
        "dnl_p95_lsb",
        "inl_p95_lsb",
        "sfdr_median_db",
        "sndr_median_db",
        "sndr_150msps_db",
        "noise_cost_db",
    }
    assert result["dnl_p95_lsb"] < 0.01
    assert result["inl_p95_lsb"] < 0.01
    assert result["noise_cost_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["sndr_150msps_db"] == pytest.approx(result["sndr_median_db"], abs=1e-3)
    assert result["sndr_median_db"] == pytest.approx(6.02 * 6 + 1.76 - 1.0, abs=0.5)


def test_figures_repeat_with_the_seed():
    params = typical()
    first = model.figures(params, draws=4, seed=7)
    again = model.figures(params, draws=4, seed=7)
    assert first == again
    assert first["noise_cost_db"] > 0
