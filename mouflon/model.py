"""Converter error and noise model"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mouflon import measure

BOLTZMANN = 1.380649e-23
BITS = 6
CODES = 2**BITS
CELLS = 16

# cells of each bit event, all 16 fire in the MSB event (5)
GROUP_CELLS = {4: range(0, 8), 3: range(8, 12), 2: range(12, 14), 1: range(14, 15)}
PULSE_GENERATORS = (5, 4, 3, 2, 1)

RECORD_POINTS = 4096
NYQUIST_BIN = 2039
FIGURE_DBFS = -1.0
RAMP_POINTS_PER_LSB = 128
RAMP_MARGIN_LSB = 4
RAMP_CHUNK_ELEMENTS = 2_000_000

NUMBER_KEYS = (
    "vdd_v",
    "temp_c",
    "input_cm_v",
    "cell_step_mv",
    "cell_sigma_rel",
    "group_sigma_rel",
    "msb_weight_ratio",
    "comparator_noise_mv",
    "dac_cap_ff",
)
TABLE_KEYS = {
    "step_drop_v": ("step_level_mv",),
    "comparator_cm_drop_v": ("comparator_offset_sigma_mv", "comparator_offset_mean_mv"),
}
TIMING_KEYS = (
    "first_clock_ns",
    "bit_ns",
    "decision_ns",
    "resolve_tau_ns",
    "resolve_ref_mv",
    "timeout_ns",
    "capture_ns",
    "track_min_ns",
)
NON_NEGATIVE_KEYS = (
    "cell_sigma_rel",
    "group_sigma_rel",
    "comparator_noise_mv",
    "comparator_offset_sigma_mv",
    "resolve_tau_ns",
)
POSITIVE_KEYS = (
    "vdd_v",
    "cell_step_mv",
    "msb_weight_ratio",
    "dac_cap_ff",
    "step_level_mv",
    "bit_ns",
    "resolve_ref_mv",
)


@dataclass(frozen=True)
class Converters:
    """Mismatch of a set of model converters, one row a draw.

    cell_error[d, c] is the relative step error of cell c, the same in both of its events.
    group_error[d, k - 1] is the relative step error shared by the cells that pulse generator k
    fires (k = 5 is the MSB event, which fires every cell). offset_v[d, k] is the differential
    input-referred offset of comparator k in volts.
    """

    cell_error: np.ndarray
    group_error: np.ndarray
    offset_v: np.ndarray

    @property
    def count(self):
        return self.cell_error.shape[0]

    def select(self, index):
        return Converters(self.cell_error[index], self.group_error[index], self.offset_v[index])


# parameter file


def load_parameters(path):
    """Parameter file of one corner, checked by check_parameters."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read the parameter file {path}: {error}") from error
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"the parameter file {path} is not JSON: {error}") from error
    check_parameters(params)
    return params


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{key} is not finite")
    return float(value)


def _table(value, key):
    if not isinstance(value, list) or not value:
        raise ValueError(f"{key} must be a non-empty list of numbers")
    return np.array([_number(item, key) for item in value])


def check_parameters(params):
    """Raise ValueError, naming the key, on a missing, non-finite or inconsistent entry."""
    if not isinstance(params, dict):
        raise ValueError("the parameters must be a JSON object")
    values = {}

    # check the required entries
    for key in ("corner", "seed", *NUMBER_KEYS, *TABLE_KEYS, "sampler_poly", "timing"):
        if key not in params:
            raise ValueError(f"the parameters have no {key}")
    for subkeys in TABLE_KEYS.values():
        for key in subkeys:
            if key not in params:
                raise ValueError(f"the parameters have no {key}")
    if not isinstance(params["corner"], str):
        raise ValueError("corner must be a string")
    seed = params["seed"]
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int)):
        raise ValueError("seed must be an integer or null")

    # check numbers and tables
    for key in NUMBER_KEYS:
        values[key] = _number(params[key], key)
    for drop_key, level_keys in TABLE_KEYS.items():
        drops = _table(params[drop_key], drop_key)
        if np.any(np.diff(drops) <= 0):
            raise ValueError(f"{drop_key} must be increasing")
        for key in level_keys:
            values[key] = _table(params[key], key)
            if values[key].size != drops.size:
                raise ValueError(f"{key} has {values[key].size} entries against {drops.size} in {drop_key}")
    poly = _table(params["sampler_poly"], "sampler_poly")
    if poly.size != 3:
        raise ValueError("sampler_poly must hold c1, c2 and c3")
    if not poly[0] > 0:
        raise ValueError("sampler_poly's c1 must be positive")

    # check the timing
    timing = params["timing"]
    if not isinstance(timing, dict):
        raise ValueError("timing must be a JSON object")
    for key in TIMING_KEYS:
        if key not in timing:
            raise ValueError(f"the timing has no {key}")
        values[key] = _number(timing[key], f"timing.{key}")

    # check signs
    for key in NON_NEGATIVE_KEYS:
        if np.any(values[key] < 0):
            raise ValueError(f"{key} must not be negative")
    for key in POSITIVE_KEYS:
        if np.any(values[key] <= 0):
            raise ValueError(f"{key} must be positive")


# cell steps


def unit_step_v(params, level_v):
    """Step of one cell in a bit event on one DAC node, in volts, against the node's level.

        s(L) = s0 * T(L) / T(0)

    L is the node's level below the input CM just before the event, s0 is cell_step_mv (the
    step at the input CM) and T is step_level_mv over step_drop_v, linear between its points.
    L is clamped to the table's range, so the step is held flat at the end values beyond it
    (a node above the input CM takes the step of the table's first level). The table sets
    the shape and s0 the scale.
    """
    drops = np.asarray(params["step_drop_v"], dtype=float)
    levels = np.asarray(params["step_level_mv"], dtype=float)
    shape = np.interp(level_v, drops, levels) / np.interp(0.0, drops, levels)
    return 1e-3 * params["cell_step_mv"] * shape


def event_weights(params, converters):
    """Unit steps in each event of each draw, column k - 1 for pulse generator k.

        W5 = r (1 + g5) sum over all 16 cells of (1 + e_c)
        Wk = (1 + gk) sum over group k's cells of (1 + e_c),   k = 4 .. 1

    r is msb_weight_ratio, e_c the cell errors and g_k the pulse generators' errors.
    """
    cells = 1 + converters.cell_error
    groups = 1 + converters.group_error
    weights = np.empty((converters.count, len(PULSE_GENERATORS)))
    weights[:, 4] = params["msb_weight_ratio"] * groups[:, 4] * cells.sum(axis=1)
    for generator, members in GROUP_CELLS.items():
        weights[:, generator - 1] = groups[:, generator - 1] * cells[:, list(members)].sum(axis=1)
    return weights


def nominal_weights(params):
    """Unit steps in each event without mismatch: 16 r, 8, 4, 2, 1 for events 5 .. 1."""
    return event_weights(params, nominal_converters(params, 1, offsets=False))[0]


def full_scale_v(params):
    """Differential full scale, peak to peak: FS = 4 * 16 * s0 * r, four MSB-event steps at the input CM."""
    return 4 * CELLS * 1e-3 * params["cell_step_mv"] * params["msb_weight_ratio"]


# comparators


def comparator_cm_drop_v(params):
    """DAC common-mode drop below the input CM before each comparator, index k for comparator k.

        drop_k = s0 / 2 * sum over events j > k of W_j (nominal weights)

    Each event moves one node only, so the common mode falls by half its step. The drop is
    taken as deterministic, from the nominal steps at the input CM.
    """
    weights = nominal_weights(params)
    steps = 1e-3 * params["cell_step_mv"] * weights[::-1]
    drops = np.zeros(BITS)
    drops[BITS - 2 :: -1] = np.cumsum(steps) / 2
    return drops


def offset_statistics_v(params):
    """Mean and sigma of each comparator's offset, in volts, interpolated at its CM drop.

    Both are held flat at the table's end values outside the characterised drops.
    """
    drops = comparator_cm_drop_v(params)
    table = params["comparator_cm_drop_v"]
    mean = 1e-3 * np.interp(drops, table, params["comparator_offset_mean_mv"])
    sigma = 1e-3 * np.interp(drops, table, params["comparator_offset_sigma_mv"])
    return mean, sigma


def draw_converters(params, count, rng):
    """Mismatch draws of count converters.

        e_c ~ N(0, cell_sigma_rel) for each of the 16 cells
        g_k ~ N(0, group_sigma_rel) for each of the 5 pulse generators
        offset_k ~ N(mean(drop_k), sigma(drop_k)) for each of the 6 comparators

    Each comparator's offset is drawn once for its converter and kept for every conversion.
    """
    cell_error = params["cell_sigma_rel"] * rng.standard_normal((count, CELLS))
    group_error = params["group_sigma_rel"] * rng.standard_normal((count, len(PULSE_GENERATORS)))
    mean, sigma = offset_statistics_v(params)
    offset_v = mean + sigma * rng.standard_normal((count, BITS))
    return Converters(cell_error, group_error, offset_v)


def nominal_converters(params, count=1, offsets=True):
    """Converters without mismatch, each comparator's offset at its mean (or zero)."""
    offset_v = np.zeros((count, BITS))
    if offsets:
        offset_v[:] = offset_statistics_v(params)[0]
    return Converters(np.zeros((count, CELLS)), np.zeros((count, len(PULSE_GENERATORS))), offset_v)


def comparator_noise_v(params, shape, rng):
    """Input-referred noise of one decision each, differential, N(0, comparator_noise_mv).

    comparator_noise_mv is an estimate from a .noise analysis of the comparator, because
    ngspice has no periodic noise analysis and its devices are silent in a transient.
    """
    return 1e-3 * params["comparator_noise_mv"] * rng.standard_normal(shape)


# sampler


def ktc_rms_v(params):
    """Sampled noise of one DAC node, sqrt(k T / C), with C = dac_cap_ff and T from temp_c.

    The two nodes are independent, so the differential noise is sqrt(2 k T / C).
    """
    kelvin = params["temp_c"] + 273.15
    return math.sqrt(BOLTZMANN * kelvin / (1e-15 * params["dac_cap_ff"]))


def ktc_noise_v(params, shape, rng):
    """kT/C draws of the P and N nodes, one each per conversion."""
    sigma = ktc_rms_v(params)
    return sigma * rng.standard_normal(shape), sigma * rng.standard_normal(shape)


def sampled_input_v(params, v_in):
    """Differential input held on the DAC nodes, vs = c1 v + c2 v^2 + c3 v^3 (sampler_poly)."""
    c1, c2, c3 = params["sampler_poly"]
    v_in = np.asarray(v_in, dtype=float)
    return v_in * (c1 + v_in * (c2 + v_in * c3))


# timing


def regeneration_ns(params, input_v):
    """Extra decision time of a comparator at differential input v.

        t = tau ln(v_ref / |v|)  where |v| < v_ref, else 0
    """
    timing = params["timing"]
    reference = 1e-3 * timing["resolve_ref_mv"]
    magnitude = np.abs(np.asarray(input_v, dtype=float))
    extra = np.zeros(magnitude.shape)
    slow = magnitude < reference

    # skip a zero time constant, because a zero input would give 0 * inf
    if timing["resolve_tau_ns"] > 0:
        with np.errstate(divide="ignore"):
            extra[slow] = timing["resolve_tau_ns"] * np.log(reference / magnitude[slow])
    return extra


def deadline_ns(params, fclk_hz, duty):
    """Last instant after the CLK rising edge at which a decision is still captured.

        t = duty / fclk + timeout_ns + capture_ns

    The timeout raises TRACK timeout_ns after the falling edge, and the capture latches stay
    open capture_ns longer, so a decision that lands in that window is captured as decided.
    """
    timing = params["timing"]
    return 1e9 * duty / fclk_hz + timing["timeout_ns"] + timing["capture_ns"]


def output_codes(bits, decided):
    """Codes as sar_out gives them, from bits[k] and decided[k] of comparators k = 0 .. 5.

    If bit k is the highest undecided bit, it reads 1 and every bit below it 0, which is the
    code just above the transition that the residue sat on. The bits above it are kept.
    """
    raw = sum(bits[k].astype(np.int64) << k for k in range(BITS))
    codes = raw.copy()
    for k in range(BITS):
        substituted = (raw | (1 << k)) & ~((1 << k) - 1)
        codes = np.where(decided[k], codes, substituted)
    return codes


# conversion


def convert(params, converters, v_in, rng, fclk_hz=100e6, duty=0.5, noise=True):
    """Codes of every converter for the differential inputs v_in, shape (draws, samples).

    The nodes start at vs/2 above and below the input CM, plus kT/C. Comparator k decides
    u_k = v_P - v_N + offset_k + noise >= 0, so an input right on a transition reads the
    code above it, as sar_out substitutes it. After comparators 5 .. 1, pulse generator k
    pulls the node that its comparator found higher down by W_k * s(L), L being that node's
    level just before the event (monotonic set-and-down). Comparator 5 clocks at
    first_clock_ns and comparator k - 1 at bit_ns plus comparator k's regeneration time
    later. A decision held after the deadline is undecided, as is every decision below it,
    and the code then follows sar_out. decided is False where any bit of a conversion is
    undecided.
    """
    v_in = np.asarray(v_in, dtype=float)
    if v_in.ndim != 1:
        raise ValueError("convert needs a 1-D record of inputs")
    if noise and rng is None:
        raise ValueError("convert needs a random generator for its noise terms")
    timing = params["timing"]
    shape = (converters.count, v_in.size)

    # place the sampled input on the nodes, as levels below the input CM
    sampled = sampled_input_v(params, v_in)
    low_p = np.broadcast_to(-sampled / 2, shape)
    low_n = np.broadcast_to(sampled / 2, shape)
    if noise:
        noise_p, noise_n = ktc_noise_v(params, shape, rng)
        low_p = low_p - noise_p
        low_n = low_n - noise_n

    weights = event_weights(params, converters)
    deadline = deadline_ns(params, fclk_hz, duty)
    clock = np.full(shape, timing["first_clock_ns"])
    bits = np.zeros((BITS, *shape), dtype=bool)
    held = np.zeros((BITS, *shape), dtype=bool)

    # run the comparator chain from the MSB
    for k in range(BITS - 1, -1, -1):
        difference = low_n - low_p + converters.offset_v[:, k, None]
        if noise:
            difference = difference + comparator_noise_v(params, shape, rng)
        extra = regeneration_ns(params, difference)
        bits[k] = difference >= 0
        held[k] = clock + timing["decision_ns"] + extra <= deadline
        if k == 0:
            break

        # fire pulse generator k on the higher node
        level = np.where(bits[k], low_p, low_n)
        step = unit_step_v(params, level) * weights[:, k - 1, None]
        low_p = np.where(bits[k], low_p + step, low_p)
        low_n = np.where(bits[k], low_n, low_n + step)
        clock = clock + timing["bit_ns"] + extra

    # clear every bit below an undecided one
    decided = np.logical_and.accumulate(held[::-1], axis=0)[::-1]
    return output_codes(bits, decided), decided.all(axis=0)


# figures


def tone_v(params, signal_bin, points, dbfs, fclk_hz, start_s=0.0):
    """Coherent sine at dbfs of the model's full scale, sample n taken at start_s + n / fclk."""
    amplitude = full_scale_v(params) / 2 * 10 ** (dbfs / 20)
    time = start_s + np.arange(points) / fclk_hz
    return amplitude * np.sin(2 * np.pi * signal_bin / points * fclk_hz * time)


def worst_per_draw(values):
    """Largest |value| of each row, NaN ignored."""
    return np.nanmax(np.abs(np.asarray(values, dtype=float)), axis=1)


def percentile_over_draws(values, percent):
    """Percentile over draws, linear between ranks."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("the percentile needs a 1-D record of finite values")
    return float(np.percentile(values, percent))


def transition_levels(params, converters, points_per_lsb=RAMP_POINTS_PER_LSB, fclk_hz=100e6):
    """Code transitions T[1] .. T[63] of each converter, volts, from a noiseless ramp.

    The ramp runs from RAMP_MARGIN_LSB below to as far above the nominal range in steps of
    1/points_per_lsb, and T[k] is its start plus the number of ramp points with a code below k,
    less half a point, times the step. This is the ramp histogram's rule, so it holds for a
    converter that is not monotonic too.
    """
    lsb = full_scale_v(params) / CODES
    span = CODES / 2 + RAMP_MARGIN_LSB
    step = lsb / points_per_lsb
    ramp = -span * lsb + step * np.arange(int(2 * span * points_per_lsb) + 1)
    chunk = max(1, RAMP_CHUNK_ELEMENTS // ramp.size)
    levels = np.empty((converters.count, CODES - 1))

    # count the codes below each transition, a block of draws at a time
    for first in range(0, converters.count, chunk):
        part = converters.select(slice(first, first + chunk))
        codes, _ = convert(params, part, ramp, None, fclk_hz=fclk_hz, noise=False)
        if np.any(codes[:, 0] != 0) or np.any(codes[:, -1] != CODES - 1):
            raise ValueError("the ramp does not reach both end codes")
        flat = codes + CODES * np.arange(part.count)[:, None]
        histogram = np.bincount(flat.ravel(), minlength=part.count * CODES).reshape(part.count, CODES)
        below = np.cumsum(histogram, axis=1)[:, :-1]
        levels[first : first + part.count] = ramp[0] + (below - 0.5) * step
    return levels


def linearity(params, converters):
    """Worst |DNL| and |INL| of each draw, in end-point LSB, from transition_levels."""
    levels = transition_levels(params, converters)
    results = [measure.dnl_inl_transitions(row) for row in levels]
    dnl = worst_per_draw([result.dnl_lsb for result in results])
    inl = worst_per_draw([result.inl_lsb for result in results])
    return dnl, inl


def record_spectra(params, converters, v_in, rng, fclk_hz, noise, signal_bin):
    """SNDR and SFDR of each draw's record, its mean removed."""
    codes, _ = convert(params, converters, v_in, rng, fclk_hz=fclk_hz, noise=noise)
    results = [measure.spectrum(row - row.mean(), signal_bin=signal_bin) for row in codes]
    return np.array([r.sndr_db for r in results]), np.array([r.sfdr_db for r in results])


def figures(params, draws=200, seed=0, noise=True):
    """Model figures over mismatch draws.

    DNL and INL are the 95th percentile over draws of each draw's worst |value|, from the
    noiseless ramp's transitions (transition_levels). SFDR and SNDR come from a 4096-point
    record at bin 2039, -1 dBFS of the model's full scale, and are medians over draws:
    SFDR and SNDR at 100 MS/s, SNDR at 150 MS/s, and the noise's cost, the median SNDR at
    100 MS/s without noise less that with it (0 with noise off).
    """
    check_parameters(params)
    rng = np.random.default_rng(seed)
    converters = draw_converters(params, draws, rng)

    # measure static linearity without noise
    dnl, inl = linearity(params, converters)

    # take spectra near Nyquist
    tone = tone_v(params, NYQUIST_BIN, RECORD_POINTS, FIGURE_DBFS, 100e6)
    sndr, sfdr = record_spectra(params, converters, tone, rng, 100e6, noise, NYQUIST_BIN)
    quiet, _ = record_spectra(params, converters, tone, rng, 100e6, False, NYQUIST_BIN)
    fast_tone = tone_v(params, NYQUIST_BIN, RECORD_POINTS, FIGURE_DBFS, 150e6)
    fast, _ = record_spectra(params, converters, fast_tone, rng, 150e6, noise, NYQUIST_BIN)

    return {
        "dnl_p95_lsb": percentile_over_draws(dnl, 95),
        "inl_p95_lsb": percentile_over_draws(inl, 95),
        "sfdr_median_db": float(np.median(sfdr)),
        "sndr_median_db": float(np.median(sndr)),
        "sndr_150msps_db": float(np.median(fast)),
        "noise_cost_db": float(np.median(quiet) - np.median(sndr)),
    }


def sndr_nominal(params, signal_bin=31, points=64, dbfs=-1.0, fclk_hz=100e6, start_s=0.0, full_scale=None):
    """SNDR of nominal devices with the noise terms off, on the sndr bench's record.

    Nominal devices have no cell or pulse-generator error and every comparator's offset at
    its mean. Sample n is taken at start_s + n / fclk and the codes' mean is removed. The
    tone is dbfs of full_scale (volts peak to peak), which is the transistor bench's measured
    full scale when the model converts that bench's input, and the model's own by default.
    """
    check_parameters(params)
    tone = tone_v(params, signal_bin, points, dbfs, fclk_hz, start_s)
    if full_scale is not None:
        if not full_scale > 0:
            raise ValueError(f"full scale {full_scale} V is not positive")
        tone = tone * full_scale / full_scale_v(params)
    codes, _ = convert(params, nominal_converters(params), tone, None, fclk_hz=fclk_hz, noise=False)
    record = codes[0]
    return measure.spectrum(record - record.mean(), signal_bin=signal_bin).sndr_db
