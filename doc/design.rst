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

Comparator
----------

Each comparator is a double-tail comparator. While ``clk`` is low, the pre-amplifier's nodes
``fall_p`` and ``fall_n`` are held at VDD, and they keep the latch nodes at ground through the
hold devices, so both outputs are low. When ``clk`` rises, the input pair discharges the fall
nodes from a narrow tail, and the inverted clock turns on the latch's PMOS tail. The hold
device on the side of the higher input lets go first, its latch node rises, and the
cross-coupled pairs regenerate. A sense inverter with a high threshold and a driver follow each
latch node. Both latch nodes first rise together to about VDD/2 (550 mV at tt for 1 mV of
input), and the high threshold keeps the losing output at ground meanwhile. The ports, the
return-to-zero outputs and the reset on ``clk`` low are those of the StrongARM that it
replaces.

.. list-table:: Devices
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Role
   * - ``XMtail``
     - 2.5 / 0.13
     - Pre-amplifier tail, limits the pair to about 9 uA/um
   * - ``XMinp``, ``XMinn``
     - 40 / 0.5, 10 fingers
     - Input pair, gm/ID about 10 (table), 0.87 mV delvto sigma each
   * - ``XMreset_p``, ``XMreset_n``
     - 2 / 0.13
     - Fall-node reset
   * - ``XMclock_p``, ``XMclock_n``
     - 2 / 0.13, 1 / 0.13
     - Inverted clock for the latch tail
   * - ``XMlatch_tail``
     - 16 / 0.13
     - Latch tail
   * - ``XMlatch_pp``, ``XMlatch_pn``
     - 8 / 0.26
     - PMOS latch
   * - ``XMlatch_np``, ``XMlatch_nn``
     - 2 / 0.13
     - NMOS latch
   * - ``XMhold_p``, ``XMhold_n``
     - 8 / 0.3
     - Hold the latch nodes low from the fall nodes
   * - ``XMsense_*``
     - 3 / 0.13 over 0.5 / 0.13
     - Sense inverters, high threshold
   * - ``XMdrive_*``
     - 3 / 0.13 over 1.5 / 0.13
     - Output drivers for the stage control's set inputs

Why not the StrongARM
~~~~~~~~~~~~~~~~~~~~~

At VDD - 0.2 V common mode the StrongARM's input pair is in strong inversion and gives a gain
of about one before its NMOS latch acts, so the latch's mismatch reaches the input almost
whole. ``scripts/comparator_shares.py`` shifts one device at a time in the ``comp_offset``
bench (nominal devices) by 5 mV of gate voltage, 10 nm of length and 5% of width, and scales
each offset shift by the kit's mismatch (delvto 3.9 mV um for the NMOS and 2.2 mV um for the
PMOS, factuo 0.5% um and 0.33% um, and 2 nm of length and 4 nm of width at any size). The pair
sigma is the device sigma times the square root of 2.

.. list-table:: Offset share of each pair, sigma in mV (tt and fast_hot at cm_drop = 0)
   :header-rows: 1

   * - Pair
     - StrongARM, tt
     - Double-tail, tt
     - Double-tail, fast_hot
   * - Input pair
     - 2.95
     - 1.33
     - 1.65
   * - NMOS latch
     - 5.51
     - 0.44
     - 0.66
   * - PMOS latch
     - 3.76
     - 1.25
     - 3.04
   * - Hold (double-tail) or latch reset (StrongARM)
     - 1.85
     - 1.58
     - 2.97
   * - Output inverters (StrongARM) or fall-node reset
     - 1.42
     - 0.14
     - 0.14
   * - All pairs
     - 7.67
     - 2.45
     - 4.61

Sizing the StrongARM for 3 mV would have needed its NMOS latch at about 40 um2 a device. The
double-tail pre-amplifier divides the latch's share by its gain, about 2.7 at tt. At fast_hot
that gain halves, because the input pair at 1.12 V common mode enters triode once the fall
nodes drop below about 0.87 V, well before the hold devices let go, which leaves
cm_drop = 0 at fast_hot above the limit (see the failure notes). The double-tail figures in the
table were taken before the sense inverters and drivers were added; these act after the
decision.

Offset bench
~~~~~~~~~~~~

``comp_offset`` drives the comparator as the converter does. A ramp source feeds each side
through 50 ohm and a ``bootstrap_switch``, whose TRACK comes from an inverter buffer, onto a
DAC node of Cs (cap_cmim, 20 um x 20 um) and 230 fF for the injector drains, five comparators
in reset and wiring. The comparator is clocked 0.3 ns after TRACK has fallen, from an inverter
like the stage control's, so it draws its inversion charge from the floating node. Each output
carries a set input of the stage control. The comparator is reset for 1.7 ns a cycle, less than
the 9.3 ns that it rests in the converter at slow_cold.

A coarse ramp of 1 mV a cycle over +-20 mV finds the trip point, and a fine ramp of 0.1 mV a
cycle over +-2 mV around it resolves it, in the same ngspice run and mismatch draw. Between the
two the ramp is raised by the measured hold pedestal, so that the held common mode is
VDD - 0.2 V - cm_drop. The post script reads the held differential input just before each
clock and the decision just before reset, and ``mouflon.offset.trip_point`` takes the trip
point. The run fails if the ramp does not cross or if the decisions change over more than 1 mV.

Results
~~~~~~~

Schematic figures, from ``signoff sim signoff/mouflon.toml comp_offset --corner
tt,slow_cold,fast_hot -j 2`` (20 fixed-seed samples at each of the three cm_drop points). Every
one of the 180 runs gave a value, and one run takes about 17 s of one core.

.. list-table:: Offset sigma in mV (limit 3 mV)
   :header-rows: 1

   * - Corner
     - cm_drop = 0
     - 0.15 V
     - 0.30 V
   * - tt
     - 2.36
     - 1.91
     - 1.70
   * - slow_cold
     - 1.67
     - 1.58
     - 1.46
   * - fast_hot
     - 4.05 (unmet)
     - 2.83
     - 2.23

With nominal devices (``--samples 0``) every corner and cm_drop point gives a clean transition
(0.10 mV at tt and fast_hot, 0.20 mV at slow_cold, one undecided cycle at the trip point).

``comparator_delay`` feeds one LSB (7 mV) of alternating sign through the sampler onto the same
DAC node load at cm_drop = 0, and tiny inputs from 50 ohm to four more comparators. The delay
is from the clock's VDD/2 crossing to the winning output's. The losing-output peak is the
highest level that both outputs of a comparator reach at the same time, over inputs of 1 mV,
100 uV, 10 uV and 1 uV.

.. list-table:: Decision figures at cm_drop = 0
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - ff, 1.32 V, -20 C
   * - Delay for 7 mV (ps)
     - 440
     - 604 (budget about 300)
     - 388
     - 318
   * - DAC common-mode drop per evaluation (mV)
     - 139
     - 93
     - 190
     - 184
   * - Decision-dependent differential kick (mV)
     - -1.21
     - -1.09
     - -1.33
     - -1.36
   * - Input capacitance per side in reset (fF)
     - 46
     - 59
     - 43
     - 44
   * - Input capacitance per side after the decision (fF)
     - 152
     - 132
     - 143
     - 153
   * - Losing-output peak (mV)
     - 0.24
     - 0.38
     - 0.27
     - 0.28
   * - Energy per decision (fJ)
     - 704
     - 469
     - 1027
     - 952

The StrongARM gave 295, 485 and 234 ps, a 94 mV common-mode drop at tt and a losing-output peak
of 466 mV at tt for 1 uV in the same bench. The larger input pair draws about 50% more
inversion charge from the DAC nodes. The delay and the offset at fast_hot, cm_drop = 0, remain
open.
