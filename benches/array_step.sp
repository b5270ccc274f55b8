CIC array MSB-event steps on dac_p and dac_n

* supplies, VCIC through 10 ohm
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* array alone, every cell at its MSB event (all select lines low)
Xarray dac_p dac_n fire_p5 fire_n5 0 0 0 0 0 0 0 0 0 0 0 0 vcic vdd 0 cic_array

* both DAC nodes start at the input common mode and float
.ic v(dac_p)={vdd-0.2} v(dac_n)={vdd-0.2}

* fire pulses, 50 ohm and 50 ps edges into the pulse generator's output buffers
* P fires at 0.5 and 6.5 ns, N at 2.5 and 4.5 ns, so each node takes one packet at the common mode
* and one a step lower, in mirrored order.
Vfire_p fire_p_source 0 pwl(0 0 500p 0 550p {vdd} 800p {vdd} 850p 0 6500p 0 6550p {vdd} 6800p {vdd} 6850p 0)
Vfire_n fire_n_source 0 pwl(0 0 2500p 0 2550p {vdd} 2800p {vdd} 2850p 0 4500p 0 4550p {vdd} 4800p {vdd} 4850p 0)
Rfire_p fire_p_source fire_p_in 50
Rfire_n fire_n_source fire_n_in 50

* buffers as in the pulse generator: an inverting gate, then the 12 um / 6 um line driver
XMbuffer_p1 fire_p_b fire_p_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMbuffer_n1 fire_p_b fire_p_in 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMbuffer_p2 fire_p5 fire_p_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=2.28p ad=1.74p ps=17.16u pd=12.58u
XMbuffer_n2 fire_p5 fire_p_b 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=0.87p ps=9.16u pd=6.58u
XMbuffer_p3 fire_n_b fire_n_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMbuffer_n3 fire_n_b fire_n_in 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMbuffer_p4 fire_n5 fire_n_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=2.28p ad=1.74p ps=17.16u pd=12.58u
XMbuffer_n4 fire_n5 fire_n_b 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=0.87p ps=9.16u pd=6.58u

.control
set num_threads=1
save dac_p dac_n fire_p5 fire_n5
tran 10p 8400p

* packets at the common mode
meas tran p_start find v(dac_p) at=450p
meas tran p_end find v(dac_p) at=2400p
meas tran n_start find v(dac_n) at=2450p
meas tran n_end find v(dac_n) at=4400p

* packets one MSB step lower
meas tran n_start_low find v(dac_n) at=4450p
meas tran n_end_low find v(dac_n) at=6400p
meas tran p_start_low find v(dac_p) at=6450p
meas tran p_end_low find v(dac_p) at=8350p

* fire line width at 0.54 V
meas tran fire_rise when v(fire_p5)=0.54 rise=1
meas tran fire_fall when v(fire_p5)=0.54 fall=1

let step_p = (p_start - p_end + p_start_low - p_end_low) * 500
let step_n = (n_start - n_end + n_start_low - n_end_low) * 500
let imbalance = 200 * abs(step_p - step_n) / (step_p + step_n)
let width = (fire_fall - fire_rise) * 1e12
echo "step_p_mv = $&step_p"
echo "step_n_mv = $&step_n"
echo "step_imbalance_pct = $&imbalance"
echo "fire_width_ps = $&width"
.endc
.end
