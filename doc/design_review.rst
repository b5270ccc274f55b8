Design review
=============

The plan was reviewed before design work, and the cases below were worked through it. The
table keeps each failing case, how serious it is, what was done, and the test or run that
covers it. "Not yet" names the step of work that brings the missing test.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - DEC was cleared by the reset before the output register's clock edge, so every
       conversion read as undecided; D alone was a hold race.
     - serious
     - CAPTURE at TRACK's rising edge closes a capture latch per stage, and D and DEC are
       held from one CAPTURE to the next.
     - The ``capture_integrity`` row: the ``sndr`` run compares the captured D and DEC with
       every stage's held decision in every conversion, at every corner. The ``logic_bench`` and
       ``logic_reset`` rows (Icarus bench of ``sar_out``, with D and DEC changing only at
       CAPTURE), and the flow's setup and hold rows with D and DEC arriving 3 to 9.0 ns after
       the edge. In the ``sndr`` run the register's codes are compared with its rule applied to
       the captured bits (``register_mismatches``). The 45% and 55% duty runs of ``sndr`` at
       slow_cold: not yet (listed as ``duty-cycle``).
   * - DR2
     - A CIC mux gated by the held bit of the previous conversion sent part of a packet from
       the wrong node.
     - serious
     - The cells take return-to-zero fire pulses, made from QP and QN (cleared at every
       reset) and the transfer pulse; the held D feeds the output only.
     - The ``unselected_charge`` row: the ``unselected`` bench (stage control, pulse
       generator and array, the decision toggling every conversion) at every corner, against
       0.5% of a packet. The crossings: not yet.
   * - DR3
     - TRACK from the clock's falling edge left too little track time at 55% duty and hung
       the chain at slow_cold.
     - serious
     - TRACK rises at the end of conversion, with the clock's falling edge plus t_d only as
       a timeout.
     - Visible in every ``sndr`` run (TRACK follows comparator 0). ``sndr`` at tt with 45%
       and 55% clock duty gave 36.4 dB, no undecided bit and no capture mismatch in both. At
       45% TRACK rose 8.05 ns after the clock edge instead of 8.21 ns, so the timeout, not the
       end of conversion, raised it just after the last decision: the conversion time leaves
       no margin to the timeout there. The slow_cold duty runs: not yet.
   * - DR4
     - Six decided comparators kept their inverted input pairs on the DAC node.
     - serious
     - Each comparator is reset as soon as its stage holds the decision, which starts its
       transfer pulse.
     - Visible in every ``sndr`` run. The ``dnl`` row: the model bench measures each
       comparator's offset with its samplers and the DAC node's load at the three common-mode
       points, and the model draws it at the common mode that each comparator sees.
   * - DR5
     - Comparator inversion charge added to the CIC drop and pulled the DAC common mode
       outside the offset row's points.
     - serious
     - One comparator at a time loads the node (DR4).
     - The ``dac_common_mode`` row: the ``sndr`` post script prints the DAC common mode at
       every comparator's start. The one-off code-transition check of full scale: not yet.
   * - DR6
     - The CI budget was more than twice the 30 minutes.
     - serious
     - The top level runs once per corner, offsets come from one slow-ramp transient.
     - The CPU time of each bench and the wall time of CI are recorded in the README. CI
       took 20 minutes on 8 cores, but one ``sndr`` run takes about 20 CPU-minutes, over the
       12 planned (listed as ``cpu-budget``).
   * - DR7
     - The noise budget cost 1 dB, and a model with noise would fail the agreement row.
     - moderate
     - Noise budget 0.06 LSB rms, agreement with noise off.
     - The ``model_agreement`` row runs the model with its noise terms off; the ``model``
       bench prints the noise's cost in dB apart (``noise_cost_db``), from a ``.noise``
       estimate.
   * - DR8
     - The lowest DAC node was counted with the steps twice.
     - moderate
     - Lowest node is CM - 16 LSB - kickback.
     - ``cic_step`` prints the step at the DAC common mode and 0.15, 0.25 and 0.35 V below.
   * - DR9
     - No run covered the fastest and the highest-common-mode crossings.
     - moderate
     - Both are in ``make crossings``.
     - Not yet (corner closure).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2.1
     - At ff, 1.08 V, 85 C the injector headroom at the lowest DAC node is far below the
       fast_hot figure, and raising VCIC would remove it.
     - serious
     - VCIC stays at 0.70 V. ``cic_step`` at that crossing gives the step down to 0.35 V
       below the common mode.
     - ``cic_step`` run once at the crossing: not yet as a row (corner closure). Listed.
   * - R2.2
     - The edge that generates CAPTURE also cleared QP and QN, a race that nominal runs
       hide.
     - serious
     - The clear (rst) is derived from the delayed TRACK and gated by the CAPTURE net
       itself, so it cannot rise while a capture latch is open.
     - The ``capture_integrity`` row on nominal devices. The hold margin with mismatch at
       the fast and slow crossings: not yet. Listed.
   * - R2.3
     - No row held full scale to 0.6 Vpp at typical, so a larger packet could pass every
       row while the receiver's signal filled less of the range.
     - serious
     - The ``full_scale_typical`` row holds ``sndr.full_scale_vpp`` within 0.57 to
       0.63 V at tt.
     - The ``full_scale_typical`` row, on the extracted array.

Review of the first circuit
---------------------------

The first complete circuit was reviewed by reading its netlists and benches and by running it
at conditions outside CI (timing per segment and corner, the offset bench's decisions, ``sndr``
at other clock rates and crossings). Each finding now has a test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3.1
     - One bit took 1.28 ns at tt and 1.97 ns at slow_cold, so every slow_cold conversion was
       ended by the timeout.
     - serious
     - The next comparator starts from a replica of the cells' gate drive on the same fire
       lines, the comparator clock is one NOR from the previous stage, the fire pulse is timed
       from the decision through an rppd delay, and the gate driver is a 16 um PMOS on VCIC.
       A faster comparator latch and a fire NAND with a wide decision device followed. One
       bit now takes 0.95 ns at tt and 0.72 ns at fast_hot. At slow_cold it still takes
       1.44 ns, so the conversions with small residues are still ended by the timeout there
       (listed).
     - The ``timing`` bench at every corner and at 45 % and 55 % duty, with the rows
       ``conversion_time``, ``track_time``, ``no_timeout``, ``fire_width_min`` and
       ``fire_width_max``.
   * - R3.2
     - After a timeout each stage's next was still high when the next conversion started, so
       all comparators were clocked at once.
     - serious
     - rst clears every stage's ``next_b`` and select through the pulse generator's NAND, and
       the clock generator holds the start until rst has been high for four gate delays.
     - The ``timeout`` bench at tt with a 20 % duty clock, so the timeout fires in every
       conversion: rows ``timeout_clean`` (no overlapping comparator clocks) and
       ``timeout_bits`` (no wrong bit among those decided before the timeout).
   * - R3.3
     - The comparator's decisions alternated over 5.3 mV at slow_cold, and its offset sigma was
       4 to 6 mV; the bench reset it for 0.6 ns and fed it from 50 ohm.
     - serious
     - The bench drives the comparator through the real sampler onto Cs and the DAC node's
       load, with a reset no longer than the converter's. The measured shares showed that a
       StrongARM could not reach 3 mV within the bit's time, so the comparator is now a
       double-tail comparator sized by its shares.
     - ``comp_offset``, 20 samples at three common-mode points and three corners, with every
       draw giving a value (``comparator_offset``). Met at eight of the nine points; open at
       fast_hot with cm_drop 0, 3.87 mV (listed). ``comparator_delay`` gives the decision time.
   * - R3.4
     - The MSB event's weight per cell was about 5 % below a bit event's.
     - serious
     - Each event has its own pull-up branch in the cell's select gate, VCIC is decoupled on
       the array, the reservoir reset is held off by the drive nodes, and each group's fire
       line carries a lumped dummy cell, so that every event draws the same charge from VCIC.
     - The ``event_weight`` bench (all 16 cells as the MSB event, group 4 as its bit event),
       row ``event_weight_ratio`` within 0.99 to 1.01 at every corner. Open: 0.990 at tt,
       0.981 at slow_cold and 0.992 at fast_hot (listed).
   * - R3.5
     - Both decision latches of a stage could be set at a tiny input.
     - serious
     - Each side of the decision latch sets only through the other side's inverse, so two
       outputs that rise together regenerate to one winner. The double-tail comparator also
       keeps its losing output below 1 mV.
     - The ``exclusive`` bench (comparator, stage control and pulse generator at ff 1.32 V
       -20 C, inputs from 1 mV to 1 uV), row ``exclusive_decision``.
   * - R3.6
     - The timeout delay was 4.3 ns at slow_cold and left no track time at 55 % duty.
     - serious
     - Eight inverters of L = 0.58 um give t_d of at most 2.87 ns, at ss 1.08 V 85 C.
     - The ``clock_timeout`` bench (the clock generator alone) at 45, 50 and 55 % duty, rows
       ``timeout_delay`` (at most 3.0 ns) and ``timeout_track`` (at least 1.5 ns) at every
       corner, and once at ss 1.08 V 85 C (``make crossings``).
   * - R3.7
     - No row held undecided bits, the check for a comparator that never started could not
       fire, and the sampler bench's load and track time were easier than the converter's.
     - serious
     - Rows on undecided bits and missing starts, each start searched only between the clock
       edge and TRACK rising in its own conversion, and a sampler bench with the real array,
       six comparators in reset and 1.5 ns of track.
     - Rows ``undecided_bits`` and ``comparator_starts`` on the ``sndr`` run at every corner;
       the ``sampler`` bench.
   * - R3.8
     - One ``sndr`` run cost about 20 CPU-minutes against 12.
     - moderate
     - The step limit, tolerances and the linear solver are parameters of the ``sndr`` deck,
       and ``make solver-table`` compares them against a 10 ps reference run.
     - ``make solver-table``, whose table goes in the README: not run on the present
       circuit (listed as ``cpu-budget``). ``.ci/run`` prints its own wall time.

Review of the corners work
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4.1
     - The comparator is a double-tail whose second stage is a cross-coupled latch on one
       PMOS tail, not a StrongARM; its offset is 3.87 mV at fast_hot, cm_drop 0.
     - serious
     - Not yet in the converter. A first cut with a PMOS-input StrongARM latch as the
       pre-amplifier's load, sized by the shares script, meets the offset at every point but
       decides in 752 ps at slow_cold and lowers the full scale at tt (record of design
       failures: StrongARM latch behind the pre-amplifier).
     - ``comp_offset`` at every corner and point with the double-tail (1.67 to 2.05 mV at
       slow_hot, 3.86 mV at fast_hot, cm_drop 0). The first cut: ``comp_offset`` at all 12
       points (0.92 to 2.66 mV), ``comparator_delay`` and ``timing`` at four and three
       corners, by ``signoff sim`` outside ``make test``.
   * - R4.2
     - The converter's rows simulated the CIC array's schematic, while ``sndr_corners`` is
       specified on the extracted array.
     - serious
     - The array's layout key is in the converter's configuration, so every converter bench
       simulates the extraction; what fails is listed with its figure. The ``unselected``
       bench resets the stage for 0.9 ns, as the clock generator does at slow_cold at the
       shortest allowed track time, and the stage control clears ``qp`` 0.30 ns after rst
       (2 um rst inverter, 4 um reset pull-ups) instead of 0.81 ns.
     - Every converter row at every corner on the extracted array, in ``make test``; the
       misses (``comparator_starts`` at slow_cold among them) are in ``signoff/pending``.
       ``unselected`` reads 0.27, 0.24, 0.26 and 0.16 % of a packet (tt, slow_cold, slow_hot,
       fast_hot), where slow_cold read 2.36 % before.
   * - R4.3
     - ss 1.08 V 85 C was outside CI, and every conversion there is ended by the timeout.
     - serious
     - slow_hot is a locked corner, in the converter's and the array's configurations.
     - Every row at slow_hot in ``make test``; the misses (``conversion_time``,
       ``no_timeout``, ``undecided_bits``, ``capture_integrity``, ``startup``,
       ``model_agreement``) are in ``signoff/pending``.
   * - R4.4
     - One bit takes 1.435 ns at slow_cold and 1.448 ns at slow_hot, and the timeout delay
       follows temperature.
     - serious
     - The timeout delay is an RC, 2.96 and 2.94 ns at slow_cold and slow_hot. A bit of 1.1 ns:
       not yet (compact array).
     - ``timing`` at every corner on the extracted array: 1.31 ns a bit at both slow corners;
       ``clock_timeout``.
   * - R4.5
     - The drawn array is 0.107 mm2, its lines heavy, and power at tt 2.25 mW.
     - serious
     - Not yet (compact array).
     - ``sndr`` prints each block's VDD power and VCIC apart (at tt on the extraction: pulse
       generators 0.90, array 0.81, comparators 0.42, stage controls 0.20, clock generator
       0.07, samplers 0.03, VCIC 0.13 mW); the lighter array: not yet.
   * - R4.6
     - ``cic_step``'s spread mixes the pulse generator's mismatch, common to a group, with the
       cells'.
     - moderate
     - The model draws a group part and a cell part apart (``group_sigma_rel``,
       ``cell_sigma_rel``). The cell part comes from sixteen cells fired by one pulse generator
       (``cell_spread.sp``), the group part from eight generators' width spread times the
       packet's slope against the width (``pulse_spread.sp``); the model bench prints both.
     - The model's tests check each part alone, and ``group_sigma`` against a hand-worked
       answer; the ``model`` bench at every corner, three samples, with both parts (``dnl``,
       ``sfdr``).
   * - R4.7
     - An extracted ``sndr`` run takes 2668 to 3011 s, and CI nears an hour.
     - moderate
     - The offset bench's two ramps are 20 cycles each (2 mV then 0.2 mV a cycle) instead of
       40 (1 mV then 0.1 mV); at fast_hot, cm_drop 0 its sigma reads 3.86 mV against 3.87 mV
       over the same 20 samples, at about 10 CPU-s a run against about 14 s with the long
       ramps. The solver table: not yet.
       The output register replays after the converter's deck, which has no XSPICE bridge;
       one extracted run then takes 2569 to 2731 s of analysis.
     - ``make solver-table`` on the present circuit: not yet (listed as ``cpu-budget``). CI's
       wall time is in the README.
   * - SNDR at 45 % duty
     - slow_hot, 45 % duty: LSB undecided in every conversion, 29.80 dB at -1 dBFS of the
       codes' full scale.
     - serious
     - Fire path from comparator outputs, RC timeout, lighter replica: 37.54 dB.
     - ``sndr_codes`` rows; ``no_timeout``.
