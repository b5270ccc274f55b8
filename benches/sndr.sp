MOUFLON-SAR SNDR at 31/64 of the clock, -1 dBFS
.include $ROOT/cells/cic_array.spice
.include $ROOT/cells/mouflon_adc.spice

.param fclk=100e6
.param duty=0.5
.param fin={31/64*fclk}
.param cm={vdd-0.2}
.param diff_dc=0.05
.param amp=0

* step limit and tolerances, varied by the solver comparison (make solver-table)
* KLU gives the same full scale as Sparse 1.3 to six digits over the first 31 ns at tt, in about
* 0.84 of the time.
.param tstep=20p
.param solver_reltol=1e-3
.param solver_chgtol=1e-14
.param solver_klu=1
.csparam tstep={tstep}
.csparam solver_reltol={solver_reltol}
.csparam solver_chgtol={solver_chgtol}
.csparam solver_klu={solver_klu}

* supplies, VCIC through 10 ohm; each block's VDD from its own source, for power by block
* (vdd itself feeds only the level references of the deck)
Vdd vdd 0 {vdd}
Vdd_sample vdd_sample 0 {vdd}
Vdd_comp vdd_comp 0 {vdd}
Vdd_stage vdd_stage 0 {vdd}
Vdd_pulse vdd_pulse 0 {vdd}
Vdd_clock vdd_clock 0 {vdd}
Vdd_array vdd_array 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* clock through 50 ohm, 100 ps edges, first rising edge at 1 ns
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p {duty/fclk-100p} {1/fclk})
Rclk clk_source clk 50

* differential input through 50 ohm per side
Vinp inp_source 0 sin({cm+diff_dc/2} {amp/2} {fin})
Vinn inn_source 0 sin({cm-diff_dc/2} {-amp/2} {fin})
Rinp inp_source vinp 50
Rinn inn_source vinn 50

Xadc vinp vinn clk vcic d5 d4 d3 d2 d1 d0 dec5 dec4 dec3 dec2 dec1 dec0
+ vdd_sample vdd_comp vdd_stage vdd_pulse vdd_clock vdd_array 0 mouflon_core

* output register inputs, estimated
Cd5 d5 0 3f
Cd4 d4 0 3f
Cd3 d3 0 3f
Cd2 d2 0 3f
Cd1 d1 0 3f
Cd0 d0 0 3f
Cdec5 dec5 0 3f
Cdec4 dec4 0 3f
Cdec3 dec3 0 3f
Cdec2 dec2 0 3f
Cdec1 dec1 0 3f
Cdec0 dec0 0 3f

* The output register runs after this deck, in the post script, on the waveforms recorded at
* its pins (benches/sndr_register.sp).

.control
set num_threads=1
option reltol=$&solver_reltol chgtol=$&solver_chgtol
if solver_klu > 0
  option klu
end
rusage time
save v(vdd) v(clk) v(xadc.dac_p) v(xadc.dac_n) v(xadc.track) v(xadc.sel5) v(xadc.sel4)
save v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dec5) v(dec4) v(dec3) v(dec2) v(dec1) v(dec0)
save v(xadc.qp5) v(xadc.qp4) v(xadc.qp3) v(xadc.qp2) v(xadc.qp1) v(xadc.qp0)
save v(xadc.valid5) v(xadc.valid4) v(xadc.valid3) v(xadc.valid2) v(xadc.valid1) v(xadc.valid0)
save v(xadc.clk5) v(xadc.clk4) v(xadc.clk3) v(xadc.clk2) v(xadc.clk1) v(xadc.clk0)
save i(vdd_sample) i(vdd_comp) i(vdd_stage) i(vdd_pulse) i(vdd_clock) i(vdd_array) i(vcic) v(vcic_source)

* measure the full scale from the MSB event of the third conversion, up to comparator 4's start
tran $&tstep 31n
let half = v(vdd)[0]/2
let vd = v(xadc.dac_p) - v(xadc.dac_n)
let t_before = -1
let t_after = -1
meas tran t_before when v(xadc.sel5)=$&half rise=3
meas tran t_after when v(xadc.clk4)=$&half rise=1 from=$&t_before
if t_before < 0 or t_after < 0
  echo "error: no MSB event in the full-scale run"
  quit 1
end
meas tran vd_before find vd at=$&t_before
meas tran vd_after find vd at=$&t_after
let fs = 4*abs(vd_before - vd_after)
let fs_vpp = fs
echo "full_scale_vpp = $&fs_vpp"
let amp_value = fs_vpp/2*10^(-1/20)
let dc_value = 0
alterparam amp = $&amp_value
alterparam diff_dc = $&dc_value
reset

* reset drops the options and the saved vectors, so set them again
option reltol=$&solver_reltol chgtol=$&solver_chgtol
if solver_klu > 0
  option klu
end
save v(vdd) v(clk) v(xadc.dac_p) v(xadc.dac_n) v(xadc.track) v(xadc.sel5) v(xadc.sel4)
save v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dec5) v(dec4) v(dec3) v(dec2) v(dec1) v(dec0)
save v(xadc.qp5) v(xadc.qp4) v(xadc.qp3) v(xadc.qp2) v(xadc.qp1) v(xadc.qp0)
save v(xadc.valid5) v(xadc.valid4) v(xadc.valid3) v(xadc.valid2) v(xadc.valid1) v(xadc.valid0)
save v(xadc.clk5) v(xadc.clk4) v(xadc.clk3) v(xadc.clk2) v(xadc.clk1) v(xadc.clk0)
save i(vdd_sample) i(vdd_comp) i(vdd_stage) i(vdd_pulse) i(vdd_clock) i(vdd_array) i(vcic) v(vcic_source)

* 4 lead-in and 64 coherent conversions
tran $&tstep 691n
let half = v(vdd)[0]/2
let period = 10n
shell rm -f capture.txt decision.txt cm.txt sample.txt register_inputs.txt
echo "# time d5 d4 d3 d2 d1 d0 dec5 dec4 dec3 dec2 dec1 dec0" > capture.txt
echo "# time qp5 qp4 qp3 qp2 qp1 qp0 valid5 valid4 valid3 valid2 valid1 valid0" > decision.txt
echo "# conversion cm5 cm4 cm3 cm2 cm1 cm0" > cm.txt
let dac_cm = (v(xadc.dac_p) + v(xadc.dac_n))/2
* sampling instant of the first scored conversion, for the model's record
let t_sample = -1
meas tran t_sample when v(xadc.track)=$&half fall=1 from=41n
if t_sample < 41n
  echo "error: TRACK does not fall after the fifth clock edge"
  quit 1
end
echo "# time" > sample.txt
echo "$&t_sample" >> sample.txt

let k = 4
while k < 68
  let t_clk = 1n + k*period
  let t_read = t_clk + period - 0.3n

  * captured outputs of conversion k, read just before the next edge
  meas tran o5 find v(d5) at=$&t_read
  meas tran o4 find v(d4) at=$&t_read
  meas tran o3 find v(d3) at=$&t_read
  meas tran o2 find v(d2) at=$&t_read
  meas tran o1 find v(d1) at=$&t_read
  meas tran o0 find v(d0) at=$&t_read
  meas tran e5 find v(dec5) at=$&t_read
  meas tran e4 find v(dec4) at=$&t_read
  meas tran e3 find v(dec3) at=$&t_read
  meas tran e2 find v(dec2) at=$&t_read
  meas tran e1 find v(dec1) at=$&t_read
  meas tran e0 find v(dec0) at=$&t_read
  echo "$&t_read $&o5 $&o4 $&o3 $&o2 $&o1 $&o0 $&e5 $&e4 $&e3 $&e2 $&e1 $&e0" >> capture.txt

  * decisions held in the stages when track rises, within this conversion's period
  let t_next = t_clk + period
  let t_track = -1
  meas tran t_track when v(xadc.track)=$&half rise=1 from=$&t_clk to=$&t_next
  if t_track < t_clk
    echo "error: no end of conversion after $&t_clk"
    quit 1
  end
  meas tran q5 find v(xadc.qp5) at=$&t_track
  meas tran q4 find v(xadc.qp4) at=$&t_track
  meas tran q3 find v(xadc.qp3) at=$&t_track
  meas tran q2 find v(xadc.qp2) at=$&t_track
  meas tran q1 find v(xadc.qp1) at=$&t_track
  meas tran q0 find v(xadc.qp0) at=$&t_track
  meas tran v5 find v(xadc.valid5) at=$&t_track
  meas tran v4 find v(xadc.valid4) at=$&t_track
  meas tran v3 find v(xadc.valid3) at=$&t_track
  meas tran v2 find v(xadc.valid2) at=$&t_track
  meas tran v1 find v(xadc.valid1) at=$&t_track
  meas tran v0 find v(xadc.valid0) at=$&t_track
  echo "$&t_track $&q5 $&q4 $&q3 $&q2 $&q1 $&q0 $&v5 $&v4 $&v3 $&v2 $&v1 $&v0" >> decision.txt

  * DAC common mode at each comparator's start, searched only up to this conversion's end
  let m5 = -1
  let m4 = -1
  let m3 = -1
  let m2 = -1
  let m1 = -1
  let m0 = -1
  meas tran m5 find dac_cm when v(xadc.clk5)=$&half rise=1 from=$&t_clk to=$&t_track
  meas tran m4 find dac_cm when v(xadc.clk4)=$&half rise=1 from=$&t_clk to=$&t_track
  meas tran m3 find dac_cm when v(xadc.clk3)=$&half rise=1 from=$&t_clk to=$&t_track
  meas tran m2 find dac_cm when v(xadc.clk2)=$&half rise=1 from=$&t_clk to=$&t_track
  meas tran m1 find dac_cm when v(xadc.clk1)=$&half rise=1 from=$&t_clk to=$&t_track
  meas tran m0 find dac_cm when v(xadc.clk0)=$&half rise=1 from=$&t_clk to=$&t_track
  echo "$&k $&m5 $&m4 $&m3 $&m2 $&m1 $&m0" >> cm.txt
  let k = k + 1
end

* the output register's inputs for its replay
set wr_singlescale
wrdata register_inputs.txt v(clk) v(dec5) v(dec4) v(dec3) v(dec2) v(dec1) v(dec0) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

* power over the 64 conversions: each block's VDD, their sum, VCIC, and the total
meas tran i_sample avg i(vdd_sample) from=41n to=681n
meas tran i_comp avg i(vdd_comp) from=41n to=681n
meas tran i_stage avg i(vdd_stage) from=41n to=681n
meas tran i_pulse avg i(vdd_pulse) from=41n to=681n
meas tran i_clock avg i(vdd_clock) from=41n to=681n
meas tran i_array avg i(vdd_array) from=41n to=681n
meas tran i_vcic avg i(vcic) from=41n to=681n
let p_sample_value = -1e3*i_sample*v(vdd)[0]
let p_comp_value = -1e3*i_comp*v(vdd)[0]
let p_stage_value = -1e3*i_stage*v(vdd)[0]
let p_pulse_value = -1e3*i_pulse*v(vdd)[0]
let p_clock_value = -1e3*i_clock*v(vdd)[0]
let p_array_value = -1e3*i_array*v(vdd)[0]
let p_vdd_value = p_sample_value + p_comp_value + p_stage_value + p_pulse_value + p_clock_value + p_array_value
let p_vcic_value = -1e3*i_vcic*v(vcic_source)[0]
let p_mw_value = p_vdd_value + p_vcic_value
echo "power_sampler_mw = $&p_sample_value"
echo "power_comparators_mw = $&p_comp_value"
echo "power_stage_controls_mw = $&p_stage_value"
echo "power_pulse_generators_mw = $&p_pulse_value"
echo "power_clock_gen_mw = $&p_clock_value"
echo "power_array_mw = $&p_array_value"
echo "power_vdd_mw = $&p_vdd_value"
echo "power_vcic_mw = $&p_vcic_value"
echo "power_mw = $&p_mw_value"
rusage time
.endc
.end
