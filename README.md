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
                   │ TRACK             │  6 x stage_ctrl ── D[5:0], DEC[5:0]
 CLK ──────┤clock_gen├── CAPTURE, RST, │      │ QP, QN, VALID
                   ▲ EOC (stage 0)     │  5 x pulse_gen ── FIRE_P/N[5:1], next start from a replica
                                       └── cic_array: 16 x cic_cell, dummy cells ── VCIC
```

The CIC array with both Cs is drawn by `layout/cic_array.py` (gdstk), common-centroid and fully
differential, and is DRC-clean and LVS-matched in `signoff/cic_array.toml`. The converter's
benches still simulate the array's schematic (see Open items).

## Results

Each figure names the run that made it. All are from transistor-level ngspice runs on nominal
devices unless a sample count is given, with the CIC array as a schematic unless the row says
extracted. "CI" is the `.ci/run` run on a clean clone of the present circuit (commit bc4fa17,
`make test`, the benches at every corner).

| Parameter | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|
| SNDR, 31/64 fs, -1 dBFS, 64 points, tt | 33 | 36.9 | | dB | `sndr` at tt in CI, schematic array |
| SNDR, same bench, fast_hot / slow_cold | 30 | 36.7 / 36.5 | | dB | `sndr` in CI, schematic array; at slow_cold the timeout ends the conversions that need the most time, with 33 undecided bits (unmet `undecided_bits`) |
| SFDR, same record, tt | | 43.5 | | dB | `sndr` at tt in CI, schematic array |
| ENOB, tt | | 5.84 | | bit | `sndr` at tt in CI, schematic array |
| Full scale, differential, tt | 0.57 | 0.611 | 0.63 | Vpp | `sndr` at tt in CI, schematic array, from the MSB event |
| Full scale, fast_hot / slow_cold | | 0.624 / 0.567 | | Vpp | `sndr` in CI, schematic array |
| Power, VDD and VCIC, tt | | 2.25 | 3 | mW | `sndr` at tt in CI, schematic array (3.02 at fast_hot) |
| DAC common-mode drop at a comparator's start | | 216 (tt), 252 (fast_hot) | 300 | mV | `sndr` in CI, schematic array |
| One bit, worst, tt / fast_hot / slow_cold | | 0.95 / 0.72 / 1.44 | | ns | `timing` in CI, schematic array |
| Conversion, clock edge to TRACK rising, tt / fast_hot | | 5.59 / 4.33 | 7.0 | ns | `timing` in CI, schematic array; slow_cold is ended by the timeout |
| Transfer pulse, fast_hot / tt / slow_cold | 150 | 153 to 158 / 203 to 206 / 288 to 292 | 300 | ps | `timing` in CI, schematic array, every fire line |
| Unit CIC step sigma/mean, tt / fast_hot / slow_cold | | 0.9 / 0.9 / 2.4 | 5 | % | `cic_step` in CI, 20 samples a corner, schematic array |
| MSB-event weight over bit-event weight, per cell | 0.99 | 0.990 (tt), 0.992 (fast_hot), 0.981 (slow_cold, unmet) | 1.01 | | `event_weight` in CI, schematic array |
| Comparator offset sigma | | 1.46 to 2.88, and 3.87 at fast_hot, cm_drop 0 (unmet) | 3 | mV | `comp_offset` in CI, 20 samples a point, schematic |
| Comparator decision, 7 mV, tt / slow_cold / fast_hot | | 347 / 464 / 303 | | ps | `comparator_delay`, schematic, one `signoff sim` run a corner |
| Charge from the unselected node | | 0.001 (tt), 0.10 (fast_hot) | 0.5 | % of packet | `unselected` in CI, schematic array; 0.28, 0.16 and 2.36 (slow_cold) on the shielded extracted array (`signoff sim` with the array's layout key) |
| Timeout delay, worst corner / ss 1.08 V 85 C | | 2.43 / 2.87 | 3.0 | ns | `clock_timeout` in CI; the crossing from `make crossings` |
| CIC array area | | 1.062e5 | | um2 | `signoff run signoff/cic_array.toml` in CI, drawn array (406.8 x 264.5 um bounding box from `make layout`) |
| DAC_P / DAC_N capacitance of the array alone, tt | | 697.97 / 697.49 | | fF | `array_balance`, extracted, before the DAC shields, which add about 8 fF to each node |
| DAC_P / DAC_N capacitance imbalance of the array alone, worst corner | | 0.060 | 0.25 | % | `array_balance`, extracted, with the DAC shields |
| MSB step on DAC_P, array alone, slow_cold to fast_hot | | 191.4 to 251.8 | | mV | `array_step` in CI, extracted |

The spectrum at tt is in `doc/plots/sndr_tt.png`, made by `scripts/plot_spectrum.py` from the
`sndr` run's capture file, and the array's layout in `doc/plots/cic_array_layout.png`, made by
`make layout-png`. The blocks at the specification's crossings are in `doc/crossings.rst`.

The full list of what is met, unmet and not built yet is printed by the test command; the open
items are in `signoff/pending`.

### Open items

- The slow_cold conversion is still ended by the timeout when its residues are small. One bit
  takes 1.44 ns there against about 1.1 ns that the period allows, 0.46 ns of it the
  comparator's decision.
- The converter's benches simulate the CIC array's schematic. On the shielded array's
  extraction `sndr` reads 36.5 dB at tt, 37.4 dB at fast_hot and 31.8 dB at slow_cold
  (`signoff sim`, one run a corner), but at slow_cold comparator 0 is not clocked in 5
  conversions and the `unselected` bench reads 2.36 %, because the decision latch clears
  `qp` slowly and a following fire pulse comes out short.
- The comparator's offset sigma is 3.87 mV at fast_hot with the DAC at VDD - 0.2 V.
- The transfer pulse spreads by about 1.9 over the corners and leaves only a few ps at either
  end of its 150 to 300 ps window.

## Using it

Run the main job, the SNDR bench at the typical corner:

    make sndr CORNER=tt

Run the tests (the measurement code's pytest suite, the layout, then `signoff run` on each
configuration in `signoff/`, then the open items):

    make test

`.ci/run` installs what the project uses and calls `make test`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with IHP SG13G2 ($PDK_ROOT/ihp-sg13g2) | every simulation |
| `signoff` | the project's sign-off: it runs the benches at every corner, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the open-items list |
| Python 3 with numpy, pytest, matplotlib, gdstk | measurement code, post scripts, tables, plots and the layout script |
| KLayout, Magic and Netgen (through `signoff`) | DRC, LVS and extraction of the CIC array |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file: `bootstrap_switch`, `comparator`, `stage_ctrl`, `pulse_gen`, `cic_cell`, `clock_gen` (the leaf cells), `cic_array` and `mouflon_adc` (the levels above) |
| `layout/cic_array.py` | the gdstk script that draws the CIC array (`make layout`, into `build/gds/`) |
| `design/parameters.spice` | VCIC, one value for every corner |
| `benches/` | ngspice decks and their post scripts |
| `mouflon/` | measurement code: spectrum, DNL and INL, step spread, capture files |
| `scripts/characterise.py`, `tables/` | the gm/ID and inverter delay tables and their generator |
| `signoff/` | the sign-off configurations (`mouflon.toml` for the converter, `cic_array.toml` for the drawn array), the locked limits and the open items |
| `signoff/crossings/` | the crossings of the specification's ranges, for `make crossings` |
| `tests/faults/` | planted faults, each a patch that `signoff` applies to a copy |
| `doc/` | design notes, the review table, the crossings and the record of design failures |

## Run times

Measured on one 8-core machine, one thread per ngspice run, while other runs shared it.

| Bench | Runs in `make test` | Time per run |
|---|---|---|
| `sndr` | 3 | 1351 to 1382 s of analysis in CI, about 23 CPU-minutes (2668 to 2785 s on the shielded extracted array, outside `make test`) |
| `timing` | 9 (3 corners, 3 duties) | 117 to 126 s of analysis |
| `startup` | 3 | about 126 s of analysis |
| `cic_step` | 64 (20 samples at 3 corners, 4 nominal) | about 30 s |
| `comp_offset` | 180 (20 samples, 3 points, 3 corners) | about 17 s |
| `event_weight`, `unselected`, `exclusive`, `timeout`, `clock_timeout` | 3, 3, 1, 1, 9 | under a minute each |
| `signoff/cic_array.toml` | DRC, LVS, extraction and 9 runs of the array benches | about 4 minutes in all |

One `sndr` run takes longer than the 12 CPU-minutes that the plan allows. The `sndr` deck takes
its step limit, tolerances and linear solver as parameters (`tstep`, `solver_reltol`,
`solver_chgtol`, `solver_klu`), and `make solver-table` runs four settings at tt against a
10 ps reference and prints, for each, the analysis time, the full scale and the codes unlike the
reference. It was not run on the present circuit, so the deck keeps the 20 ps step and Sparse
1.3. A 60 ns stretch of the first circuit's `sndr` deck took 100.6 s with KLU against 130.3 s
with Sparse 1.3 (raw ngspice, one thread each, same step), which is why KLU is in the table.
`.ci/run` prints its own wall time as its last line but one (`ci wall time`). For the present
circuit it was 1595 s on a clean clone with 8 cores, the array's schematic in the converter's
benches.
