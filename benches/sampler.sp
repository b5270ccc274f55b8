sampler settling and held-sample distortion
.include $ROOT/cells/cic_array.spice

* timing and -1 dBFS differential amplitude at the typical full scale
* Track lasts 1.5 ns, the least that the timing bench's track_ns row allows at any corner.
.param period=10n
.param track_time=1.5n
.param amplitude={0.3*10**(-1/20)}
.param frequency={31/64/period}
.param sine_start=20n

* supply
Vdd vdd 0 {vdd}

* inputs through 50 ohm
* The first hold steps vinp up by 0.35 V and vinn down by 0.30 V, so the DAC nodes
* start the next track phase that far from their input. The sine follows at -1 dBFS.
Vstep_p step_p 0 pwl(0 {vdd-0.4} 7n {vdd-0.4} 7.1n {vdd-0.05} {sine_start} {vdd-0.05} {sine_start+0.1n} {vdd-0.2})
Vstep_n step_n 0 pwl(0 {vdd-0.05} 7n {vdd-0.05} 7.1n {vdd-0.35} {sine_start} {vdd-0.35} {sine_start+0.1n} {vdd-0.2})
Vsine_p source_p step_p sin(0 {amplitude/2} {frequency} {sine_start+0.5n})
Vsine_n source_n step_n sin(0 {-amplitude/2} {frequency} {sine_start+0.5n})
Rsource_p source_p vinp 50
Rsource_n source_n vinn 50

* track from a clock buffer, about 50 ps edges
Vclock clock_source 0 pulse(0 {vdd} 0.4n 100p 100p {track_time-100p} {period})
Rclock clock_source clock 50
XMbuffer_p1 clock_b clock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMbuffer_n1 clock_b clock 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMbuffer_p2 track clock_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u
XMbuffer_n2 track clock_b 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
* estimated track wiring
Ctrack_wire track 0 10f

* switch pair
Xswitch_p vinp dac_p track vdd 0 bootstrap_switch
Xswitch_n vinn dac_n track vdd 0 bootstrap_switch

* DAC nodes as in the converter: the CIC array with both Cs, idle, and six comparators in reset
Xarray dac_p dac_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcic vdd 0 cic_array
Vcic vcic 0 {vcic}
Xcomp0 dac_p dac_n 0 outp0 outn0 vdd 0 comparator
Xcomp1 dac_p dac_n 0 outp1 outn1 vdd 0 comparator
Xcomp2 dac_p dac_n 0 outp2 outn2 vdd 0 comparator
Xcomp3 dac_p dac_n 0 outp3 outn3 vdd 0 comparator
Xcomp4 dac_p dac_n 0 outp4 outn4 vdd 0 comparator
Xcomp5 dac_p dac_n 0 outp5 outn5 vdd 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save track vinp vinn dac_p dac_n

* record the step for settling, pedestal and isolation
tran 1p 18n 0 1p
wrdata step.txt v(track) v(vinp) v(vinn) v(dac_p) v(dac_n)

* record the sine for 4 lead-in periods and 64 held samples
tran 0.5n 680n 0 20p
linearize v(dac_p) v(dac_n) v(vinp) v(vinn)
wrdata sine.txt v(dac_p) v(dac_n) v(vinp) v(vinn)
.endc
.end
