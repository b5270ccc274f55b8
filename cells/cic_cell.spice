* Charge-injection cell

.subckt cic_cell dac_p dac_n fire_p_msb fire_n_msb fire_p_bit fire_n_bit sel vcic vdd vss

* select inverter
XMsel_p sel_b sel vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsel_n sel_b sel vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* select mux and inverted drive, drive_p_b = NOT(fire_p_msb AND NOT sel OR fire_p_bit AND sel)
* Each event has its own pull-up branch with the fire device next to the output, so the
* MSB event and the bit event switch the same stack position and end with the same edge.
* Every fire input is 3 um NMOS and 3 um PMOS, so a dummy load is one plain pair. The select
* devices at the rails are twice as wide, because they carry the edges into the drawn wiring
* of drive_p_b without loading the fire lines.
XMmux_p1 mux_p_x sel vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=13.16u pd=13.16u
XMmux_p2 drive_p_b fire_p_msb mux_p_x vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p3 mux_p_y sel_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=13.16u pd=13.16u
XMmux_p4 drive_p_b fire_p_bit mux_p_y vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p5 drive_p_b fire_p_msb mux_p_m vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p6 mux_p_m sel_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=13.16u pd=13.16u
XMmux_p7 drive_p_b fire_p_bit mux_p_b vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_p8 mux_p_b sel vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=13.16u pd=13.16u

* select mux, N side
XMmux_n1 mux_n_x sel vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=13.16u pd=13.16u
XMmux_n2 drive_n_b fire_n_msb mux_n_x vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n3 mux_n_y sel_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=13.16u pd=13.16u
XMmux_n4 drive_n_b fire_n_bit mux_n_y vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n5 drive_n_b fire_n_msb mux_n_m vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n6 mux_n_m sel_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=13.16u pd=13.16u
XMmux_n7 drive_n_b fire_n_bit mux_n_b vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMmux_n8 mux_n_b sel vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=13.16u pd=13.16u

* gate drive to dac_p, output on the VCIC rail
* The PMOS alone has only |VGS| = VCIC = 0.7 V and, with the drawn wiring of the gate (about
* 24 fF), left the packet short at slow_cold. An NMOS from the VCIC rail, driven from VDD, lifts
* the gate with up to 1.2 V of VGS and fades out near VCIC - its threshold; the PMOS finishes the
* last part to VCIC, so the gate's high level is still VCIC at every corner.
XMdrive_pp drive_p drive_p_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; the assist's gate, 12 um at 1.9 fF/um (table), rises with this edge
XMdrive_pn drive_p drive_p_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; turns the assist off as the pull-down starts
XMgate_pa vcic drive_p gate_p vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u   ; about 300 uA/um at VGS = 1.1 V (table): a source follower that keeps the injector gate one threshold below drive_p
XMgate_pp gate_p drive_p_b vcic vcic sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u   ; the last part to VCIC; wider only loads drive_p_b
XMgate_pn gate_p drive_p_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; fast turn-off, so drive_p_b's rise does not kick the gate up

* gate drive to dac_n
XMdrive_np drive_n drive_n_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMdrive_nn drive_n drive_n_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgate_na vcic drive_n gate_n vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u
XMgate_np gate_n drive_n_b vcic vcic sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMgate_nn gate_n drive_n_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* injector gates low, a ratioed NOR on the 0 to VCIC gate swing
* The weak PMOS lose to the NMOS wherever a gate is above threshold. The pull-up is two
* mirrored series branches, so idle rises alike after a P and an N event. The reset waits
* for both gates to be low: a reset that overlaps a falling gate pulls charge from the DAC
* node through the injector to ground.
XMidle_p1 idle_x gate_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMidle_p2 idle gate_n idle_x vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMidle_p3 idle_y gate_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMidle_p4 idle gate_p idle_y vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMidle_n1 idle gate_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMidle_n2 idle gate_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* reservoir reset, two mirrored branches over one idle device
* The drive devices stop conducting before the driver PMOS turns on, so the reset is off
* before an injector gate rises. In either event one branch leaves its middle node on the
* reservoir, and the two middle nodes are alike, so both events charge the same capacitance.
XMreset_p1 reservoir drive_p_b reset_x1 vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
XMreset_n1 reset_x1 drive_n_b reset_y vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMreset_n2 reservoir drive_n_b reset_x2 vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
XMreset_p2 reset_x2 drive_p_b reset_y vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMreset_idle reset_y idle vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* injectors and reservoir, with the drawn junctions: the reservoir diffusion is shared
XMinject_p dac_p gate_p reservoir vss sg13_lv_nmos w=4u l=0.5u as=0.76p ad=1.36p ps=4.38u pd=8.68u
XMinject_n dac_n gate_n reservoir vss sg13_lv_nmos w=4u l=0.5u as=0.76p ad=1.36p ps=4.38u pd=8.68u
XCreservoir reservoir vss cap_cmim w=3.4u l=3.4u
.ends cic_cell
