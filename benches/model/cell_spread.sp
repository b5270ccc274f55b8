CIC cell step spread, sixteen cells on their own DAC nodes fired together

* Each cell fires its bit event into its own DAC node, so one run gives sixteen steps, each
* from its own devices. The nodes carry a fixed capacitor in place of Cs, because the cells
* of the converter share one Cs and its mismatch is no part of the cell's spread.
.param cm={vdd-0.2}
.param node_cap=700f

* supplies, VCIC through 10 ohm
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* input at the common mode through 50 ohm and one sampler a node
Vin input_source 0 {cm}
Rin input_source input 50
Xsample_n input dac_n track vdd 0 bootstrap_switch
XCs_n dac_n 0 cap_cmim w=18.2u l=18.2u
.ic v(dac_n)={cm}

* sixteen cells, bit input selected, all on one fire line as the MSB line loads it
Xsample0 input dac_p0 track vdd 0 bootstrap_switch
Cnode0 dac_p0 0 {node_cap}
Xcell0 dac_p0 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample1 input dac_p1 track vdd 0 bootstrap_switch
Cnode1 dac_p1 0 {node_cap}
Xcell1 dac_p1 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample2 input dac_p2 track vdd 0 bootstrap_switch
Cnode2 dac_p2 0 {node_cap}
Xcell2 dac_p2 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample3 input dac_p3 track vdd 0 bootstrap_switch
Cnode3 dac_p3 0 {node_cap}
Xcell3 dac_p3 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample4 input dac_p4 track vdd 0 bootstrap_switch
Cnode4 dac_p4 0 {node_cap}
Xcell4 dac_p4 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample5 input dac_p5 track vdd 0 bootstrap_switch
Cnode5 dac_p5 0 {node_cap}
Xcell5 dac_p5 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample6 input dac_p6 track vdd 0 bootstrap_switch
Cnode6 dac_p6 0 {node_cap}
Xcell6 dac_p6 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample7 input dac_p7 track vdd 0 bootstrap_switch
Cnode7 dac_p7 0 {node_cap}
Xcell7 dac_p7 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample8 input dac_p8 track vdd 0 bootstrap_switch
Cnode8 dac_p8 0 {node_cap}
Xcell8 dac_p8 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample9 input dac_p9 track vdd 0 bootstrap_switch
Cnode9 dac_p9 0 {node_cap}
Xcell9 dac_p9 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample10 input dac_p10 track vdd 0 bootstrap_switch
Cnode10 dac_p10 0 {node_cap}
Xcell10 dac_p10 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample11 input dac_p11 track vdd 0 bootstrap_switch
Cnode11 dac_p11 0 {node_cap}
Xcell11 dac_p11 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample12 input dac_p12 track vdd 0 bootstrap_switch
Cnode12 dac_p12 0 {node_cap}
Xcell12 dac_p12 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample13 input dac_p13 track vdd 0 bootstrap_switch
Cnode13 dac_p13 0 {node_cap}
Xcell13 dac_p13 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample14 input dac_p14 track vdd 0 bootstrap_switch
Cnode14 dac_p14 0 {node_cap}
Xcell14 dac_p14 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
Xsample15 input dac_p15 track vdd 0 bootstrap_switch
Cnode15 dac_p15 0 {node_cap}
Xcell15 dac_p15 dac_n 0 0 fire_p fire_n sel vcic vdd 0 cic_cell
.ic v(dac_p0)={cm} v(dac_p1)={cm} v(dac_p2)={cm} v(dac_p3)={cm} v(dac_p4)={cm} v(dac_p5)={cm} v(dac_p6)={cm} v(dac_p7)={cm} v(dac_p8)={cm} v(dac_p9)={cm} v(dac_p10)={cm} v(dac_p11)={cm} v(dac_p12)={cm} v(dac_p13)={cm} v(dac_p14)={cm} v(dac_p15)={cm}
Cfire_wire fire_p 0 174f
Cfire_wire_n fire_n 0 174f
Xpulse qp 0 0 0 rst fire_p fire_n next_b next select vcic vdd 0 pulse_gen
Cnext_b next_b 0 15f
Cselect select 0 50f

* controls, 50 ohm and 50 ps edges into two-inverter buffers
Vtrack track_source 0 pwl(0 0 20p 0 70p {vdd} 700p {vdd} 750p 0)
Vrst rst_source 0 pwl(0 {vdd} 1100p {vdd} 1150p 0)
Vqp qp_source 0 pwl(0 0 1900p 0 1950p {vdd})
Vsel sel_source 0 {vdd}
Rtrack track_source track_in 50
Rrst rst_source rst_in 50
Rqp qp_source qp_in 50
Rsel sel_source sel_in 50

* buffers
XMtrack1_p track_mid track_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMtrack1_n track_mid track_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMtrack2_p track track_mid vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.96p ad=5.8p ps=50.3u pd=42.3u
XMtrack2_n track track_mid 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=3.48p ad=2.9p ps=25.2u pd=21.2u
XMrst1_p rst_mid rst_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrst1_n rst_mid rst_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrst2_p rst rst_mid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrst2_n rst rst_mid 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqp1_p qp_mid qp_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqp1_n qp_mid qp_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMqp2_p qp qp_mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMqp2_n qp qp_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMsel1_p sel_mid sel_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsel1_n sel_mid sel_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMsel2_p sel sel_mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.74p ad=1.16p ps=12.58u pd=8.58u
XMsel2_n sel sel_mid 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

.control
set num_threads=1
save dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12 dac_p13 dac_p14 dac_p15
tran 10p 3500p

* step of each cell
let cell = 0
while cell < 16
  let before = -1
  let after = -1
  meas tran before find v(dac_p$&cell) at=1900p
  meas tran after find v(dac_p$&cell) at=3450p
  if before < 0 or after < 0
    echo "error: DAC node of cell $&cell not read"
    quit 1
  end
  let step = 1000*(before - after)
  echo "figure: cell_step_mv_$&cell = $&step"
  let cell = cell + 1
end
.endc
.end
