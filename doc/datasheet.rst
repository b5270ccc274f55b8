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
sample count is given the devices are nominal. The runs are ``signoff sim
signoff/mouflon.toml BENCH`` at the four corners on the present circuit, one run a corner, or,
where a row says *run*, that bench in one ``signoff run -j 5 signoff/mouflon.toml`` of the present
circuit, stopped once the benches named here had run. Both run the same decks and post scripts
as ``make test``. Min and Max are over the four corners;
Typ is tt.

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
     - 36.55
     - 
     - dB
     - extracted, ``sndr`` run, register codes
   * - SNDR on the same bench at every corner (``sndr_corners``)
     - 30 min
     - 32.14 (slow_cold)
     - 36.55
     - 37.70 (slow_hot)
     - dB
     - extracted, ``sndr`` run
   * - Unit CIC step sigma/mean, 20 samples (``cic_step_spread``)
     - 5 % max
     - 0.97 (fast_hot)
     - 1.06
     - 2.62 (slow_cold)
     - %
     - extracted, ``cic_step`` run
   * - Comparator offset sigma, 20 samples, cm_drop 0, 0.15, 0.30 V (``comparator_offset``)
     - 3 max
     - 1.48 (slow_cold, cm_drop 0.30)
     - 1.71 to 2.22
     - 3.86 (fast_hot, cm_drop 0), unmet
     - mV
     - schematic, ``comp_offset`` run
   * - DNL, 95th percentile over 200 draws, 3 samples (``dnl``)
     - 1.3 max
     - 0.70 (tt)
     - 0.70 to 1.00
     - 1.84 (slow_cold), unmet; 1.69 at fast_hot
     - LSB
     - model, ``model`` sim (slow_hot: run)
   * - SFDR near Nyquist, 4096 points, median over 200 draws, 3 samples (``sfdr``)
     - 42 min
     - 40.60 (slow_cold), unmet
     - 47.9 to 50.0
     - 50.0 (tt)
     - dB
     - model, ``model`` sim (slow_hot: run)
   * - Power at 100 MS/s, VDD and VCIC (``power``)
     - 3 max at tt
     - 2.01 (slow_cold)
     - 2.59
     - 3.38 (fast_hot)
     - mW
     - extracted, ``sndr`` run
   * - INL, 95th percentile (``inl``, stretch)
     - 0.8 max
     - 0.72 (tt)
     - 0.72 to 1.08
     - 1.87 (fast_hot)
     - LSB
     - model, ``model`` sim (slow_hot: run)
   * - SNDR at 150 MS/s, tt (``sndr_150msps``, stretch)
     - 33 min
     - 
     - 34.67 to 35.56
     - 
     - dB
     - model, ``model`` sim
   * - Model against transistors, 64-point record (``model_agreement``)
     - 1.5 max
     - 0.37 (slow_cold)
     - 1.11
     - 1.11 (tt)
     - dB
     - model against extracted: the ``sndr`` run's post script model, converting the deck's input
   * - Start-up, cycles to a correct code (``startup``)
     - 4 max
     - 2
     - 2
     - no settled code at slow_cold, unmet; 3 at slow_hot
     - cycles
     - extracted, ``startup`` run
   * - Output register testbench failures and unknown outputs after reset (``logic_bench``, ``logic_reset``)
     - 0
     - 
     - 0 and 0
     - 
     - 
     - RTL, ``logic`` (Icarus)
   * - Route violations of the register (``flow_violations``)
     - 0
     - 
     - 0
     - 
     - 
     - flow, ``flow``
   * - Setup and hold slack, slow and fast Liberty, 5 % derate (four slack rows)
     - 0 min
     - 0.183 (hold, fast)
     - 
     - 1.358 (setup, fast)
     - ns
     - flow, ``flow``; setup 1.281 and hold 0.374 at slow

Unmet rows are listed under Open items below with their corners.

Full scale and timing by corner
-------------------------------

Full scale is measured from the MSB event in every ``sndr`` run, and the input of that run is
set to -1 dBFS of it. Because the charge-injection DAC's gain follows process, the full scale
moves with the corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Source and run
   * - Full scale, differential
     - 0.613 Vpp
     - 0.541 Vpp
     - 0.594 Vpp
     - 0.636 Vpp
     - extracted, ``sndr`` run
   * - SNDR / SFDR
     - 36.55 / 46.0 dB
     - 32.14 / 39.6 dB
     - 37.70 / 46.6 dB
     - 36.00 / 44.4 dB
     - extracted, ``sndr`` run
   * - Undecided bits / capture mismatches, 64 conversions
     - 0 / 0
     - 64 / 7
     - 4 / 92
     - 0 / 0
     - extracted, ``sndr`` run
   * - DAC common-mode drop, worst comparator start
     - 206 mV
     - 170 mV
     - 187 mV
     - 238 mV
     - extracted, ``sndr`` run
   * - One bit
     - 0.96 ns
     - 1.44 ns
     - 1.47 ns
     - 0.74 ns
     - extracted, ``timing``
   * - Clock edge to TRACK rising, DC input
     - 5.69 ns
     - 7.42 ns, timeout
     - 7.86 ns, timeout
     - 4.40 ns
     - extracted, ``timing``
   * - Track time at 50 % duty
     - 4.31 ns
     - 2.58 ns
     - 2.14 ns
     - 5.60 ns
     - extracted, ``timing``
   * - Transfer pulse
     - 203 to 207 ps
     - 288 to 292 ps
     - 283 to 286 ps
     - 156 to 159 ps
     - extracted, ``timing``
   * - MSB-event over bit-event weight per cell
     - 0.993
     - 1.007
     - 0.998
     - 0.991
     - extracted, ``event_weight``
   * - Charge from the unselected node
     - 0.27 %
     - 0.24 %
     - 0.26 %
     - 0.16 %
     - extracted, ``unselected``

Power
-----

Power at 100 MS/s is measured by the ``sndr`` bench over its 64 conversions, each block from
its own VDD source (the deck instantiates ``mouflon_core``, whose blocks have their own VDD
pins; ``mouflon_adc`` ties them) and the VCIC rail apart (extracted, the ``sndr`` run at each
corner, nominal devices), in mW.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Pulse generators (5)
     - 0.902
     - 0.708
     - 0.708
     - 1.153
   * - CIC array, VDD (cell logic and gate-drive inputs)
     - 0.809
     - 0.629
     - 0.640
     - 1.046
   * - Comparators (6)
     - 0.416
     - 0.297
     - 0.313
     - 0.585
   * - Stage controls (6)
     - 0.215
     - 0.167
     - 0.168
     - 0.280
   * - Clock generator
     - 0.079
     - 0.060
     - 0.060
     - 0.101
   * - Samplers (2)
     - 0.034
     - 0.025
     - 0.026
     - 0.045
   * - VDD, sum
     - 2.455
     - 1.886
     - 1.914
     - 3.211
   * - VCIC (injector gates)
     - 0.132
     - 0.125
     - 0.132
     - 0.166
   * - Total
     - 2.587
     - 2.011
     - 2.047
     - 3.376

The pulse generators and the array take two thirds of the power: every event switches a
48 um / 20 um fire driver into the drawn fire line and sixteen cell gate drivers, real or
dummy. At tt the figure of merit is 2.59 mW / (2^5.78 x 100 MS/s), about 470 fJ a conversion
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
its own comparator deck. At tt it gives 129 to 130 uV rms per decision, 111 to 113 uV at slow_cold, 149 to 152 uV at
slow_hot and 148 to 149 uV at fast_hot (``model`` sim, slow_hot from the run), about 0.015 LSB, against a budget of 0.06 LSB. Its
cost in the model, the median SNDR without noise less that with it over 200 draws, is within
0.013 dB of zero at every corner, below what the median resolves. The latch's noise is not in the estimate. kT/C of one DAC node, 991 to 1088 fF with
the comparators and the switch on it (model bench, extracted array), is 62 to 65 uV rms per
side, and the model draws it at every conversion.

Plots
-----

.. image:: plots/sndr_tt.png

Output spectrum at tt, 64 points, extracted array (``scripts/plot_spectrum.py`` on the ``sndr``
run's register codes).

.. image:: plots/corners.png

SNDR and full scale against corner (``scripts/plot_datasheet.py corners`` on the ``sndr`` runs).

.. image:: plots/model_linearity.png

DNL and INL of the model at tt over 200 mismatch draws of one characterisation sample
(``scripts/plot_datasheet.py linearity`` on that sample's ``model_parameters.json``).

.. image:: plots/cic_array_layout.png

The drawn CIC array (``make layout-png``).

Open items
----------

These are listed with their figures in ``signoff/pending``, which the test command prints.

* The bit loop is too slow at slow_cold and slow_hot (1.44 to 1.47 ns a bit), so every
  conversion there is ended by the timeout: ``conversion_time``, ``no_timeout``,
  ``undecided_bits`` and ``capture_integrity`` are unmet there, ``startup`` and
  ``comparator_starts`` at slow_cold, and the model's ``dnl`` and ``sfdr`` miss at slow_cold.
  The SNDR rows hold.
* The comparator's offset sigma is 3.86 mV at fast_hot with the DAC at VDD - 0.2 V, and the
  model's ``dnl`` reaches 1.69 LSB in one fast_hot sample.
* The comparators are double-tail comparators, not the specification's StrongARM. A first cut
  with a StrongARM latch behind the pre-amplifier meets ``comparator_offset`` at every point
  but decides 7 mV in 752 ps at slow_cold and lowers the full scale at tt to 0.549 Vpp
  (``timing``), so it is not in the converter.
* The model has no term yet for the DAC capacitance that a clocked comparator adds (about
  195 fF a node at tt); ``model_agreement`` reads 1.11 dB at tt against 1.5.
* The planted circuit fault for a model figure is not entered, because ``dnl`` and ``sfdr`` fail
  without it.
* The crossings were not rerun with the extracted array, and the solver table was not rerun
  on the present circuit.
