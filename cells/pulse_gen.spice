* Transfer pulse generator

.subckt pulse_gen valid qp qn fire_p fire_n done vdd vss

* delay line, five inverters
* L = 0.26 um sets about 50 ps a stage, so five give a 250 ps pulse at tt.
XMP1 line1 valid vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN1 line1 valid vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP2 line2 line1 vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN2 line2 line1 vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP3 line3 line2 vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN3 line3 line2 vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP4 line4 line3 vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN4 line4 line3 vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP5 line5 line4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u      ; sharp end edge into both fire gates
XMN5 line5 line4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* fire_p = valid AND qp AND NOT line5, same gate and load on both sides
XMP10 fire_p_b valid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP11 fire_p_b qp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP12 fire_p_b line5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN10 fire_p_b valid fire_p_n1 vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   ; three in series
XMN11 fire_p_n1 qp fire_p_n2 vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMN12 fire_p_n2 line5 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMP13 fire_p fire_p_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=2.28p ad=1.74p ps=17.16u pd=12.58u   ; 16 cell inputs and wire, about 120 fF
XMN13 fire_p fire_p_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=0.87p ps=9.16u pd=6.58u

* fire_n = valid AND qn AND NOT line5
XMP20 fire_n_b valid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP21 fire_n_b qn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP22 fire_n_b line5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN20 fire_n_b valid fire_n_n1 vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMN21 fire_n_n1 qn fire_n_n2 vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMN22 fire_n_n2 line5 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMP23 fire_n fire_n_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=2.28p ad=1.74p ps=17.16u pd=12.58u
XMN23 fire_n fire_n_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=0.87p ps=9.16u pd=6.58u

* done follows the pulse's end
XMP30 done line5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN30 done line5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends pulse_gen
