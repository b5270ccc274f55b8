"""SNDR at -1 dBFS of the full scale that the converter's own codes show"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mouflon import capture, characterise, measure  # noqa: E402
from mouflon.waveform import Waveforms  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "cells" / "mouflon_adc.spice"
DECK = "sndr_codes"
TRACES = ["vdd", "clk", "track", "valid0", "d5", "d4", "d3", "d2", "d1", "d0",
          "dec5", "dec4", "dec3", "dec2", "dec1", "dec0"]

CYCLES_PER_SAMPLE = 31 / 64
SIGNAL_BIN = 31
FIT_AMPLITUDE = 0.225
FIT_LEAD = 2
FIT_POINTS = 24
RECORD_LEAD = 4
RECORD_POINTS = 64
LEVEL_DBFS = -1.0
READ_BEFORE_EDGE = 0.3e-9


def convert(runner, folder, amplitude, duty, lead, points):
    """Run the deck on a sine of the given peak differential amplitude; codes as the register
    gives them, the decided flags and the end of each conversion after the clock edge."""
    conversions = lead + points
    parameters = folder / "run_parameters.spice"
    folder.mkdir(parents=True, exist_ok=True)
    parameters.write_text(f".param amp={amplitude:.9g} duty={duty:.9g} conversions={conversions}\n")
    _, run_folder = runner.run(DECK, extra=[CORE, parameters])
    waves = Waveforms(run_folder / "codes.txt", TRACES)
    vdd = float(waves["vdd"][0])

    # each conversion is read just before the next clock edge
    edges = waves.crossings("clk", vdd / 2, "rise")
    if len(edges) < conversions:
        raise characterise.CharacterisationError(f"{DECK}: {len(edges)} clock edges for {conversions} conversions")
    scored = range(lead, conversions)
    reads = [edges[k + 1] - READ_BEFORE_EDGE if k + 1 < len(edges) else waves.time[-1] for k in scored]
    levels = np.column_stack([waves.at(name, reads) for name in TRACES[4:]])
    outputs = capture.bits_from_levels(reads, levels, vdd, mid_level_undecided=True)

    # end of conversion: TRACK rising after the edge
    ends = []
    for k in scored:
        end = waves.first("track", vdd / 2, "rise", edges[k] + 1e-9, reads[k - lead])
        if end is None:
            raise characterise.CharacterisationError(f"{DECK}: no end of conversion after the edge at {edges[k]:.4g} s")
        ends.append(end - edges[k])
    codes = capture.register_codes(outputs.codes, outputs.decided)
    return codes, outputs, np.array(ends)


def main():
    folder = Path(characterise.environment("SIGNOFF_DIR"))
    corner = characterise.environment("SIGNOFF_CORNER")
    duty = float(os.environ.get("SIGNOFF_DUTY") or 0.5)
    header = characterise.environment("SIGNOFF_HEADER")
    netlist = characterise.environment("SIGNOFF_NETLIST")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    bits = capture.BITS

    # the full scale from a sine fit of the codes
    print(f"sndr_codes: {corner}, duty {duty}: {FIT_POINTS} conversions at {2 * FIT_AMPLITUDE} Vpp for the fit",
          file=sys.stderr)
    fit_runner = characterise.Runner(ROOT / "benches", folder / "fit", [header, netlist], pdk_root, timeout_s=7000)
    fit_codes, _, _ = convert(fit_runner, folder / "fit", FIT_AMPLITUDE, duty, FIT_LEAD, FIT_POINTS)
    fit = measure.sine_fit(fit_codes, CYCLES_PER_SAMPLE)
    full_scale = measure.code_full_scale(FIT_AMPLITUDE, fit.amplitude, bits)
    amplitude = full_scale / 2 * 10 ** (LEVEL_DBFS / 20)

    # 64 coherent conversions at -1 dBFS of that full scale
    print(f"sndr_codes: full scale {full_scale:.4f} Vpp, {RECORD_POINTS} conversions at {2 * amplitude:.4f} Vpp",
          file=sys.stderr)
    record_runner = characterise.Runner(ROOT / "benches", folder / "record", [header, netlist], pdk_root,
                                        timeout_s=7000)
    codes, outputs, ends = convert(record_runner, folder / "record", amplitude, duty, RECORD_LEAD, RECORD_POINTS)
    result = measure.spectrum(codes - codes.mean(), signal_bin=SIGNAL_BIN)
    record_fit = measure.sine_fit(codes, CYCLES_PER_SAMPLE)

    printed = {
        "code_full_scale_vpp": full_scale,
        "record_level_dbfs": 20 * np.log10(record_fit.amplitude / 2 ** (bits - 1)),
        "sndr_db": result.sndr_db,
        "sfdr_db": result.sfdr_db,
        "enob_bits": result.enob_bits,
        "undecided_bits": int(np.count_nonzero(~outputs.decided)),
        "meta_codes": int(np.count_nonzero(~outputs.decided.all(axis=1))),
        "conversion_max_ns": 1e9 * ends.max(),
        "cpu_s": sum(fit_runner.cpu_s.values()) + sum(record_runner.cpu_s.values()),
    }
    print(f"codes: {' '.join(str(code) for code in codes)}", file=sys.stderr)
    return printed


if __name__ == "__main__":
    characterise.run_bench(main, "sndr_codes")
