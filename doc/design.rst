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

CIC cell
--------

A cell has two long-channel injectors (4 um / 0.5 um) from the DAC nodes to one reservoir
(cap_cmim, 2.0 um square). When a fire line rises, the cell's AOI select gate pulls
``drive_p_b`` (or ``drive_n_b``) low, and the gate driver on the VCIC rail raises the injector
gate. Charge then flows from the DAC node into the reservoir until the injector cuts off. When
the fire line falls, the driver's NMOS pulls the gate to ground, and the reservoir is reset to
ground before the cell's next event.

The two sides are copies of each other, and every part that they share is mirrored, so that a P
event and an N event see the same circuit:

- The reset is two series branches above one ``idle`` device, ``drive_p_b`` over ``drive_n_b``
  and ``drive_n_b`` over ``drive_p_b``. Either drive turns both branches off before the driver
  PMOS turns on, and each event leaves one alike middle node on the reservoir.
- ``idle`` is a ratioed NOR of the two injector gates whose pull-up is two mirrored series
  branches. It turns the reset back on only after both gates are low, because a reset that
  overlaps a falling gate pulls charge from the DAC node through the injector to ground.

.. list-table:: Devices of one side (L = 0.13 um unless stated)
   :header-rows: 1

   * - Part
     - Devices
     - Width
   * - Select inverter, shared
     - ``Msel_p``, ``Msel_n``
     - 2 um, 1 um
   * - Fire inputs (MSB event, bit event)
     - ``Mmux_p2``, ``Mmux_p4`` (PMOS), ``Mmux_p5``, ``Mmux_p7`` (NMOS)
     - 3 um each
   * - Select devices at the rails
     - ``Mmux_p1``, ``Mmux_p3`` (PMOS), ``Mmux_p6``, ``Mmux_p8`` (NMOS)
     - 6 um each
   * - Gate driver on VCIC
     - ``Mgate_pp``, ``Mgate_pn``
     - 8 um PMOS, 4 um NMOS
   * - Idle NOR, shared
     - ``Midle_p1`` to ``Midle_p4``, ``Midle_n1``, ``Midle_n2``
     - 0.5 um PMOS, 1 um NMOS
   * - Reservoir reset, shared
     - ``Mreset_p1``, ``Mreset_n1``, ``Mreset_p2``, ``Mreset_n2``, ``Mreset_idle``
     - 1 um
   * - Injector
     - ``Minject_p``
     - 4 um, L = 0.5 um

Every fire input is a 3 um NMOS and a 3 um PMOS, so the array's dummy loads are plain pairs that
bring each fire line to 16 inputs. The select devices sit at the rails and carry the edges into
the drawn wiring of the drive node (about 21 to 24 fF) without loading the fire lines.

The cell is drawn as one row of diffusion-sharing chains, 60.4 um x 29.5 um, with the P side's
logic left of the injectors and the N side's right of them. The reset, the idle gate and the
reservoir capacitor lie next to the injectors, which keeps the reservoir's wiring at 4.3 fF. The
lower half of the array uses the cell with its P and N nets exchanged. The array with both Cs
(21.7 um square each) and the VCIC decoupling is 343.5 um x 201.9 um.

The following figures are at VCIC = 0.9 V, from ``signoff sim`` runs of the present cell. The
unit step is that of ``cic_step`` (one group-1 cell on the converter's DAC node, schematic), and
the MSB step that of ``array_step`` (the array and both Cs alone).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Unit step (mV)
     - 9.49
     - 9.11
     - 12.34
   * - Unit step 0.35 V below the common mode, change (%)
     - 5.8
     - 12.3
     - 6.3
   * - Unit step sigma/mean, 20 samples (%)
     - 0.55
     - 1.57
     - 0.53
   * - MSB step, schematic (mV)
     - 175.8
     - 150.7
     - 207.5
   * - MSB step, extracted (mV)
     - 174.6
     - 153.4
     - 201.2
   * - P/N step imbalance, extracted (%)
     - 0.008
     - 0.005
     - 0.028
   * - Fire line to injector gate at VCIC/2, schematic (ps)
     - 114
     - 167
     - 88

At ss, -20 C the transfer into the reservoir takes about 300 ps once the gate is up, so a fire
pulse shorter than about 300 ps leaves part of the packet behind there (a 180 ps pulse gives
two thirds of the step at 1.08 V). Use ``array_timing`` to check a change of the pulse width or
of the cell against this.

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
