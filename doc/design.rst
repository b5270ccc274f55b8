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

The pulse generator ANDs its one-shot with the comparator's outputs, and holds the result with
``qp`` and ``qn``, and drives two fire lines. The comparator output reaches the fire line in
140 to 150 ps at the slow corners, where the path through the decision latch took 265 ps. The
decision latch sets ``qp`` about 140 ps after the comparator output, long before the comparator
is reset, so ``qp`` holds the pulse to its end. The one-shot starts from the same comparator
output that starts the pulse, through a NOR, an rppd and cap_cmim delay and an inverter, so
the width does not depend on the latch's delay. The gates around the RC spread over the
corners twice as much as the RC does, so the inverter that reads the RC is balanced (8 um
against 3 um) and switches near VDD/2 at every corner, and the NOR has a strong pull-down for a
sharp start and two mirrored pull-up stacks, so that P and N events start the line alike. The
two fire NANDs share one 16 um ``line`` device at their foot, which is safe because the two
sides never fire together, and each has a 12 um comparator-output device at its output, a
sixth of the fire driver's width. Each comparator output therefore carries about 26 um of the
pulse generator's gates and the decision latch's 6 um, and the comparator's output PMOS is
8 um. The pulse still spreads by about 1.9 from fast_hot to slow_cold, so it fills most of the
150 to 300 ps window. A cell selects between two return-to-zero pulses per side (MSB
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
   * - Drive inverter
     - ``Mdrive_pp``, ``Mdrive_pn``
     - 4 um, 2 um
   * - Gate driver on VCIC
     - ``Mgate_pa`` (NMOS follower from VCIC), ``Mgate_pp``, ``Mgate_pn``
     - 12 um in three fingers, 8 um PMOS in two fingers, 4 um NMOS
   * - Idle NOR, shared
     - ``Midle_p1`` to ``Midle_p4``, ``Midle_n1``, ``Midle_n2``
     - 0.5 um PMOS, 1 um NMOS
   * - Reservoir reset, shared
     - ``Mreset_p1``, ``Mreset_n1``, ``Mreset_p2``, ``Mreset_n2``, ``Mreset_idle``
     - 1 um
   * - Injector
     - ``Minject_p``
     - 4 um, L = 0.5 um

Every fire input is a 3 um NMOS and a 3 um PMOS. The select devices sit at the rails and carry
the edges into the drawn wiring of the drive node without loading the fire lines.

The cell is drawn as one row of diffusion-sharing chains, 73.52 um x 31.5 um, with the P side's
logic left of the injectors and the N side's right of them. The reset, the idle gate and the
reservoir capacitor lie next to the injectors. A vss track below the cell's DAC tracks shields
them from the channel bus of the next row, which otherwise coupled a select line into one DAC
node only. The lower half of the array uses the cell with its P and N nets exchanged, and each
row's buses run outward from its own edge in the same order, so that a group's risers cross
alike in both halves. The first strap on each side keeps 4.2 um from the outermost riser. The
array holds both Cs (18.2 um square each), the VCIC decoupling and the lumped dummy cells,
1.062e5 um2 in all (the sign-off figure of the drawn array).

Before the source-follower assist, the drawn drive and gate nodes (16 to 25 fF of wiring each)
made the gate rise too slowly for a transfer pulse of about 200 ps, and the extracted unit step
was 4.88 mV against 10.31 mV on the schematic. With the assist, the array alone steps alike on
both nodes (``array_step``, extracted). The drawn fire lines (174 to 280 fF) and the ``sel4``
route (319 fF) set the pulse generator's drivers: 48 um / 20 um on each fire line and
24 um / 10 um on each select. The converter's benches still simulate the array's schematic,
because the drawn ``sel4`` and ``sel2`` routes couple into one DAC node (see the record of
design failures).

VCIC is 0.70 V. It sets the packet and so the full scale, which it centres in 0.57 to 0.63 Vpp
at tt. A higher rail would speed the gate drive, but at ff 1.08 V 85 C
the reservoir would then end above the lowest DAC node, and the injectors would leave
saturation in the last steps (``cic_step`` prints that flatness).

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
expired one-shot and the inverse of rst gives ``next_b``. The replica is stronger than a cell
and its wiring (8 fF on the drive node and on the gate) is lighter than the drawn cell's
(9.5 and 8.4 fF), because its end is read through that three-high NAND and the next stage's
clock NOR: the next comparator is clocked 26 to 36 ps after the injector gates of the named
cells 14 and 15 are below 50 mV at fast_hot, 59 to 67 ps after at tt and 76 to 85 ps after at
slow_hot (probes of the ``timing`` run). Their last 0.3 V still couples charge into the DAC
nodes, so the next comparator must not start before. The next stage's comparator clock is one
NOR of ``next_b`` and its own ``valid``, with ``next_b``, the later input, at the output side of
its PMOS stack, and ``qp`` and ``qn`` pull it down a gate ahead of ``valid`` so that the
comparator's reset starts as soon as its decision is held.

.. list-table::
   :header-rows: 1

   * - Segment (``timing`` bench, extracted array, nominal devices, 45 % duty at the slow corners)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - clock edge to TRACK falling
     - 0.13 ns
     - 0.19 ns
     - 0.19 ns
     - 0.10 ns
   * - TRACK falling to comparator 5's clock
     - 0.12 ns
     - 0.19 ns
     - 0.19 ns
     - 0.09 ns
   * - comparator clock to ``valid``, worst
     - 0.49 ns
     - 0.71 ns
     - 0.74 ns
     - 0.41 ns
   * - fire line before ``valid``
     - 0.02 ns
     - 0.03 ns
     - 0.03 ns
     - 0.02 ns
   * - fire line to injector gate (VCIC/2, replica)
     - 0.11 ns
     - 0.18 ns
     - 0.18 ns
     - 0.08 ns
   * - injector gate width (replica)
     - 0.28 ns
     - 0.41 ns
     - 0.40 ns
     - 0.20 ns
   * - replica gate off to the next comparator's clock
     - 0.04 ns
     - 0.06 ns
     - 0.06 ns
     - 0.03 ns
   * - fire pulse width
     - 206 to 209 ps
     - 294 to 296 ps
     - 289 to 292 ps
     - 157 to 161 ps
   * - one bit, worst
     - 0.86 ns
     - 1.31 ns
     - 1.31 ns
     - 0.66 ns
   * - clock edge to TRACK rising
     - 4.96 ns
     - 7.22 ns
     - 7.38 ns
     - 3.86 ns

At 45 % duty the timeout comes 7.46 ns after the edge at slow_cold and 7.44 ns at slow_hot,
and comparator 0 decides 0.47 and 0.21 ns before it there. With the DC input of the
``timing`` bench the last comparators see small residues and take the longest, 0.73 ns
from their clock to ``valid`` at slow_hot against 0.56 ns for comparator 4.

Timeout and clear
-----------------

The timeout is the clock's falling edge plus t_d, an rppd and cap_cmim RC (about 9 kohm and
200 fF) charged from the clock pin while the clock is low and read by a PMOS-strong inverter.
t_d must stay at or below 3.0 ns so that 1.5 ns of track fits the period at 55 % duty, and at
45 % duty the timeout must come after the end of conversion. The RC spreads less over
temperature than an inverter chain, whose delay was 0.45 ns longer at ss 1.08 V 85 C than at
-20 C: t_d is 2.96 ns at slow_cold, 2.94 ns at slow_hot, 2.33 ns at tt and 2.02 ns at
fast_hot (``clock_timeout``), the longest of them with 1.54 ns of track at 55 % duty. The
reading inverter switches at a lower share of VDD cold than hot at ss, which makes up for
the slower gates after it when cold. The end of conversion and the timeout pull the
conversion latch down directly, two gates from TRACK, and share one ``start_b`` device at
their foot, so a start wins over a stale end.

rst clears every stage's ``next_b`` and ``sel`` through the pulse generator's NAND, and the
clock generator holds the start off until rst has been high for four gate delays. A conversion
ended by the timeout therefore leaves no stage selected, and the next conversion starts from a
clear chain (the ``timeout`` bench runs the converter with a 20 % duty clock).

rst reaches a stage's decision latch through a local inverter with a 2 um NMOS and two 4 um reset
pull-ups, because ``qp_bar`` carries about 20 um of gates. ``qp`` then clears 0.30 ns after rst
at slow_cold, and the pulse generator's delay node is back at ground before the next conversion
can start. With a 1 um pull-up the clear took 0.81 ns, and a short reset left the next fire
pulse a third narrower.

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
- A comparator that decides after the timeout has raised TRACK, and before rst has reset it,
  still starts a fire pulse, because the fire NAND reads its output directly. The decision
  latch refuses the late edge, so the stage stays undecided, and the packet is taken while the
  sampler tracks, at least 1.5 ns before the next sampling edge.

Comparator
----------

Each comparator is a double-tail comparator. While ``clk`` is low, the pre-amplifier's nodes
``fall_p`` and ``fall_n`` are held at VDD, and they keep the latch nodes at ground through the
hold devices, so both outputs are low. When ``clk`` rises, the input pair discharges the fall
nodes from a narrow tail, and the inverted clock turns on the latch's PMOS tail. The hold
device on the side of the higher input lets go first, its latch node rises, and the
cross-coupled pairs regenerate. A sense inverter with a high threshold and a driver follow each
latch node. Both latch nodes first rise together to about VDD/2 (630 mV at slow_cold for 1 uV
of input), and the high threshold keeps the losing output at ground meanwhile. The ports, the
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
     - 4 / 0.13, 2 / 0.13
     - Inverted clock for the latch tail, fast so the latch starts early
   * - ``XMlatch_tail``
     - 24 / 0.13
     - Latch tail
   * - ``XMlatch_pp``, ``XMlatch_pn``
     - 8 / 0.2
     - PMOS latch, sets the regeneration
   * - ``XMlatch_np``, ``XMlatch_nn``
     - 2 / 0.13
     - NMOS latch
   * - ``XMhold_p``, ``XMhold_n``
     - 8 / 0.3
     - Hold the latch nodes low from the fall nodes
   * - ``XMsense_*``
     - 4.5 / 0.13 over 1.5 / 0.13
     - Sense inverters, threshold near 0.65 VDD
   * - ``XMdrive_*``
     - 8 / 0.13 over 1.5 / 0.13
     - Output drivers for the pulse generator's fire NAND and one-shot and the stage
       control's set inputs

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

The PMOS latch was later shortened from 0.26 um to 0.2 um for speed (464 ps instead of 549 ps
for 7 mV at slow_cold), which raises its length-mismatch share. A 24 um latch tail and a
4 um / 2 um clock inverter pay that back: the latch pulls harder and sooner, so the hold devices
let go while the fall nodes are still high and the input pair still has gain. The share script
then gives, at fast_hot and cm_drop = 0, 1.60 mV for the input pair, 2.30 mV for the hold pair
and 3.54 mV for the PMOS latch (3.09 mV of it from length), 4.51 mV in all without the NMOS
latch, against 4.56 mV before. A larger hold pair loads the fall nodes and costs more delay
than the shorter latch gains (490 to 529 ps at slow_cold).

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
     - 2.20
     - 1.88
     - 1.71
   * - slow_cold
     - 1.65
     - 1.57
     - 1.46
   * - fast_hot
     - 3.87 (unmet)
     - 2.88
     - 2.38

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
   * - Delay for 7 mV (ps)
     - 347
     - 464 (budget about 300)
     - 303
   * - DAC common-mode drop per evaluation (mV)
     - 139
     - 92
     - 190
   * - Decision-dependent differential kick (mV)
     - -1.21
     - -1.09
     - -1.34
   * - Input capacitance per side in reset (fF)
     - 47
     - 63
     - 43
   * - Input capacitance per side after the decision (fF)
     - 166
     - 121
     - 160
   * - Losing-output peak (mV)
     - 1.60
     - 0.43
     - 2.02
   * - Energy per decision (fJ)
     - 767
     - 516
     - 1109

These are from ``signoff sim signoff/mouflon.toml comparator_delay --at cm_drop=0``, one run a
corner, on the present sizing. The bench was not run at ff 1.32 V -20 C on it.

The StrongARM gave 295, 485 and 234 ps, a 94 mV common-mode drop at tt and a losing-output peak
of 466 mV at tt for 1 uV in the same bench. The larger input pair draws about 50% more
inversion charge from the DAC nodes. The delay and the offset at fast_hot, cm_drop = 0, remain
open.

Output register
---------------

``rtl/sar_out.sv`` registers D[5:0] and DEC[5:0] at the rising CLK edge after CAPTURE and gives
CODE[5:0] (offset binary, D5 the MSB), VALID and META. D and DEC change only at CAPTURE, about
0.5 ns after TRACK rises at the slow corners. A conversion that ends by itself changes them
between 3 and about 8.4 ns after the clock edge (TRACK rises 3.86 ns after the edge at fast_hot
and 7.45 ns at slow_hot in ``timing`` at 50 % duty, and up to 7.89 ns at slow_hot in the
``sndr_codes`` record at 55 % duty), which leaves the register at least 1.6 ns of setup and
3 ns of hold. A conversion that the
timeout ends changes them later: up to 9.0 ns after the edge at the slow corners with 55 % duty
(5.5 ns, t_d of 2.96 ns and the capture), which leaves 1.0 ns of setup, and the flow's
constraints take that arrival.
RST_N is asynchronous and clears every output. VALID rises with the first registered conversion
after reset.

A bit whose comparator had not decided when the timeout raised TRACK is undecided, and so is
every bit below it. The register gives the code just above the transition of the highest
undecided bit: that bit reads 1, the bits below it read 0, and META is set. The half-LSB bound
holds only for a comparator that was still resolving a small residue. Where the timeout cuts a
slow bit loop, the undecided comparator may not have started, and the replaced code is not
bounded by half an LSB.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``clk``
     - in
     - converter clock, 100 MHz
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``d[5:0]``, ``dec[5:0]``
     - in
     - captured bits and decided flags of the converter
   * - ``code[5:0]``
     - out
     - offset-binary code, best estimate where a bit is undecided
   * - ``valid``
     - out
     - a registered conversion is on ``code``
   * - ``meta``
     - out
     - the conversion had an undecided bit

The register is checked by a self-checking Icarus testbench (``tests/logic/sar_out_tb.sv``) against
a reference model written as a loop over the bits, with every one of the 64 DEC patterns and
fixed-seed random stimulus, and by a reset test that counts unknown outputs after reset at
power-up and in operation (``benches/logic_bench.py``). ``scripts/flow_sar_out.py`` takes it
through the kit's stock OpenROAD flow with the slow and fast Liberty and reports route
violations and each corner's slack with a 5 % derate, from ``flow/sar_out/``. The ``sndr``
bench scores the register's codes. Its deck records the clock pin and every D and DEC output,
each loaded by 3 fF for the register's inputs, and its post script replays the register on
those waveforms in ngspice's d_cosim as a Verilator library (``benches/sndr_register.sp``),
reading each code one clock edge after its conversion. The register runs apart from the
converter's deck because an XSPICE bridge there doubles the accepted timepoints of the whole
transient; its input bridges draw no current, so the converter sees the same load either way.
The bridges take their threshold (50 % of VDD), delay (253 ps) and output edges (172 and
131 ps) from the kit's typical Liberty of ``sg13g2_dfrbpq_1``, the flip-flop that synthesis
uses.

Model of errors and noise
-------------------------

``mouflon/model.py`` follows the conversion step by step, vectorised over mismatch draws and
samples. The sampled differential input is the sampler's polynomial of the input plus kT/C of
each DAC node. Comparator 5 decides the sign of the input plus its offset and noise, and the MSB
event then lowers the node that it found higher by the sum of sixteen cell steps. After each of
comparators 4 to 1 the group that the bit owns does the same, and comparator 0 ends the
conversion. Each step is the bit event's unit step at the node's level below the input common
mode, scaled by the MSB event's weight ratio in the MSB event, by the cell's own error and by
the error that its group's pulse generator shares. Each comparator's offset is drawn once per
model converter at the DAC common mode that it sees. A comparator decides at its clock time plus
its decision delay plus ``tau ln(v_ref/|v|)`` for inputs below ``v_ref``; a comparator that has
not decided by the timeout leaves its bit and those below it undecided, and the code is taken as
``sar_out`` takes it.

The ``model`` bench (``benches/model_bench.py``) characterises the blocks at the corner and
mismatch sample that it is given, with the short decks in ``benches/model/``, writes
``model_parameters.json`` and prints the model's figures over 200 fixed-seed draws.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - How it is measured
   * - Unit step, step against the DAC level, MSB-event weight, DAC node capacitance
     - ``array.sp``
     - extracted array with pulse generators 5 and 4: the MSB event on ``dac_n`` and group 4's
       bit event on ``dac_p`` from the same level, at the common mode and 0.15, 0.25 and 0.35 V
       below it; the node capacitance from a known 50 fC injected into the held node
   * - Cell spread
     - ``cell_spread.sp``
     - sixteen cells, each on its own tracked node, fired by one pulse generator, so that one
       mismatch sample gives sixteen steps from their own devices
   * - Group step error
     - ``pulse_spread.sp``
     - eight pulse generators fired together, each into a fire line loaded as group 4's (174 fF
       and eight cell fire inputs), give the width spread of one mismatch sample; one cell fired
       twice from a buffered pulse, at the generators' mean width and 20 % wider, gives the
       packet's slope against the width. The group part is the slope times the width spread
       (0.24 to 0.54 % over three samples a corner, against a cell part of 0.58 to 1.34 %;
       ``signoff sim signoff/mouflon.toml model``), and the model bench prints both as
       ``group_sigma_pct`` and ``cell_sigma_pct``
   * - Comparator offsets and regeneration
     - ``comparators.sp``
     - six comparators with their samplers and DAC node load on one slow ramp at cm_drop 0,
       0.15 and 0.30 V; the decision delay against the distance from the trip point gives tau
   * - Comparator noise (estimate)
     - ``comparator_noise.sp``
     - ``.noise`` of the comparator's tail and input pair at the start of evaluation, integrated
       over the integration time measured in ``comparators.sp``; the latch's noise is left out
   * - Sampler polynomial
     - ``sampler.sp``
     - sixteen held samples at 48.4 MHz with 1.5 ns of track, fitted to c1, c2 and c3
   * - Bit time, first clock, timeout
     - ``timing.sp``
     - clock generator and stages 5 to 3 with sixteen cells and the drawn line loads, DC input

ngspice has no periodic noise analysis, so the comparator noise is an estimate from ``.noise``
and is printed as one. The transistor ``sndr`` bench is noiseless, so its post script runs the
same characterisation at its corner on nominal devices and the model with its noise terms off on
the same 64-point record, sampled at the instant TRACK falls, and prints the difference as
``sndr_delta_db``. The model converts the deck's own input: -1 dBFS of the full scale that the
deck measured from the MSB event, not of the model's, which is 7 % larger at tt.
