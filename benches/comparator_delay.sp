comparator decision delay

* Supplies and clock
Vdd vdd 0 {vdd}
Vdd_large vdd_large 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 500p 100p 100p 900p 2n)
Rclock clock_source clk 50

* Inputs that change sign every clock period
.param cm={vdd-0.2-cm_drop}
Vlarge_p large_p_source 0 pulse({cm-2.35m} {cm+2.35m} 1.5n 20p 20p 1.98n 4n)
Vlarge_n large_n_source 0 pulse({cm+2.35m} {cm-2.35m} 1.5n 20p 20p 1.98n 4n)
Vsmall_p small_p_source 0 pulse({cm-0.25m} {cm+0.25m} 1.5n 20p 20p 1.98n 4n)
Vsmall_n small_n_source 0 pulse({cm+0.25m} {cm-0.25m} 1.5n 20p 20p 1.98n 4n)
Rlarge_p large_p_source large_p 50
Rlarge_n large_n_source large_n 50
Rsmall_p small_p_source small_p 50
Rsmall_n small_n_source small_n 50

* Comparators at 4.7 mV and 0.5 mV
Xlarge large_p large_n clk large_outp large_outn vdd_large 0 comparator
Xsmall small_p small_n clk small_outp small_outn vdd 0 comparator

* Comparator on floating DAC nodes of 450 fF, set only through 1 Gohm
Vset_p set_p 0 {cm+2.35m}
Vset_n set_n 0 {cm-2.35m}
Rset_p set_p dac_p 1g
Rset_n set_n dac_n 1g
Cdac_p dac_p 0 450f
Cdac_n dac_n 0 450f
Xfloat dac_p dac_n clk float_outp float_outn vdd 0 comparator

* Next-stage load, estimated: one latch set input (2 fF) and wire (2 fF)
Clarge_p large_outp 0 4f
Clarge_n large_outn 0 4f
Csmall_p small_outp 0 4f
Csmall_n small_outn 0 4f
Cfloat_p float_outp 0 4f
Cfloat_n float_outn 0 4f

.control
set num_threads=1
save vdd clk large_outp large_outn small_outp small_outn vdd_large#branch dac_p dac_n
tran 1p 6.5n
let half = v(vdd)[0]/2

* Time both polarities after one settling cycle
meas tran tlarge_p trig v(clk) val=$&half rise=2 targ v(large_outp) val=$&half rise=1
meas tran tlarge_n trig v(clk) val=$&half rise=3 targ v(large_outn) val=$&half rise=2
meas tran tsmall_p trig v(clk) val=$&half rise=2 targ v(small_outp) val=$&half rise=1
meas tran tsmall_n trig v(clk) val=$&half rise=3 targ v(small_outn) val=$&half rise=2
let delay_large = 1e12*max(tlarge_p, tlarge_n)
let delay_small = 1e12*max(tsmall_p, tsmall_n)
echo "delay_ps = $&delay_large"
echo "delay_small_ps = $&delay_small"

* Take the supply charge of one full clock cycle at 4.7 mV
meas tran cycle_charge integ vdd_large#branch from=2.5n to=4.5n
let energy = -1e15*cycle_charge*v(vdd)[0]
echo "energy_fj = $&energy"

* Read the floating nodes at the end of reset, after the decision and after the next reset
meas tran before_p find v(dac_p) at=2.45n
meas tran before_n find v(dac_n) at=2.45n
meas tran decided_p find v(dac_p) at=3.45n
meas tran decided_n find v(dac_n) at=3.45n
meas tran after_p find v(dac_p) at=4.45n
meas tran after_n find v(dac_n) at=4.45n
let kick_cm = 500*((decided_p + decided_n) - (before_p + before_n))
let kick_diff = 1000*((decided_p - decided_n) - (before_p - before_n))
let residual_cm = 500*((after_p + after_n) - (before_p + before_n))
let residual_diff = 1000*((after_p - after_n) - (before_p - before_n))
echo "kick_cm_mv = $&kick_cm"
echo "kick_diff_mv = $&kick_diff"
echo "residual_cm_mv = $&residual_cm"
echo "residual_diff_mv = $&residual_diff"
.endc
.end
