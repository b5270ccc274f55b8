* Charge-injection cell

.subckt cic_cell dac_p dac_n fire_p_msb fire_n_msb fire_p_bit fire_n_bit sel vcic vdd vss

* select inverter
XMsel_p sel_b sel vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMsel_n sel_b sel vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* select and inverted drive, AOI: drive_p_b = NOT(fire_p_msb AND NOT sel OR fire_p_bit AND sel)
XMmux_p1 mux_p_x fire_p_msb vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p2 mux_p_x sel_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p3 drive_p_b fire_p_bit mux_p_x vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p4 drive_p_b sel mux_p_x vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p5 drive_p_b fire_p_msb mux_p_m vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; two in series, fire edge
XMmux_p6 mux_p_m sel_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMmux_p7 drive_p_b fire_p_bit mux_p_b vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMmux_p8 mux_p_b sel vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* select and inverted drive, N side
XMmux_n1 mux_n_x fire_n_msb vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n2 mux_n_x sel_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n3 drive_n_b fire_n_bit mux_n_x vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n4 drive_n_b sel mux_n_x vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n5 drive_n_b fire_n_msb mux_n_m vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMmux_n6 mux_n_m sel_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMmux_n7 drive_n_b fire_n_bit mux_n_b vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMmux_n8 mux_n_b sel vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* gate drive to dac_p, output on the VCIC rail
XMgate_pp gate_p drive_p_b vcic vcic sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u   ; only 0.7 V of drive from VCIC
XMgate_pn gate_p drive_p_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; fast turn-off, so the end-of-pulse kick adds no charge

* gate drive to dac_n
XMgate_np gate_n drive_n_b vcic vcic sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMgate_nn gate_n drive_n_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* reservoir reset two gate delays after both drives go idle
* The delay lets the injector gates fall first: a reset that overlaps a falling gate pulls
* current from the DAC node straight through the injector to ground.
XMidle_p1 busy drive_p_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMidle_p2 busy drive_n_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMidle_n1 busy drive_p_b idle_x vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMidle_n2 idle_x drive_n_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMidle_p3 idle busy vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMidle_n3 idle busy vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMreset reservoir idle vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u       ; about 1 kohm, tau near 15 ps on the reservoir

* injectors and reservoir
XMinject_p dac_p gate_p reservoir vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMinject_n dac_n gate_n reservoir vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XCreservoir reservoir vss cap_cmim w=3.05u l=3.05u
.ends cic_cell
