Pulse generator width spread, and the packet's slope against the width

* Eight pulse generators fire together, each into its own fire line, so one run gives eight
* widths from their own devices: in the converter each group's cells share one generator, so
* its error is common to the group. Each line carries the MSB line's wire (174 fF) and eight
* cell fire inputs, a 3 um NMOS and 3 um PMOS pair each, as group 4's line does. Then one cell
* fires its bit event twice from a buffered ideal pulse, at the generators' mean width and 20 %
* wider on its line, for the packet's slope against the width; the same cell both times, so its own
* mismatch cancels.
.param cm={vdd-0.2}
.param node_cap=700f
.param width_ref=200p
.param width_wide={1.2*width_ref}

* supplies, VCIC through 10 ohm
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* eight generators on a shared decision and reset, each with its own loaded fire line
.subckt width_unit qp rst fire_p vcic vdd
Xpulse qp 0 0 0 rst fire_p fire_n next_b next select vcic vdd 0 pulse_gen
Cfire_wire fire_p 0 174f
Cfire_wire_n fire_n 0 174f
XMload_p0 load0 fire_p vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_n0 load0 fire_p 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_p1 load1 fire_p vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_n1 load1 fire_p 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_p2 load2 fire_p vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_n2 load2 fire_p 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_p3 load3 fire_p vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_n3 load3 fire_p 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_p4 load4 fire_p vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_n4 load4 fire_p 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_p5 load5 fire_p vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_n5 load5 fire_p 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_p6 load6 fire_p vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_n6 load6 fire_p 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_p7 load7 fire_p vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMload_n7 load7 fire_p 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
Cnext_b next_b 0 15f
Cselect select 0 50f
.ends width_unit
Xunit0 qp rst fire_p0 vcic vdd width_unit
Xunit1 qp rst fire_p1 vcic vdd width_unit
Xunit2 qp rst fire_p2 vcic vdd width_unit
Xunit3 qp rst fire_p3 vcic vdd width_unit
Xunit4 qp rst fire_p4 vcic vdd width_unit
Xunit5 qp rst fire_p5 vcic vdd width_unit
Xunit6 qp rst fire_p6 vcic vdd width_unit
Xunit7 qp rst fire_p7 vcic vdd width_unit

* one cell on its own node, its bit input from an ideal pulse through a driver like the
* generator's output stage (48 um / 20 um), on a line loaded as above
Vin input_source 0 {cm}
Rin input_source input 50
Xsample_p input dac_p track vdd 0 bootstrap_switch
Cnode dac_p 0 {node_cap}
Xsample_n input dac_n track vdd 0 bootstrap_switch
XCs_n dac_n 0 cap_cmim w=18.2u l=18.2u
.ic v(dac_p)={cm} v(dac_n)={cm}
Xcell dac_p dac_n 0 0 fire_ideal 0 sel vcic vdd 0 cic_cell
Cideal_wire fire_ideal 0 174f
XMiload_p0 iload0 fire_ideal vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_n0 iload0 fire_ideal 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_p1 iload1 fire_ideal vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_n1 iload1 fire_ideal 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_p2 iload2 fire_ideal vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_n2 iload2 fire_ideal 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_p3 iload3 fire_ideal vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_n3 iload3 fire_ideal 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_p4 iload4 fire_ideal vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_n4 iload4 fire_ideal 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_p5 iload5 fire_ideal vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_n5 iload5 fire_ideal 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_p6 iload6 fire_ideal vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMiload_n6 iload6 fire_ideal 0 0 sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMideal1_p ideal_mid ideal_in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMideal1_n ideal_mid ideal_in 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMideal2_p ideal_b ideal_mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=2.28p ad=3.48p ps=12.76u pd=25.16u
XMideal2_n ideal_b ideal_mid 0 0 sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMideal3_p fire_ideal ideal_b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.32p ad=11.52p ps=63.44u pd=75.84u
XMideal3_n fire_ideal ideal_b 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=4.8p ad=5.8p ps=31.92u pd=42.32u

* controls, 50 ohm and 50 ps edges; the generators fire at 1.95 ns, the cell at 2.95 ns at
* width_ref and, after a second track phase, at 5.95 ns 20 % wider
Vtrack track_source 0 pwl(0 0 20p 0 70p {vdd} 700p {vdd} 750p 0 3900p 0 3950p {vdd} 4600p {vdd} 4650p 0)
Vrst rst_source 0 pwl(0 {vdd} 1100p {vdd} 1150p 0)
Vqp qp_source 0 pwl(0 0 1900p 0 1950p {vdd})
* three inverters, so the source idles high and pulses low
Videal ideal_in 0 pwl(0 {vdd} 2900p {vdd} 2950p 0 {2950p+width_ref} 0 {3000p+width_ref} {vdd}
+ 5900p {vdd} 5950p 0 {5950p+width_wide} 0 {6000p+width_wide} {vdd})
Vsel sel 0 {vdd}
Rtrack track_source track_in 50
Rrst rst_source rst_in 50
Rqp qp_source qp_in 50

* buffers
XMtrack1_p track_mid track_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMtrack1_n track_mid track_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMtrack2_p track track_mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.74p ad=1.16p ps=12.58u pd=8.58u
XMtrack2_n track track_mid 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMrst1_p rst_mid rst_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrst1_n rst_mid rst_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrst2_p rst rst_mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMrst2_n rst rst_mid 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* the decision line drives eight generators' comparator-output inputs, which start the pulse
XMqp1_p qp_mid qp_in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMqp1_n qp_mid qp_in 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMqp2_p qp qp_mid vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.96p ad=5.8p ps=50.3u pd=42.3u
XMqp2_n qp qp_mid 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.16p ps=12.58u pd=8.58u

.control
set num_threads=1
save dac_p vdd fire_ideal fire_p0 fire_p1 fire_p2 fire_p3 fire_p4 fire_p5 fire_p6 fire_p7
let pass = 0
while pass < 2
  tran 5p 7500p
  let half = v(vdd)[0]/2

  * width of each generator's pulse on its fire line, at half of VDD
  let width_sum = 0
  let unit = 0
  while unit < 8
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(fire_p$&unit)=$&half rise=1
    meas tran t_fall when v(fire_p$&unit)=$&half fall=1
    if t_rise < 0 or t_fall < t_rise
      echo "error: no pulse on the fire line of generator $&unit"
      quit 1
    end
    let width = 1e12*(t_fall - t_rise)
    let width_sum = width_sum + width
    if pass = 1
      echo "figure: pulse_width_ps_$&unit = $&width"
    end
    let unit = unit + 1
  end
  let width_mean = width_sum/8
  if pass = 0
    * fire the cell at the generators' mean width on its line in the second pass: the buffer
    * widens the source's pulse, so take that off
    let line_rise = -1
    let line_fall = -1
    meas tran line_rise when v(fire_ideal)=$&half rise=1
    meas tran line_fall when v(fire_ideal)=$&half fall=1
    if line_rise < 0 or line_fall < line_rise
      echo "error: no ideal pulse on the cell's fire line"
      quit 1
    end
    let widening = (line_fall - line_rise) - 200e-12
    let width_value = width_mean*1e-12 - widening
    let wide_value = 1.2*width_mean*1e-12 - widening
    alterparam width_ref = $&width_value
    alterparam width_wide = $&wide_value
    reset
  end
  let pass = pass + 1
end

* the cell's two packets and the two widths on its line
meas tran s1_before find v(dac_p) at=2900p
meas tran s1_after find v(dac_p) at=3850p
meas tran s2_before find v(dac_p) at=5900p
meas tran s2_after find v(dac_p) at=6900p
meas tran w1_rise when v(fire_ideal)=$&half rise=1
meas tran w1_fall when v(fire_ideal)=$&half fall=1
meas tran w2_rise when v(fire_ideal)=$&half rise=2
meas tran w2_fall when v(fire_ideal)=$&half fall=2
let step_ref = 1000*(s1_before - s1_after)
let step_wide = 1000*(s2_before - s2_after)
let line_ref = 1e12*(w1_fall - w1_rise)
let line_wide = 1e12*(w2_fall - w2_rise)
echo "figure: step_ref_mv = $&step_ref"
echo "figure: step_wide_mv = $&step_wide"
echo "figure: line_ref_ps = $&line_ref"
echo "figure: line_wide_ps = $&line_wide"
.endc
.end
