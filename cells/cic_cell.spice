* Charge-injection cell

.subckt cic_cell dac_p dac_n fire_p_msb fire_n_msb fire_p_bit fire_n_bit sel vcic vdd vss

* select inverter
XMsel_p sel_b sel vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMsel_n sel_b sel vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* select mux and inverted drive, drive_p_b = NOT(fire_p_msb AND NOT sel OR fire_p_bit AND sel)
* Each event has its own pull-up branch with the fire device next to the output, so the
* MSB event and the bit event switch the same stack position and end with the same edge.
XMmux_p1 mux_p_x sel vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p2 drive_p_b fire_p_msb mux_p_x vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p3 mux_p_y sel_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p4 drive_p_b fire_p_bit mux_p_y vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p5 drive_p_b fire_p_msb mux_p_m vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p6 mux_p_m sel_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u      ; wider at the rail, the stack sets the fire edge
XMmux_p7 drive_p_b fire_p_bit mux_p_b vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p8 mux_p_b sel vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* select mux, N side
XMmux_n1 mux_n_x sel vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n2 drive_n_b fire_n_msb mux_n_x vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n3 mux_n_y sel_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n4 drive_n_b fire_n_bit mux_n_y vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n5 drive_n_b fire_n_msb mux_n_m vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n6 mux_n_m sel_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMmux_n7 drive_n_b fire_n_bit mux_n_b vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n8 mux_n_b sel vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* gate drive to dac_p, output on the VCIC rail
XMgate_pp gate_p drive_p_b vcic vcic sg13_lv_pmos w=16u l=0.13u ng=4 as=3.04p ad=4.64p ps=17.6u pd=33.16u   ; 28.5 uA/um at |VGS| = VCIC = 0.7 V, tt, so four fingers
XMgate_pn gate_p drive_p_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; fast turn-off, so drive_p_b's rise does not kick the gate up

* gate drive to dac_n
XMgate_np gate_n drive_n_b vcic vcic sg13_lv_pmos w=16u l=0.13u ng=4 as=3.04p ad=4.64p ps=17.6u pd=33.16u
XMgate_nn gate_n drive_n_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* injector gates low, a ratioed NOR on the 0 to VCIC gate swing
* The weak PMOS lose to the NMOS wherever a gate is above threshold, and the reset waits
* for both gates to be low: a reset that overlaps a falling gate pulls charge from the DAC
* node through the injector to ground.
XMidle_p1 idle_x gate_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMidle_p2 idle gate_n idle_x vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMidle_n1 idle gate_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMidle_n2 idle gate_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* reservoir reset, three in series
* The drive devices stop conducting before the driver PMOS turns on, so the reset is off
* before an injector gate rises. The idle device turns it back on after the gates are low.
XMreset_p reservoir drive_p_b reset_x vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMreset_n reset_x drive_n_b reset_y vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMreset_idle reset_y idle vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u

* injectors and reservoir
XMinject_p dac_p gate_p reservoir vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMinject_n dac_n gate_n reservoir vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XCreservoir reservoir vss cap_cmim w=3.4u l=3.4u
.ends cic_cell
