"""Sampler figures from the sampler deck's waveforms"""

import os
import sys
from pathlib import Path

import numpy as np

# run from the project root as a plain script, so put the root on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mouflon import measure, waveform  # noqa: E402

PERIOD = 10e-9
SAMPLES = 64
CYCLES = 31
FIRST_SAMPLE = 4
HOLD_DELAY = 2.5e-9
SETTLE_BAND = 0.94e-3




def edges(time, signal, rising):
    threshold = (signal.max() + signal.min()) / 2
    above = signal > threshold
    changes = np.flatnonzero(above[1:] != above[:-1])
    crossings = []
    for index in changes:
        if above[index + 1] == rising:
            fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
            crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(crossings)


def value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def settle_time(time, signal, start, end):
    """Time from start until signal stays within the band around its value at end."""
    window = (time >= start) & (time <= end)
    final = value_at(time, signal, end)
    outside = np.flatnonzero(window & (np.abs(signal - final) > SETTLE_BAND))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > end:
        raise ValueError("the DAC node never settles within the track phase")

    # interpolate the band crossing after the last sample outside it
    error_before = abs(signal[last] - final)
    error_after = abs(signal[last + 1] - final)
    fraction = (error_before - SETTLE_BAND) / (error_before - error_after)
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def step_figures(waveforms):
    time = waveforms["time"]
    track = waveforms["v(track)"]
    rises = edges(time, track, rising=True)
    falls = edges(time, track, rising=False)
    if rises.size < 2 or falls.size < 2:
        raise ValueError("the step run holds fewer than two track periods")
    step_rise, step_fall = rises[1], falls[1]

    # time the settling after the input step
    settle = max(
        settle_time(time, waveforms[node], step_rise, step_fall - 20e-12) for node in ("v(dac_p)", "v(dac_n)")
    )

    # take the hold pedestal at both input extremes
    pedestals = [
        value_at(time, waveforms[node], step_fall + 1e-9) - value_at(time, waveforms[node], step_fall - 20e-12)
        for node in ("v(dac_p)", "v(dac_n)")
    ]

    # measure feedthrough of the input step during hold
    hold_start, hold_end = falls[0] + 0.5e-9, rises[1] - 50e-12
    input_step = value_at(time, waveforms["v(vinp)"], hold_end) - value_at(time, waveforms["v(vinp)"], hold_start)
    output_step = value_at(time, waveforms["v(dac_p)"], hold_end) - value_at(time, waveforms["v(dac_p)"], hold_start)
    return {
        "settle_ps": settle * 1e12,
        "pedestal_mv": float(np.mean(pedestals)) * 1e3,
        "pedestal_spread_mv": (pedestals[0] - pedestals[1]) * 1e3,
        "isolation_db": 20 * np.log10(abs(output_step / input_step)),
    }


def sine_figures(waveforms, track_fall):
    time = waveforms["time"]
    instants = track_fall + HOLD_DELAY + PERIOD * np.arange(FIRST_SAMPLE, FIRST_SAMPLE + SAMPLES)
    if instants[-1] > time[-1]:
        raise ValueError("the sine run ends before the last held sample")
    held = np.interp(instants, time, waveforms["v(dac_p)"] - waveforms["v(dac_n)"])
    spectrum = measure.spectrum(held, signal_bin=CYCLES)
    return {
        "hd3_dbc": spectrum.harmonic_dbc[3],
        "sndr_db": spectrum.sndr_db,
        "held_amplitude_mv": np.sqrt(2 * spectrum.power[CYCLES]) * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading sampler waveforms in {folder}", file=sys.stderr)
    step = waveform.read_named_table(folder / "step.txt")
    sine = waveform.read_named_table(folder / "sine.txt")

    figures = step_figures(step)
    track_fall = edges(step["time"], step["v(track)"], rising=False)[0]
    print("taking the spectrum of 64 held samples", file=sys.stderr)
    figures.update(sine_figures(sine, track_fall))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
