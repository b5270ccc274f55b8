"""Block characterisation for the converter model"""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from mouflon import offset, waveform

FIGURE = re.compile(r"^figure: ([a-z][a-z0-9_]*) = (\S+)\s*$")
NGSPICE_FAILURES = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"doAnalyses: ", re.IGNORECASE),
)

CM_DROPS = (0.0, 0.15, 0.30)
STEP_DROPS = (0.0, 0.15, 0.25, 0.35)
COMPARATORS = 6
CELLS = 16
GENERATORS = 8
RESOLVE_REF = 20e-3
RESOLVE_FIT = (0.5e-3, 8e-3)
NOISE_BAND = (1e6, 100e9)
SAMPLER_POINTS = 16
SAMPLER_CYCLES = 3
WORST_DUTY = 0.55
CLOCK_HZ = 100e6


class CharacterisationError(RuntimeError):
    """A block deck failed, or its output could not be read."""


def log(message):
    print(f"characterise: {message}", file=sys.stderr, flush=True)


def environment(name):
    """A variable that signoff sets for a command bench; a missing one fails."""
    value = os.environ.get(name)
    if not value:
        raise CharacterisationError(f"{name} is not set")
    return value


def run_bench(main, name):
    """Run a command bench's main, print its figures as 'name = value', and exit 1 on a failure."""
    try:
        figures = main()
    except (CharacterisationError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


def spiceinit(pdk_root):
    """ngspice start-up lines: one thread and the kit's compiled device models."""
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise CharacterisationError(f"missing device model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def compose(deck_text, includes):
    """The deck with the header and netlist included below its title line."""
    title, _, body = deck_text.partition("\n")
    lines = [title] + [f'.include "{path}"' for path in includes]
    return "\n".join(lines) + "\n" + body


def parse_figures(text, deck):
    """Figures printed as 'figure: name = number'; any ngspice failure raises."""
    for line in text.splitlines():
        for pattern in NGSPICE_FAILURES:
            if pattern.search(line):
                raise CharacterisationError(f"{deck}: ngspice reports: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CharacterisationError(f"{deck}: unparsed figure line: {line.strip()}") from None
        if not math.isfinite(number):
            raise CharacterisationError(f"{deck}: {name} is not a finite number ({value})")
        figures[name] = number
    return figures


def require(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CharacterisationError(f"{deck}: missing figures {', '.join(missing)}")
    return [figures[name] for name in names]


class Runner:
    """Runs block decks one at a time, each in its own folder, and keeps their CPU time."""

    def __init__(self, decks, work, includes, pdk_root, timeout_s=1800):
        self.decks = Path(decks)
        self.work = Path(work)
        self.includes = [str(Path(path).resolve()) for path in includes]
        self.init = spiceinit(pdk_root)
        self.timeout_s = timeout_s
        self.cpu_s = {}

    def run(self, name, extra=()):
        source = self.decks / f"{name}.sp"
        try:
            text = source.read_text()
        except OSError as error:
            raise CharacterisationError(f"can't read block deck {source}: {error}") from error
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.init)
        for stale in folder.glob("*.txt"):
            stale.unlink()
        deck = folder / "run.sp"
        deck.write_text(compose(text, self.includes + [str(Path(path).resolve()) for path in extra]))

        # run ngspice in batch mode and count its CPU time
        log(f"running {name}")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run(
                ["ngspice", "-b", "run.sp"],
                cwd=folder,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                timeout=self.timeout_s,
            )
        except FileNotFoundError as error:
            raise CharacterisationError(f"ngspice not found: {error}") from error
        except subprocess.TimeoutExpired as error:
            raise CharacterisationError(f"{name}: ngspice timed out after {self.timeout_s} s") from error
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_s[name] = cpu
        (folder / "run.log").write_text(result.stdout)
        log(f"{name} took {cpu:.1f} s of CPU")
        if result.returncode != 0:
            raise CharacterisationError(f"{name}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
        return parse_figures(result.stdout, name), folder


def comparator_figures(folder, comparators=COMPARATORS, segments=len(CM_DROPS)):
    """Offset of each comparator in each common-mode segment, and the regeneration time constant."""
    waves = waveform.read_named_table(Path(folder) / "decisions.txt")
    time = waves["time"]
    clock = waves["v(xunit0.clk)"]
    vdd = float(np.median(waves["v(vdd)"]))
    rises = offset.crossings(time, clock, vdd / 2, rising=True)
    falls = offset.crossings(time, clock, vdd / 2, rising=False)
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count % segments or count < segments * 8:
        raise CharacterisationError(f"comparators: {count} clock cycles do not split into {segments} segments")
    per_segment = count // segments
    lead = 2

    offsets = np.zeros((segments, comparators))
    delays, distances = [], []
    for segment in range(segments):
        cycles = slice(segment * per_segment + lead, (segment + 1) * per_segment)
        rise, fall = rises[cycles], falls[cycles]
        for unit in range(comparators):
            held = np.interp(rise - 20e-12, time, waves[f"v(dac_p{unit})"] - waves[f"v(dac_n{unit})"])
            outp = waves[f"v(outp{unit})"]
            outn = waves[f"v(outn{unit})"]
            votes = offset.decisions(
                np.interp(fall - 30e-12, time, outp), np.interp(fall - 30e-12, time, outn), vdd
            )
            try:
                trip = offset.trip_point(held, votes, max_width=12e-3)
            except ValueError as error:
                raise CharacterisationError(
                    f"comparators: comparator {unit} at cm_drop {CM_DROPS[segment]}: {error}"
                ) from None
            offsets[segment, unit] = trip.offset

            # decision delay against the distance from the trip point
            for start, end, vote, value in zip(rise, fall, votes, held):
                if vote == 0:
                    continue
                winner = outp if vote > 0 else outn
                inside = (time >= start) & (time <= end)
                crossing = offset.crossings(time[inside], winner[inside], vdd / 2, rising=True)
                if crossing.size:
                    delays.append(crossing[0] - start)
                    distances.append(abs(value - trip.offset))

    # integration time of comparator 0: clock rise to its fall nodes' mean at half of VDD
    fall_mean = (waves["v(xunit0.xcomparator.fall_p)"] + waves["v(xunit0.xcomparator.fall_n)"]) / 2
    integrations = []
    for start, end in zip(rises[lead:], falls[lead:count]):
        inside = (time >= start) & (time <= end)
        crossing = offset.crossings(time[inside], fall_mean[inside], vdd / 2, rising=False)
        if crossing.size:
            integrations.append(crossing[0] - start)
    if len(integrations) < count // 2:
        raise CharacterisationError("comparators: the fall nodes do not cross half of VDD in most cycles")

    delays, distances = np.array(delays), np.array(distances)
    fit = (distances > RESOLVE_FIT[0]) & (distances < RESOLVE_FIT[1])
    if np.count_nonzero(fit) < 10:
        raise CharacterisationError("comparators: too few decisions near the trip points for the regeneration fit")
    slope, intercept = np.polyfit(np.log(distances[fit]), delays[fit], 1)
    tau = -slope
    if not tau > 0:
        raise CharacterisationError(f"comparators: regeneration time constant {tau:.3g} s is not positive")
    reference = intercept + slope * math.log(RESOLVE_REF)
    return {
        "offsets_v": offsets,
        "resolve_tau_s": float(tau),
        "delay_at_ref_s": float(reference),
        "fit_points": int(np.count_nonzero(fit)),
        "integration_s": float(np.median(integrations)),
    }


def group_sigma(widths_ps, step_ref, step_wide, line_ref_ps, line_wide_ps):
    """Relative step error that a pulse generator gives every cell it fires.

        g = (ds / s) / (dw / w) * sigma(w) / mean(w)

    The first factor is the packet's slope against the fire pulse's width, from one cell fired
    at two widths; the second the generators' width spread. Returns g and the slope.
    """
    widths = np.asarray(widths_ps, dtype=float)
    if widths.size < 2 or np.min(widths) <= 0:
        raise CharacterisationError(f"pulse_spread: widths must be two or more and positive ({widths})")
    if min(step_ref, step_wide) <= 0 or not line_wide_ps > line_ref_ps > 0:
        raise CharacterisationError(
            f"pulse_spread: steps {step_ref}, {step_wide} mV at widths {line_ref_ps}, {line_wide_ps} ps"
        )
    slope = (step_wide / step_ref - 1) / (line_wide_ps / line_ref_ps - 1)
    spread = np.std(widths, ddof=1) / np.mean(widths)
    return float(abs(slope) * spread), float(slope)


def preamp_netlist(netlist, devices=("XMtail", "XMinp", "XMinn")):
    """The comparator's tail and input pair as a subcircuit of their own, from the netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharacterisationError(f"can't read netlist {netlist}: {error}") from error
    inside, found = False, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "comparator":
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0] in devices:
            found[words[0]] = line
    missing = [name for name in devices if name not in found]
    if missing:
        raise CharacterisationError(f"comparator input devices not found in the netlist: {', '.join(missing)}")
    lines = [".subckt comparator_preamp inp inn clk fall_p fall_n vdd vss"]
    lines += [found[name] for name in devices]
    lines.append(".ends comparator_preamp")
    return "\n".join(lines) + "\n"


def noise_figures(folder, integration_s):
    """Input-referred rms noise of one decision: the density weighted by the integrator's window."""
    table = waveform.read_named_table(Path(folder) / "noise.txt")
    names = [name for name in table if name != "frequency"]
    if "frequency" not in table or not names:
        raise CharacterisationError("comparator_noise: noise.txt lacks frequency or inoise_spectrum")
    frequency = table["frequency"]
    density = table[names[0]] ** 2
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise CharacterisationError("comparator_noise: the input-referred density is not finite and positive")
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    window = np.sinc(frequency[band] * integration_s) ** 2
    variance = np.trapezoid(density[band] * window, frequency[band])
    return float(math.sqrt(variance))


def sampler_polynomial(folder, amplitude, points=SAMPLER_POINTS, cycles=SAMPLER_CYCLES, lead=2, hold_read=1e-9):
    """c1, c2, c3 of the held differential sample against the input, phase taken from the record."""
    waves = waveform.read_named_table(Path(folder) / "held.txt")
    time = waves["time"]
    track = waves["v(track)"]
    level = (np.max(track) + np.min(track)) / 2
    falls = offset.crossings(time, track, level, rising=False)
    if falls.size < lead + points:
        raise CharacterisationError(f"sampler: {falls.size} hold phases, {lead + points} needed")
    instants = falls[lead : lead + points] + hold_read
    if instants[-1] > time[-1]:
        raise CharacterisationError("sampler: the run ends before the last held sample")
    held = np.interp(instants, time, waves["v(dac_p)"] - waves["v(dac_n)"])

    # the fundamental's phase, then a memoryless cubic against the input with that phase
    index = np.arange(points)
    phase = np.angle(np.sum(held * np.exp(-2j * np.pi * cycles * index / points)))
    reference = amplitude * np.cos(2 * np.pi * cycles * index / points + phase)
    basis = np.column_stack([np.ones(points), reference, reference**2, reference**3])
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    residue = held - basis @ coefficients
    return [float(value) for value in coefficients[1:]], float(np.sqrt(np.mean(residue**2)))


def characterise(header, netlist, folder, corner, vdd, temp, seed=None, decks=None, pdk_root=None):
    """Run the block decks at one corner and write model_parameters.json in folder.

    header holds the models, corner, temperature and mismatch; netlist holds the cells by name.
    Returns the parameter dict and the CPU seconds of each deck.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks = Path(decks) if decks else Path(__file__).resolve().parent.parent / "benches" / "model"
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CharacterisationError(f"missing input file {path}")
    runner = Runner(decks, folder / "decks", [header, netlist], pdk_root)
    input_cm = vdd - 0.2

    # array: steps at four levels, MSB-event weight and DAC node capacitance
    array, _ = runner.run("array")
    levels = len(STEP_DROPS)
    msb = require(array, [f"msb_cell_mv_{level}" for level in range(levels)], "array")
    bit = require(array, [f"bit_cell_mv_{level}" for level in range(levels)], "array")
    held = require(array, [f"level_v_{level}" for level in range(levels)], "array")
    (dac_cap,) = require(array, ["dac_cap_ff"], "array")
    if min(bit) <= 0 or min(msb) <= 0 or dac_cap <= 0:
        raise CharacterisationError(f"array: a step or the capacitance is not positive ({bit}, {msb}, {dac_cap})")

    # sixteen cells on their own nodes for the spread
    spread, _ = runner.run("cell_spread")
    steps = np.array(require(spread, [f"cell_step_mv_{cell}" for cell in range(CELLS)], "cell_spread"))
    if np.min(steps) <= 0:
        raise CharacterisationError(f"cell_spread: a cell step is not positive ({steps})")

    # pulse generators' width spread and the packet's slope against the width
    pulses, _ = runner.run("pulse_spread")
    widths = require(pulses, [f"pulse_width_ps_{unit}" for unit in range(GENERATORS)], "pulse_spread")
    group_rel, packet_slope = group_sigma(
        widths, *require(pulses, ["step_ref_mv", "step_wide_mv", "line_ref_ps", "line_wide_ps"], "pulse_spread")
    )

    # comparator offsets at three common modes, and regeneration
    _, comparator_folder = runner.run("comparators")
    comparators = comparator_figures(comparator_folder)
    trips = comparators["offsets_v"] * 1e3

    # comparator noise, an estimate from the pre-amplifier's density
    preamp = folder / "decks" / "comparator_preamp.spice"
    preamp.write_text(preamp_netlist(netlist))
    noise, noise_folder = runner.run("comparator_noise", extra=[preamp])
    require(noise, ["noise_points"], "comparator_noise")
    integration_ps = comparators["integration_s"] * 1e12
    noise_v = noise_figures(noise_folder, comparators["integration_s"])

    # sampler polynomial near Nyquist
    sampler, sampler_folder = runner.run("sampler")
    (amplitude,) = require(sampler, ["sampler_amplitude_v"], "sampler")
    poly, residue = sampler_polynomial(sampler_folder, amplitude)

    # bit-loop timing
    timing, _ = runner.run("timing")
    first_clock, bit_54, bit_43, timeout, capture, decision = require(
        timing,
        ["first_clock_ns", "bit_54_ns", "bit_43_ns", "timeout_ns", "capture_ns", "decision_ns"],
        "timing",
    )

    params = {
        "corner": corner,
        "vdd_v": float(vdd),
        "temp_c": float(temp),
        "seed": None if seed is None else int(seed),
        "input_cm_v": input_cm,
        "cell_step_mv": bit[0],
        "cell_sigma_rel": float(np.std(steps, ddof=1) / np.mean(steps)),
        "group_sigma_rel": group_rel,
        "msb_weight_ratio": msb[0] / bit[0],
        "step_drop_v": [input_cm - value for value in held],
        "step_level_mv": bit,
        "comparator_cm_drop_v": list(CM_DROPS),
        # the model decides sign(v + offset), so its offset is the trip point negated
        "comparator_offset_sigma_mv": [float(value) for value in np.std(trips, axis=1, ddof=1)],
        "comparator_offset_mean_mv": [float(-value) for value in np.mean(trips, axis=1)],
        "comparator_noise_mv": noise_v * 1e3,
        "dac_cap_ff": dac_cap,
        "sampler_poly": poly,
        "timing": {
            "first_clock_ns": first_clock,
            "bit_ns": (bit_54 + bit_43) / 2,
            "decision_ns": decision,
            "resolve_tau_ns": comparators["resolve_tau_s"] * 1e9,
            "resolve_ref_mv": RESOLVE_REF * 1e3,
            "timeout_ns": timeout,
            "capture_ns": capture,
            "track_min_ns": (1 - WORST_DUTY) / CLOCK_HZ * 1e9 - timeout,
        },
    }
    details = {
        "cell_steps_mv": steps.tolist(),
        "pulse_widths_ps": widths,
        "packet_width_slope": packet_slope,
        "comparator_trips_mv": trips.tolist(),
        "msb_cell_mv": msb,
        "integration_ps": integration_ps,
        "sampler_fit_residue_uv": residue * 1e6,
        "bit_ns": [bit_54, bit_43],
        "resolve_fit_points": comparators["fit_points"],
        "cpu_s": runner.cpu_s,
    }
    (folder / "model_parameters.json").write_text(json.dumps(params, indent=2) + "\n")
    (folder / "characterisation_details.json").write_text(json.dumps(details, indent=2) + "\n")
    return params, runner.cpu_s
