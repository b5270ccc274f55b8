CIC charge from the unselected DAC node, decision toggling every conversion
.include $ROOT/cells/cic_array.spice

* supplies, VCIC through 10 ohm
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* both DAC nodes tracked to the common mode by the real samplers
Vin input_source 0 {vdd-0.2}
Rin input_source input 50
Xsample_p input dac_p track vdd 0 bootstrap_switch
Xsample_n input dac_n track vdd 0 bootstrap_switch
.ic v(dac_p)={vdd-0.2} v(dac_n)={vdd-0.2}

* comparator input load, estimated as linear capacitance to ground
* Real comparators in reset couple the two DAC nodes through their floating tails, which
* would hide the CIC's own share in this measurement.
Ccomp_p dac_p 0 150f
Ccomp_n dac_n 0 150f

* stage 5 and its pulse generator fire the MSB event into all 16 cells
Xstage outp outn start_b5 rst capture qp qn valid clk_comp d dec vdd 0 stage_ctrl
Xpulse outp outn qp qn rst fire_p fire_n next_b next sel4 vcic vdd 0 pulse_gen
Cload_next_b next_b 0 15f
Cload_next next 0 3f
Xarray dac_p dac_n fire_p fire_n 0 0 0 0 0 0 0 0 sel4 0 0 0 vcic vdd 0 cic_array
Cload_clk clk_comp 0 30f
Cload_d d 0 3f
Cload_dec dec 0 3f

* bench controls, 50 ohm and 50 ps edges, one conversion every 4 ns
* Between conversions TRACK is high for 1.5 ns, the shortest track time allowed, and rst
* rises 0.8 ns after TRACK and falls 0.2 ns after it, as the clock generator's capture pulse
* and clear do at slow_cold. That leaves the stage 0.9 ns of reset, less than the 2.2 ns that
* the converter gives at 50 % duty.
* The decision alternates: outp in conversions 1 and 3, outn in 2 and 4. Conversion 5 has
* no decision and gives the leakage droop of both nodes, which is taken off the others.
Vtrack track_source 0 pwl(0 0 20p 0 70p {vdd} 1000p {vdd} 1050p 0 3500p 0 3550p {vdd} 5000p {vdd} 5050p 0 7500p 0 7550p {vdd} 9000p {vdd} 9050p 0 11500p 0 11550p {vdd} 13000p {vdd} 13050p 0 15500p 0 15550p {vdd} 17000p {vdd} 17050p 0)
Vrst rst_source 0 pwl(0 {vdd} 1100p {vdd} 1150p 0 4300p 0 4350p {vdd} 5200p {vdd} 5250p 0 8300p 0 8350p {vdd} 9200p {vdd} 9250p 0 12300p 0 12350p {vdd} 13200p {vdd} 13250p 0 16300p 0 16350p {vdd} 17200p {vdd} 17250p 0)
Vsel sel_source 0 pwl(0 0 1200p 0 1250p {vdd} 3550p {vdd} 3600p 0 5300p 0 5350p {vdd} 7550p {vdd} 7600p 0 9300p 0 9350p {vdd} 11550p {vdd} 11600p 0 13300p 0 13350p {vdd} 15550p {vdd} 15600p 0 17300p 0 17350p {vdd})
Vcapture capture_source 0 0
Voutp outp_source 0 pwl(0 0 1400p 0 1450p {vdd} 1600p {vdd} 1650p 0 9400p 0 9450p {vdd} 9600p {vdd} 9650p 0)
Voutn outn_source 0 pwl(0 0 5400p 0 5450p {vdd} 5600p {vdd} 5650p 0 13400p 0 13450p {vdd} 13600p {vdd} 13650p 0)
Rtrack track_source track 50
Rrst rst_source rst 50
Rsel sel_source sel5 50
Rcapture capture_source capture 50
Routp outp_source outp 50
Routn outn_source outn 50
Ctrack track 0 40f

* start of comparator 5, active low as the clock generator gives it
XMstart_p start_b5 sel5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMstart_n start_b5 sel5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

.control
set num_threads=1
save dac_p dac_n
tran 20p 20n

* leakage droop of both nodes in a conversion without a decision
meas tran droop_p_before find v(dac_p) at=17.3n
meas tran droop_p_after find v(dac_p) at=19.4n
meas tran droop_n_before find v(dac_n) at=17.3n
meas tran droop_n_after find v(dac_n) at=19.4n
let droop_p = droop_p_before - droop_p_after
let droop_n = droop_n_before - droop_n_after
echo "leakage droop: dac_p $&droop_p V, dac_n $&droop_n V"

* each conversion: the selected node drops by a packet, the other must not move
let worst = 0
let k = 0
while k < 4
  let t_before = 1.3n + k*4n
  let t_after = 3.4n + k*4n
  let p_before = -1
  let p_after = -1
  meas tran p_before find v(dac_p) at=$&t_before
  meas tran p_after find v(dac_p) at=$&t_after
  meas tran n_before find v(dac_n) at=$&t_before
  meas tran n_after find v(dac_n) at=$&t_after
  if p_before < 0 or p_after < 0
    echo "error: DAC node not read in conversion $&k"
    quit 1
  end
  let drop_p = p_before - p_after - droop_p
  let drop_n = n_before - n_after - droop_n
  if abs(drop_p) > abs(drop_n)
    let share = 100*abs(drop_n)/abs(drop_p)
  else
    let share = 100*abs(drop_p)/abs(drop_n)
  end
  echo "conversion $&k: dac_p drop $&drop_p V, dac_n drop $&drop_n V, unselected $&share %"
  if share > worst
    let worst = share
  end
  let k = k + 1
end
echo "unselected_share_pct = $&worst"
.endc
.end
