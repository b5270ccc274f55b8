"""SNDR bench figures from the output register's codes, and the model at the same corner"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mouflon import capture, characterise, measure, model, waveform  # noqa: E402

SIGNAL_BIN = 31
COMPARATORS = 6
CONVERSIONS = 64
CELLS_INCLUDE = ".include cells.spice"
ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
RECORDED = ["clk", "dec5", "dec4", "dec3", "dec2", "dec1", "dec0", "d5", "d4", "d3", "d2", "d1", "d0"]
REGISTER_OUTPUTS = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(valid)", "v(meta)"]


def replay_register(run_dir, vdd, read_times):
    """The output register in d_cosim on the recorded converter outputs: its codes, VALID and META
    one clock edge after each conversion is read."""
    recorded = (run_dir / "register_inputs.txt").resolve()
    if not recorded.is_file():
        raise SystemExit(f"{recorded} is missing: the sndr deck did not record the register's inputs")
    stop = read_times[-1] + PERIOD + 1e-9
    folder = run_dir / "register"
    folder.mkdir(exist_ok=True)
    include = folder / "register_models.spice"
    zeros, ones = " ".join(["0"] * len(RECORDED)), " ".join(["1"] * len(RECORDED))
    include.write_text(
        f".param vdd={vdd} tstop={stop:.6g}\n.csparam tstop={{tstop}}\n"
        f'.model recorded filesource (file="{recorded}" amploffset=[{zeros}] amplscale=[{ones}]\n'
        "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)\n"
        f'.model output_register d_cosim simulation="{ROOT / "build" / "rtl" / "sar_out_cosim.so"}" delay=253p\n'
    )
    print("replaying the output register on the recorded converter outputs")
    runner = characterise.Runner(ROOT / "benches", folder, [include], os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        _, deck_folder = runner.run("sndr_register")
        traces = waveform.read_named_table(deck_folder / "register_outputs.txt")
    except (characterise.CharacterisationError, ValueError) as error:
        raise SystemExit(f"register replay: {error}") from None
    missing = [name for name in REGISTER_OUTPUTS if name not in traces]
    if missing:
        raise SystemExit(f"register replay: no {', '.join(missing)} in its output")
    code_times = np.asarray(read_times) + PERIOD
    levels = np.column_stack([np.interp(code_times, traces["time"], traces[name]) for name in REGISTER_OUTPUTS])
    return capture.register_from_levels(levels, vdd)


def deck_header(run_dir):
    """The run's own models, corner and options: its deck up to the cells' include."""
    lines = (run_dir / "run.sp").read_text().splitlines()
    if CELLS_INCLUDE not in lines:
        raise SystemExit(f"{run_dir / 'run.sp'} has no '{CELLS_INCLUDE}' line")
    header = run_dir / "model_header.spice"
    header.write_text("\n".join(lines[1 : lines.index(CELLS_INCLUDE)]) + "\n")
    return header


def block_netlist(run_dir):
    """The run's cells and the CIC cell's schematic, which the block decks use alone.

    The converter holds the cells only inside the drawn array, so its netlist has no cic_cell
    of its own; the model bench gets the same schematic from the sign-off netlist.
    """
    cells = (run_dir / "cells.spice").read_text()
    netlist = run_dir / "model_cells.spice"
    netlist.write_text(cells + "\n" + (ROOT / "cells" / "cic_cell.spice").read_text())
    return netlist


def model_sndr(run_dir, vdd, sample_delay_s, full_scale):
    """The model's SNDR on this record, blocks characterised at this corner, noise off.

    The model converts the same input as the transistors: -1 dBFS of the deck's measured
    full scale, sampled when TRACK fell.
    """
    corner = os.environ["SIGNOFF_CORNER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    print(f"characterising the blocks at {corner} for the model, nominal devices")
    params, cpu = characterise.characterise(
        deck_header(run_dir), block_netlist(run_dir), run_dir / "model", corner, vdd, temp
    )
    params = model.load_parameters(run_dir / "model" / "model_parameters.json")
    return model.sndr_nominal(params, start_s=sample_delay_s, full_scale=full_scale), sum(cpu.values())


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading captures in {run_dir}")

    # captured D and DEC, and the register's codes one clock edge later
    # A captured output between the logic levels is a capture failure of the circuit, so it
    # counts as a mismatch and an undecided bit instead of stopping the measurement.
    outputs = capture.read_bits(run_dir / "capture.txt", vdd, mid_level_undecided=True)
    codes, valid, meta = replay_register(run_dir, vdd, outputs.time)
    for name, record in (("captured", outputs.codes), ("registered", codes)):
        if record.size != CONVERSIONS:
            raise SystemExit(f"expected {CONVERSIONS} {name} codes, read {record.size}")
    if not np.all(valid):
        raise SystemExit(f"VALID is low for {int(np.count_nonzero(~valid))} registered codes")

    # decisions held in the stages at the end of each conversion
    decisions = capture.read_bits(run_dir / "decision.txt", vdd, mid_level_undecided=True)
    mismatches = int(np.count_nonzero(decisions.codes != outputs.codes))
    mismatches += int(np.count_nonzero(decisions.decided != outputs.decided))
    mismatches += outputs.mid_levels
    undecided = int(np.count_nonzero(~outputs.decided))

    # the register against its rule applied to the captured bits
    expected = capture.register_codes(outputs.codes, outputs.decided)
    register_mismatches = int(np.count_nonzero(codes != expected))
    register_mismatches += int(np.count_nonzero(meta != np.any(~outputs.decided, axis=1)))

    # spectrum of the 64 registered codes
    result = measure.spectrum(codes - codes.mean(), signal_bin=SIGNAL_BIN)

    # DAC common mode at each comparator's start, against the input common mode
    cm_table = capture.read_rows(run_dir / "cm.txt", columns=1 + COMPARATORS)
    starts = cm_table[:, 1:]
    started = starts >= 0
    if not np.any(started):
        raise SystemExit("no comparator started in any conversion")
    drop_mv = np.where(started, 1e3 * ((vdd - 0.2) - starts), -np.inf)

    # the model on the same input, sampled when TRACK fell in the first scored conversion
    sample_delay = capture.read_rows(run_dir / "sample.txt", columns=1)[0, 0]
    try:
        full_scale = capture.printed_figure(run_dir / "run.log", "full_scale_vpp")
    except ValueError as error:
        raise SystemExit(str(error)) from None
    model_db, model_cpu = model_sndr(run_dir, vdd, sample_delay, full_scale)

    print(f"codes: {' '.join(str(code) for code in codes)}")
    for index in range(COMPARATORS):
        stage = COMPARATORS - 1 - index
        if np.any(started[:, index]):
            print(f"dac_cm_drop{stage}_mv = {drop_mv[:, index].max():.2f}")
    print(f"dac_cm_drop_max_mv = {drop_mv.max():.2f}")
    print(f"missing_starts = {int(np.count_nonzero(~started))}")
    print(f"capture_mismatches = {mismatches}")
    print(f"undecided_bits = {undecided}")
    print(f"register_mismatches = {register_mismatches}")
    print(f"meta_codes = {int(np.count_nonzero(meta))}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"enob_bits = {result.enob_bits:.3f}")
    print(f"model_sndr_db = {model_db:.3f}")
    print(f"sndr_delta_db = {abs(model_db - result.sndr_db):.3f}")
    print(f"model_cpu_s = {model_cpu:.1f}")


if __name__ == "__main__":
    main()
