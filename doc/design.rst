Design notes
============

Conversion
----------

TRACK falls at the clock's rising edge, and the two bootstrapped switches hold the input on the
DAC nodes (``dac_p``, ``dac_n``). The clock generator then drops rst and ``start_b5``, which
starts comparator 5. Each stage latches its comparator's decision into ``qp`` or ``qn``, resets
its comparator, and raises ``valid``. The pulse generator of that stage sends one fire pulse,
on ``fire_p`` when ``dac_p`` was higher and on ``fire_n`` otherwise, to every cell that the
event owns. When the injector gates have fallen, the pulse generator drops ``next_b``, which
clocks the next comparator, and raises ``sel`` and the select of the next cell group.
Comparator 0 has no pulse, and its ``valid`` is the end of conversion: TRACK rises, CAPTURE
stores every stage's decision in its capture latch, and rst clears the stages only after
CAPTURE has fallen.

Cell groups follow the bit weights.

.. list-table::
   :header-rows: 1

   * - Group
     - Cells
     - Second event
   * - 4
     - 0 to 7
     - ``fire_p4``, ``fire_n4`` once ``cell_sel4`` is high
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
The one-shot starts from the same ``qp`` or ``qn`` edge that starts the pulse, through a NOR,
an rppd and cap_cmim delay and an inverter, so the width does not depend on the skew between
the decision and ``valid``. A cell selects between two return-to-zero pulses per side (MSB
event or its own bit) with one mux gate per side. Each event has its own pull-up branch in that
gate, with the fire device next to the output, so both events end with the same edge. Every
fire line carries 16 cell inputs and one replica input. The cells that a group lacks are one
lumped dummy cell on its fire line (the selected mux branch, the VCIC gate driver and an
injector gate, scaled to the missing cells), so every event loads its fire line alike and
draws the same gate charge from VCIC. With plain gate loads in their place, the small groups
injected up to 11 % more per cell than the MSB event, because VCIC drooped less.

The cell group's select is raised two inverters behind ``next_b``. It has no dummy loads,
because it only has to settle before the group's own fire pulse, a comparator decision later
(the ``event_weight`` bench prints that margin).

CIC
---

A cell has two long-channel injectors (4 um / 0.5 um) from the DAC nodes to one reservoir
(cap_cmim, 3.4 um square). The gate driver is a 16 um PMOS in four fingers from VCIC (0.70 V)
and a 4 um NMOS. VCIC stays at 0.70 V because a higher rail would leave the injectors no
headroom at the lowest DAC node at ff 1.08 V 85 C, so the driver is made wide instead. The reservoir reset is three NMOS in series. Two of them are gated by the drive
nodes, so the reset is off before an injector gate rises. The third is gated by a ratioed NOR
of both injector gates, so the reset comes back only after the gates are low. A reset that
overlaps a falling gate pulls charge from the DAC node through the injector to ground.

About a third of the packet flows while the gate falls, through the injector's gate-source
capacitance. The ``cic_step`` and ``event_weight`` benches read the DAC node after the gate is
low, so they include it.

Two cap_cmim of 26 um square (about 2 pF) decouple VCIC on the array.

Bit loop
--------

The end of a transfer is sensed on a replica in each pulse generator: the mux pull-up, the
VCIC gate driver and an injector gate load, driven by the same fire lines as the cells. Its
drive node rises when the cells' injector gates turn off, and a NAND of that node, the
expired one-shot and the inverse of rst gives ``next_b``. The next stage's comparator clock is
one NOR of ``next_b`` and its own ``valid``.

.. list-table::
   :header-rows: 1

   * - Segment (``timing`` bench, schematic, nominal devices)
     - tt
     - slow_cold
     - fast_hot
   * - clock edge to TRACK falling
     - 0.18 ns
     - 0.26 ns
     - 0.13 ns
   * - TRACK falling to comparator 5's clock
     - 0.16 ns
     - 0.25 ns
     - 0.12 ns
   * - comparator clock to ``valid``, worst
     - 0.47 ns
     - 0.69 ns
     - 0.35 ns
   * - ``valid`` to fire line
     - 0.09 ns
     - 0.15 ns
     - 0.07 ns
   * - fire line to injector gate (VCIC/2)
     - 0.16 ns
     - 0.26 ns
     - 0.12 ns
   * - injector gate width
     - 0.20 ns
     - 0.29 ns
     - 0.14 ns
   * - injector gate off to the next comparator's clock
     - 0.07 ns
     - 0.10 ns
     - 0.05 ns
   * - fire pulse width
     - 0.21 ns
     - 0.29 to 0.30 ns
     - 0.15 ns
   * - one bit, worst
     - 0.96 ns
     - 1.45 ns
     - 0.72 ns
   * - clock edge to TRACK rising
     - 5.66 ns
     - 7.42 ns, by the timeout
     - 4.21 ns

Timeout and clear
-----------------

The timeout is the clock's falling edge plus t_d, eight inverters with L = 0.58 um. t_d is
largest at ss 1.08 V 85 C (2.87 ns), where it must stay at or below 3.0 ns so that 1.5 ns of
track fits the period at 55 % duty. At the other corners t_d is shorter (2.43 ns at
slow_cold, 1.89 ns at tt, 1.65 ns at fast_hot), and at 45 % duty the timeout must still come
after the end of conversion. It does at tt (6.4 ns against 5.7 ns) and at fast_hot (6.2 ns
against 4.2 ns). At slow_cold the conversion needs more than the 6.9 ns that the timeout
leaves, so slow_cold conversions are ended by the timeout and lose their last bits.

rst clears every stage's ``next_b`` and ``sel`` through the pulse generator's NAND, and the
clock generator holds the start off until rst has been high for four gate delays. A conversion
ended by the timeout therefore leaves no stage selected, and the next conversion starts from a
clear chain (the ``timeout`` bench runs the converter with a 20 % duty clock).

The decision latch of a stage sets one side only through the other side's inverse, so two
outputs that rise together near the threshold regenerate to one winner (the ``exclusive``
bench, ff 1.32 V at -20 C, inputs from 1 mV down to 1 uV).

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
