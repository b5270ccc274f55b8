Comparator offsets at three DAC common modes, by slow ramp through the samplers

* timing of one decision and the ramp of each common-mode segment
* Each cycle tracks for 0.7 ns, holds, clocks the comparators 0.2 ns after track has fallen
* and reads their decisions before the clock falls 1.3 ns later. Every comparator has its own
* samplers and DAC nodes, so the six are clocked together and still see no kickback of another.
.param period=2.5n track_high=0.7n clock_delay=0.2n clock_high=1.3n
.param lead=2 cycles=32 ramp_step=1.5m
.param segment={(lead+cycles)*period}
.param cm0={vdd-0.2} cm1={vdd-0.2-0.15} cm2={vdd-0.2-0.30}
.param low={-ramp_step*cycles/2} high={ramp_step*cycles/2}
.csparam period={period}
.csparam stop={3*segment}

* supply
Vdd vdd 0 {vdd}

* track from a clock buffer, about 50 ps edges
Vtrack_source track_source 0 pulse(0 {vdd} 0 50p 50p {track_high-50p} {period})
Rtrack_source track_source track_in 50
XMtrack_p1 track_b track_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMtrack_n1 track_b track_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMtrack_p2 track track_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.88p ps=25.16u pd=19.52u
XMtrack_n2 track track_b 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u
Ctrack_wire track 0 40f

* comparator clocks from the stage control's output inverter (4 um / 2 um), one per comparator
Vclock_source clock_source 0 pulse(0 {vdd} {track_high+clock_delay} 50p 50p {clock_high-50p} {period})
Rclock_source clock_source clock_in 50
XMclock_p1 clock_b clock_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u
XMclock_n1 clock_b clock_in 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* differential ramp through 50 ohm, one ramp_step per cycle, repeated at each common mode
Vramp_p ramp_p 0 pwl({0*segment} {cm0+low/2}
+ {0*segment+lead*period+track_high} {cm0+low/2}
+ {0*segment+segment-period+track_high} {cm0+high/2}
+ {0*segment+segment-1p} {cm0+high/2}
+ {1*segment} {cm1+low/2}
+ {1*segment+lead*period+track_high} {cm1+low/2}
+ {1*segment+segment-period+track_high} {cm1+high/2}
+ {1*segment+segment-1p} {cm1+high/2}
+ {2*segment} {cm2+low/2}
+ {2*segment+lead*period+track_high} {cm2+low/2}
+ {2*segment+segment-period+track_high} {cm2+high/2}
+ {2*segment+segment-1p} {cm2+high/2})
Rramp_p ramp_p vin_p 50
Vramp_n ramp_n 0 pwl({0*segment} {cm0-low/2}
+ {0*segment+lead*period+track_high} {cm0-low/2}
+ {0*segment+segment-period+track_high} {cm0-high/2}
+ {0*segment+segment-1p} {cm0-high/2}
+ {1*segment} {cm1-low/2}
+ {1*segment+lead*period+track_high} {cm1-low/2}
+ {1*segment+segment-period+track_high} {cm1-high/2}
+ {1*segment+segment-1p} {cm1-high/2}
+ {2*segment} {cm2-low/2}
+ {2*segment+lead*period+track_high} {cm2-low/2}
+ {2*segment+segment-period+track_high} {cm2-high/2}
+ {2*segment+segment-1p} {cm2-high/2})
Rramp_n ramp_n vin_n 50

* six comparators, each with its samplers, its DAC node loads, its own clock driver and the
* stage control's set inputs on its outputs
* Besides Cs, each DAC node carries 16 off injector drains, five comparators in reset and wiring.
.subckt offset_unit vin_p vin_n track clock_b outp outn dac_p dac_n vdd
Xsample_p vin_p dac_p track vdd 0 bootstrap_switch
Xsample_n vin_n dac_n track vdd 0 bootstrap_switch
XCs_p dac_p 0 cap_cmim w=20u l=20u
XCs_n dac_n 0 cap_cmim w=20u l=20u
Cdac_rest_p dac_p 0 230f
Cdac_rest_n dac_n 0 230f
XMclock_p clk clock_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMclock_n clk clock_b 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cclock_wire clk 0 10f
Xcomparator dac_p dac_n clk outp outn vdd 0 comparator
XMset_pp set_p outp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMset_pn set_p outp 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMset_np set_n outn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMset_nn set_n outn 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cset_p set_p 0 2f
Cset_n set_n 0 2f
Cout_wire_p outp 0 2f
Cout_wire_n outn 0 2f
.ends offset_unit
Xunit0 vin_p vin_n track clock_b outp0 outn0 dac_p0 dac_n0 vdd offset_unit
Xunit1 vin_p vin_n track clock_b outp1 outn1 dac_p1 dac_n1 vdd offset_unit
Xunit2 vin_p vin_n track clock_b outp2 outn2 dac_p2 dac_n2 vdd offset_unit
Xunit3 vin_p vin_n track clock_b outp3 outn3 dac_p3 dac_n3 vdd offset_unit
Xunit4 vin_p vin_n track clock_b outp4 outn4 dac_p4 dac_n4 vdd offset_unit
Xunit5 vin_p vin_n track clock_b outp5 outn5 dac_p5 dac_n5 vdd offset_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Gear integration: with the trapezoidal rule the run stopped on too small a time step at
* ss 1.08 V 85 C, in the last common-mode segment.
option method=gear
save xunit0.clk xunit0.xcomparator.fall_p xunit0.xcomparator.fall_n vdd outp0 outn0 dac_p0 dac_n0 outp1 outn1 dac_p1 dac_n1 outp2 outn2 dac_p2 dac_n2 outp3 outn3 dac_p3 dac_n3 outp4 outn4 dac_p4 dac_n4 outp5 outn5 dac_p5 dac_n5
tran 10p $&stop 0 20p

* write the held inputs and the decisions at 5 ps
linearize v(xunit0.clk) v(xunit0.xcomparator.fall_p) v(xunit0.xcomparator.fall_n) v(vdd) v(outp0) v(outn0) v(dac_p0) v(dac_n0) v(outp1) v(outn1) v(dac_p1) v(dac_n1) v(outp2) v(outn2) v(dac_p2) v(dac_n2) v(outp3) v(outn3) v(dac_p3) v(dac_n3) v(outp4) v(outn4) v(dac_p4) v(dac_n4) v(outp5) v(outn5) v(dac_p5) v(dac_n5)
wrdata decisions.txt v(xunit0.clk) v(xunit0.xcomparator.fall_p) v(xunit0.xcomparator.fall_n) v(vdd) v(outp0) v(outn0) v(dac_p0) v(dac_n0) v(outp1) v(outn1) v(dac_p1) v(dac_n1) v(outp2) v(outn2) v(dac_p2) v(dac_n2) v(outp3) v(outn3) v(dac_p3) v(dac_n3) v(outp4) v(outn4) v(dac_p4) v(dac_n4) v(outp5) v(outn5) v(dac_p5) v(dac_n5)
let run_ns = stop*1e9
echo "figure: comparator_run_ns = $&run_ns"
.endc
.end
