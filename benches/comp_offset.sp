comparator offset by slow ramp through the sampler

* Timing, ramp and DAC node load
* Each cycle tracks the ramp for 1.1 ns, holds, clocks the comparator 0.3 ns after track has
* fallen and reads its decision 1.6 ns later. The comparator then stays in reset for 1.7 ns
* before its next clock. In the converter a comparator is reset once its stage holds the
* decision and is clocked again one conversion later, about 10 ns - 0.7 ns = 9.3 ns at
* slow_cold (clocked 1.11 ns after the edge, valid 0.70 ns later, clocked 1.11 ns after the
* next edge). A metastable comparator released by the timeout at 9.3 ns still gets 1.8 ns.
* The bench's reset is shorter than both, so a decision that leaks into the next one shows here.
.param period=3.3n
.param track_high=1.1n
.param clock_delay=0.3n
.param clock_high=1.6n
.param lead_cycles=3
.param cycles=20
.param ramp_centre=0
.param ramp_step=2m
.param cm={vdd-0.2-cm_drop}
.param cm_correction=0
.param ramp_low={ramp_centre-ramp_step*cycles/2}
.param ramp_high={ramp_centre+ramp_step*cycles/2}
.param ramp_start={lead_cycles*period+track_high}
.param ramp_end={(lead_cycles+cycles)*period+track_high}
.param stop={(lead_cycles+cycles)*period}
.csparam stop={stop}
.csparam period={period}
.csparam sample_delay={track_high}
.csparam cm={cm}
.csparam start_cycles={2*period}

* Supply
Vdd vdd 0 {vdd}

* Track from a clock buffer, about 50 ps edges
Vtrack_source track_source 0 pulse(0 {vdd} 0 100p 100p {track_high-100p} {period})
Rtrack_source track_source track_in 50
XMtrack_p1 track_b track_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMtrack_n1 track_b track_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMtrack_p2 track track_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u
XMtrack_n2 track track_b 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
Ctrack_wire track 0 10f

* Comparator clock from the stage control's output inverter (4 um / 2 um) and its wire
Vclock_source clock_source 0 pulse(0 {vdd} {track_high+clock_delay} 100p 100p {clock_high-100p} {period})
Rclock_source clock_source clock_in 50
XMclock_p1 clock_b clock_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMclock_n1 clock_b clock_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMclock_p2 clk clock_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMclock_n2 clk clock_b 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cclock_wire clk 0 10f

* Differential ramp through 50 ohm, one ramp_step per cycle
Vramp_p ramp_p 0 pwl(0 {cm+cm_correction+ramp_low/2} {ramp_start} {cm+cm_correction+ramp_low/2} {ramp_end} {cm+cm_correction+ramp_high/2})
Vramp_n ramp_n 0 pwl(0 {cm+cm_correction-ramp_low/2} {ramp_start} {cm+cm_correction-ramp_low/2} {ramp_end} {cm+cm_correction-ramp_high/2})
Rramp_p ramp_p vin_p 50
Rramp_n ramp_n vin_n 50

* Sampler
Xsample_p vin_p dac_p track vdd 0 bootstrap_switch
Xsample_n vin_n dac_n track vdd 0 bootstrap_switch

* DAC nodes
* Besides Cs, each node carries 16 off injector drains (about 50 fF), five comparators in
* reset (about 30 fF each) and wiring (about 30 fF).
XCs_p dac_p 0 cap_cmim w=20u l=20u
XCs_n dac_n 0 cap_cmim w=20u l=20u
Cdac_rest_p dac_p 0 230f
Cdac_rest_n dac_n 0 230f

Xdut dac_p dac_n clk outp outn vdd 0 comparator

* Stage control set inputs (2 um PMOS and 2 um NMOS gates) and wire
XMset_pp set_p outp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMset_pn set_p outp 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMset_np set_n outn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMset_nn set_n outn 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cset_p set_p 0 2f
Cset_n set_n 0 2f
Cout_wire_p outp 0 2f
Cout_wire_n outn 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk outp outn dac_p dac_n vdd ramp_p ramp_n

* Find the trip point to within 2 mV on a coarse ramp of +-20 mV
* The first two cycles start from the operating point and are skipped.
tran 10p $&stop 0 20p
let half = v(vdd)[0]/2
let first_p = -1
meas tran first_p when v(outp)=$&half rise=1 td=$&start_cycles
if first_p < 0
  echo "comp_offset: no outp decision on the coarse ramp"
  quit 1
end
let cycle = floor(first_p/period)
if cycle < 4
  echo "comp_offset: outp decisions from the start of the coarse ramp"
  quit 1
end
let sampled = cycle*period + sample_delay
meas tran coarse_input find v(ramp_p) at=$&sampled
meas tran coarse_input_n find v(ramp_n) at=$&sampled
let centre = coarse_input - coarse_input_n - 1m

* Raise the ramp by the hold pedestal, so that the held common mode is the DAC common mode
meas tran third_clock when v(clk)=$&half rise=3
let held = third_clock - 20p
meas tran held_p find v(dac_p) at=$&held
meas tran held_n find v(dac_n) at=$&held
let correction = cm - (held_p + held_n)/2

* Resolve the trip point to 0.2 mV on a fine ramp of +-2 mV around the coarse estimate
* A 0.2 mV step adds 0.06 mV rms of rounding, against the 3 mV limit on the sigma.
alterparam cm_correction=$&correction
alterparam ramp_centre=$&centre
alterparam ramp_step=0.2m
reset
tran 10p $&stop 0 20p

* Write the held input and the decision at 10 ps
linearize v(clk) v(outp) v(outn) v(dac_p) v(dac_n) v(vdd)
wrdata decisions.txt v(clk) v(outp) v(outn) v(dac_p) v(dac_n) v(vdd)
.endc
.end
