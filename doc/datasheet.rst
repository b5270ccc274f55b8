MOUFLON-SAR datasheet
=====================

MOUFLON-SAR is a 6-bit, 100 MS/s loop-unrolled asynchronous SAR ADC for one I/Q channel of a
direct-conversion receiver's baseband, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). Its DAC is a
charge-injection DAC: sixteen charge-injection cells, fired straight from the comparator chain,
each pull a fixed packet of charge out of the higher DAC node. Every cell fires in the MSB
event, and fifteen of them fire a second time for the bit that owns them. The converter is
delivered as transistor-level SPICE (``cells/``), the drawn CIC array with both sampling
capacitors (``layout/cic_array.py``), the output register in SystemVerilog (``rtl/sar_out.sv``)
and a Python model of its errors and noise (``mouflon/model.py``).

Features
--------

* 6 bits at 100 MS/s, input at Nyquist, fully differential, top-plate sampled
* six comparators in a domino chain, one per bit, no DAC settling between bits
* charge-injection DAC of 16 cells, common-centroid, DAC_P and DAC_N swapped between halves
* metastability timeout, with undecided bits flagged (META) and replaced by the best estimate
* untrimmed, one static gate-drive rail (VCIC) for every corner

Block diagram
-------------

::

   VINP --50R--[bootstrap_switch]-- DAC_P --+--------------------------+-- Cs
                                            |  6 x comparator, domino  |
   VINN --50R--[bootstrap_switch]-- DAC_N --+  6 x stage_ctrl -------- D[5:0], DEC[5:0] --[sar_out]-- CODE, VALID, META
                        | TRACK             |  5 x pulse_gen --- FIRE_P/N[5:1]
   CLK ------[clock_gen]-- CAPTURE, RST     +-- cic_array: 16 x cic_cell --- VCIC

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``VINP``, ``VINN``
     - analog in
     - differential input, common mode VDD - 0.2 V, full scale 0.6 Vpp at tt
   * - ``CLK``
     - in
     - sampling clock, 100 MHz, duty 45 to 55 %; the rising edge is the sampling instant
   * - ``VCIC``
     - supply in
     - CIC gate-drive rail, static, 0.70 V at every corner (``design/parameters.spice``)
   * - ``VDD``, ``VSS``
     - supply
     - 1.08 to 1.32 V
   * - ``D[5:0]``, ``DEC[5:0]``
     - out (converter)
     - bits and decided flags of the last conversion, held from one CAPTURE to the next
   * - ``RST_N``
     - in (register)
     - asynchronous reset of ``sar_out``, active low
   * - ``CODE[5:0]``
     - out (register)
     - offset-binary code, registered at the rising CLK edge after the conversion
   * - ``VALID``, ``META``
     - out (register)
     - a code is registered; the conversion had an undecided bit

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - VCIC
     -
     - 0.70
     -
     - V
   * - Clock frequency
     -
     - 100
     -
     - MHz
   * - Clock duty
     - 45
     - 50
     - 55
     - %
   * - Input common mode
     -
     - VDD - 0.2
     -
     - V

The sign-off corners are tt (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs passives),
slow_hot (ss, 1.08 V, 85 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives).

Performance
-----------

Every figure below names its source: *extracted* is a transistor-level run with the CIC array's
C-only extraction and the other blocks as schematics, *schematic* a run with every block as a
schematic, *model* the model bench, *RTL* and *flow* the output register's benches. Unless a
sample count is given the devices are nominal. *sim* is ``signoff sim signoff/mouflon.toml
BENCH`` at the four corners on the present circuit, one run a corner (``sndr_codes``: ``signoff
sim signoff/mouflon_duty.toml sndr_codes``), and *run* is that bench in one ``signoff run
signoff/mouflon.toml`` of the present circuit, which was stopped before its ``sndr`` runs had
ended. Both run the same decks and post scripts as ``make test``. Min and Max are over the four
corners; Typ is tt.

.. list-table::
   :header-rows: 1
   :widths: 30 8 9 9 9 8 27

   * - Parameter (specification's row)
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source and run
   * - SNDR, 31/64 of the clock, -1 dBFS, 64 points, tt (``sndr_typical``)
     - 33 min
     - 
     - 37.03
     - 
     - dB
     - extracted, ``sndr`` sim, register codes
   * - SNDR on the same bench at every corner (``sndr_corners``)
     - 30 min
     - 35.95 (fast_hot)
     - 37.03
     - 37.03 (tt)
     - dB
     - extracted, ``sndr`` sim
   * - SNDR at -1 dBFS of the full scale that a sine fit of the codes gives, slow_cold and slow_hot at 45, 50 and 55 % duty
     - 30 min
     - 37.35 (slow_hot, 55 %)
     - 
     - 37.54 (slow_hot, 45 %)
     - dB
     - extracted, ``sndr_codes`` sim (slow_hot at 50 %: not run)
   * - Unit CIC step sigma/mean, 20 samples (``cic_step_spread``)
     - 5 % max
     - 1.18 (fast_hot)
     - 1.19
     - 2.64 (slow_cold)
     - %
     - extracted, ``cic_step`` run
   * - Comparator offset sigma, 20 samples, cm_drop 0, 0.15, 0.30 V (``comparator_offset``)
     - 3 max
     - 1.50 (slow_cold, cm_drop 0.30)
     - 1.73 to 2.26
     - 3.98 (fast_hot, cm_drop 0), unmet
     - mV
     - schematic, ``comp_offset`` run
   * - DNL, 95th percentile over 200 draws, 3 samples (``dnl``)
     - 1.3 max
     - 0.64 (slow_cold)
     - 0.67 to 1.07
     - 1.78 (fast_hot), unmet
     - LSB
     - model, ``model`` run (slow_cold: sim)
   * - SFDR near Nyquist, 4096 points, median over 200 draws, 3 samples (``sfdr``)
     - 42 min
     - 43.6 (fast_hot)
     - 47.4 to 49.4
     - 50.0 (slow_cold)
     - dB
     - model, ``model`` run (slow_cold: sim)
   * - Power at 100 MS/s, VDD and VCIC (``power``)
     - 3 max at tt
     - 2.12 (slow_cold)
     - 2.75
     - 3.65 (fast_hot)
     - mW
     - extracted, ``sndr`` sim
   * - INL, 95th percentile (``inl``, stretch)
     - 0.8 max
     - 0.69 (slow_cold)
     - 0.75 to 1.18
     - 2.05 (fast_hot)
     - LSB
     - model, ``model`` run (slow_cold: sim)
   * - SNDR at 150 MS/s, tt (``sndr_150msps``, stretch)
     - 33 min
     - 
     - 34.70 to 35.71
     - 
     - dB
     - model, ``model`` run
   * - Model against transistors, 64-point record (``model_agreement``)
     - 1.5 max
     - 0.14 (slow_hot)
     - 1.23
     - 1.23 (tt)
     - dB
     - model against extracted: the ``sndr`` sim's post script model, converting the deck's input
   * - Start-up, cycles to a correct code (``startup``)
     - 4 max
     - 2
     - 2
     - 2
     - cycles
     - extracted, ``startup`` run
   * - Output register testbench failures and unknown outputs after reset (``logic_bench``, ``logic_reset``)
     - 0
     - 
     - 0 and 0
     - 
     - 
     - RTL, ``logic`` run (Icarus)
   * - Route violations of the register (``flow_violations``)
     - 0
     - 
     - 0
     - 
     - 
     - flow, ``flow`` run
   * - Setup and hold slack, slow and fast Liberty, 5 % derate (four slack rows)
     - 0 min
     - 0.183 (hold, fast)
     - 
     - 0.858 (setup, fast)
     - ns
     - flow, ``flow`` run, D and DEC arriving 3 to 9.0 ns after the edge; setup 0.781 and hold 0.374 at slow

Unmet rows are listed under Open items below with their corners.

Full scale and timing by corner
-------------------------------

Full scale is measured from the MSB event in every ``sndr`` run, and the input of that run is
set to -1 dBFS of it. The ``sndr_codes`` bench instead fits a sine to the codes of a first
record and sets its input to -1 dBFS of the full scale of that fit. Because the
charge-injection DAC's gain follows process, the full scale moves with the corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Source and run
   * - Full scale, differential, from the MSB event
     - 0.619 Vpp
     - 0.552 Vpp
     - 0.603 Vpp
     - 0.639 Vpp
     - extracted, ``sndr`` sim
   * - Full scale from a sine fit of the codes
     - 
     - 0.563 Vpp (45 to 55 % duty)
     - 0.620 Vpp (45 % duty), 0.618 Vpp (55 %)
     - 
     - extracted, ``sndr_codes`` sim
   * - SNDR / SFDR
     - 37.03 / 46.5 dB
     - 36.23 / 43.9 dB
     - 36.41 / 45.3 dB
     - 35.95 / 45.3 dB
     - extracted, ``sndr`` sim
   * - SNDR / SFDR at -1 dBFS of the fitted full scale
     - 
     - 37.37 / 46.7 dB (45, 50 and 55 % duty)
     - 37.54 / 46.2 dB (45 %), 37.35 / 44.7 dB (55 %)
     - 
     - extracted, ``sndr_codes`` sim
   * - Undecided bits / capture mismatches, 64 conversions
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - extracted, ``sndr`` sim (``sndr_codes``: 0 undecided at every point)
   * - DAC common-mode drop, worst comparator start
     - 210 mV
     - 173 mV
     - 190 mV
     - 243 mV
     - extracted, ``sndr`` sim
   * - One bit
     - 0.86 ns
     - 1.31 ns
     - 1.31 ns
     - 0.66 ns
     - extracted, ``timing`` run
   * - Clock edge to TRACK rising, DC input, 50 % duty
     - 4.96 ns
     - 7.22 ns
     - 7.45 ns
     - 3.86 ns
     - extracted, ``timing`` run
   * - Clock edge to TRACK rising over the sine record, longest
     - 
     - 7.45, 7.79 and 7.79 ns (45, 50 and 55 % duty)
     - 7.42 and 7.89 ns (45 and 55 % duty)
     - 
     - extracted, ``sndr_codes`` sim
   * - Timeout delay t_d, clock fall to the clear
     - 2.33 ns
     - 2.96 ns
     - 2.94 ns
     - 2.02 ns
     - extracted, ``clock_timeout`` run
   * - Track time at 50 % duty
     - 5.05 ns
     - 2.78 ns
     - 2.55 ns
     - 6.14 ns
     - extracted, ``timing`` run
   * - Transfer pulse
     - 206 to 209 ps
     - 294 to 296 ps
     - 289 to 291 ps
     - 157 to 161 ps
     - extracted, ``timing`` run
   * - MSB-event over bit-event weight per cell
     - 0.993
     - 0.998
     - 0.992
     - 0.991
     - extracted, ``event_weight`` run
   * - Charge from the unselected node
     - 0.28 %
     - 0.23 %
     - 0.28 %
     - 0.16 %
     - extracted, ``unselected`` run

At slow_hot with 45 % duty the conversions of the ``sndr_codes`` record end 7.36 to 7.42 ns
after the edge, and 15 of the 63 timed ones lie between 7.414 and 7.422 ns, against the 7.44 ns
at which the ``clock_timeout`` run raises TRACK by the timeout alone: there the clear and the end
of conversion arrive together. At slow_cold with 45 % duty, 5 of 63 end within 10 ps of
7.45 ns, where the timeout is. Every bit of those records was decided. With 50 % duty the
``sndr_codes`` record at slow_cold ends 7.19 to 7.79 ns after the edge (median 7.26 ns),
against a timeout at 7.96 ns.

Power
-----

Power at 100 MS/s is measured by the ``sndr`` bench over its 64 conversions, each block from
its own VDD source (the deck instantiates ``mouflon_core``, whose blocks have their own VDD
pins; ``mouflon_adc`` ties them) and the VCIC rail apart (extracted, the ``sndr`` sim at each
corner, nominal devices), in mW.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Pulse generators (5)
     - 0.943
     - 0.739
     - 0.739
     - 1.211
   * - CIC array, VDD (cell logic and gate-drive inputs)
     - 0.811
     - 0.631
     - 0.641
     - 1.054
   * - Comparators (6)
     - 0.447
     - 0.317
     - 0.336
     - 0.628
   * - Stage controls (6)
     - 0.263
     - 0.196
     - 0.201
     - 0.355
   * - Clock generator
     - 0.126
     - 0.093
     - 0.095
     - 0.188
   * - Samplers (2)
     - 0.034
     - 0.025
     - 0.026
     - 0.045
   * - VDD, sum
     - 2.624
     - 2.000
     - 2.038
     - 3.481
   * - VCIC (injector gates)
     - 0.129
     - 0.123
     - 0.130
     - 0.165
   * - Total
     - 2.753
     - 2.124
     - 2.168
     - 3.646

The pulse generators and the array take 64 % of the power at tt: every event switches a
48 um / 20 um fire driver into the drawn fire line and sixteen cell gate drivers, real or
dummy. At tt the figure of merit is 2.75 mW / (2^5.86 x 100 MS/s), about 474 fJ a conversion
step.

Area
----

The drawn CIC array with both sampling capacitors is 406.8 um x 264.5 um, 1.062e5 um2 by its
LVS figure (``cic_array.area_um2`` in ``signoff run signoff/cic_array.toml``). The other blocks
are not drawn yet. Their device area, the sum of each transistor's width times its length plus
0.6 um of contacted diffusion and of each capacitor's and resistor's drawn area, is 3697 um2
(``scripts/device_area.py``). That is an estimate from device area only, without wiring or
spacing: samplers 725 um2, comparators 943 um2, stage controls 518 um2, pulse generators
1418 um2 and the clock generator 93 um2.

Noise
-----

ngspice's transient has no device noise, and it has no periodic noise analysis, so the
comparator's noise is an estimate: the model bench runs ``.noise`` on the comparator's tail and
input pair at the start of evaluation and integrates it over the integration time measured in
its own comparator deck. At tt it gives 129 to 131 uV rms per decision, 111 to 113 uV at slow_cold, 149 to 152 uV at
slow_hot and 148 to 149 uV at fast_hot (``model`` run; slow_cold: sim), about 0.015 LSB, against a budget of
0.06 LSB. Its cost in the model, the median SNDR without noise less that with it over 200 draws,
is within 0.026 dB of zero at every corner, below what the median resolves. The latch's noise is not in the estimate. kT/C of one DAC node, 991 to 1088 fF with
the comparators and the switch on it (model bench, extracted array), is 62 to 65 uV rms per
side, and the model draws it at every conversion.

Plots
-----

.. image:: plots/sndr_tt.png

Output spectrum at tt, 64 points, extracted array (``scripts/plot_spectrum.py`` on the register
codes that the tt ``sndr`` sim's post script printed).

.. image:: plots/corners.png

SNDR and full scale against corner (``scripts/plot_datasheet.py corners`` on the four ``sndr`` sims).

.. image:: plots/model_linearity.png

DNL and INL of the model at tt over 200 mismatch draws of one characterisation sample (sample 1 of the ``model`` run)
(``scripts/plot_datasheet.py linearity`` on that sample's ``model_parameters.json``).

.. image:: plots/cic_array_layout.png

The drawn CIC array (``make layout-png``).

Open items
----------

These are listed with their figures in ``signoff/pending``, which the test command prints.

* A conversion takes 7.22 ns at slow_cold and 7.45 ns at slow_hot (1.31 ns a bit,
  ``timing`` run), above the 7.0 ns of ``conversion_time``. It still ends before the timeout at
  45 to 55 % duty at every corner, and every bit of the ``sndr`` and ``sndr_codes`` records is
  decided; with a sine input the longest conversions at 45 % duty reach the timeout after
  every bit has been decided. At tt and fast_hot, ``sndr`` was not run at 45 or 55 % duty.
* The comparator's offset sigma is 3.98 mV at fast_hot with the DAC at VDD - 0.2 V, and the
  model's ``dnl`` reaches 1.78 LSB in one fast_hot sample.
* The comparators are double-tail comparators, not the specification's StrongARM. A first cut
  with a StrongARM latch behind the pre-amplifier meets ``comparator_offset`` at every point
  but decides 7 mV in 752 ps at slow_cold and lowers the full scale at tt to 0.549 Vpp
  (``timing``), so it is not in the converter.
* The model has no term yet for the DAC capacitance that a clocked comparator adds (about
  195 fF a node at tt); ``model_agreement`` reads 1.23 dB at tt against 1.5.
* The planted circuit fault for a model figure is not entered, because ``dnl`` fails at
  fast_hot without it.
* The crossings were not rerun with the extracted array, and the solver table was not rerun
  on the present circuit.
