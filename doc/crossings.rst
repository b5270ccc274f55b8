Crossings
=========

The three sign-off corners put slow transistors with a low supply and cold, and fast ones with a
high supply and hot. The specification's ranges allow other crossings, and each block's shortest
bench is run once at them with ``make crossings``. It uses
``signoff/crossings/mouflon_crossings.toml``, which adds the crossings below to the sign-off
configuration. Nominal devices, schematic netlists.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - R, C
     - Why
   * - ``ss_hot_low``
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - slowest logic, longest timeout
   * - ``ff_cold_high``
     - ff
     - 1.32 V
     - -20 C
     - bcs
     - fastest logic, narrowest pulse
   * - ``ff_hot_low``
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - least injector headroom
   * - ``ss_cold_high``
     - ss
     - 1.32 V
     - -20 C
     - wcs
     - highest comparator common mode against the smallest step
   * - ``ff_passives_slow``
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - passives against transistors
   * - ``ss_passives_fast``
     - ss
     - 1.08 V
     - -20 C
     - bcs
     - passives against transistors

Results
-------

The figures below are from one ``make crossings`` pass of the block benches (``--schematic``,
``--samples 0``). That pass ran with Cs at 20 um square, before Cs was set to 18.2 um for the
typical full scale, so full scale and unit step are about 10 % lower here than with the final
Cs. The ``sampler`` bench at the crossings and the ``sndr`` runs at 45 % and 55 % duty at
slow_cold and ``ss_hot_low`` were not run in that pass. It was also made before the
comparator's latch, the pulse generator's fire path and one-shot, the stage control's decision
latch and VCIC took their present values, and it has not been repeated since.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - ss_cold_high
     - ff_passives_slow
     - ss_passives_fast
   * - Full scale, Vpp (``timing``)
     - 0.523
     - 0.546
     - 0.544
     - 0.415
     - 0.570
     - 0.310
   * - One bit, worst, ns (``timing``)
     - 1.58
     - 0.80
     - 1.21
     - 1.08
     - 0.90
     - 1.54
   * - Conversion, ns (``timing``, 50 % duty)
     - 7.86, by the timeout
     - 4.53
     - 6.61
     - 6.18
     - 5.13
     - 7.42, by the timeout
   * - Fire pulse, ps (``timing``)
     - 275 to 283
     - 158 to 161
     - 178 to 184
     - 229 to 233
     - 184 to 186
     - 241 to 250
   * - Unit step, mV (``cic_step``)
     - 9.67
     - 9.13
     - 10.04
     - 6.12
     - 10.76
     - 4.64
   * - Step change 0.35 V below the common mode, % (``cic_step``)
     - 15.0
     - 5.2
     - 9.5
     - 6.7
     - 6.4
     - 21.0
   * - Event weight ratio (``event_weight``)
     - 1.047
     - 0.990
     - 0.983
     - 0.979
     - 0.990
     - 1.273
   * - Comparator delay, 7 mV, ps (``comparator_delay``)
     - 665
     - 318
     - 494
     - 394
     - 390
     - 606
   * - Offset transition width, mV (``comp_offset``)
     - 0.10 to 0.21
     - 0.10
     - 0.10
     - 0.10
     - 0.10
     - 0.20
   * - Timeout delay, ns (``clock_timeout``)
     - 2.87
     - 1.33
     - 2.13
     - 1.66
     - 1.65
     - 2.43
   * - Track after a timeout at 55 % duty, ns (``clock_timeout``)
     - 1.63
     - 3.17
     - 2.37
     - 2.84
     - 2.85
     - 2.07
   * - Both decisions set (``exclusive``)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Charge from the unselected node, % (``unselected``)
     - 0.005
     - 0.008
     - 0.090
     - 0.000
     - 0.006
     - 0.002

What holds and what does not
----------------------------

The timeout, the clear after a timeout, the exclusive decision latch, the unselected-node charge
and the comparator's decisions (a clean transition within 0.21 mV at every crossing and
common-mode point) hold at every crossing.

The charge packet does not hold at the slow, cold crossings. With slow transistors at -20 C the
injector needs about 300 ps to fill its reservoir, and the fire pulse, timed by an rppd, is
shorter than that where the resistors are fast. At ``ss_passives_fast`` the pulse is 241 to
250 ps, the unit step falls to 4.64 mV, the step 0.35 V below the common mode is 21 % smaller
than at the common mode, and the MSB event weighs 27 % more per cell than a bit event. At
``ss_cold_high`` the full scale is 0.415 Vpp. The same cause makes the slow_cold conversion too
slow, and it is listed with it (``crossings`` in ``signoff/pending``). The bit loop is also
too slow at ``ss_hot_low``, where every conversion is ended by the timeout, as at slow_cold.

The injector headroom at ``ff_hot_low`` holds: the step 0.35 V below the common mode is 9.5 %
smaller, within the 10 % of the ``cic_headroom`` row, which keeps this crossing in the sign-off.
