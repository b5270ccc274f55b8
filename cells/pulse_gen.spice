* Transfer pulse generator

.subckt pulse_gen valid qp qn rst fire_p fire_n next select vcic vdd vss

* local inverse of rst
XMP0 rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN0 rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* delay line, three inverters
* L = 0.2 um stages set the pulse; the line is high at rest and falls after the delay.
XMP1 line1 valid vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN1 line1 valid vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP2 line2 line1 vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN2 line2 line1 vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP3 line line2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u      ; sharp end edge into both fire gates
XMN3 line line2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* fire_p = qp AND line, same gate and load on both sides
XMP10 fire_p_b qp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP11 fire_p_b line vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMN10 fire_p_b qp fire_p_n1 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u      ; decision edge at the output of the stack
XMN11 fire_p_n1 line vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP12 fire_p fire_p_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=3.8p ad=4.8p ps=21.52u pd=31.92u   ; 17 mux inputs and wire, about 140 fF
XMN12 fire_p fire_p_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=2.9p ps=10.76u pd=21.16u

* fire_n = qn AND line
XMP20 fire_n_b qn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP21 fire_n_b line vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMN20 fire_n_b qn fire_n_n1 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMN21 fire_n_n1 line vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP22 fire_n fire_n_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=3.8p ad=4.8p ps=21.52u pd=31.92u
XMN22 fire_n fire_n_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=2.9p ps=10.76u pd=21.16u

* replica of a cell's drive: the mux pull-up, the VCIC gate driver and one injector gate
* Its drive node rises when the cells' injector gates turn off, which ends the transfer.
XMrep_p1 rep_x fire_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMrep_p2 rep_drive_b fire_p rep_x vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMrep_n1 rep_drive_b fire_p vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrep_n2 rep_drive_b fire_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrep_gp rep_gate rep_drive_b vcic vcic sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u
XMrep_gn rep_gate rep_drive_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMrep_load vss rep_gate vss vss sg13_lv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u    ; injector and idle gates
XMrep_reset vss rep_drive_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u

* end of transfer: the line has fallen and the replica drive is idle again
XMP30 over line vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN30 over line vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* next and select = over AND replica idle AND NOT rst, so rst clears both at once
XMP31 done_b over vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP32 done_b rep_drive_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP33 done_b rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN31 done_b rep_drive_b done_n1 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u      ; three in series, the replica edge on top
XMN32 done_n1 over done_n2 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMN33 done_n2 rst_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP34 next done_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN34 next done_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP35 select done_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u   ; up to eight cell selects, about 120 fF, off the clock path
XMN35 select done_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends pulse_gen
