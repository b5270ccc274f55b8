comparator decision delay, kickback, input capacitance and losing-output peak

* Timing as in the offset bench, with the input changing sign every cycle
.param period=2.5n
.param track_high=1.1n
.param clock_delay=0.3n
.param clock_high=0.8n
.param lsb=7m
.param cm={vdd-0.2-cm_drop}

* Supplies
Vdd vdd 0 {vdd}
Vdd_comparator vdd_comparator 0 {vdd}

* Track from a clock buffer, about 50 ps edges
Vtrack_source track_source 0 pulse(0 {vdd} 0 100p 100p {track_high-100p} {period})
Rtrack_source track_source track_in 50
XMtrack_p1 track_b track_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMtrack_n1 track_b track_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMtrack_p2 track track_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u
XMtrack_n2 track track_b 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
Ctrack_wire track 0 10f

* Comparator clock from the stage control's output inverter (4 um / 2 um), one per comparator
Vclock_source clock_source 0 pulse(0 {vdd} {track_high+clock_delay} 100p 100p {clock_high-100p} {period})
Rclock_source clock_source clock_in 50
XMclock_p1 clock_b clock_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u
XMclock_n1 clock_b clock_in 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMclock_dac_p clk clock_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMclock_dac_n clk clock_b 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cclock_wire clk 0 10f

* Clock for the other six comparators, 4 um / 2 um each
XMclock_tiny_p clk_tiny clock_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.36p ad=4.56p ps=34.68u pd=26.28u
XMclock_tiny_n clk_tiny clock_b 0 0 sg13_lv_nmos w=12u l=0.13u ng=4 as=2.88p ad=2.28p ps=19.92u pd=13.52u
Cclock_tiny_wire clk_tiny 0 60f

* One LSB at the DAC common mode, changing sign every cycle, through 50 ohm and the sampler
Vlsb_p lsb_p 0 pulse({cm-lsb/2} {cm+lsb/2} {period} 20p 20p {period-20p} {2*period})
Vlsb_n lsb_n 0 pulse({cm+lsb/2} {cm-lsb/2} {period} 20p 20p {period-20p} {2*period})
Rlsb_p lsb_p vin_p 50
Rlsb_n lsb_n vin_n 50
Xsample_p vin_p dac_p track vdd 0 bootstrap_switch
Xsample_n vin_n dac_n track vdd 0 bootstrap_switch

* DAC nodes: Cs, 16 off injector drains, five comparators in reset and wiring
XCs_p dac_p 0 cap_cmim w=20u l=20u
XCs_n dac_n 0 cap_cmim w=20u l=20u
Cdac_rest_p dac_p 0 230f
Cdac_rest_n dac_n 0 230f
Xdac dac_p dac_n clk outp outn vdd_comparator 0 comparator

* Tiny inputs of alternating sign from 50 ohm, 1 mV down to 1 uV
.param tiny_1=1m tiny_2=100u tiny_3=10u tiny_4=1u
Vtiny_p1 tiny_source_p1 0 pulse({cm-tiny_1/2} {cm+tiny_1/2} {period} 20p 20p {period-20p} {2*period})
Vtiny_n1 tiny_source_n1 0 pulse({cm+tiny_1/2} {cm-tiny_1/2} {period} 20p 20p {period-20p} {2*period})
Vtiny_p2 tiny_source_p2 0 pulse({cm-tiny_2/2} {cm+tiny_2/2} {period} 20p 20p {period-20p} {2*period})
Vtiny_n2 tiny_source_n2 0 pulse({cm+tiny_2/2} {cm-tiny_2/2} {period} 20p 20p {period-20p} {2*period})
Vtiny_p3 tiny_source_p3 0 pulse({cm-tiny_3/2} {cm+tiny_3/2} {period} 20p 20p {period-20p} {2*period})
Vtiny_n3 tiny_source_n3 0 pulse({cm+tiny_3/2} {cm-tiny_3/2} {period} 20p 20p {period-20p} {2*period})
Vtiny_p4 tiny_source_p4 0 pulse({cm-tiny_4/2} {cm+tiny_4/2} {period} 20p 20p {period-20p} {2*period})
Vtiny_n4 tiny_source_n4 0 pulse({cm+tiny_4/2} {cm-tiny_4/2} {period} 20p 20p {period-20p} {2*period})
Rtiny_p1 tiny_source_p1 tiny_p1 50
Rtiny_n1 tiny_source_n1 tiny_n1 50
Rtiny_p2 tiny_source_p2 tiny_p2 50
Rtiny_n2 tiny_source_n2 tiny_n2 50
Rtiny_p3 tiny_source_p3 tiny_p3 50
Rtiny_n3 tiny_source_n3 tiny_n3 50
Rtiny_p4 tiny_source_p4 tiny_p4 50
Rtiny_n4 tiny_source_n4 tiny_n4 50
Xtiny1 tiny_p1 tiny_n1 clk_tiny tiny_outp1 tiny_outn1 vdd 0 comparator
Xtiny2 tiny_p2 tiny_n2 clk_tiny tiny_outp2 tiny_outn2 vdd 0 comparator
Xtiny3 tiny_p3 tiny_n3 clk_tiny tiny_outp3 tiny_outn3 vdd 0 comparator
Xtiny4 tiny_p4 tiny_n4 clk_tiny tiny_outp4 tiny_outn4 vdd 0 comparator

* Input capacitance: 20 mV ramps on inp in reset and after the decision, against an equal comparator at rest
Vcap_ramp cap_ramp 0 pwl(0 {cm} 5.2n {cm} 5.6n {cm+20m} 6.75n {cm+20m} 7.05n {cm})
Vcap_ramp_sense cap_ramp cap_p 0
Vcap_rest_sense cap_rest cap_rest_p 0
Vcap_rest cap_rest 0 {cm}
Vcap_n cap_n 0 {cm-20m}
Xcap cap_p cap_n clk_tiny cap_outp cap_outn vdd 0 comparator
Xcap_rest cap_rest_p cap_n clk_tiny rest_outp rest_outn vdd 0 comparator

* Stage control set inputs (2 um PMOS and 2 um NMOS gates) and wire on every output
.subckt set_load out vdd
XMset_p set out vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMset_n set out 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Cset set 0 2f
Cwire out 0 2f
.ends
Xload_p outp vdd set_load
Xload_n outn vdd set_load
Xload_tiny_p1 tiny_outp1 vdd set_load
Xload_tiny_n1 tiny_outn1 vdd set_load
Xload_tiny_p2 tiny_outp2 vdd set_load
Xload_tiny_n2 tiny_outn2 vdd set_load
Xload_tiny_p3 tiny_outp3 vdd set_load
Xload_tiny_n3 tiny_outn3 vdd set_load
Xload_tiny_p4 tiny_outp4 vdd set_load
Xload_tiny_n4 tiny_outn4 vdd set_load
Xload_cap_p cap_outp vdd set_load
Xload_cap_n cap_outn vdd set_load
Xload_rest_p rest_outp vdd set_load
Xload_rest_n rest_outn vdd set_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk outp outn dac_p dac_n vdd vdd_comparator#branch vcap_ramp_sense#branch vcap_rest_sense#branch
+ tiny_outp1 tiny_outn1 tiny_outp2 tiny_outn2 tiny_outp3 tiny_outn3 tiny_outp4 tiny_outn4
tran 2p 10n 0 5p

* Write the waveforms at 2 ps
linearize clk outp outn dac_p dac_n vdd vdd_comparator#branch vcap_ramp_sense#branch vcap_rest_sense#branch tiny_outp1 tiny_outn1 tiny_outp2 tiny_outn2 tiny_outp3 tiny_outn3 tiny_outp4 tiny_outn4
wrdata delay.txt clk outp outn dac_p dac_n vdd vdd_comparator#branch vcap_ramp_sense#branch vcap_rest_sense#branch tiny_outp1 tiny_outn1 tiny_outp2 tiny_outn2 tiny_outp3 tiny_outn3 tiny_outp4 tiny_outn4
.endc
.end
