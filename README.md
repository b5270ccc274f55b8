# MOUFLON-SAR

MOUFLON-SAR is a 6-bit, 100 MS/s loop-unrolled asynchronous SAR ADC for one I/Q channel of a
direct-conversion receiver's baseband, on IHP SG13G2 (sg13_lv MOS, cap_cmim). In place of a binary
capacitor DAC it uses a charge-injection DAC: 16 charge-injection cells (CICs), fired straight from
the comparator chain, each pull a fixed packet of charge out of the higher DAC node. Every cell
fires in the MSB event, and 15 of them fire a second time for the bit that owns them. The whole
converter is hand-written SPICE, sized from gm/ID and delay tables that `scripts/characterise.py`
generates in ngspice.

```
 VINP ─50Ω─┤bootstrap_switch├─ DAC_P ──┬─────────────┬──────── Cs
           └───────┬────────┘          │  6 x comparator (double-tail, one per bit, domino)
 VINN ─50Ω─┤bootstrap_switch├─ DAC_N ──┤      │
                   │ TRACK             │  6 x stage_ctrl ── D[5:0], DEC[5:0] ──┤sar_out├── CODE, VALID, META
 CLK ──────┤clock_gen├── CAPTURE, RST, │      │ QP, QN, VALID
                   ▲ EOC (stage 0)     │  5 x pulse_gen ── FIRE_P/N[5:1], next start from a replica
                                       └── cic_array: 16 x cic_cell, dummy cells ── VCIC
```

The CIC array with both Cs is drawn by `layout/cic_array.py` (gdstk), common-centroid and fully
differential, and is DRC-clean and LVS-matched in `signoff/cic_array.toml`. Every converter bench
simulates its C-only extraction; the other blocks are simulated as schematics. The output
register `rtl/sar_out.sv` replaces undecided bits by the best estimate and flags them; the
`sndr` bench scores its codes, from ngspice's d_cosim run on the converter outputs that the
bench records. `mouflon/model.py` models the converter's errors
and noise from block benches at the same corner. The datasheet is `doc/datasheet.rst`.

## Results

Each figure names the run that made it. "Extracted" means the CIC array's extraction with the
other blocks as schematics; all are nominal devices unless a sample count is given. "sim" is
`signoff sim signoff/mouflon.toml BENCH` at the four corners on the present circuit, one run a
corner, and "run" is the same bench in one `signoff run signoff/mouflon.toml` of the present
circuit, which was stopped before its `sndr` runs had ended; the same benches run in `make test`.
The `sndr` figures come from four `signoff sim` runs on the present circuit and deck, and the
`sndr_codes` figures from `signoff sim signoff/mouflon_duty.toml sndr_codes` at its two rows and
from one more at slow_cold and slow_hot with 45 and 55 % duty (`--at duty=0.45,0.55`). The datasheet has the full
table with minimum, typical and maximum.

| Parameter | Limit | tt | slow_cold | slow_hot | fast_hot | Unit | Run |
|---|---|---|---|---|---|---|---|
| SNDR, 31/64 fs, -1 dBFS, 64 points | 33 at tt, 30 | 37.03 | 36.23 | 36.41 | 35.95 | dB | `sndr` sim, extracted, register codes |
| SNDR at -1 dBFS of the full scale that a sine fit of the codes gives | 30 | | 37.37 at 45, 50 and 55 % duty | 37.54 at 45 %, 37.35 at 55 % duty | | dB | `sndr_codes` sim, extracted, register rule on the captured bits; no bit undecided |
| SFDR, same record | | 46.5 | 43.9 | 45.3 | 45.3 | dB | `sndr` sim, extracted |
| Full scale, differential, from the MSB event | 0.57 to 0.63 at tt | 0.619 | 0.552 | 0.603 | 0.639 | Vpp | `sndr` sim, extracted |
| Full scale from a sine fit of the codes | | | 0.563 | 0.620 (45 %), 0.618 (55 %) | | Vpp | `sndr_codes` sim, extracted |
| Power, VDD and VCIC | 3 at tt | 2.75 | 2.12 | 2.17 | 3.65 | mW | `sndr` sim, extracted; by block below |
| Undecided bits / capture mismatches / missing comparator clocks in 64 conversions | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | | `sndr` sim, extracted |
| Model SNDR on the same input, and its distance | 1.5 | 35.80, 1.23 | 36.40, 0.17 | 36.55, 0.14 | 34.98, 0.96 | dB | `sndr` sim, post script's model on nominal devices |
| DAC common-mode drop at a comparator's start | 300 | 210 | 173 | 190 | 243 | mV | `sndr` sim, extracted |
| One bit / conversion, clock edge to TRACK | 7.0 | 0.86 / 4.96 | 1.31 / 7.22 | 1.31 / 7.45 | 0.66 / 3.86 | ns | `timing` run, extracted, 50 % duty (unmet at the slow corners) |
| Conversions ended by the timeout, 45 / 50 / 55 % duty | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | of 4 | `timing` run, extracted, DC input |
| Track time, 50 % duty | 1.5 | 5.05 | 2.78 | 2.55 | 6.14 | ns | `timing` run, extracted |
| Transfer pulse | 150 to 300 | 206 to 209 | 294 to 296 | 289 to 291 | 157 to 161 | ps | `timing` run, extracted, every fire line |
| Unit CIC step sigma/mean, 20 samples | 5 | 1.19 | 2.64 | 2.47 | 1.18 | % | `cic_step` run, extracted |
| Comparator offset sigma, 20 samples, worst point | 3 | 2.26 | 1.65 | 2.07 | 3.98 at cm_drop 0 | mV | `comp_offset` run, schematic (unmet at fast_hot) |
| MSB-event weight over bit-event weight, per cell | 0.99 to 1.01 | 0.993 | 0.998 | 0.992 | 0.991 | | `event_weight` run, extracted |
| Charge from the unselected node | 0.5 | 0.28 | 0.23 | 0.28 | 0.16 | % of packet | `unselected` run, extracted |
| Start-up | 4 | 2 | 2 | 2 | 2 | cycles | `startup` run, extracted |
| DNL p95 over 200 draws, 3 samples | 1.3 | 0.67 to 1.07 | 0.64 to 0.97 | 1.00 to 1.15 | 1.00 to 1.78 | LSB | `model` run (slow_cold: sim), cell and group step errors apart (unmet at fast_hot) |
| SFDR median near Nyquist, 4096 points, 3 samples | 42 | 47.4 to 49.4 | 47.9 to 50.0 | 46.9 to 47.8 | 43.6 to 46.8 | dB | `model` run (slow_cold: sim) |
| INL p95 (stretch) | 0.8 | 0.75 to 1.18 | 0.69 to 1.05 | 1.12 to 1.21 | 1.17 to 2.05 | LSB | `model` run (slow_cold: sim) |
| SNDR at 150 MS/s (stretch, tt) | 33 | 34.7 to 35.7 | | | | dB | `model` run |
| Output register: testbench failures, unknowns after reset | 0 | 0, 0 | | | | | `logic` run, RTL |
| Output register flow: route violations, setup / hold slack slow, fast | 0, 0 | 0; 0.781 / 0.374, 0.858 / 0.183 | | | | ns | `flow` run, OpenROAD, 5 % derate, D and DEC arriving 3 to 9.0 ns after the edge |
| CIC array area | | 1.062e5 | | | | um2 | `signoff run signoff/cic_array.toml`, drawn |
| DAC_P / DAC_N imbalance, MSB step balance | 0.25, 1 | | | 0.052, 0.060 | | % | `array_balance`, `array_step` sim on the array alone at slow_hot, extracted; the other corners in CI |

The spectrum at tt is in `doc/plots/sndr_tt.png` (`scripts/plot_spectrum.py` on the register codes
that the tt `sndr` sim's post script printed), SNDR and full scale against corner in
`doc/plots/corners.png` (the four `sndr` sims), the model's DNL and INL
in `doc/plots/model_linearity.png` (both `scripts/plot_datasheet.py`), and the array's layout in
`doc/plots/cic_array_layout.png` (`make layout-png`). The blocks at the specification's
crossings are in `doc/crossings.rst`.

The full list of what is met, unmet and not built yet is printed by the test command; the open
items are in `signoff/pending`.

### Power by block

Power by block at 100 MS/s, from each block's own VDD source in the `sndr` deck over its 64
conversions (the `sndr` sim runs above, extracted array, nominal devices), in mW:

| Block | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Pulse generators (5) | 0.943 | 0.739 | 0.739 | 1.211 |
| CIC array, VDD (16 cells' logic and gate-drive inputs) | 0.811 | 0.631 | 0.641 | 1.054 |
| Comparators (6) | 0.447 | 0.317 | 0.336 | 0.628 |
| Stage controls (6) | 0.263 | 0.196 | 0.201 | 0.355 |
| Clock generator | 0.126 | 0.093 | 0.095 | 0.188 |
| Samplers (2) | 0.034 | 0.025 | 0.026 | 0.045 |
| VCIC (injector gates) | 0.129 | 0.123 | 0.130 | 0.165 |
| Total | 2.753 | 2.124 | 2.168 | 3.646 |

The pulse generators and the array's gate drivers take 64 % at tt: every event switches a
48 um / 20 um fire driver into the drawn fire line and sixteen cell gate drivers, real or dummy.

### Open items

- A conversion takes 7.22 ns at slow_cold and 7.45 ns at slow_hot (1.31 ns a bit), above the
  7.0 ns of `conversion_time`. It still ends before the timeout at 45 to 55 % duty at every
  corner (`timing`), and every bit of the `sndr` and `sndr_codes` records is decided. With a
  sine input the longest conversions at 45 % duty reach the timeout (5 of 63 at slow_cold, 15
  of 63 at slow_hot), where every bit had been decided. At tt and fast_hot, `sndr` was not run
  at 45 or 55 % duty.
- The comparator's offset sigma is 3.98 mV at fast_hot with the DAC at VDD - 0.2 V, and the
  model's DNL at fast_hot reaches 1.78 LSB in one of three samples.
- The comparators are double-tail comparators. A first cut with a StrongARM latch behind the
  pre-amplifier meets the offset at every point (2.66 mV at most) but decides in 752 ps at
  slow_cold and lowers the full scale at tt, so it is not in the converter (see the record of
  design failures).
- The planted circuit fault for a model figure (`tests/faults/narrow_input_pair.patch`) is not
  entered, because `dnl` fails at fast_hot without it, and its rerun of `dnl` took an earlier CI
  run past 116 of its 120 minutes.
- `make crossings` and `make solver-table` were not run on the present circuit.

## Using it

Run the main job, the SNDR bench at the typical corner:

    make sndr CORNER=tt

Run the tests (the pytest suite, the layout, the output register's co-simulation libraries, then
`signoff run` on each configuration in `signoff/`, with `mouflon_duty.toml` on two cores beside
the others, then the open items):

    make test

`.ci/run` installs what the project uses and calls `make test`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with IHP SG13G2 ($PDK_ROOT/ihp-sg13g2) | every simulation |
| `signoff` | the project's sign-off: it runs the benches at every corner, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the open-items list |
| Python 3 with numpy, pytest, matplotlib, gdstk | measurement code, post scripts, tables, plots and the layout script |
| KLayout, Magic and Netgen (through `signoff`) | DRC, LVS and extraction of the CIC array |
| Icarus Verilog 13 | the output register's testbench and reset test, and its d_cosim deck |
| Verilator 5 (through `ngspice vlnggen`) and g++ | the output register in d_cosim on the converter outputs that the `sndr` bench records |
| OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) with Yosys and OpenROAD | the output register's stock flow (`scripts/flow_sar_out.py`) |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file: `bootstrap_switch`, `comparator`, `stage_ctrl`, `pulse_gen`, `cic_cell`, `clock_gen` (the leaf cells), `cic_array` and `mouflon_adc` (the levels above; `mouflon_adc` ties the per-block VDD pins of `mouflon_core`, which the benches instantiate so that `sndr` can measure each block's supply) |
| `layout/cic_array.py` | the gdstk script that draws the CIC array (`make layout`, into `build/gds/`) |
| `design/parameters.spice` | VCIC, one value for every corner |
| `benches/` | ngspice decks and their post scripts; `benches/model/` holds the model bench's block decks |
| `rtl/sar_out.sv`, `rtl/sar_out_cosim.sv` | the output register and its d_cosim wrapper |
| `tests/logic/` | the register's self-checking testbench and reset test (`benches/logic_bench.py` runs them) |
| `flow/sar_out/`, `scripts/flow_sar_out.py` | the register's flow configuration, constraints and slack script |
| `mouflon/` | measurement code (spectrum, DNL and INL, step spread, capture files), the model (`model.py`) and its block characterisation (`characterise.py`) |
| `scripts/characterise.py`, `tables/` | the gm/ID and inverter delay tables and their generator |
| `signoff/` | the sign-off configurations (`mouflon.toml` for the converter, `mouflon_duty.toml` for SNDR at the ends of the duty range at the slow corners, `cic_array.toml` for the drawn array), the converter's cells and simulator settings that both converter configurations include (`parts/converter.toml`), the locked limits and the open items |
| `signoff/crossings/` | the crossings of the specification's ranges, for `make crossings` |
| `tests/faults/` | planted faults, each a patch that `signoff` applies to a copy |
| `doc/` | the datasheet, design notes, the review table, the crossings and the record of design failures |
| `scripts/plot_datasheet.py`, `scripts/device_area.py` | the datasheet's plots and the device area of the blocks outside the array |

## Run times

Measured on one 8-core machine, one thread per ngspice run, while other runs shared it, with
the CIC array extracted.

| Bench | Runs in `make test` | Time per run |
|---|---|---|
| `sndr` | 4 | 2569 to 2731 s of analysis (four `signoff sim` runs beside two `sndr_codes` runs; 3664 to 3801 s in the clean-clone CI run), then about 315 to 367 CPU-s of block characterisation for the model in its post script; the register's replay takes under a second |
| `sndr_codes` | 2 (`signoff/mouflon_duty.toml`) | 3478 to 3595 CPU-s beside the four `sndr` runs, of which 846 to 863 s are the 26 conversions of the fit (3963 to 4101 CPU-s for four runs beside three `model` runs) |
| `timing` | 12 (4 corners, 3 duties) | 196 s of analysis at tt |
| `startup` | 4 | 344 to 408 s of analysis |
| `cic_step` | 85 (20 samples at 4 corners, 4 nominal, the headroom crossing) | about 60 s |
| `comp_offset` | 240 (20 samples, 3 points, 4 corners) | about 10 s (20 samples at fast_hot: 202 s) |
| `model` | 12 (3 samples at 4 corners) | 298 to 364 s of CPU, most of it the array and the comparators; the pulse generators' width spread about 24 to 36 s |
| `event_weight`, `unselected`, `exclusive`, `timeout`, `clock_timeout` | 4, 4, 1, 1, 12 | under two minutes each |
| `logic`, `sar_out_cosim` | 1, 1 | about a second |
| `flow` | 1 | 74 to 81 s wall |
| `signoff/cic_array.toml` | DRC, LVS, extraction and 12 runs of the array benches | about 5 minutes in all |

The times of `timing`, `startup`, `cic_step`, `comp_offset`, `model` and the short benches are
from earlier records of the same decks and were not timed again on the present circuit.

One `sndr` run takes far longer than the 12 CPU-minutes that the plan allows. The deck runs the
converter alone: the output register runs after it, in its own deck on the waveforms that the
converter deck recorded, because any XSPICE bridge in the converter deck doubled its accepted
timepoints (a 31 ns stretch at tt: 3318 against about 1620). The deck uses KLU, which gave the
same full scale as Sparse 1.3 to six digits over that stretch in 0.84 of the time. The deck
takes its step limit, tolerances and linear solver as parameters (`tstep`, `solver_reltol`,
`solver_chgtol`, `solver_klu`), and `make solver-table` runs four settings at tt against a
10 ps reference and prints, for each, the analysis time, the full scale and the codes unlike the
reference; it was not run on the present circuit, so the deck keeps the 20 ps step.
`.ci/run` prints its own wall time as its last line (`ci wall time`). A clean-clone run of
commit 2fe0fc7 (empty HOME) took 5631 s on 8 cores, most of it the four `sndr` runs, which took
3664 to 3801 s of analysis each while ten ngspice runs shared the 8 cores, and the two
`sndr_codes` runs beside them (about 4040 CPU-s each); they read the same figures as the
`signoff sim` runs above.
