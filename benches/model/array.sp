CIC array events at four DAC levels and DAC node capacitance

* levels below the input common mode and timing of one conversion
.param cm={vdd-0.2}
.param drop1=0.15 drop2=0.25 drop3=0.35
.param charge=50f
.csparam charge={charge}

* supplies, VCIC through 10 ohm
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* one input for both samplers through 50 ohm, set to each level before its track phase
Vin input_source 0 pwl(0 {cm} 3950p {cm} 4000p {cm-drop1} 7950p {cm-drop1} 8000p {cm-drop2}
+ 11950p {cm-drop2} 12000p {cm-drop3} 15950p {cm-drop3} 16000p {cm})
Rin input_source input 50
Xsample_p input dac_p track vdd 0 bootstrap_switch
Xsample_n input dac_n track vdd 0 bootstrap_switch
.ic v(dac_p)={cm} v(dac_n)={cm}

* six comparators held in reset, each output with the stage control's set load
Xcomp0 dac_p dac_n 0 outp0 outn0 vdd 0 comparator
Xcomp1 dac_p dac_n 0 outp1 outn1 vdd 0 comparator
Xcomp2 dac_p dac_n 0 outp2 outn2 vdd 0 comparator
Xcomp3 dac_p dac_n 0 outp3 outn3 vdd 0 comparator
Xcomp4 dac_p dac_n 0 outp4 outn4 vdd 0 comparator
Xcomp5 dac_p dac_n 0 outp5 outn5 vdd 0 comparator
Cout_p0 outp0 0 5f
Cout_n0 outn0 0 5f
Cout_p1 outp1 0 5f
Cout_n1 outn1 0 5f
Cout_p2 outp2 0 5f
Cout_n2 outn2 0 5f
Cout_p3 outp3 0 5f
Cout_n3 outn3 0 5f
Cout_p4 outp4 0 5f
Cout_n4 outn4 0 5f
Cout_p5 outp5 0 5f
Cout_n5 outn5 0 5f

* array with the pulse generators of stages 5 and 4, as in the converter
Xarray dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 0 0 0 0 0 0 sel_cells4 0 0 0 vcic vdd 0 cic_array
Xpulse5 0 qn5 0 0 rst fire_p5 fire_n5 next_b4 sel4 sel_cells4 vcic vdd 0 pulse_gen
Xpulse4 qp4 0 0 0 rst fire_p4 fire_n4 next_b3 sel3 sel_cells3 vcic vdd 0 pulse_gen
Cnext_b4 next_b4 0 15f
Cnext_b3 next_b3 0 15f

* known charge into dac_p in the last hold phase, for its capacitance
Icharge 0 dac_p pwl(0 0 17500p 0 17550p {charge/100p} 17600p {charge/100p} 17650p 0)

* controls, 50 ohm and 50 ps edges into two-inverter buffers, one conversion every 4 ns
* Each conversion tracks the level, fires the MSB event on dac_n, which selects group 4, and
* then group 4's bit event on dac_p, both from the same level.
Vtrack track_source 0 pwl(0 0 20p 0 70p {vdd} 1000p {vdd} 1050p 0
+ 4000p 0 4050p {vdd} 5000p {vdd} 5050p 0 8000p 0 8050p {vdd} 9000p {vdd} 9050p 0
+ 12000p 0 12050p {vdd} 13000p {vdd} 13050p 0 16000p 0 16050p {vdd} 17000p {vdd} 17050p 0)
Vrst rst_source 0 pwl(0 {vdd} 1100p {vdd} 1150p 0 3600p 0 3650p {vdd}
+ 5100p {vdd} 5150p 0 7600p 0 7650p {vdd} 9100p {vdd} 9150p 0 11600p 0 11650p {vdd}
+ 13100p {vdd} 13150p 0 15600p 0 15650p {vdd})
Vqn5 qn5_source 0 pwl(0 0 1400p 0 1450p {vdd} 3600p {vdd} 3650p 0
+ 5400p 0 5450p {vdd} 7600p {vdd} 7650p 0 9400p 0 9450p {vdd} 11600p {vdd} 11650p 0
+ 13400p 0 13450p {vdd} 15600p {vdd} 15650p 0)
Vqp4 qp4_source 0 pwl(0 0 2400p 0 2450p {vdd} 3600p {vdd} 3650p 0
+ 6400p 0 6450p {vdd} 7600p {vdd} 7650p 0 10400p 0 10450p {vdd} 11600p {vdd} 11650p 0
+ 14400p 0 14450p {vdd} 15600p {vdd} 15650p 0)
Rtrack track_source track_in 50
Rrst rst_source rst_in 50
Rqn5 qn5_source qn5_in 50
Rqp4 qp4_source qp4_in 50

* buffers
XMtrack1_p track_mid track_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMtrack1_n track_mid track_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMtrack2_p track track_mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.74p ad=1.16p ps=12.58u pd=8.58u
XMtrack2_n track track_mid 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMrst1_p rst_mid rst_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrst1_n rst_mid rst_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrst2_p rst rst_mid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrst2_n rst rst_mid 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqn5_1p qn5_mid qn5_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqn5_1n qn5_mid qn5_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMqn5_2p qn5 qn5_mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMqn5_2n qn5 qn5_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMqp4_1p qp4_mid qp4_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqp4_1n qp4_mid qp4_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMqp4_2p qp4 qp4_mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMqp4_2n qp4 qp4_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u

.control
set num_threads=1
save dac_p dac_n sel_cells4 fire_n5 fire_p4 vdd
tran 10p 18000p
let half = v(vdd)[0]/2

* MSB event on dac_n and group 4's bit event on dac_p at each level
let level = 0
while level < 4
  let start = level*4e-9
  let t_msb = start + 1400p
  let t_bit = start + 2400p
  let t_end = start + 3550p
  let msb_before = -1
  let msb_after = -1
  let bit_before = -1
  let bit_after = -1
  meas tran msb_before find v(dac_n) at=$&t_msb
  meas tran msb_after find v(dac_n) at=$&t_bit
  meas tran bit_before find v(dac_p) at=$&t_bit
  meas tran bit_after find v(dac_p) at=$&t_end
  if msb_before < 0 or msb_after < 0 or bit_before < 0 or bit_after < 0
    echo "error: DAC node not read at level $&level"
    quit 1
  end
  let msb_cell = 1000*(msb_before - msb_after)/16
  let bit_cell = 1000*(bit_before - bit_after)/8
  let level_v = bit_before
  echo "figure: msb_cell_mv_$&level = $&msb_cell"
  echo "figure: bit_cell_mv_$&level = $&bit_cell"
  echo "figure: level_v_$&level = $&level_v"

  * group 4 must be selected before its bit event
  let select_margin = -1
  meas tran t_select when v(sel_cells4)=$&half rise=1 from=$&t_msb
  meas tran t_fire when v(fire_p4)=$&half rise=1 from=$&t_msb
  let select_margin = 1e12*(t_fire - t_select)
  echo "figure: select_margin_ps_$&level = $&select_margin"
  let level = level + 1
end

* dac_p capacitance from the known charge, against dac_n's droop in the same window
meas tran p_before find v(dac_p) at=17400p
meas tran p_after find v(dac_p) at=17900p
meas tran n_before find v(dac_n) at=17400p
meas tran n_after find v(dac_n) at=17900p
let cap = charge/((p_after - p_before) - (n_after - n_before))*1e15
echo "figure: dac_cap_ff = $&cap"
.endc
.end
