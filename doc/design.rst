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

CIC cell
--------

A cell has two long-channel injectors (4 um / 0.5 um) from the DAC nodes to one reservoir
(cap_cmim, 3.4 um square). When a fire line rises, the cell's AOI select gate pulls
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
     - 16 um PMOS in four fingers, 4 um NMOS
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
lower half of the array uses the cell with its P and N nets exchanged. The array holds both Cs (20 um square each), the VCIC decoupling and the lumped dummy cells.

VCIC is 0.70 V. A higher rail would speed the gate drive, but at ff 1.08 V 85 C the reservoir
would then end above the lowest DAC node, and the injectors would leave saturation in the last
steps. The gate driver's PMOS is made wide instead.

About a third of the packet flows while the gate falls, through the injector's gate-source
capacitance. The ``cic_step`` and ``event_weight`` benches read the DAC node after the gate is
low, so they include it.

Two cap_cmim of 26 um square (about 2 pF) decouple VCIC on the array. The fire lines of groups
4 to 1 carry lumped dummy cells for the cells that each group lacks (their selected mux branch,
gate driver and injector gate), so that every event loads its fire line alike and draws the same
gate charge from VCIC at the same time.

At ss, -20 C the transfer into the reservoir takes about 300 ps once the gate is up, so a fire
pulse much shorter than that leaves part of the packet behind there. Use ``array_timing`` to
check a change of the pulse width or of the cell against this.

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
