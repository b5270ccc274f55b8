Sampler held-sample distortion near Nyquist

* 16 held samples of a sine at 3/16 of a 3.875 ns sample period (48.4 MHz, 31/64 of the
* converter's clock), with the 1.5 ns track time that the timing rows allow. The hold time is
* shortened from the converter's, which the held value does not depend on. The DAC nodes
* carry Cs, six comparators in reset and, in place of the drawn array, a fixed capacitance
* for its 16 off injector drains and wiring: the array's extraction costs more than this deck.
.param sample_period=3.875n
.param track_time=1.5n
.param amplitude={0.3*10**(-1/20)}
.param frequency={3/(16*sample_period)}
.param cm={vdd-0.2}
.csparam sample_period={sample_period}
.csparam track_time={track_time}
.csparam amplitude={amplitude}
.csparam stop={18*sample_period+1n}

Vdd vdd 0 {vdd}

* differential sine through 50 ohm a side
Vsine_p source_p 0 sin({cm} {amplitude/2} {frequency} 0)
Vsine_n source_n 0 sin({cm} {-amplitude/2} {frequency} 0)
Rsource_p source_p vinp 50
Rsource_n source_n vinn 50

* track from a clock buffer, about 50 ps edges
Vclock clock_source 0 pulse(0 {vdd} 0.4n 100p 100p {track_time-100p} {sample_period})
Rclock clock_source clock 50
XMbuffer_p1 clock_b clock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMbuffer_n1 clock_b clock 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMbuffer_p2 track clock_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u
XMbuffer_n2 track clock_b 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
Ctrack_wire track 0 10f

Xswitch_p vinp dac_p track vdd 0 bootstrap_switch
Xswitch_n vinn dac_n track vdd 0 bootstrap_switch
XCs_p dac_p 0 cap_cmim w=18.2u l=18.2u
XCs_n dac_n 0 cap_cmim w=18.2u l=18.2u
Cdrains_p dac_p 0 80f
Cdrains_n dac_n 0 80f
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
save track dac_p dac_n
tran 20p $&stop 0 20p
linearize v(track) v(dac_p) v(dac_n)
wrdata held.txt v(track) v(dac_p) v(dac_n)
let input_amplitude = amplitude
echo "figure: sampler_amplitude_v = $&input_amplitude"
let period_ns = sample_period*1e9
echo "figure: sampler_period_ns = $&period_ns"
.endc
.end
