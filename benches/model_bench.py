"""Model bench: block characterisation at one corner and the model's figures"""

import os
import sys
from pathlib import Path

# run from the project root as a plain script, so put the root on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mouflon import characterise, model  # noqa: E402

DRAWS = 200
DRAW_SEED = 2039


def main():
    folder = Path(characterise.environment("SIGNOFF_DIR"))
    corner = characterise.environment("SIGNOFF_CORNER")
    vdd = float(characterise.environment("SIGNOFF_VDD"))
    temp = float(characterise.environment("SIGNOFF_TEMP"))
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    seed = int(seed_text) if seed_text else None
    header = characterise.environment("SIGNOFF_HEADER")
    netlist = characterise.environment("SIGNOFF_NETLIST")
    devices = "nominal devices" if seed is None else f"mismatch seed {seed}"
    print(f"model: characterising {corner} ({vdd} V, {temp} C, {devices}) in {folder}", file=sys.stderr)

    # characterise the blocks and load the parameters as the model reads them
    params, cpu = characterise.characterise(header, netlist, folder, corner, vdd, temp, seed)
    params = model.load_parameters(folder / "model_parameters.json")
    for deck, seconds in cpu.items():
        print(f"model: {deck} deck {seconds:.1f} s CPU", file=sys.stderr)

    # run the model over its own mismatch draws
    print(f"model: figures over {DRAWS} draws", file=sys.stderr)
    figures = model.figures(params, draws=DRAWS, seed=DRAW_SEED)
    print(
        "model: comparator_noise_uv and noise_cost_db rest on a .noise estimate of the pre-amplifier",
        file=sys.stderr,
    )

    printed = {
        "dnl_p95_lsb": figures["dnl_p95_lsb"],
        "inl_p95_lsb": figures["inl_p95_lsb"],
        "sfdr_median_db": figures["sfdr_median_db"],
        "sndr_median_db": figures["sndr_median_db"],
        "sndr_150msps_db": figures["sndr_150msps_db"],
        "noise_cost_db": figures["noise_cost_db"],
        "cell_step_mv": params["cell_step_mv"],
        "cell_sigma_pct": 100 * params["cell_sigma_rel"],
        "group_sigma_pct": 100 * params["group_sigma_rel"],
        "msb_weight_ratio": params["msb_weight_ratio"],
        "comparator_offset_sigma_max_mv": max(params["comparator_offset_sigma_mv"]),
        "comparator_offset_mean_max_mv": max(abs(value) for value in params["comparator_offset_mean_mv"]),
        "comparator_noise_uv": 1e3 * params["comparator_noise_mv"],
        "dac_cap_ff": params["dac_cap_ff"],
        "bit_ns": params["timing"]["bit_ns"],
        "resolve_tau_ps": 1e3 * params["timing"]["resolve_tau_ns"],
        "cpu_s": sum(cpu.values()),
    }
    return printed


if __name__ == "__main__":
    characterise.run_bench(main, "model")
