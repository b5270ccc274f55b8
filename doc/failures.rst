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
