"""Bit-loop timing figures from the timing bench's traces"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mouflon.waveform import Waveforms, read_names  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 1e-9
CONVERSIONS = range(1, 5)
STAGES = range(5, -1, -1)


def need(value, what):
    if value is None:
        raise SystemExit(f"error: no {what}")
    return value


def conversion_timing(waves, number, half, gate_half):
    """Event times of one conversion, in seconds."""
    start = FIRST_EDGE + number * PERIOD - 0.2e-9
    edge = need(waves.first("clk", half, "rise", start), f"clock edge {number}")
    next_edge = need(waves.first("clk", half, "rise", edge + 1e-9), f"clock edge {number + 1}")
    times = {"edge": edge, "next_edge": next_edge}
    times["track_fall"] = need(waves.first("track", half, "fall", edge, next_edge), f"track falling in {number}")
    times["track_rise"] = need(waves.first("track", half, "rise", times["track_fall"], next_edge),
                               f"track rising in {number}")
    end = times["track_rise"]
    for stage in STAGES:
        times[f"clk{stage}"] = waves.first(f"clk{stage}", half, "rise", times["track_fall"], end)
        if times[f"clk{stage}"] is not None:
            times[f"valid{stage}"] = waves.first(f"valid{stage}", half, "rise", times[f"clk{stage}"], end)
    for stage in range(5, 0, -1):
        valid = times.get(f"valid{stage}")
        if valid is None:
            continue
        fire = waves.first(f"fire{stage}", half, "rise", valid - 0.2e-9, end)
        times[f"fire{stage}"] = fire
        if fire is None:
            continue
        times[f"fire_end{stage}"] = waves.first(f"fire{stage}", half, "fall", fire, end)
        gate = waves.first(f"gate{stage}", gate_half, "rise", fire, end)
        times[f"gate{stage}"] = gate
        if gate is not None:
            times[f"gate_end{stage}"] = waves.first(f"gate{stage}", gate_half, "fall", gate, end)
    return times


def overlapping_clocks(waves, times, half):
    """Comparator clocks that rise while another comparator's clock is high."""
    count = 0
    for stage in STAGES:
        rise = times.get(f"clk{stage}")
        if rise is None:
            continue
        index = min(waves.time.searchsorted(rise + 5e-12), waves.time.size - 1)
        others = [other for other in STAGES if other != stage and waves[f"clk{other}"][index] > half]
        count += len(others)
    return count


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading traces in {run_dir}")
    waves = Waveforms(run_dir / "timing.txt", read_names(run_dir / "timing_names.txt"))
    vdd = float(waves["vdd"][0])
    vcic = float(waves["vcic"][0])
    half = vdd / 2
    gate_half = vcic / 2
    common_mode = vdd - 0.2

    worst = {}
    least = {}
    timeouts = overlaps = 0

    def keep(name, value, smallest=False):
        table = least if smallest else worst
        if name not in table or (value < table[name] if smallest else value > table[name]):
            table[name] = value

    for number in CONVERSIONS:
        times = conversion_timing(waves, number, half, gate_half)
        overlaps += overlapping_clocks(waves, times, half)
        valid0 = times.get("valid0")
        timed_out = valid0 is None or valid0 > times["track_rise"]
        timeouts += timed_out
        keep("conversion_ns", times["track_rise"] - times["edge"])
        keep("track_ns", times["next_edge"] - times["track_rise"], smallest=True)
        keep("edge_to_track_ns", times["track_fall"] - times["edge"])
        clk5 = need(times.get("clk5"), f"comparator 5 clock in {number}")
        keep("track_to_clk5_ns", clk5 - times["track_fall"])
        if not timed_out:
            keep("valid0_to_track_ns", times["track_rise"] - valid0)
        sel5 = waves.first("sel5", half, "rise", times["track_fall"] - 0.5e-9, times["track_rise"])
        clk4 = times.get("clk4")
        if sel5 is not None and clk4 is not None:
            step = waves["dac_diff"][waves.time.searchsorted(sel5)] - waves["dac_diff"][waves.time.searchsorted(clk4)]
            keep("full_scale_vpp", 4 * abs(step))

        for stage in STAGES:
            clock, valid = times.get(f"clk{stage}"), times.get(f"valid{stage}")
            if clock is not None and valid is not None:
                keep("clk_to_valid_ns", valid - clock)
                index = waves.time.searchsorted(clock)
                keep("cm_drop_mv", 1e3 * (common_mode - waves["dac_cm"][index]))
        for stage in range(5, 0, -1):
            clock, following = times.get(f"clk{stage}"), times.get(f"clk{stage - 1}")
            if clock is not None and following is not None:
                keep("bit_ns", following - clock)
            valid, fire = times.get(f"valid{stage}"), times.get(f"fire{stage}")
            if valid is None or fire is None:
                continue
            keep("valid_to_fire_ns", fire - valid)
            fire_end = times.get(f"fire_end{stage}")
            if fire_end is not None:
                keep("fire_width_max_ps", 1e12 * (fire_end - fire))
                keep("fire_width_min_ps", 1e12 * (fire_end - fire), smallest=True)
            gate, gate_end = times.get(f"gate{stage}"), times.get(f"gate_end{stage}")
            if gate is None or gate_end is None:
                continue
            keep("fire_to_gate_ns", gate - fire)
            keep("gate_width_ns", gate_end - gate)
            if following is not None:
                keep("gate_off_to_clk_ns", following - gate_end)
        print(f"conversion {number}: " + ", ".join(
            f"{name} {1e9 * (value - times['edge']):.3f}" for name, value in times.items()
            if value is not None and name != "edge"))

    if "bit_ns" not in worst:
        raise SystemExit("error: no complete bit in any conversion")
    for name, value in {**worst, **least}.items():
        scale = 1e9 if name.endswith("_ns") else 1
        print(f"{name} = {scale * value:.4g}")
    print(f"timeouts = {timeouts}")
    print(f"overlapping_clocks = {overlaps}")


if __name__ == "__main__":
    main()
