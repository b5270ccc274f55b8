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
           └───────┬────────┘          │  6 x comparator (one per bit, domino)
 VINN ─50Ω─┤bootstrap_switch├─ DAC_N ──┤      │
                   │ TRACK             │  6 x stage_ctrl ── D[5:0], DEC[5:0]
 CLK ──────┤clock_gen├── CAPTURE, RST, │      │ VALID, QP, QN
                   ▲ EOC (stage 0)     │  5 x pulse_gen ── FIRE_P/N[5:1]
                                       └── cic_array: 16 x cic_cell ── VCIC
```

## Results

All figures are from transistor-level schematic simulations in ngspice, with estimated wire loads
and no layout. Each names the run that made it.

| Parameter | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|
| SNDR, 31/64 fs, -1 dBFS, 64 points, tt | 33 | 36.4 | | dB | `sndr` at tt |
| SNDR, same bench, fast_hot | 30 | 33.2 | | dB | `sndr` at fast_hot |
| SNDR, same bench, slow_cold | 30 | -5.5 (unmet) | | dB | `sndr` at slow_cold: every conversion times out |
| SFDR, same record, tt | | 45.7 | | dB | `sndr` at tt |
| ENOB, tt | | 5.76 | | bit | `sndr` at tt |
| Full scale, differential, tt | 0.57 | 0.613 | 0.63 | Vpp | `sndr` at tt, from the MSB event |
| Full scale, fast_hot / slow_cold | | 0.670 / 0.557 | | Vpp | `sndr` at those corners |
| Power, VDD and VCIC, tt | | 1.05 | 3 | mW | `sndr` at tt |
| DAC common-mode drop at a comparator's start | | 192 (tt), 234 (fast_hot) | 300 | mV | `sndr` |
| Unit CIC step at the common mode, tt | | 10.2 | | mV | `cic_step` at tt, nominal devices |
| Unit CIC step, 0.35 V below the common mode, tt | | 9.7 | | mV | `cic_step` at tt, nominal devices |
| Unit CIC step sigma/mean, worst corner | | 2.9 | 5 | % | `cic_step`, 20 samples, slow_cold |
| Comparator offset sigma | | 2.8 to 6.3 (unmet) | 3 | mV | `comp_offset`, 20 samples a point |
| Charge from the unselected node | | 0.19 | 0.5 | % of packet | `unselected`, worst at fast_hot |
| Start-up, tt and fast_hot | | 2 | 4 | cycles | `startup` |

The captured outputs matched every stage's decision in every conversion at tt and fast_hot
(`capture_integrity`). The spectrum at tt is in `doc/plots/sndr_tt.png`, made by
`scripts/plot_spectrum.py` from the `sndr` run's capture file.

The full list of what is met, unmet and not built yet is printed by the test command; the open
items are in `signoff/pending`.

## Using it

Run the main job, the SNDR bench at the typical corner:

    make sndr CORNER=tt

Run the tests (the measurement code's pytest suite, then `signoff run` on each configuration in
`signoff/`, then the open items):

    make test

`.ci/run` installs what the project uses and calls `make test`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with IHP SG13G2 ($PDK_ROOT/ihp-sg13g2) | every simulation |
| `signoff` | the project's sign-off: it runs the benches at every corner, with fixed-seed mismatch where a row asks for it, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the open-items list |
| Python 3 with numpy, pytest | measurement code, post scripts and tables |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file: `bootstrap_switch`, `comparator`, `stage_ctrl`, `pulse_gen`, `cic_cell`, `clock_gen` (the leaf cells), `cic_array` and `mouflon_adc` (the levels above) |
| `design/parameters.spice` | VCIC, one value for every corner |
| `benches/` | ngspice decks and their post scripts |
| `mouflon/` | measurement code: spectrum, DNL and INL, step spread, capture files |
| `scripts/characterise.py`, `tables/` | the gm/ID and inverter delay tables and their generator |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design notes, the review table and the record of design failures |

## Run times

Measured on one 8-core machine, one thread per ngspice run.

| Bench | Runs in `make test` | Time per run |
|---|---|---|
| `sndr` | 3 | 990 to 1100 s of transient analysis, about 20 CPU-minutes with the operating point and the full-scale run |
| `startup` | 3 | 85 to 121 s of transient analysis |
| `cic_step` | 60 (20 samples at 3 corners) | about 20 s |
| `comp_offset` | 180 (20 samples, 3 points, 3 corners) | about 12 s |
| `unselected` | 3 | about 20 s |

One `sndr` run takes longer than the 12 CPU-minutes that the plan allows. The whole
`signoff run` took 34 minutes on 7 cores while other runs shared the machine, and `.ci/run`
on a clean clone took 1214 s (20 minutes) on 8 cores.
