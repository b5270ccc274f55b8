Design failures
===============

Each entry is a failure met while the circuit was brought up, with its cause and the fix that
went into the design. Figures are from schematic simulations at tt unless stated.

Start pulse too short for the conversion latch
----------------------------------------------
TRACK never fell, so no conversion started. The start pulse at the clock's rising edge was
three minimum inverters wide (about 60 ps), shorter than the time the NOR latch with its series
PMOS needs to flip. The delay stages of the start one-shot now use L = 0.26 um, which gives
about 190 ps.

Timeout on the wrong clock phase
--------------------------------
The first timeout chain used eight inverters with L = 2 um. Its delay was over 5 ns, so the
delayed clock still showed the previous phase, and the timeout fired 0.13 ns after the falling
edge. Eight stages of L = 0.9 um give about 2.6 ns at tt.

Late comparator edges set the stage latches during track
--------------------------------------------------------
With a slow comparator, decisions arrived after TRACK had risen. The decision latch's set input
was not gated by rst, so a stage set itself during track, and a stale valid0 ended the next
conversion 0.2 ns after it began. The set input is now gated by rst, and the comparator clock
is held low while rst is high.

Fire line too weak to turn the injectors on
-------------------------------------------
In the first full circuit the MSB event moved the differential DAC voltage by 4 mV instead of
150 mV. The fire line fed 16 transmission-gate muxes, whose pass devices and driver gates loaded
it with over 100 fF, and the 140 ps pulse from a 6 um driver reached only 0.9 V. The mux
inside the cell is now an AOI gate that presents gate load only, the fire line is driven by
a 12 um/6 um inverter, and the pulse is 250 ps wide at the generator.

Next comparator started while the injectors were still on
---------------------------------------------------------
The start of the next comparator was taken from the pulse generator's own end of pulse. The
cells add about 150 ps from the fire line to the injector gates, so comparator 4 started while
the MSB packet was still flowing. The next-start path in the stage control now has four
inverters, which cover the cells' delay.

Full scale above 0.6 Vpp
------------------------
With a 10.2 fF reservoir the MSB-event full scale was 0.665 Vpp at tt. The reservoir was
reduced to 3.05 um x 3.05 um of cap_cmim (about 9.3 fF).

Input amplitude twice the intended level
----------------------------------------
The first full SNDR run drove the differential input with a peak equal to the measured
peak-to-peak full scale less 1 dB, so the codes clipped at 0 and 63 and SNDR read 18.9 dB.
The peak is now half the full scale less 1 dB.

Reservoir reset overlapping the falling injector gate
-----------------------------------------------------
With the reservoir reset driven straight from the idle gate drives, the reset switch turned on
while the injector gates were still falling. Current then flowed from the DAC node through the
injector and the reset switch to ground, and a quarter of the MSB step came from this crowbar,
which made the packets depend on edge rates. The reset is now two gate delays later (a NAND of
both drives and an inverter). An attempt to drive it from a NOR of the VCIC-level gates failed,
because a VDD gate cannot turn off its PMOS with a 0.7 V input and the reset stayed half on.

Next comparator started early where the select line was light
-------------------------------------------------------------
``sel4`` drives eight cells' select inputs, but ``sel1`` one and ``sel0`` none, so the later
stages started their comparators sooner after their own transfer. Comparator 0 read the group-1
step before it was complete (11.2 mV against 14.7 mV). Dummy select loads now give every
``sel`` line eight cell inputs, and the next-start path has six inverters.

Unequal packets from unequal fire-line loads
--------------------------------------------
Capacitor dummies sized by estimate on the fire lines of groups 3 to 1 made those pulses slower
than the MSB event's. The dummies are now the AOI input gates themselves, scaled to the cells a
group lacks, so every fire line carries the same kind of load.

Injector transfer too slow
--------------------------
With 2 um / 0.5 um injectors the reservoir was still charging at the end of the pulse, so the
packet depended on the pulse width and on the gate's turn-off. The injectors are now
4 um / 0.5 um, and Cs was raised to 20 um x 20 um (about 600 fF) to keep the full scale near
0.6 Vpp.

Transient step too coarse for the charge packets
------------------------------------------------
The first SNDR runs used a 50 ps step limit at reltol 1e-3. The MSB step then differed by up to
13 mV (1.3 LSB) from a 10 ps run, which showed up as missing codes in the sine record. A 20 ps
limit agrees with the 10 ps run within 0.3 mV, as does 50 ps at reltol 1e-4; the ``sndr``
bench uses 20 ps.

Full scale read before the MSB event had ended
----------------------------------------------
The full-scale measurement first took the differential DAC voltage when ``sel4`` rose, which is
before the injector gates have fallen, and read 0.57 Vpp where the steps added up to 0.61 Vpp.
It now reads the DAC at comparator 4's start.

Comparator offset above the limit
---------------------------------
The StrongARM comparator's offset sigma is 2.8 to 6.3 mV over the three common-mode points and
corners (20 samples each), against 3 mV. At VDD - 0.2 V the input pair is in triode while the
NMOS latch decides, so the latch's threshold mismatch reaches the input almost one to one; the
kit's length mismatch adds about 1.35 mV a sigma at L = 0.5 um. A weak tail, extra drain
capacitance, a clock boost, long-channel latch devices and a latch without NMOS were tried and
did not bring the latch share below 0.55. This stays open; a double-tail comparator or the
planned start-up trim are the candidates.

Comparator outputs both high at small inputs
--------------------------------------------
With a weak PMOS latch both latch nodes dipped, and the losing output rose to 0.88 V at tt. A
stronger PMOS latch and output inverters skewed low fixed it (the losing output now stays below
0.34 V).

Decision memory in the comparator
---------------------------------
1 um reset devices did not restore the latch within 0.6 ns, which showed as 7.65 mV of false
offset in the slow-ramp bench. Wider reset devices removed it.

Sampler pedestal and slow boost
-------------------------------
The first sampler (24 um switch, 296 fF boost capacitor) had a -51 mV pedestal and boosted its
gate by only 0.76 VDD. A 16 um switch and a 490 fF boost capacitor give -40 mV and 0.85 VDD at
tt.

Wide single-finger PMOS
-----------------------
A single-finger sg13_lv_pmos wider than about 12 um gave three to five times less current per
micron than a narrow one in these runs, so wide PMOS devices are drawn with fingers.

Conversion too slow for the timeout
-----------------------------------
The first circuit took about 1.3 ns a bit at tt and 1.97 ns at slow_cold, so every slow_cold
conversion was ended by the timeout. Three attempts were made on the bit loop, each measured
with the ``timing`` bench (DC input, schematic, nominal devices):

#. VCIC raised to 0.8 V, an 8 um gate-driver PMOS, the next comparator started from a replica
   of the cells' drive: 1.18 ns a bit and 7.31 ns a conversion at tt.
#. VCIC at 0.9 V, a conversion latch that drives TRACK in one gate, the comparator clock one
   NOR from the previous stage: 1.07 ns and 6.13 ns at tt, 1.72 ns a bit at slow_cold.
#. The transfer pulse timed from the decision through an rppd delay (210 ps at tt), a wider
   replica pull-up and fire driver, and VCIC back at 0.70 V with a 16 um driver: 0.96 ns and
   5.7 ns at tt, 0.72 ns and 4.21 ns at fast_hot, 1.45 ns a bit at slow_cold, where the
   timeout still ends every conversion at 7.42 ns.
#. The comparator's PMOS latch at 0.2 um with a 24 um tail (464 ps for 7 mV at slow_cold
   instead of 604 ps), a fire NAND with 12 um decision devices over a shared foot, a 6 um
   decision latch and 8 um ``qp`` and ``qn`` drivers: 0.95 ns a bit and 5.59 ns at tt,
   0.72 ns and 4.33 ns at fast_hot and 1.44 ns a bit at slow_cold (``timing`` in the CI run,
   schematic array). The timeout still ends every conversion of the ``timing`` run at
   slow_cold, whose DC input leaves tiny residues, but in ``sndr`` only 33 bits of 64
   conversions are left undecided there, and SNDR is 36.5 dB.

Before the last attempt, the comparator clock to ``valid`` alone was 0.69 ns at slow_cold, of
which the comparator's decision was about 0.5 ns. The rest of the bit (0.76 ns) is the latch, the fire path, a
300 ps pulse and the replica's end path. At ss 1.08 V 85 C (before the last step) the bit took
1.50 ns, and the conversion ended by itself only at 55 % duty, 8.36 ns after the edge. The
``conversion_time`` and ``no_timeout`` rows stay open at slow_cold, and so do
``undecided_bits`` and ``capture_integrity`` there.

The fifth attempt ended the conversions before the timeout at both slow corners. It is
described in the entry on the SNDR below 30 dB at slow_hot with 45 % duty, below. The
``conversion_time`` row (7.0 ns) stays open at both slow corners.

Leakage read as charge from the unselected node
-----------------------------------------------
At fast_hot the ``unselected`` bench first reported 1.68% of a packet on the unselected node,
in both directions alike. A run without any decision showed both DAC nodes drooping by 3.2 mV
over the same window, from injector and junction leakage at 85 C. The bench now adds a
conversion without a decision and takes that droop off both nodes; the share is then 0.19%.

Start-up read a code on a transition as unsettled
-------------------------------------------------
At fast_hot the start-up input sits on a code transition, and the code toggled between 40 and
41, which the first post script took for a code that never settled. A code within one step of
the median of the last five reads now counts as correct.

Drawn array injected nothing
----------------------------
The first drawn cell gave every terminal its own Metal2 column down to a channel of 0.6 um-pitch
tracks, so each internal net carried long parallel columns and tracks: 58 fF of wiring on
``drive_p_b`` against about 15 fF of gates. In the extracted array at tt the injector gates
reached 26 mV, and the MSB event moved ``dac_p`` by 0.05 mV instead of the schematic's 196 mV
(``array_step``). The cell is now drawn as chains of fingers that share their diffusions, with
gates wired upward to their own channel and diffusions downward, and with the P side's logic left
of the injectors and the N side's right of them. Its internal nets carry 9 to 24 fF, and the
MSB event gives 222 mV at tt on the extracted array.

DAC wiring capacitance and P/N coupling
---------------------------------------
In the first array each DAC node carried 478 fF of wiring, 205 fF of it to the other DAC node,
because the two DAC tracks ran side by side through every row and their straps were neighbours.
The DAC tracks now lie at the far edge of each cell's channel with empty slots and supplies beside
them, and each DAC node has one strap, on its own side of the array. The extracted wiring is
137 fF on each node, 2.9 fF of it between them, and the
two nodes differ by 0.3 fF.

P and N events skewed by coupling between the two sides
-------------------------------------------------------
With the P and N sides' nets drawn next to each other (``drive_p_b`` beside ``drive_n_b`` in four
chains, 8 fF between them), the extracted array's MSB step was 8.3% larger on the P side than on
the N side, although each cell alone differed by 1%. Moving every coupling capacitor between
signal nets to ground took the skew to 1.3%, close to the schematic's 1.7% from the idle stack,
whose order is the same in every cell. With the two sides' logic on either side of the injectors
the skew is 2.9% at tt with fixed 370 ps fire pulses, and 4.1% with the pulse generator's own
pulses (``array_step``). The printed ``step_balance`` row (at most 1%) is not met on the
schematic either (1.4 to 1.6%).

Small packets at slow_cold on the drawn cell
--------------------------------------------
The cell's gate path had little margin for wiring at the slow corner. On the first schematic cell
alone at ss, 1.08 V, -20 C, with a 270 ps fire pulse and 0.9 pF on each DAC node, 0, 5, 10 and
15 fF added to each internal node gave steps of 7.8, 4.9, 2.2 and 0.46 mV. Three layouts of that
cell were tried: one column per terminal (58 fF on ``drive_p_b``, 0.05 mV at tt), diffusion-sharing
chains with both sides interleaved (27 fF, 188 mV at tt), and the two sides apart (19 fF, 219 mV
at tt, 67 mV at slow_cold against 172 mV on the schematic). The revised cell, drawn the same way
and run with VCIC at 0.70 V, gave MSB steps (P and N) of 145 and 157 mV at tt and 78 and 79 mV
at slow_cold on the extracted array, against 156 and 181, and 132 and 153 mV on the schematic
(``array_step``). With VCIC at 0.90 V the gate drive has the overdrive that the wiring needs: the
present cell, whose select devices at the rails are 6 um, gives 174.6, 153.4 and 201.2 mV
extracted against 175.8, 150.7 and 207.5 mV on the schematic at tt, slow_cold and fast_hot
(``array_step`` at VCIC = 0.9 V). At 0.70 V the extracted step at slow_cold is still 70 mV.

P and N events differed in the revised cell's schematic
--------------------------------------------------------
On the schematic of the revised cell the N event's MSB step was 15% larger than the P event's at
every corner (156 against 181 mV at tt). The reset stack had the ``drive_p_b`` device at the
reservoir and the ``drive_n_b`` device below it, so during an N event the node between them
stayed on the reservoir and added its capacitance to the packet. A trial with the ``idle`` device
at the reservoir gave 5.2%, because the node below it still differed between the events, and the
idle NOR's series PMOS were not symmetric either. The reset is now
two mirrored series branches (``drive_p_b`` over ``drive_n_b``, and ``drive_n_b`` over
``drive_p_b``) above one ``idle`` device, so each event leaves one alike middle node on the
reservoir, and the idle pull-up is two mirrored series branches. The imbalance is 0.008, 0.006
and 0.008% on the schematic and 0.008, 0.005 and 0.028% on the extracted array at tt, slow_cold
and fast_hot (``array_step``, VCIC = 0.9 V), and at most 0.60% (slow_cold) in the sign-off run at
VCIC = 0.70 V.

Reservoir coupled to switching nets in the drawn cell
-----------------------------------------------------
With the symmetric cell first drawn, the extracted MSB step was 12 to 15% above the schematic's
at the three corners (294 against 259 mV at tt, VCIC = 0.9 V). The reservoir capacitor sat at the cell's
right edge, so the reservoir ran on a long track that carried 9.5 fF, 1.4 fF of it to ``idle``,
which falls by VDD during an event and pulls the reservoir down. The injector gates also coupled
by 8.7 fF, because the idle NOR on the P side took ``gate_n`` across the cell. The capacitor now
lies beside the reservoir diffusions, the idle gate beside the injectors, and the reset chain has
the reservoir in its middle, away from the ``idle`` column: the reservoir carries 4.3 fF and the
gates 3.9 fF between them. The schematic's junction areas on the reservoir were also those of
unshared diffusions (2.9 um² against 1.9 um² drawn) and now follow the drawing. The extracted
step is then within 0.7, 1.8 and 3.0% of the schematic's at tt, slow_cold and fast_hot.

Swapped-half fault no longer caught
-----------------------------------
The layout fault that drew the lower half with the plain cell moved ``dac_cap_imbalance_pct``
from 0.036% to only 0.057% once the cell's two sides were alike, far inside the 0.25% limit.
The planted fault is now a second ``dac_n`` strap beside the ``dac_p`` strap, which the row reads
as 1.04 to 1.14%.

Packet incomplete inside a short fire pulse at slow_cold (open)
---------------------------------------------------------------
At ss, 1.08 V, -20 C the injector needs about 300 ps to charge the reservoir once its gate is up,
because its overdrive falls toward zero as the reservoir rises, and the gate rises 167 ps after
the fire line (``array_timing``, schematic, VCIC = 0.9 V, with the fire line driven as the pulse
generator drives it). A 180 ps fire pulse then gives 97 mV against 144 mV with a 307 ps pulse,
and the reservoir reaches 98% of its final level 421 ps after the fire line rises. Three
attempts, each with the 2.55 um reservoir and with 20, 15, 8 and 10 fF of estimated wiring on
the drive, gate, idle and select nodes: the revised cell (gate on after 289 ps, 212 mV with a
303 ps pulse and nothing with 110 ps), 6 um select devices at the rails and 3 um fire NMOS (224 ps,
221 mV with 306 ps and 0.02 mV with 180 ps), and gate-driver PMOS of 12 and 16 um (214 and 215 ps,
no gain). At ss, 1.32 V, -20 C the gate is on after 124 ps and a 205 ps pulse loses 8.6%. A faster transfer needs a wider injector or a shorter one, which
moves the full scale, the gate load and the matching.

Reservoir reset overlapping the injection's end
-----------------------------------------------
A reset made of two series devices gated by the drive nodes was off before the injector gate
rose, but came back on while the gate was falling. At tt ``dac_p`` then dropped by a further
48 mV after the MSB pulse, a third of the event, through the injector into the reset. A third
series device, gated by a ratioed NOR of both injector gates, now holds the reset off until the
gates are low, and ``dac_p`` stays flat once the gate has fallen.

MSB and bit events ended with different edges
---------------------------------------------
In the AOI mux the MSB event switched the PMOS next to the rail and a bit event the PMOS next
to the output, so the drive node rose later after the MSB pulse. With a third of the packet
flowing while the gate falls, the per-cell weight of the MSB event was 0.969 of a bit event's
at tt (``event_weight``). Each event now has its own pull-up branch with its fire device next
to the output, which gives 0.982.

Transfer pulse widened by the valid load
----------------------------------------
With the one-shot started from ``valid`` and the fire lines from ``qp``, the width was their
skew plus the delay. When ``valid`` gained the comparator clock NOR's 8 um gate, the fire
pulse grew from 230 ps to 310 ps at tt. The one-shot now starts from a NOR of ``qp`` and
``qn``, the edge that also starts the pulse. Timing it from the fire lines instead, through the
replica and a latch, gave 353 ps, because the loop held six gates.

Stale end of conversion held the next conversion off
----------------------------------------------------
At slow_cold, comparator 0 decided after a timeout had raised TRACK and before rst rose. At the
next clock edge ``valid0`` was still high, so the conversion latch was cleared as soon as the
start pulse ended, and TRACK never fell. The latch's clear input is now gated by the start, and
the start waits until rst has been high for four gate delays.

Timeout delay longest when hot
------------------------------
Eight inverters of L = 0.75 um gave t_d of 3.24 ns at slow_cold. Shortened to L = 0.66 um they
gave 2.79 ns at slow_cold but 3.35 ns at ss 1.08 V 85 C, where long-channel stages are slowest.
L = 0.58 um gives 2.87 ns there, 2.43 ns at slow_cold, 1.89 ns at tt and 1.65 ns at fast_hot.

Event weight ratio outside 1 %
------------------------------
The MSB event's per-cell weight stayed below a bit event's. Four attempts, ``event_weight``
at tt unless stated:

#. Mux with one pull-up branch per event and 2 pF of VCIC decoupling: 0.982.
#. 4 pF of decoupling: 0.979, no better, because the 10 ohm feed restores VCIC within the pulse
   either way.
#. The rppd-timed pulse (232 ps at tt): 0.984 at tt, 0.991 at slow_cold, 0.968 at fast_hot.
   With a stiff VCIC, fast_hot read 0.985, so the droop of 16 gate drivers against 8 or fewer
   was most of the error there.
#. Lumped dummy cells on the fire lines of groups 4 to 1 (the selected mux branch, the VCIC
   gate driver and the injector gate of the cells a group lacks), so every event draws the
   same gate charge from VCIC: 0.995 at tt, 0.994 at slow_cold, 0.996 at fast_hot.

SNDR fell with gate-only fire-line dummies
------------------------------------------
With the faster loop and fire-line dummies that were only gate loads, ``sndr`` at tt read
30.5 dB (36.4 dB before). A fit of the codes gave bit weights of 16.2, 8.35, 4.44, 2.13 and
1.22 against the MSB's 32: the small groups, which switch few gate drivers, injected up to
11 % more per cell than the MSB event. The lumped dummy cells above remove the difference in
VCIC load.

Transfer pulse width spread
---------------------------
The width must stay between 150 and 300 ps at every corner. Five inverters of L = 0.26 um gave
380 ps at tt and 506 ps at slow_cold. A one-shot timed from the fire lines through the replica
gave 353 ps at tt. The one-shot from the decision through an rppd (5.4 kohm) and cap_cmim gives
151 ps at fast_hot, 214 ps at tt and 298 ps at slow_cold (``timing``), with little margin at
either end: the gates around the RC still set half of the delay, and the kit pairs slow
devices with high resistance, so the spread stays near a factor of two. ff 1.32 V at -20 C,
where the pulse will be shortest, was not run.

VCIC raised into the injector headroom
--------------------------------------
To speed up the gate drive, VCIC was raised to 0.8 V and then 0.9 V, with a smaller reservoir
(2.55 um square) to hold the full scale. At ff 1.08 V 85 C the reservoir would then end near
0.74 V, above the lowest DAC node there (about 0.65 V), so the injectors would leave
saturation in the last steps. VCIC is back at 0.70 V, and the gate-driver PMOS is 16 um in four
fingers in the cells, the replicas and the dummy cells, with a 3.4 um reservoir.

Comparator decisions alternating in the offset bench
----------------------------------------------------
At slow_cold and cm_drop = 0 the first offset bench gave decisions that alternated over 5.3 mV
of ramp (2.0 mV at fast_hot), so none of its 40 draws there gave a value. That bench reset the
comparator for 0.6 ns and fed it from 50 ohm, while in the converter a comparator rests for
about 9 ns and draws its charge from a floating DAC node. The bench now drives the comparator
through the sampler onto Cs with its estimated load, and resets it for 1.7 ns. With the same
StrongARM, every corner and cm_drop point then gave a clean transition within 0.4 mV.

StrongARM offset at VDD - 0.2 V common mode
-------------------------------------------
Shifting one device at a time (tt, cm_drop = 0) showed why the StrongARM missed 3 mV: the NMOS
latch reached the input at 1.43 mV per mV of its threshold, and the pairs' shares were 5.5 mV
(NMOS latch), 3.8 mV (PMOS latch, mostly its 2 nm length mismatch at L = 0.13 um), 3.0 mV
(input pair), 1.9 mV (latch reset) and 1.4 mV (output inverters), 7.7 mV in all. With the
input pair in strong inversion the pair gives a gain of about one before the latch acts. A
4 um tail in place of the 16 um one raised that gain and brought the sum to 4.6 mV, but the
decision took 559 ps at slow_cold instead of 458 ps. The StrongARM was replaced by a
double-tail comparator.

Double-tail pre-amplifier emptied before the latch started
----------------------------------------------------------
The first double-tail cut had an 8 um pre-amplifier tail. At slow_cold ``fall_p`` and
``fall_n`` reached ground before the latch tail had turned on, so both outputs rose together to
about VDD/2 and regenerated from there, and a 4.7 mV decision took 2.37 ns. A 2 um tail lets
the latch start while the hold devices release, which gave 240 ps (read at the latch node).

Double-tail latch at minimum length
-----------------------------------
With the latch and hold devices at L = 0.13 um the shares were 6.4 mV for the PMOS latch
(5.4 mV of it from length mismatch), 4.0 mV for the hold pair and 1.9 mV for the input pair,
7.9 mV in all. A cascode between the input pair and the fall nodes did not change the
latch's share (0.30 mV per mV of hold threshold with it, 0.32 without), so the pre-amplifier
gain is set by the voltage at which the hold devices release, not by the pair's drain
voltage. Longer, larger latch and hold devices and a 40 um input pair brought the predicted
sum to 2.45 mV at tt, at 322 ps for 4.7 mV at slow_cold as read at the latch node (see below).

Both double-tail outputs above VDD/2 at tiny inputs
---------------------------------------------------
With the latch nodes as outputs, the delay bench read 277 ps at tt and 335 ps at slow_cold,
but both outputs stood together at 546 mV at tt for 1 mV of input (643 mV at fast_hot for
1 uV) before they split, which would set both stage latches. The delay figure was the common
rise crossing VDD/2, not the decision. A pass gate on each output (the latch node passed only
while the other is low) held the loser at 70 mV but took 441 ps at tt. Skewed sense inverters
followed by drivers hold the losing output below 1 mV, and give 440 ps at tt, 604 ps at
slow_cold and 388 ps at fast_hot, all set by the latch's regeneration from VDD/2. Wider NMOS
latch devices made it slower (643 ps at slow_cold with 6 um, 711 ps with 12 um).

Offset at fast_hot, cm_drop = 0 (open)
--------------------------------------
At ff, 1.32 V and 1.12 V common mode the input pair enters triode once the fall nodes drop
below about 0.87 V, while the hold devices release only near 0.5 V. The fall nodes' difference
(about 23 mV for 7 mV of input) then collapses before the latch decides, and the hold and
PMOS latch pairs reach the input at 0.74 mV per mV, twice their tt share. The 20-sample sigma
is 4.14 mV there (2.89 mV at cm_drop = 0.15). Three attempts did not mend it:

- A cascode (16 um / 0.13 um, gate at VDD) between the pair and the fall nodes: 0.76 mV per
  mV for the hold pair, predicted sum 4.45 mV, and 362 ps instead of 322 ps at slow_cold.
- Longer devices (hold 8 um / 0.5 um, or PMOS latch 12 um / 0.4 um): 0.58 and 0.89 mV per mV,
  predicted sum 4.05 mV, slow_cold decision 378 and 393 ps.
- A second stage fed by PMOS devices from the fall nodes, which decide while the pair is still
  saturated: 1.21 mV per mV for those devices, and 517 ps at slow_cold.

A narrower or longer pre-amplifier tail (1.5 um, 2 um / 0.26 um, 4 um / 0.5 um) left the hold
pair at 0.76 to 0.77 mV per mV. The faster latch below (24 um tail, L = 0.2 um) brought the
point to 3.87 mV, still above the limit.

Decision delay above the bit budget (open)
------------------------------------------
The bit budget allows about 0.30 ns from the comparator clock to a full-swing output at
slow_cold for one LSB (7 mV). The StrongARM took 485 ps in the same delay bench, a StrongARM
with a 4 um tail 559 ps (with 4.7 mV from 50 ohm), and the double-tail comparator takes
604 ps. Its latch regenerates from VDD/2 with a time constant of about 65 ps at tt, set by
the PMOS latch at L = 0.26 um, which its length mismatch requires.

A sizing pass on the double-tail comparator (``comparator_delay`` at slow_cold, 7 mV, nominal
devices, raw ngspice probes of the same deck) found no knob that leaves the offset alone and
goes below about 540 ps:

* pre-amplifier tail of 4, 3 or 2 um: 614, 617 and 606 ps, because a stronger tail starts the
  latch earlier but with less split, and regeneration from VDD/2 is then slower;
* input pair of 80 um (4 or 5 um tail) or 60 um (3.5 um tail): 617, 650 and 616 ps;
* PMOS latch 16 um with a 32 um latch tail: 579 ps; latch tail alone at 32, 12 or 8 um: 576,
  563 and 594 ps; PMOS latch 6 um: 616 ps;
* hold pair 12 um or 6 um: 628 and 605 ps; NMOS latch 4 um or 1 um: 579 and 589 ps (with
  1 um, the common level at 1 uV of input rises to 653 mV and eats the sense margin);
* output stages with wider sense or driver devices: 539 to 587 ps, each with a higher peak on
  the losing output (up to 25 mV at 1 uV of input);
* a pull-down from each latch node gated by the other output: 547 to 557 ps.

The sense inverters' NMOS went from 0.5 um to 1 um, so they trip near 0.65 VDD instead of
0.8 VDD: 404, 549 and 361 ps at tt, slow_cold and fast_hot, with the offset at fast_hot,
cm_drop = 0 at 4.07 mV (20 samples; 15 of the 20 draws unchanged, five moved by one ramp step).
Only a shorter PMOS latch goes further (480 ps at L = 0.2 um, 403 ps at 0.13 um), at the cost
of its length-mismatch share of the offset.

The latch at L = 0.2 um alone was predicted at 4.71 mV at fast_hot, cm_drop = 0 (share script),
against 4.56 mV at 0.26 um. Hold pairs of 6 um / 0.4 um, 8 um / 0.5 um and 12 um / 0.3 um gave
483, 506 and 508 ps and 5.6, 5.1 and 4.9 mV, because a weaker hold raises the latch's share and
a larger one loads the fall nodes; a wider latch (10 to 16 um) gained under 10 ps and lowered
the sense margin. A 24 um latch tail with a 4 um / 2 um clock inverter, which starts the latch
while the input pair still has gain, gives 347, 464 and 303 ps at tt, slow_cold and fast_hot,
and 3.87 mV at fast_hot, cm_drop = 0 (20 samples), the other eight points staying at or below
2.88 mV. A 32 um tail gave 457 ps but left only 743 mV of sense margin at 1 uV, and was not
taken.

Extracted packets cut short in the redrawn array (open)
-------------------------------------------------------
With the four-finger gate drivers, the 3.4 um reservoir and the lumped dummy cells drawn, the
array passes DRC and LVS, but the extracted MSB steps fall far below the schematic's. On the
schematic ``array_step`` gives 193.2 and 198.3 mV (P and N) at tt, 163.6 and 175.4 mV at
slow_cold and 197.4 and 203.6 mV at fast_hot, with ``step_balance`` at 2.6, 7.0 and 3.1%. At tt
the extracted injector gate reaches half of VCIC 244 ps after the fire line rises and peaks at
0.41 V, while the pulse on the fire line is 190 ps wide. On the schematic the gate is up after
159 ps and peaks at 0.82 V. Two attempts:

#. Gate-driver PMOS in one four-finger chain with VCIC at its outer diffusions, in the old row
   order: 22.6 and 25.4 fF on ``drive_p_b`` and ``drive_n_b``, 18.7 and 22.4 fF on the injector
   gates. ``array_step`` read 41.9 and 66.3 mV at tt, 0.22 mV (P) at slow_cold and 58.5 and
   82.3 mV at fast_hot. ``cic_step`` read 4.54, 1.78 and 6.36 mV at tt, slow_cold and fast_hot
   against 10.31, 10.27 and 11.70 mV on the schematic.
#. Gate-driver NMOS in its own section beside the PMOS, and the fire inputs of both rails side
   by side: 15.9 and 22.7 fF on the drive nodes, 23.6 and 24.5 fF on the gates, because the two
   gates now couple by 8.4 fF. ``array_step`` reads 48.4 and 70.8 mV at tt, 1.8 and 9.2 mV at
   slow_cold and 67.2 and 89.3 mV at fast_hot, so ``step_balance`` is 37.7, 134 and 28.2%.
   ``cic_step`` reads 4.88, 2.25 and 6.97 mV.

The fire pulse is set by the one-shot and is shorter than the drawn cell's gate-on delay, so the
fix is in the pulse width or the cell's gate drive, not in the wiring.

Full scale low after the cell and the bit loop were merged
----------------------------------------------------------
The symmetric cell with the 16 um VCIC driver and the 3.4 um reservoir gave 0.544 Vpp of full
scale at tt in ``sndr`` (schematic), although ``cic_step`` read 10.3 mV a cell, which would be
0.66 Vpp. The MSB event is read differentially, and the six double-tail comparators in reset,
with their 40 um input pairs, couple a step on one DAC node onto the other through their
floating tails, so the differential step is smaller than the single-ended one. Cs went from
20 um to 18.2 um square, which gives 0.598 Vpp at tt (``timing``, schematic).

SNDR post script stopped on a captured level between the logic levels
---------------------------------------------------------------------
At slow_cold one captured output sat at 0.465 V, and the capture reader refused the record, so
the ``sndr`` run at that corner gave no figure at all, not even the DAC common mode. Such a
level is a capture failure of the circuit, not a garbled file. The post script now reads it as
an undecided bit and counts it as a capture mismatch, and the reader still refuses it everywhere
else.

Event weight ratio after the cell and the bit loop were merged (open)
---------------------------------------------------------------------
The lumped dummy cells gave a ratio of 0.995 at tt with the bit loop's own cell. With the
symmetric cell (6 um select devices, mirrored reset) and dummy cells scaled to it, the
``event_weight`` bench gives 0.986 at tt, 1.156 at slow_cold and 0.988 at fast_hot. Widening
the dummy injector gates by an eighth, for the idle NOR's gates that the dummies lack, gave
0.987 at tt, so the dummies' VCIC charge is not the main cause there. At slow_cold the packet is
not complete within the fire pulse (see the crossings), and the MSB event, which switches 16
gate drivers, then weighs more per cell than a bit event.

MSB step balance after the gate drive was redrawn
--------------------------------------------------
With the source-follower assist in the cell and the row reordered, the drawn wiring of cell 15 is
9.3 and 9.5 fF on ``drive_p_b`` and ``drive_n_b``, 8.2 and 8.4 fF on the injector gates (0.25 fF
between them) and 5.4 fF on each assist gate. ``array_step`` (extracted) reads 212.2 and
218.5 mV at tt and 133.8 and 156.7 mV at slow_cold, so ``step_balance`` is still 2.9 and 15.7%.
Two causes remain, both outside the cell:

#. The pulse on ``fire_n5`` is wider than on ``fire_p5``: 201 against 192 ps at tt, 270 against
   257 ps at slow_cold. In the pulse generator's NOR, qn's PMOS sits at the rail, so in an N
   event the output also discharges the node between the two PMOS, and the delay line starts
   later. The schematic already gives the smaller step on dac_p.
#. The MSB fire lines carry 174 fF of wiring each, 42 fF of it between the two. With that
   wiring taken out of the extracted netlist, ``array_step`` at slow_cold reads 182.3 and
   188.9 mV (3.6%), so the slow fire edges, not the cell's gate nodes, now cut the packet short
   and widen the imbalance.

The first cause went with the NOR's mirrored pull-up stacks (see "Transfer pulse at both edges
of its window"). ``array_step`` itself drove the pulse generator's decision inputs through
1 um / 0.5 um inverters, where the stage control drives them with 4 um / 1.5 um, so the qp and
qn edges into the pulse generator were slow and its one-shot started well before its fire
gates. With the stage control's inverter in the bench, ``array_step`` on the extracted array
(``signoff sim signoff/cic_array.toml array_step``) reads 223.99 and 224.25 mV at tt,
154.37 and 154.98 mV at slow_cold and 252.03 and 252.41 mV at fast_hot: a balance of 0.12,
0.39 and 0.15 %.

Extracted array in the converter's benches (open)
-------------------------------------------------
With the drawn array (assist gate drive, one-shot delay resistor of 9.75 um) simulated from its extraction in
``event_weight`` at slow_cold, group 4's select rose over about 600 ps and came 22 ps after its
fire line, so the bit event moved nothing (ratio 11618). The drawn ``sel4`` route carries 319 fF
and the fire lines 174 to 280 fF, against about 120 and 140 fF that the pulse generator's
drivers were sized for. A select driver of 24 um / 10 um gave a select 109 ps ahead of the fire
line and a ratio of 1.186 (schematic pulse generator, extracted array). The array's rows in
``signoff run`` of the array alone: step_balance 1.76, 6.32 and 1.69 % at tt, slow_cold and
fast_hot, DRC and LVS clean. The converter's benches still simulate the array's schematic.

A second attempt resized the pulse generator for the drawn lines (in a work tree, not in the
converter's cells): the fire drivers doubled (48 um / 20 um) with the NAND in front of them
unchanged, the select driver at 24 um / 10 um, the one-shot's rppd at 8.2 um, so that the
slower NAND edge does not shorten the pulse, and VCIC at 0.665 V, since the sharper edges fill
each packet (``event_weight`` on the extracted array at tt read 8.67, 9.22, 9.77 and 10.32 mV a
cell at 0.64, 0.66, 0.68 and 0.70 V). Nominal devices, extracted array, ``signoff sim`` one
corner a run: ``event_weight`` 0.997 at tt, 0.994 at fast_hot and 1.073 at slow_cold; ``timing`` fire pulses
159.9 to 164.0 ps at fast_hot, 209.5 to 214.3 ps at tt and 273.4 to 283.8 ps at slow_cold, one
bit 1.17 ns at tt and 1.61 ns at slow_cold; ``sndr`` 35.0 dB at tt (full scale 0.571 Vpp,
2.41 mW), 35.4 dB at fast_hot (3.20 mW there) and 27.66 dB at slow_cold, where every conversion is ended by the
timeout with 71 undecided bits and 94 capture mismatches. That misses ``sndr_corners`` (30 dB)
at slow_cold, so the attempt was not taken into the converter: the bit loop at slow_cold must
first finish within the timeout (``conversion_time``). One ``sndr`` run on the extracted array
took more than 60 CPU-minutes, against about 25 on the schematic.

A third attempt had VCIC at 0.68 V and the comparator's 1 um sense NMOS (549 ps at slow_cold):
``sndr`` on the extracted array read 34.7 dB at tt (full scale 0.600 Vpp) and 29.4 dB at
slow_cold, with 65 undecided bits and 16 capture mismatches, still under 30 dB. In the same
state the converter's ``unselected`` bench read 3.0 % at tt and 3.4 % at fast_hot on the
extracted array, which led to the DAC shields (see below).

The fourth attempt put the shielded array's extraction into every converter bench with the
faster comparator latch and bit loop and VCIC at 0.70 V (``signoff sim`` with the array's
layout key, nominal devices, one run a corner). ``sndr`` reads 36.5 dB at tt (full scale
0.613 Vpp, 2.57 mW), 37.4 dB at fast_hot and 31.8 dB at slow_cold, where every conversion loses
its last bit to the timeout (64 undecided bits, 13 capture mismatches) and comparator 0 is not
clocked in 5 conversions. ``timing`` gives 0.96, 0.73 and 1.47 ns a bit, ``event_weight``
0.993, 0.991 and 1.007 at tt, fast_hot and slow_cold. ``unselected`` reads 0.28 % at tt and
0.16 % at fast_hot but 2.36 % at slow_cold. That bench holds rst high for only 1 ns between
its conversions, and at slow_cold ``qp`` clears 0.77 ns after rst rises, because the decision
latch's 1 um reset pull-up now drives the 8 um ``qp`` inverter. The next event's one-shot then
starts before its delay node has reset, its fire pulse is 180 to 200 ps wide instead of
296 ps, and the drawn cells, unlike the schematic ones, do not fill their reservoirs in it
(the selected node moves 24 mV instead of 161 mV). One extracted ``sndr`` run took 2668 to
2785 s of analysis. ``comparator_starts`` and ``unselected_charge``, both met on the schematic
array, would fail at slow_cold, so the converter's configuration keeps the schematic array.

Select lines coupled into one DAC node in the drawn array
---------------------------------------------------------
With the extracted array in the converter's ``unselected`` bench, the DAC node that a P event
does not select rose by about 6 mV: 3.0 % of the packet at tt and 3.4 % at fast_hot, against
0.5 % (the schematic array gives 0.003 %). The extraction couples ``sel4`` to ``dac_n`` by
4.94 fF but to ``dac_p`` by only 0.69 fF, and ``sel2`` to ``dac_p`` by 4.66 fF; ``fire_p3`` and
``fire_p4`` add 3.66 fF to ``dac_p`` and 3.41 fF to ``dac_n``. ``sel4`` rises by VDD after the
MSB event and stays high, so in the converter ``dac_n`` steps up by about 7 mV before
comparator 4 and ``dac_p`` by 1 mV, a differential shift of about 0.6 LSB on every later
decision. All four were the channel bus next to a row, which ran beside that row's nearest DAC
track (``dac_n`` in the plain rows, ``dac_p`` in the swapped ones) with only empty slots between.
Each cell now has a second vss track below its DAC tracks, the first strap on each side keeps
4.2 um from the outer riser, and each row's buses run outward in the same order, so a group's
risers cross alike in both halves. Every select and fire line then couples at most 0.88 fF
into each DAC node and at most 0.08 fF more into one than the other, the array grew by 0.8 %,
and ``unselected`` on the extracted array reads 0.26 % at tt and 0.15 % at fast_hot. Most of
what is left is the 5.7 fF between the two DAC nodes inside the cells, a gain error in the
converter.

Transfer pulse at both edges of its window
------------------------------------------
With the assisted gate driver and the 9.75 um one-shot resistor, the project's CI run of
``timing`` gave 149.9 ps at fast_hot, below the 150 ps of ``fire_width_min``, and up to
299.5 ps at slow_cold (schematic): a spread of 2.0 over the corners, where the window allows 2.0.
A probe of the one-shot alone on the MSB fire lines of the schematic array (raw ngspice, one run a
corner) split the end path at fast_hot and slow_cold into the NOR's fall (39 and 78 ps), the RC
to half of VDD (78 and 129 ps) and the inverter that reads the RC (45 and 118 ps). That inverter
was NMOS-strong (4 um against 2 um), so it switched at a far lower share of the RC ramp at
ff 1.32 V, where the thresholds are low, than at ss 1.08 V. The fix:

#. the reading inverter balanced, 8 um PMOS against 3 um NMOS, so it switches near VDD/2 at
   every corner (probe: spread 1.74 instead of 1.94);
#. the NOR's NMOS from 2 to 4 um and the charging PMOS from 16 to 8 um, for a sharper start;
#. the NOR's pull-up as two mirrored stacks, so a qn event no longer also discharges the node
   under qp and starts its line later than a qp event;
#. the rppd from 9.75 to 6.6 um, to centre the pulse in the window.

``timing`` (schematic) now gives 158.2 to 160.1 ps at fast_hot, 204.5 to 208.1 ps at tt and
281.4 to 284.9 ps at slow_cold. ``cic_step`` drove the pulse generator's decision input through
a 1 um / 0.5 um inverter, a quarter of the stage control's 4 um / 1.5 um: with the stronger NOR
its qp edge was slow enough to start the line well before the fire gates, and its pulse read
152 ps at fast_hot where the converter's read 164 ps. The bench now drives it as the stage
control does, and reads 169.2, 213.3 and 284.9 ps at fast_hot, tt and slow_cold.

Faster fire path against the one-shot's window
----------------------------------------------
The fire NAND drove the 68 um fire driver through two 4 um NMOS in series, so ``qp`` to the fire
line took 242 ps at slow_cold on the extracted array. With a 12 um decision device on each side
over one shared 16 um ``line`` foot (``qp`` and ``qn`` never fire together) it takes about
130 ps, but the faster start widened the pulse: 509 ps at slow_cold and 293 ps at fast_hot with
the 8.2 um rppd. Attempts to centre it again (one-shot alone, raw ngspice, or the extracted
array in ``timing``):

#. a shorter rppd alone (1 to 4 um): a spread of 1.86 to 1.97 over the corners, and 124 ps at
   fast_hot with 1 um, because the RC's share of the width falls;
#. larger reading inverters (12/4.5, 16/6 and 24/9 um) with a shorter rppd: 1.80 to 1.86, no
   better than 8/3 um;
#. three inverters reading the RC: a spread of 2.0;
#. a 28 um fire-driver NMOS or a 12 um foot: the spread unchanged at 1.83, the start 7 to 16 ps
   slower;
#. rppd 3.5 um: 296.9 to 299.7 ps at slow_cold against the 300 ps limit.

The NOR's pull-downs at 8 um and the rppd at 3.3 um give 156 to 159 ps at fast_hot and 290 to
294 ps at slow_cold, which leaves only a few ps at either end of the window.

Next comparator started while the injector gates were still falling
-------------------------------------------------------------------
With ``next_b`` made a NAND2 of the replica's drive node and the expired one-shot (rst moved
into a NOR with ``line``), the next comparator started 40 to 60 ps sooner. The replica's drive
node rises as the injector gates start to fall, and the gates' last 0.3 V still couples charge
into the DAC nodes. Comparator 4 started with the MSB step at 133.4 mV at tt, where the
earlier end path read 142.0 mV, although the two steps agreed within 0.8 mV 400 ps later
(``timing``, extracted array). The full scale read at comparator 4's start fell from 0.569 to
0.541 Vpp. The three-high NAND of the replica node, the one-shot and rst is back.

Operating point at slow_cold after the one-shot was resized
-----------------------------------------------------------
With the 7 um rppd and the balanced reading inverter, ``timing`` at slow_cold stopped before its
first step: dynamic and true gmin stepping, source stepping and the transient operating point
all failed, with every node voltage NaN. The same deck converged in gmin stepping with an ideal
3.7 kohm resistor in place of the five rppd (r3_cmc) one-shots, and with the old pulse generator
only after source stepping, so the resistor model makes the converter's operating point
fragile. ``rshunt=1e12`` (1 Tohm from every node to ground, 1 pA at 1 V, about 12 uV on a DAC
node over a conversion) lets gmin stepping converge at once; KLU did too, but the solver
choice belongs to the solver table. The option is in the converter's sign-off configuration,
so every bench of the converter and the crossings have it.

The converter on the extracted array at four corners (open)
-----------------------------------------------------------
With the drawn array's layout key in the converter's configuration, every converter bench
simulates the array's C-only extraction with the leaf cells as schematics. ``signoff sim``,
nominal devices, one run a corner (tt, slow_cold, slow_hot, fast_hot):

* ``sndr``: 36.50, 31.80, 38.51 and 37.41 dB, full scale 0.613, 0.545, 0.597 and 0.631 Vpp.
  ``sndr_corners`` holds at every corner, but at slow_cold every conversion loses its last bit
  to the timeout (64 undecided bits, 13 capture mismatches) and comparator 0 is not clocked in 5
  conversions, and at slow_hot 3 bits are undecided and 93 captured bits differ from the held
  decisions, because the last comparators decide while the capture latches are open.
* ``unselected``: 0.28, 2.36, 0.26 and 0.16 % of a packet. slow_cold misses 0.5 %, because the
  bench's 1 ns reset window and the slow ``qp`` clear shorten the next fire pulse (see the entry
  on the extracted array in the converter's benches).
* ``event_weight``: 0.993, 1.007, 0.998 and 0.991, met at every corner, where the schematic array
  gave 0.990 at tt and 0.981 at slow_cold.
* ``timing``: 0.96, 1.47, 1.46 and 0.73 ns a bit; slow_cold and slow_hot are ended by the
  timeout (7.42 and 7.86 ns after the edge).
* ``cic_step`` (20 samples): sigma/mean 1.06, 2.62, 2.39 and 0.97 %.

The rows once met on the schematic array that the extraction misses are ``unselected_charge`` and
``comparator_starts`` at slow_cold. The slow_cold bit loop already has four recorded attempts
(conversion too slow for the timeout), so these stay open with their figures until the bit loop
is redesigned.

The fourth corner, slow_hot
---------------------------
At ss, 1.08 V, 85 C the bit loop is as slow as at slow_cold (1.46 ns a bit on the extracted
array) and the timeout delay is longest (2.87 ns), so every conversion of the 50 % duty runs is
ended by the timeout 7.86 ns after the edge. ``timing`` at 45 % duty ends all 4 conversions by
the timeout. At 55 % duty the conversions end by themselves at 8.36 ns, within 15 ps of the
timeout, and in the next conversion comparator 4 is clocked 0.3 ns after comparator 5, before
the MSB event (23 comparator clocks rise while another is high over the run, and the run's
first conversion clocks every comparator within 0.35 ns). The ``startup`` bench's last read at
slow_hot has an undecided bit, so the code is not counted as settled, although it reads 42 from
the third edge on. Every other row holds there: ``cic_step_spread`` 2.39 %, ``event_weight_ratio``
0.998, ``unselected_charge`` 0.26 %, ``timeout_delay`` 2.87 ns with 1.63 ns of track left at 55 %
duty, and the array's ``dac_balance`` 0.052 % and ``step_balance`` 0.060 %. The misses are in
``signoff/pending``. They share the slow_cold cause, the bit loop's speed. The repair in the
entry on the SNDR below 30 dB at slow_hot with 45 % duty ends every conversion of ``timing``
there before the timeout at 45 to 55 % duty; only ``conversion_time`` (7.45 ns) stays open.

Output register in the sndr run with Icarus
-------------------------------------------
``sar_out`` first ran in the ``sndr`` deck through d_cosim with Icarus (``ivlng``). The deck runs a
second transient after ``alterparam`` and ``reset``, and there the Icarus instance reloads with
no ports (ngspice warns of mismatched XSPICE and co-simulator input counts, 14 against 0), so
CODE and VALID stay low for the whole record and only a warning tells. In a shortened copy of
the deck, a Verilator library built from the same RTL (``ngspice vlnggen``) registered all six
conversions as the captured D and DEC. The ``sndr`` deck takes the Verilator library, the
register's own deck keeps Icarus, and the post script fails unless VALID is high for every
registered code.

Model lost every late decision at slow_hot
------------------------------------------
The model's first deadline for a decision was the timeout alone, the clock's falling edge plus
the timeout delay. At slow_hot the transistor converter ends every conversion by the timeout
too, but comparator 0's late decision still lands while the capture latches are open, so only
3 of 64 conversions had an undecided bit, where the model left 46 undecided and read 30.87 dB
against the transistors' 37.94 dB (``sndr`` post script on the extracted array's run, nominal
devices). The model's deadline now adds the capture window, CAPTURE falling after TRACK has
risen, which the model bench's ``timing`` deck measures (0.45 ns at slow_hot). The model then
leaves 3 conversions undecided and reads 34.90 dB. The remaining 3.0 dB is the record's: on
64 points every code that flips near a transition moves SNDR by about 0.7 dB, and the model's
SNDR at slow_hot moves between 34.9 and 37.3 dB when any one term changes by a tenth of an LSB
(flat steps, an MSB weight ratio of 1, no mean comparator offset, or the sampling instant
0.2 ns later). The agreement row stays open at slow_hot (see ``signoff/pending``).

Model and transistors on different inputs, and the step the next comparator sees
---------------------------------------------------------------------------------
After the capture window went into the deadline (above), ``model_agreement`` read 1.95 dB at
slow_hot (0.88, 0.05 and 0.67 dB at the other corners; clean-clone CI run of the extracted
array). The figures below were worked by the ``sndr`` post script's own model functions on
the registered codes and model parameters that run left at each corner; no transistor run was
repeated for them.

#. The model converted -1 dBFS of its own full scale, while the deck sets its input from its
   measured full scale, 7 % smaller at tt (0.614 against 0.658 Vpp) and 10 % at fast_hot, so
   the two sides converted different inputs. The post script now reads the deck's
   ``full_scale_vpp`` and the model converts that input. Kept. Worked on the old records:
   tt 0.49, slow_cold 0.45, slow_hot 1.72, fast_hot 1.04 dB. The ``sndr`` runs made after the
   change (``signoff sim`` at each corner, extracted array, the post script characterising
   afresh) read 0.48, 0.45, 1.45 and 1.04 dB, so the row is met, at slow_hot by 0.05 dB;
   which of the fresh characterisation's figures moved slow_hot by 0.27 dB was not traced.
#. A variant of the model bench's ``timing`` deck read the MSB event's differential step at
   comparator 4's clock: 93.3, 96.4, 96.1 and 91.1 % of the ``array`` deck's settled step at
   tt, slow_cold, slow_hot and fast_hot. With every step scaled by that share, the model's
   full scale lies within 1.1 % of the transistors' at every corner, but the differences read
   tt 0.88, slow_cold 1.63, slow_hot 0.72 and fast_hot 0.11 dB: one comparator's view of one
   event, put on every event and every comparator, is not the circuit. Not kept.
#. Cause found for the in-situ step: the same ``array`` deck with all six comparators clocked
   reads 2207 fF on each DAC node against 1040 fF with them in reset (tt), so a clocked
   comparator's input pair adds about 195 fF. The stage control clocks a comparator from its
   start to its ``valid`` and then resets it, so each event lands while one comparator's
   input capacitance is changing, and the model has no term for it. That term (steps measured
   with the comparators in the state each event meets) is the lever if the agreement is lost
   again.

Offset sigma of the model bench's comparators at fast_hot (open)
---------------------------------------------------------------
``dnl`` misses at fast_hot (1.00, 1.68 and 1.46 LSB over three samples, CI run above), where
the model bench's six comparators give an offset sigma of 4.1 to 6.3 mV at cm_drop 0. A sigma
from six comparators is known only to about 30 %, so the comparators deck was run with twenty
units (clock and track buffers widened in proportion) at fast_hot, three samples (``signoff sim
model --corner fast_hot``, extracted array): sigma 4.9 to 5.5 mV at cm_drop 0, ``dnl`` 1.50 to
1.60 LSB, ``inl`` 1.61 to 1.78 LSB, at 430 CPU-s a run instead of 230. The offset is the
comparator's own (the ``comparator_offset`` row reads 3.87 mV there over its 20 samples, and
the two benches clock the comparator with different periods and resets: 2.5 ns and 1.2 ns
against 3.3 ns and 1.7 ns), so more units only narrow the
spread of the figure. Not kept, for the CPU time; the comparator's offset at fast_hot is the
cause, and it goes with the comparator's redesign.

Planted fault for a model figure (open)
---------------------------------------
The circuit fault ``narrow_input_pair`` (the comparator's input pair drawn with the finger
width as its total width) raises the offset sigma from 2.2 to 3.1 mV to 5.3 to 6.7 mV at tt,
and the model bench's ``dnl`` reads 1.20 to 1.60 LSB over three samples in a patched copy, two
of them above 1.3 LSB, against 0.67 to 1.00 LSB without it. The ``dnl`` row already fails at fast_hot without the
fault (1.68 LSB, from the comparator's offset at fast_hot), so signoff cannot judge a fault on
that row. Four slips aimed at ``sfdr`` instead, each run by the model bench in a patched copy
with two samples, left it above 47 dB, because the bootstrapped sampler stays linear and equal
comparator offsets act as an input offset in a loop-unrolled converter:

#. the sampler's boost-path device to vss instead of the input: the comparators' deck stops,
   because the samplers no longer track (a crash, which catches nothing);
#. the boost connection device ten times narrower (0.8 um): 47.7 to 50.2 dB at tt;
#. VCIC at 0.90 V instead of 0.70 V, with less injector headroom: 47.7 to 50.1 dB at fast_hot;
#. the sampling switch at L = 0.5 um instead of 0.13 um: 48.3 to 49.9 dB at tt.

Since the model's timing came from the drawn array and the stage's ``valid``, ``sfdr`` fails at
slow_cold too (40.7 dB in one sample), so neither row can judge a fault now. Entered as a
``[[fault]]`` on ``dnl``, the patch made signoff rerun that row at every corner, twelve model
runs, after every other check, and the clean-clone CI run passed 116 minutes of the 120 that CI
allows. The patch stays in ``tests/faults/``, it is not entered as a fault, and it is listed as
open (``fault-circuit-model``) until the comparator's offset at fast_hot and the slow bit loop
are mended. The stretch row ``sndr_150msps`` cannot stand in: in a patched copy it reads 33.26
to 34.65 dB at tt (three samples, ``signoff sim model --corner tt``), above its 33 dB, while
``dnl`` there reads 1.19 to 1.61 LSB.

The output register's co-simulation doubled the sndr run time
-------------------------------------------------------------
With ``sar_out`` in d_cosim, one ``sndr`` run on the extracted array took 4037 to 4994 s of
analysis at the four corners, against 2715 to 2833 s without it. The first 31 ns of the tt deck
(raw ngspice, one thread, the present circuit) show why: with the register the run took 3318
timepoints, 793 of them rejected, and without its output bridges and d_cosim instance still
3301 (787 rejected). With only the clock and rst_n bridged, or only rst_n, which changes once
at 4 ns, it still took 3311 (794). Hysteresis on the bridges (40 and 60 % of VDD) left 766
rejected. Without any bridge the same stretch takes about 1620 timepoints. So an XSPICE bridge
in the deck doubles the analog timepoints by its presence, not by its events, and no setting of
the bridges mends it.

The register draws no current from the converter (the input bridges are ideal, and the pins'
capacitance stays in the deck), so the ``sndr`` deck now records its clock, D and DEC pins, and
the post script replays the register in d_cosim on those waveforms (``sndr_register.sp``, with
the same bridges, about a second). Its codes are the ones that are scored. On the eight
conversions of the ``sar_out_cosim`` deck's patterns the replay gives that deck's expected
codes and META. The ``sndr`` deck also takes KLU, which gave the same full scale as Sparse 1.3 to
six digits over the same 31 ns in 0.84 of the time, and repeats its ``save`` list after
``reset``, which dropped it: the second transient had kept every node of the extraction, up to
4.9 GB a run. The four ``sndr`` runs then took 2569 to 2731 s of analysis and about 270 MB each
(``signoff sim`` beside two ``sndr_codes`` runs), with the register's replay under a second.

Slow decision-latch clear shortened the next fire pulse
-------------------------------------------------------
On the extracted array the ``unselected`` bench read 2.36 % of a packet at slow_cold. A probed
copy of that run showed why: ``qp`` cleared 0.81 ns after rst rose, because rst's local
inverter (a 0.5 um NMOS) and the latch's 1 um reset pull-up drove about 20 um of gates on
``qp_bar``. The pulse generator's delay node therefore was still at 1.09 V when rst fell 1 ns
later, the next fire pulses were 182 to 202 ps wide instead of 289 ps, and the packets came out
a seventh of their size, so a small unselected drop became a large share.

The stage control's rst inverter now has a 2 um NMOS and the two reset pull-ups are 4 um. In the
same probed run ``qp`` clears 0.30 ns after rst, the delay node is at 0.02 V when rst falls, every
pulse is 287 ps wide and the share is 0.24 %. The bench now resets the stage as the clock
generator does at slow_cold at the shortest allowed track time (0.9 ns of rst), and reads
0.242 % there (``signoff sim``, extracted array, nominal devices).

StrongARM latch behind the pre-amplifier too slow for the bit loop (open)
-------------------------------------------------------------------------
The specification's comparator is a StrongARM. A first cut kept the dynamic pre-amplifier
(2.5 um tail, 40 um / 0.5 um input pair, 2 um fall-node resets) and gave it a PMOS-input
StrongARM latch as its load: a 24 um PMOS tail on the inverted clock, a PMOS pair gated by the
fall nodes, cross-coupled inverters on the pair's drains, and four 1 um NMOS clears on the
inverted clock for the latch nodes and the pair's drains. The sense inverters and drivers stayed.

.. list-table:: Final sizing of the first cut
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Role
   * - ``XMlatch_tail``
     - 24 / 0.13, 6 fingers
     - Latch tail on the inverted clock
   * - ``XMpair_p``, ``XMpair_n``
     - 48 / 0.18, 12 fingers
     - PMOS pair, gate ``fall_n`` on the ``latch_p`` side
   * - ``XMlatch_pp``, ``XMlatch_pn``
     - 8 / 0.13, 2 fingers
     - PMOS of the cross-coupled inverters, sources on the pair's drains
   * - ``XMlatch_np``, ``XMlatch_nn``
     - 8 / 0.13, 2 fingers
     - NMOS of the cross-coupled inverters
   * - ``XMclear_*``
     - 1 / 0.13
     - Hold the latch nodes and the pair's drains at ground while ``clk`` is low

Twenty-five sizings were screened with ``comparator_delay`` at slow_cold (7 mV, nominal) and,
for seven of them, ``comp_offset`` at fast_hot, cm_drop 0 (20 samples). The PMOS pair's length
mismatch sets the offset: the share script gives 1.8 mV of input per nm of L for a 16 um /
0.13 um pair, 1.3 mV for a 48 um / 0.13 um pair and 0.9 mV at 48 um / 0.18 um. Its share at fast_hot is 2.56 mV,
with 1.55 mV for the input pair, 1.41 mV for the PMOS latch and 0.67 mV for the NMOS latch
(3.37 mV summed, against 4.51 mV for the double-tail's pairs without its NMOS latch; 2.38 mV
summed at tt). With the sizing above, ``comp_offset`` (20 samples, all 12 points) reads 1.65,
1.31 and 1.19 mV at tt, 0.97, 0.92 and 0.92 mV at slow_cold, 1.28, 1.09 and 1.01 mV at
slow_hot, and 2.66, 2.09 and 1.84 mV at fast_hot (cm_drop 0, 0.15, 0.30), so the offset row is
met everywhere.

The decision is slow. The 7 mV decision takes 752 ps at slow_cold, 735 at slow_hot, 457 at tt
and 332 at fast_hot, against 464, 518, 347 and 303 ps for the double-tail (slow_cold from
``signoff sim``, the other three from copies of the same deck run by ngspice), and the target
is 400 ps at the slow corners. The pair conducts only once the fall nodes are a PMOS threshold
below the tail, near 0.4 V at slow_cold and about 300 ps after the clock, when most of the
pre-amplifier's split is spent. The clears' release kicks the pair's drains to about -0.28 V
through the pair's gate-drain capacitance, and the latch nodes then meet near 0.45 V, where both
latch devices are barely on. Every faster sizing whose offset was run missed 3 mV (a 4 um
pre-amplifier tail: 702 ps and 3.81 mV); the fastest, 651 ps, had no offset run. Every longer
pair (0.26 um and more at 8 to 24 um, 0.18 um at 64 um) gave no decision within the bench's
0.8 ns clock phase at slow_cold.

In the converter (``timing``, 50 % duty, extracted array, nominal devices, ``signoff sim``) one
bit takes 1.071 ns at tt, 1.638 at slow_cold and 1.627 at slow_hot, against 0.960, 1.444 and
1.465 ns with the double-tail and the same stage control, and the tt conversion ends 6.39 ns
after the edge instead of 5.69 ns. The 48 um pair also loads the fall nodes and raises the
comparator's input capacitance (``comparator_delay``: 112 fF at slow_cold against 62.5 fF), so
the full scale that ``timing`` reads at tt falls to 0.549 Vpp from the double-tail's 0.602 Vpp,
below the 0.57 Vpp that ``full_scale_typical`` allows. The first cut is therefore not in the
converter: it would miss a met row at tt and lengthen the slow bit loop that already misses. It comes back with the bit loop's new levers, where the DAC's packet can be
sized for the heavier comparator.

SNDR below 30 dB at slow_hot with 45 % duty
-------------------------------------------
The ``sndr`` bench drives -1 dBFS of the full scale that it reads from the MSB event, and only
at 50 % duty. That full scale is a few percent below the one that the converter's codes show,
and at both slow corners the bit loop was slower than the timeout, so comparator 0 had not
decided when TRACK rose and the output register set the LSB in every code. A 64-point record of
a 5-bit quantiser at -1 dBFS reads between about 29.7 and 32 dB, depending on the level and the
input's phase, so the ``sndr`` row held by chance.

The ``sndr_codes`` bench fits a sine to 24 conversions of the register's codes, sets the input
to -1 dBFS of the full scale that the fit gives and scores 64 coherent conversions. Before the
fix it read 29.80 dB at slow_hot with 45 % duty (full scale 0.615 Vpp, the record at -0.94 dBFS
by its own fit) and 30.86 dB at slow_cold with 50 % duty (0.563 Vpp, -0.84 dBFS), with the LSB
undecided in all 64 conversions at both (``signoff sim``, extracted array, nominal devices).

The segments of one bit at slow_hot (probed ``timing`` run) were 374 to 469 ps from the
comparator clock to its output, 265 ps from the output to the fire line through the decision
latch, a 284 ps pulse, and 378 ps from the fire line's fall to the next comparator's clock,
most of it the replica's end path. The fix, in the order that it went in:

#. The fire NANDs and the one-shot start from the comparator outputs, and the decision latch
   holds the pulse once the comparator resets (``pulse_gen``). The comparator output reaches
   the fire line in 140 to 150 ps at the slow corners. The comparator's output PMOS went from
   3 to 8 um for the added 26 um of gate, and the stage control's qp and qn pull the
   comparator clock down a gate ahead of ``valid``.
#. The clock generator's timeout is an rppd and cap_cmim RC charged from the clock pin and read
   by a PMOS-strong inverter, and the end of conversion and the timeout clear the conversion
   latch directly. t_d is 2.96 ns at slow_cold and 2.94 ns at slow_hot (2.43 and 2.87 ns with
   the inverter chain), 2.33 ns at tt and 2.02 ns at fast_hot, and the edge to comparator 5's
   clock takes 0.38 ns instead of 0.48 ns at the slow corners.
#. The replica's wiring is 8 fF on its drive node and its gate (22 and 18 fF before, where the
   drawn cell's extraction shows 9.5 and 8.4 fF), and its next_b stack has 8 um devices. Probes
   of the ``timing`` run show the next comparator clocked 26 to 36 ps after the injector gates
   of cells 14 and 15 are below 50 mV at fast_hot and 76 to 85 ps after at slow_hot (34 to 49
   and 127 to 136 ps before).
#. The comparator's sense inverters are 4.5 um over 1.5 um, and the comparator clock NOR's
   PMOS 16 um.

``timing`` (extracted array, nominal devices) then gives no timeout at 45 % and 55 % duty at
any corner. At 45 % duty comparator 0 decides 6.99 ns after the edge at slow_cold and 7.23 ns at
slow_hot, 0.47 and 0.21 ns before the timeout. One bit takes 1.31 ns at both slow corners,
0.86 ns at tt and 0.66 ns at fast_hot. ``sndr_codes`` then read 37.37 dB at slow_cold with 50 %
duty (full scale 0.563 Vpp, the record at -0.98 dBFS by its own fit) and 37.54 dB at slow_hot
with 45 % duty (0.620 Vpp, -1.00 dBFS), with every bit decided, and ``sndr`` 36.23 and 36.41 dB
at the slow corners with no undecided bit, capture mismatch or missing comparator clock
(``signoff sim``, extracted array, nominal devices). The ``conversion_time`` row (7.0 ns) stays
open: 7.22 ns at slow_cold and 7.45 ns at slow_hot.

Tried and not kept (probed copies of the ``timing`` run at slow_hot, 45 % duty, unless stated):

* one-shot started by an 8 um device on the comparator output: a 301 ps pulse at slow_cold;
* with the 12 um device but the comparator reset only through ``valid``: the MSB step 6.6 % short
  at comparator 4's clock at slow_cold, against 1.7 % before;
* benches that drive the comparator-output and qp inputs from one source: pulses narrower than
  the converter's, and ``event_weight`` at 1.011;
* a balanced inverter reading the timeout RC: t_d 0.19 ns longer at slow_cold than at slow_hot;
* a faster clear path to comparator 5's clock: the clock 3 to 8 ps after the samplers had opened;
* a faster injector turn-off in the CIC cell (4 um assist pull-down, 8 um gate pull-down, 6 um
  VCIC PMOS, VCIC at 0.73 V, the array redrawn): 0.06 ns a bit saved at slow_hot, but
  ``event_weight`` read 1.027 at slow_cold and 1.016 at slow_hot, and the full scale 0.514 Vpp
  at slow_cold; with 12 um select devices 0.928 and 0.951. The cell was left as it was;
* a 4 um comparator fall-node reset: the DAC difference at comparator 4's clock moved by 2.5 %
  of the MSB step at slow_hot and 6.4 % at fast_hot, where 400 ps later it was unchanged;
* a 3 um decision latch input: 10 ps slower; 12 um comparator output PMOS: slower, because the
  sense inverter then drives more; a 32 um fire-driver NMOS: 67 ps sooner but the full scale
  6 % lower and the pulses 265 ps; a 3 um pre-amplifier tail: 96 ps sooner but the full scale
  1.8 % lower and the pre-amplifier's gain, which divides the latch's offset, lower; a 6/3 um
  clock inverter or 3 um NMOS latch: slower; a 32 um latch tail: 43 ps sooner, not taken for
  its offset share;
* sense inverters of 6 um over 2 um: 11 ps sooner than 4.5 over 1.5, but the offset sigma at
  fast_hot rose to 3.01 mV at cm_drop 0.15 (2.94 mV with 4.5 over 1.5, 2.88 before).
