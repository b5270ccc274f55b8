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
register `rtl/sar_out.sv` replaces undecided bits by the best estimate and flags them, and acts
in the `sndr` bench through ngspice's d_cosim. `mouflon/model.py` models the converter's errors
and noise from block benches at the same corner. The datasheet is `doc/datasheet.rst`.

## Results

Each figure names the run that made it. "Extracted" means the CIC array's extraction with the
other blocks as schematics; all are nominal devices unless a sample count is given. "sim" is
`signoff sim signoff/mouflon.toml BENCH` at the four corners on the present circuit, one run a
corner, and "run" is the same bench in one `signoff run -j 5 signoff/mouflon.toml` of the
present circuit (stopped once the benches named here had run); the same benches run in
`make test`. The datasheet has the full table with minimum,
typical and maximum.

| Parameter | Limit | tt | slow_cold | slow_hot | fast_hot | Unit | Run |
|---|---|---|---|---|---|---|---|
| SNDR, 31/64 fs, -1 dBFS, 64 points | 33 at tt, 30 | 36.55 | 32.14 | 37.70 | 36.00 | dB | `sndr` run, extracted, register codes |
| SFDR, same record | | 46.0 | 39.6 | 46.6 | 44.4 | dB | `sndr` run, extracted |
| Full scale, differential, from the MSB event | 0.57 to 0.63 at tt | 0.613 | 0.541 | 0.594 | 0.636 | Vpp | `sndr` run, extracted |
| Power, VDD and VCIC | 3 at tt | 2.59 | 2.01 | 2.05 | 3.38 | mW | `sndr` run, extracted; by block below |
| Undecided bits / capture mismatches in 64 conversions | 0 | 0 / 0 | 64 / 7 | 4 / 92 | 0 / 0 | | `sndr` run, extracted (unmet at the slow corners) |
| Model SNDR on the same input, and its distance | 1.5 | 35.44, 1.11 | 31.77, 0.37 | 36.82, 0.87 | 36.39, 0.39 | dB | `sndr` run, post script's model on nominal devices |
| DAC common-mode drop at a comparator's start | 300 | 206 | 170 | 187 | 238 | mV | `sndr` run, extracted |
| One bit / conversion, clock edge to TRACK | 7.0 | 0.96 / 5.69 | 1.44 / 7.42 | 1.47 / 7.86 | 0.74 / 4.40 | ns | `timing` sim, extracted; the slow corners end by the timeout (unmet) |
| Transfer pulse | 150 to 300 | 203 to 207 | 288 to 292 | 283 to 286 | 156 to 159 | ps | `timing` sim, extracted, every fire line |
| Unit CIC step sigma/mean, 20 samples | 5 | 1.06 | 2.62 | 2.39 | 0.97 | % | `cic_step` run, extracted |
| Comparator offset sigma, 20 samples, worst point | 3 | 2.22 | 1.65 | 2.05 | 3.86 at cm_drop 0 | mV | `comp_offset` run, schematic (unmet at fast_hot) |
| MSB-event weight over bit-event weight, per cell | 0.99 to 1.01 | 0.993 | 1.007 | 0.998 | 0.991 | | `event_weight` sim, extracted |
| Charge from the unselected node | 0.5 | 0.27 | 0.24 | 0.26 | 0.16 | % of packet | `unselected` sim, extracted |
| Start-up | 4 | 2 | no settled code | 3 | 2 | cycles | `startup` run, extracted (unmet at slow_cold) |
| DNL p95 over 200 draws, 3 samples | 1.3 | 0.70 to 1.00 | 1.37 to 1.84 | 1.00 to 1.18 | 1.02 to 1.69 | LSB | `model` sim (slow_hot: run), cell and group step errors apart (unmet at slow_cold and fast_hot) |
| SFDR median near Nyquist, 4096 points, 3 samples | 42 | 47.9 to 50.0 | 40.6 to 44.0 | 46.9 to 48.4 | 45.4 to 47.7 | dB | `model` sim (slow_hot: run) (unmet at slow_cold) |
| INL p95 (stretch) | 0.8 | 0.72 to 1.08 | 1.20 to 1.57 | 1.05 to 1.31 | 1.08 to 1.87 | LSB | `model` sim (slow_hot: run) |
| SNDR at 150 MS/s (stretch, tt) | 33 | 34.7 to 35.6 | | | | dB | `model` sim |
| Output register: testbench failures, unknowns after reset | 0 | 0, 0 | | | | | `logic` sim, RTL |
| Output register flow: route violations, setup / hold slack slow, fast | 0, 0 | 0; 1.281 / 0.374, 1.358 / 0.183 | | | | ns | `flow` sim, OpenROAD, 5 % derate |
| CIC array area | | 1.062e5 | | | | um2 | `signoff run signoff/cic_array.toml`, drawn |
| DAC_P / DAC_N imbalance, MSB step balance | 0.25, 1 | | | 0.052, 0.060 | | % | `array_balance`, `array_step` sim on the array alone at slow_hot, extracted; the other corners in CI |

The spectrum at tt is in `doc/plots/sndr_tt.png` (`scripts/plot_spectrum.py` on the `sndr` run's
register codes), SNDR and full scale against corner in `doc/plots/corners.png`, the model's DNL and INL
in `doc/plots/model_linearity.png` (both `scripts/plot_datasheet.py`), and the array's layout in
`doc/plots/cic_array_layout.png` (`make layout-png`). The blocks at the specification's
crossings are in `doc/crossings.rst`.

The full list of what is met, unmet and not built yet is printed by the test command; the open
items are in `signoff/pending`.

### Power by block

Power by block at 100 MS/s, from each block's own VDD source in the `sndr` deck over its 64
conversions (the `sndr` bench in the `signoff run` above, extracted array, nominal devices), in mW:

| Block | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Pulse generators (5) | 0.902 | 0.708 | 0.708 | 1.153 |
| CIC array, VDD (16 cells' logic and gate-drive inputs) | 0.809 | 0.629 | 0.640 | 1.046 |
| Comparators (6) | 0.416 | 0.297 | 0.313 | 0.585 |
| Stage controls (6) | 0.215 | 0.167 | 0.168 | 0.280 |
| Clock generator | 0.079 | 0.060 | 0.060 | 0.101 |
| Samplers (2) | 0.034 | 0.025 | 0.026 | 0.045 |
| VCIC (injector gates) | 0.132 | 0.125 | 0.132 | 0.166 |
| Total | 2.587 | 2.011 | 2.047 | 3.376 |

The pulse generators and the array's gate drivers take two thirds: every event switches a
48 um / 20 um fire driver into the drawn fire line and sixteen cell gate drivers, real or dummy.

### Open items

- The bit loop is too slow at both slow corners: one bit takes 1.44 to 1.47 ns, so every
  conversion there is ended by the timeout. At slow_cold every conversion loses its last bit
  (the output register replaces it and flags META), and comparator 0 is not clocked in 4
  conversions; at slow_hot the last decisions land while the capture latches are open. SNDR
  still holds at 32.1 and 37.7 dB.
- The comparator's offset sigma is 3.86 mV at fast_hot with the DAC at VDD - 0.2 V, and the
  model's DNL at fast_hot reaches 1.69 LSB in one of three samples.
- The comparators are double-tail comparators. A first cut with a StrongARM latch behind the
  pre-amplifier meets the offset at every point (2.66 mV at most) but decides in 752 ps at
  slow_cold and lowers the full scale at tt, so it is not in the converter (see the record of
  design failures).
- The planted circuit fault for a model figure (`tests/faults/narrow_input_pair.patch`) is not
  entered, because `dnl` fails at slow_cold and fast_hot and `sfdr` at slow_cold without it, and
  its rerun of `dnl` took CI past 116 of its 120 minutes; the model reads these misses from the
  slow bit loop and the comparator's offset at fast_hot.

## Using it

Run the main job, the SNDR bench at the typical corner:

    make sndr CORNER=tt

Run the tests (the pytest suite, the layout, the output register's co-simulation libraries, then
`signoff run` on each configuration in `signoff/`, then the open items):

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
| Verilator 5 (through `ngspice vlnggen`) and g++ | the output register in the `sndr` bench's d_cosim |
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
| `signoff/` | the sign-off configurations (`mouflon.toml` for the converter, `cic_array.toml` for the drawn array), the locked limits and the open items |
| `signoff/crossings/` | the crossings of the specification's ranges, for `make crossings` |
| `tests/faults/` | planted faults, each a patch that `signoff` applies to a copy |
| `doc/` | the datasheet, design notes, the review table, the crossings and the record of design failures |
| `scripts/plot_datasheet.py`, `scripts/device_area.py` | the datasheet's plots and the device area of the blocks outside the array |

## Run times

Measured on one 8-core machine, one thread per ngspice run, while other runs shared it, with
the CIC array extracted.

| Bench | Runs in `make test` | Time per run |
|---|---|---|
| `sndr` | 4 | 3652 to 4601 s of analysis with the register in d_cosim, four runs alone in an earlier record (4120 to 4904 s in the clean-clone CI run of ca2e0ab, 4783 to 5814 s in a `signoff run -j 5` beside three other runs; 2715 to 2833 s without the register), and about 5 CPU-minutes of block characterisation in its post script |
| `timing` | 12 (4 corners, 3 duties) | 196 s of analysis at tt |
| `startup` | 4 | 344 to 408 s of analysis |
| `cic_step` | 85 (20 samples at 4 corners, 4 nominal, the headroom crossing) | about 60 s |
| `comp_offset` | 240 (20 samples, 3 points, 4 corners) | about 10 s (20 samples at fast_hot: 202 s) |
| `model` | 12 (3 samples at 4 corners) | 298 to 364 s of CPU, most of it the array and the comparators; the pulse generators' width spread about 24 to 36 s |
| `event_weight`, `unselected`, `exclusive`, `timeout`, `clock_timeout` | 4, 4, 1, 1, 12 | under two minutes each |
| `logic`, `sar_out_cosim` | 1, 1 | about a second |
| `flow` | 1 | 74 to 81 s wall |
| `signoff/cic_array.toml` | DRC, LVS, extraction and 12 runs of the array benches | about 5 minutes in all |

One `sndr` run takes far longer than the 12 CPU-minutes that the plan allows. The `sndr` deck takes
its step limit, tolerances and linear solver as parameters (`tstep`, `solver_reltol`,
`solver_chgtol`, `solver_klu`), and `make solver-table` runs four settings at tt against a
10 ps reference and prints, for each, the analysis time, the full scale and the codes unlike the
reference. It was not run on the present circuit, so the deck keeps the 20 ps step and Sparse
1.3. A 60 ns stretch of the first circuit's `sndr` deck took 100.6 s with KLU against 130.3 s
with Sparse 1.3 (raw ngspice, one thread each, same step), which is why KLU is in the table.
`.ci/run` prints its own wall time as its last line but one (`ci wall time`). A clean-clone run of this circuit (commit ca2e0ab, empty HOME) took 5597 s on 8 cores, most of it the four `sndr` runs, which took 4120 to 4904 s of analysis each while the other benches shared the machine (3652 to 4601 s with four runs alone, in an earlier record). That is above the 60 minutes that the review of the corners work asks for (listed as `cpu-budget`).
