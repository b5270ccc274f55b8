CIC array MSB-event steps on dac_p and dac_n

* supplies, VCIC through 10 ohm
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* array alone, every cell at its MSB event (all select lines low)
Xarray dac_p dac_n fire_p5 fire_n5 0 0 0 0 0 0 0 0 0 0 0 0 vcic vdd 0 cic_array

* both DAC nodes start at the input common mode and float
.ic v(dac_p)={vdd-0.2} v(dac_n)={vdd-0.2}

* MSB events from the real pulse generator, its decision and clear inputs through 50 ohm, 50 ps
* edges and the stage control's buffers. P fires at 0.5 and 6.5 ns, N at 2.5 and 4.5 ns, so each
* node takes one packet at the common mode and one a step lower, in mirrored order.
.include $ROOT/cells/pulse_gen.spice
Xpulse qp qn 0 0 rst fire_p5 fire_n5 next_b next select vcic vdd 0 pulse_gen
Cload_next_b next_b 0 5f
Cload_next next 0 5f
Cload_select select 0 20f
Vqp qp_source 0 pwl(0 0 450p 0 500p {vdd} 1300p {vdd} 1350p 0 6450p 0 6500p {vdd} 7300p {vdd} 7350p 0)
Vqn qn_source 0 pwl(0 0 2450p 0 2500p {vdd} 3300p {vdd} 3350p 0 4450p 0 4500p {vdd} 5300p {vdd} 5350p 0)
Vrst rst_source 0 pwl(0 {vdd} 350p {vdd} 400p 0 1400p 0 1450p {vdd} 2350p {vdd} 2400p 0 3400p 0 3450p {vdd}
+ 4350p {vdd} 4400p 0 5400p 0 5450p {vdd} 6350p {vdd} 6400p 0 7400p 0 7450p {vdd})
Rqp qp_source qp_in 50
Rqn qn_source qn_in 50
Rrst rst_source rst_in 50
XMrst1_p rst_mid rst_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrst1_n rst_mid rst_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrst2_p rst rst_mid vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrst2_n rst rst_mid 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMqp1_p qp_mid qp_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqp1_n qp_mid qp_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMqp2_p qp qp_mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u      ; the stage control's qp inverter
XMqp2_n qp qp_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMqn1_p qn_mid qn_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqn1_n qn_mid qn_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMqn2_p qn qn_mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u      ; the stage control's qn inverter
XMqn2_n qn qn_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u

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
