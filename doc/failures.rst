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

Conversion too slow for the timeout (open)
------------------------------------------
A conversion takes about 8.2 ns from the clock edge at tt, about 1.3 ns a bit against the
plan's 0.75 ns: roughly 0.45 ns from the comparator clock to its reset, then the fire path,
a 380 ps pulse, the cells' turn-off and six inverters before the next comparator starts. At
45% clock duty the timeout already raises TRACK at tt, just after the last decision, and at
slow_cold every conversion times out, so ``sndr_corners``, ``startup`` and
``capture_integrity`` fail there. A shorter transfer pulse and a faster comparator are the
next steps; both move the full scale, which must then be set again with Cs.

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
pair at 0.76 to 0.77 mV per mV.

Decision delay above the bit budget (open)
------------------------------------------
The bit budget allows about 0.30 ns from the comparator clock to a full-swing output at
slow_cold for one LSB (7 mV). The StrongARM took 485 ps in the same delay bench, a StrongARM
with a 4 um tail 559 ps (with 4.7 mV from 50 ohm), and the double-tail comparator takes
604 ps. Its latch regenerates from VDD/2 with a time constant of about 65 ps at tt, set by
the PMOS latch at L = 0.26 um, which its length mismatch requires.
