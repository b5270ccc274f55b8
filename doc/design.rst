Design notes
============

Conversion
----------

TRACK falls at the clock's rising edge, and the two bootstrapped switches hold the input on the
DAC nodes (``dac_p``, ``dac_n``). Once rst has released the stages, ``sel5`` starts comparator 5.
Each stage latches its comparator's decision into ``qp`` or ``qn``, resets its comparator, and
raises ``valid``. The pulse generator of that stage then sends one fire pulse, on ``fire_p`` when
``dac_p`` was higher and on ``fire_n`` otherwise, to every cell that the event owns. When the
injector gates have fallen, the stage raises ``next``, which is the start of the next
comparator and the select of the next cell group. Comparator 0 has no pulse, and its ``valid``
is the end of conversion: TRACK rises, CAPTURE stores every stage's decision in its capture
latch, and rst clears the stages only after CAPTURE has fallen.

Cell groups follow the bit weights.

.. list-table::
   :header-rows: 1

   * - Group
     - Cells
     - Second event
   * - 4
     - 0 to 7
     - ``fire_p4``, ``fire_n4`` once ``sel4`` is high
   * - 3
     - 8 to 11
     - ``fire_p3``, ``fire_n3``
   * - 2
     - 12, 13
     - ``fire_p2``, ``fire_n2``
   * - 1
     - 14
     - ``fire_p1``, ``fire_n1``
   * - MSB only
     - 15
     - none

Fire lines
----------

The pulse generator ANDs its one-shot with ``qp`` and with ``qn`` and drives two fire lines.
A cell therefore selects between two return-to-zero pulses per side (MSB event or its own bit)
with one AOI gate per side, in place of a mux for the pulse and a mux for each decision. The
function is that of a cell taking (QP, QN, TP): the pulse and the decision are both
return-to-zero, so a cell never sees a decision of the previous conversion. It costs one gate
per cell instead of five, which matters because the top-level run is dominated by device
evaluations. Every fire line carries 16 cell inputs, the missing ones as dummy gates, and every
``sel`` line carries eight cell select inputs.

CIC
---

A cell has two long-channel injectors (4 um / 0.5 um) from the DAC nodes to one reservoir
(cap_cmim, 3.05 um square). The gate drive swings from 0 to VCIC. The reservoir is reset to
ground two gate delays after both drives are idle, so that the reset never overlaps a falling
injector gate. The packet is set by the reservoir, the VCIC level and the gate's turn-off: a
part of it (about a quarter at tt) flows while the gate falls, which the ``cic_step`` bench
includes because it reads the DAC node after the gate is low.

Known effects
-------------

- The comparators in reset couple the two DAC nodes through their floating tails: a step on one
  node moves the other by about 1.3% of the step in the same direction. This acts as a gain
  error common to every step, and it is not charge drawn by the CIC (the ``unselected`` bench
  loads the DAC nodes with linear capacitance for that reason).
- The sampler's hold pedestal lowers both DAC nodes by about 40 mV at tt before comparator 5
  starts.
- An evaluating comparator draws about 150 mV of common mode from the DAC nodes and returns it
  when it is reset.
