CIC cell weight, MSB event against bit event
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

* six comparators held in reset
Xcomp0 dac_p dac_n 0 outp0 outn0 vdd 0 comparator
Xcomp1 dac_p dac_n 0 outp1 outn1 vdd 0 comparator
Xcomp2 dac_p dac_n 0 outp2 outn2 vdd 0 comparator
Xcomp3 dac_p dac_n 0 outp3 outn3 vdd 0 comparator
Xcomp4 dac_p dac_n 0 outp4 outn4 vdd 0 comparator
Xcomp5 dac_p dac_n 0 outp5 outn5 vdd 0 comparator

* array with the pulse generators of stages 5 and 4, as in the converter
Xarray dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 0 0 0 0 0 0 sel_cells4 0 0 0 vcic vdd 0 cic_array
Xpulse5 qp5 qn5 0 0 rst fire_p5 fire_n5 next_b4 sel4 sel_cells4 vcic vdd 0 pulse_gen
Xpulse4 qp4 0 0 0 rst fire_p4 fire_n4 next_b3 sel3 sel_cells3 vcic vdd 0 pulse_gen
Cnext_b4 next_b4 0 15f
Cnext_b3 next_b3 0 15f

* bench controls, 50 ohm and 50 ps edges into two-inverter buffers
* The buffered decisions drive the pulse generators' comparator-output inputs, which start
* the pulse in the converter, and hold them for longer than the pulse.
* Conversion A (0 to 4 ns) fires the MSB event on dac_p. Conversion B (4 to 8 ns) fires the
* MSB event on dac_n, which selects group 4, and then group 4's bit event on dac_p.
Vtrack track_source 0 pwl(0 0 20p 0 70p {vdd} 1000p {vdd} 1050p 0 4000p 0 4050p {vdd} 5000p {vdd} 5050p 0)
Vrst rst_source 0 pwl(0 {vdd} 1100p {vdd} 1150p 0 3500p 0 3550p {vdd} 5100p {vdd} 5150p 0 7600p 0 7650p {vdd})
Vqp5 qp5_source 0 pwl(0 0 1400p 0 1450p {vdd} 3500p {vdd} 3550p 0)
Vqn5 qn5_source 0 pwl(0 0 5400p 0 5450p {vdd} 7600p {vdd} 7650p 0)
Vqp4 qp4_source 0 pwl(0 0 6400p 0 6450p {vdd} 7600p {vdd} 7650p 0)
Rtrack track_source track_in 50
Rrst rst_source rst_in 50
Rqp5 qp5_source qp5_in 50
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
XMqp5_1p qp5_mid qp5_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqp5_1n qp5_mid qp5_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMqp5_2p qp5 qp5_mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMqp5_2n qp5 qp5_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMqn5_1p qn5_mid qn5_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqn5_1n qn5_mid qn5_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMqn5_2p qn5 qn5_mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMqn5_2n qn5 qn5_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMqp4_1p qp4_mid qp4_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqp4_1n qp4_mid qp4_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMqp4_2p qp4 qp4_mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMqp4_2n qp4 qp4_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
* valid = NAND2 of the decision nodes, as in the stage control
XMvalid5_p1 valid5 qp5_mid vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMvalid5_p2 valid5 qn5_mid vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMvalid5_n1 valid5 qp5_mid valid5_x 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMvalid5_n2 valid5_x qn5_mid 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMvalid4_p1 valid4 qp4_mid vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMvalid4_p2 valid4 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMvalid4_n1 valid4 qp4_mid valid4_x 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMvalid4_n2 valid4_x vdd 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

.control
set num_threads=1
save vdd dac_p dac_n fire_p5 fire_n5 fire_p4 sel_cells4 vcic xarray.xcell0.gate_p xarray.xcell0.reservoir
tran 10p 8000p
let half = v(vdd)[0]/2

* per-cell weight of the MSB event, 16 cells on dac_p
let before = -1
let after = -1
meas tran before find v(dac_p) at=1400p
meas tran after find v(dac_p) at=3400p
if before < 0 or after < 0
  echo "error: DAC node not read in the MSB event"
  quit 1
end
let weight_msb = 1000*(before - after)/16
echo "weight_msb_mv = $&weight_msb"

* per-cell weight of group 4's bit event, 8 cells on dac_p
meas tran before_bit find v(dac_p) at=6400p
meas tran after_bit find v(dac_p) at=7500p
let weight_bit = 1000*(before_bit - after_bit)/8
echo "weight_bit_mv = $&weight_bit"
let ratio = weight_msb/weight_bit
echo "weight_ratio = $&ratio"

* fire widths of both events
meas tran tp5_rise when v(fire_p5)=$&half rise=1
meas tran tp5_fall when v(fire_p5)=$&half fall=1
meas tran tp4_rise when v(fire_p4)=$&half rise=1
meas tran tp4_fall when v(fire_p4)=$&half fall=1
let width_msb = 1e12*(tp5_fall - tp5_rise)
let width_bit = 1e12*(tp4_fall - tp4_rise)
echo "fire_width_msb_ps = $&width_msb"
echo "fire_width_bit_ps = $&width_bit"

* group 4 must be selected before its bit event
meas tran t_select when v(sel_cells4)=$&half rise=1 from=5000p
let select_margin = 1e12*(tp4_rise - t_select)
echo "select_margin_ps = $&select_margin"
.endc
.end
