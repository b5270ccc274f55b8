"""Comparator delay, kickback, input capacitance and losing-output peak"""

import os
import sys
from pathlib import Path

import numpy as np

# run from the project root as a plain script, so put the root on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mouflon import offset, waveform  # noqa: E402

FIRST_CYCLE = 2
LAST_CYCLE = 3
HOLD_READ = 20e-12
DECISION_READ = 30e-12
CAP_RAMP = 20e-3
RESET_RAMP = (5.25e-9, 5.55e-9, 0.4e-9)
DECIDED_RAMP = (6.8e-9, 7.0e-9, 0.3e-9)
TINY_INPUTS = {"1mv": 1, "100uv": 2, "10uv": 3, "1uv": 4}




def window(time, start, end):
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise ValueError(f"no samples between {start:.3g} and {end:.3g} s")
    return inside


def clock_cycles(waves, vdd):
    time = waves["time"]
    rises = offset.crossings(time, waves["clk"], vdd / 2, rising=True)
    falls = offset.crossings(time, waves["clk"], vdd / 2, rising=False)
    cycles = []
    for rise in rises[FIRST_CYCLE : LAST_CYCLE + 1]:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError("the run ends before the clock falls")
        cycles.append((rise, later[0]))
    if len(cycles) != LAST_CYCLE - FIRST_CYCLE + 1:
        raise ValueError("the run holds too few comparator clock cycles")
    return cycles


def decision_figures(waves, vdd, cycles):
    """Delay to the winning output, common-mode drop and decision-dependent kick on the DAC nodes."""
    time = waves["time"]
    delays, cm_drops, kicks = [], [], []
    for rise, fall in cycles:
        votes = offset.decisions(
            np.interp(fall - DECISION_READ, time, waves["outp"]),
            np.interp(fall - DECISION_READ, time, waves["outn"]),
            vdd,
        )
        if votes == 0:
            raise ValueError(f"no decision at one LSB in the cycle starting at {rise:.3g} s")
        winner = waves["outp"] if votes > 0 else waves["outn"]
        inside = window(time, rise, fall)
        crossing = offset.crossings(time[inside], winner[inside], vdd / 2, rising=True)
        delays.append(crossing[0] - rise)

        # compare the DAC nodes held before the clock with those at the decision
        held = [np.interp(rise - HOLD_READ, time, waves[node]) for node in ("dac_p", "dac_n")]
        decided = [np.interp(fall - DECISION_READ, time, waves[node]) for node in ("dac_p", "dac_n")]
        cm_drops.append((held[0] + held[1] - decided[0] - decided[1]) / 2)
        kicks.append(votes * ((decided[0] - decided[1]) - (held[0] - held[1])))
    return {
        "delay_ps": max(delays) * 1e12,
        "evaluation_cm_drop_mv": float(np.mean(cm_drops)) * 1e3,
        "kick_diff_mv": float(np.mean(kicks)) * 1e3,
    }


def input_capacitance(waves, ramp):
    """Charge drawn by the ramped input against the comparator at rest, over the ramp's slope."""
    time = waves["time"]
    start, end, duration = ramp
    inside = window(time, start, end)
    current = waves["vcap_ramp_sense#branch"][inside] - waves["vcap_rest_sense#branch"][inside]
    return abs(float(np.mean(current))) * duration / CAP_RAMP


def losing_peaks(waves, cycles):
    """Highest level that both outputs of each tiny-input comparator reach together."""
    time = waves["time"]
    peaks = {}
    for name, index in TINY_INPUTS.items():
        both = np.minimum(waves[f"tiny_outp{index}"], waves[f"tiny_outn{index}"])
        peaks[name] = max(float(both[window(time, rise, fall)].max()) for rise, fall in cycles)
    return peaks


def energy(waves, vdd, cycles):
    time = waves["time"]
    rise = cycles[0][0]
    inside = window(time, rise - 0.5e-9, rise + 2e-9)
    charge = -np.trapezoid(waves["vdd_comparator#branch"][inside], time[inside])
    return charge * vdd


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading comparator waveforms in {folder}", file=sys.stderr)
    waves = waveform.read_named_table(folder / "delay.txt")
    vdd = float(np.median(waves["vdd"]))
    cycles = clock_cycles(waves, vdd)

    figures = decision_figures(waves, vdd, cycles)
    figures["input_cap_reset_ff"] = input_capacitance(waves, RESET_RAMP) * 1e15
    figures["input_cap_decided_ff"] = input_capacitance(waves, DECIDED_RAMP) * 1e15
    for name, peak in losing_peaks(waves, cycles).items():
        figures[f"losing_peak_{name}_mv"] = peak * 1e3
    figures["energy_fj"] = energy(waves, vdd, cycles) * 1e15
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"comparator_delay: {error}", file=sys.stderr)
        sys.exit(1)
