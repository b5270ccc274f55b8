* Transfer pulse generator

.subckt pulse_gen outp outn qp qn rst fire_p fire_n next_b next select vcic vdd vss

* local inverse of rst
XMP0 rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN0 rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* delay line from the decision, outp OR outn OR qp OR qn
* The comparator output that starts the pulse also starts the line, and the gates that end it
* match the gates that start it, so the width is the line's delay. An rppd and cap_cmim set part
* of that delay, because an RC spreads less over corners than inverters do. The inverter
* that reads the RC is balanced, so it switches near half of VDD at every corner: an
* NMOS-strong one switches at a far lower share of the ramp at ff 1.32 V than at ss 1.08 V.
* The NOR's pull-up is two mirrored stacks, so a qp and a qn event each find one inner node
* charged: with one stack, the qn event also discharged the node under qp and started later.
* The pull-up has no comparator-output devices: for the 0.1 ns until qp follows outp it fights
* the 12 um pull-down, which holds any_b near ground, and the reset edge stays two high.
XMN6 any_b outp vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.28p ad=3.48p ps=12.76u pd=25.16u    ; 12u against the fire NAND's 12u keeps the width of the qp-started line
XMN7 any_b outn vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.28p ad=3.48p ps=12.76u pd=25.16u
XMP1 any_b qp any_p1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u      ; reset edge only: 1u a device
XMP2 any_p1 qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP1m any_b qn any_p2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP2m any_p2 qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN1 any_b qp vss vss sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u      ; a sharp start of the line: a slow edge here spreads like a gate
XMN2 any_b qn vss vss sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMP3 delay_p1 any_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u   ; its resistance, which spreads like a gate delay, stays well below the rppd's; half the load on any_b
XMN3 delayed any_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XRdelay delay_p1 delayed vss rppd w=0.5u l=3.4u   ; about 1.9 kohm: with the gates, the pulse is centred in 150 to 300 ps over the corners
XCdelay delayed vss cap_cmim w=2.5u l=2.5u         ; about 10 fF
XMP4 line delayed vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u   ; 8u against 3u: balanced, switching near VDD/2
XMN4 line delayed vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u      ; end edge into both fire gates and their shared foot

XMP5 over line vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN5 over line vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* fire_p = (outp OR qp) AND line, same gate and load on both sides
* The comparator output starts the pulse, and qp holds it after the comparator is reset. The
* hold devices only keep a level, so they are small, and each PMOS pair has the comparator
* output at fire_p_b so that the decision edge finds no charged inner node.
* The two NANDs share one line device at the foot: qp and qn are exclusive, so one side at a
* time draws through it, and line carries one foot instead of two.
XMN11 fire_foot line vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=3.04p ad=4.64p ps=16.76u pd=33.16u
XMP10 fire_p_b outp hold_p vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP13 hold_p qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP11 fire_p_b line vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=3.04p ad=4.64p ps=16.76u pd=33.16u   ; end edge: a slow one widens the slow_cold pulse twice as much as the fast_hot one
XMN10 fire_p_b outp fire_foot vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.28p ad=3.48p ps=12.76u pd=25.16u      ; decision edge at the output of the stack, a sixth of the 68 um driver
XMN13 fire_p_b qp fire_foot vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP12 fire_p fire_p_b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.32p ad=11.52p ps=63.44u pd=75.84u   ; 17 mux inputs on the drawn MSB line (174 fF of wire), and 257 to 280 fF on group 4's
XMN12 fire_p fire_p_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.8p ad=5.8p ps=31.92u pd=42.32u

* fire_n = (outn OR qn) AND line
XMP20 fire_n_b outn hold_n vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP23 hold_n qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP21 fire_n_b line vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=3.04p ad=4.64p ps=16.76u pd=33.16u
XMN20 fire_n_b outn fire_foot vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.28p ad=3.48p ps=12.76u pd=25.16u
XMN23 fire_n_b qn fire_foot vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP22 fire_n fire_n_b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.32p ad=11.52p ps=63.44u pd=75.84u
XMN22 fire_n fire_n_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.8p ad=5.8p ps=31.92u pd=42.32u

* replica of a cell's drive: the mux pull-up, the gate driver with its assist, and one injector gate
* Its drive node rises when the cells' injector gates turn off, which ends the transfer.
XMrep_p1 rep_x fire_n vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u    ; wider than the cell's pair, so either side's edge at least keeps up with the cells
XMrep_p2 rep_drive_b fire_p rep_x vdd sg13_lv_pmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMrep_n1 rep_drive_b fire_p vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u      ; only the rising edge is a replica
XMrep_n2 rep_drive_b fire_n vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMrep_dp rep_drive rep_drive_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMrep_dn rep_drive rep_drive_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrep_ga vcic rep_drive rep_gate vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u
XMrep_gp rep_gate rep_drive_b vcic vcic sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMrep_gn rep_gate rep_drive_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMrep_load vss rep_gate vss vss sg13_lv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u    ; injector and idle gates
XMrep_reset vss rep_drive_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* wiring of the drive node and injector gate
* The drawn cell carries 9.5 fF on its drive node and 8.4 fF on its injector gate. The replica
* is stronger and its end is read through the next_b stack, so lighter wiring here still starts
* the next comparator after the cells' injector gates are below 50 mV: 26 ps after at fast_hot,
* 76 ps at slow_hot (probes of the timing bench). The 22 fF and 18 fF of an older drawing held
* the next comparator about 50 ps longer at the slow corners.
Cwire_rep_drive rep_drive_b vss 8f
Cwire_rep_gate rep_gate vss 8f

* next_b = NOT(over AND replica idle AND NOT rst), so rst clears it at once
* The three-high stack is slow on purpose: the replica's drive node rises as the injector gates
* start to fall, and their last 0.3 V still couples charge into the DAC nodes. A two-high
* stack started the next comparator with the MSB step 6 % short at tt.
XMP31 next_b over vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP32 next_b rep_drive_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP33 next_b rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN31 next_b rep_drive_b done_n1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u      ; three in series, the replica edge on top
XMN32 done_n1 over done_n2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u
XMN33 done_n2 rst_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u

* next, and the select of the next cell group behind two more inverters, off the clock path
XMP34 next next_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN34 next next_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP35 select_b next vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u      ; a quarter of the select driver
XMN35 select_b next vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMP36 select select_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=4.56p ad=5.76p ps=25.52u pd=37.92u   ; eight cell selects on the drawn sel4 route, 319 fF of wire
XMN36 select select_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=2.9p ps=10.76u pd=21.16u
.ends pulse_gen
