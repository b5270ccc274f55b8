* CIC array

.subckt cic_array dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 fire_p3 fire_n3 fire_p2 fire_n2 fire_p1 fire_n1
+ sel4 sel3 sel2 sel1 vcic vdd vss

* group 4
Xcell0 dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 sel4 vcic vdd vss cic_cell
Xcell1 dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 sel4 vcic vdd vss cic_cell
Xcell2 dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 sel4 vcic vdd vss cic_cell
Xcell3 dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 sel4 vcic vdd vss cic_cell
Xcell4 dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 sel4 vcic vdd vss cic_cell
Xcell5 dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 sel4 vcic vdd vss cic_cell
Xcell6 dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 sel4 vcic vdd vss cic_cell
Xcell7 dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 sel4 vcic vdd vss cic_cell

* group 3
Xcell8 dac_p dac_n fire_p5 fire_n5 fire_p3 fire_n3 sel3 vcic vdd vss cic_cell
Xcell9 dac_p dac_n fire_p5 fire_n5 fire_p3 fire_n3 sel3 vcic vdd vss cic_cell
Xcell10 dac_p dac_n fire_p5 fire_n5 fire_p3 fire_n3 sel3 vcic vdd vss cic_cell
Xcell11 dac_p dac_n fire_p5 fire_n5 fire_p3 fire_n3 sel3 vcic vdd vss cic_cell

* group 2
Xcell12 dac_p dac_n fire_p5 fire_n5 fire_p2 fire_n2 sel2 vcic vdd vss cic_cell
Xcell13 dac_p dac_n fire_p5 fire_n5 fire_p2 fire_n2 sel2 vcic vdd vss cic_cell

* group 1
Xcell14 dac_p dac_n fire_p5 fire_n5 fire_p1 fire_n1 sel1 vcic vdd vss cic_cell

* MSB event only
Xcell15 dac_p dac_n fire_p5 fire_n5 vss vss vss vcic vdd vss cic_cell

* sampling capacitors
XCs_p dac_p vss cap_cmim w=20u l=20u
XCs_n dac_n vss cap_cmim w=20u l=20u

* dummy loads, so every fire line sees 16 cell inputs
* Each pair is the AOI input gates (2 um NMOS, 2 um PMOS) of the cells that the group lacks.
XMdummy_fire_p4_n vss fire_p4 vss vss sg13_lv_nmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMdummy_fire_p4_p vdd fire_p4 vdd vdd sg13_lv_pmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMdummy_fire_n4_n vss fire_n4 vss vss sg13_lv_nmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMdummy_fire_n4_p vdd fire_n4 vdd vdd sg13_lv_pmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMdummy_fire_p3_n vss fire_p3 vss vss sg13_lv_nmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
XMdummy_fire_p3_p vdd fire_p3 vdd vdd sg13_lv_pmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
XMdummy_fire_n3_n vss fire_n3 vss vss sg13_lv_nmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
XMdummy_fire_n3_p vdd fire_n3 vdd vdd sg13_lv_pmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
XMdummy_fire_p2_n vss fire_p2 vss vss sg13_lv_nmos w=28u l=0.13u as=8.12p ad=8.12p ps=56.58u pd=56.58u
XMdummy_fire_p2_p vdd fire_p2 vdd vdd sg13_lv_pmos w=28u l=0.13u as=8.12p ad=8.12p ps=56.58u pd=56.58u
XMdummy_fire_n2_n vss fire_n2 vss vss sg13_lv_nmos w=28u l=0.13u as=8.12p ad=8.12p ps=56.58u pd=56.58u
XMdummy_fire_n2_p vdd fire_n2 vdd vdd sg13_lv_pmos w=28u l=0.13u as=8.12p ad=8.12p ps=56.58u pd=56.58u
XMdummy_fire_p1_n vss fire_p1 vss vss sg13_lv_nmos w=30u l=0.13u as=8.7p ad=8.7p ps=60.58u pd=60.58u
XMdummy_fire_p1_p vdd fire_p1 vdd vdd sg13_lv_pmos w=30u l=0.13u as=8.7p ad=8.7p ps=60.58u pd=60.58u
XMdummy_fire_n1_n vss fire_n1 vss vss sg13_lv_nmos w=30u l=0.13u as=8.7p ad=8.7p ps=60.58u pd=60.58u
XMdummy_fire_n1_p vdd fire_n1 vdd vdd sg13_lv_pmos w=30u l=0.13u as=8.7p ad=8.7p ps=60.58u pd=60.58u

* dummy loads, so every sel line sees 8 cell select inputs like sel4
* A cell's select input is 6.8 um of PMOS and 4.4 um of NMOS gate.
XMdummy_sel3_n vss sel3 vss vss sg13_lv_nmos w=17.6u l=0.13u as=5.104p ad=5.104p ps=35.78u pd=35.78u
XMdummy_sel3_p vdd sel3 vdd vdd sg13_lv_pmos w=27.2u l=0.13u as=7.888p ad=7.888p ps=54.98u pd=54.98u
XMdummy_sel2_n vss sel2 vss vss sg13_lv_nmos w=26.4u l=0.13u as=7.656p ad=7.656p ps=53.38u pd=53.38u
XMdummy_sel2_p vdd sel2 vdd vdd sg13_lv_pmos w=40.8u l=0.13u as=11.83p ad=11.83p ps=82.18u pd=82.18u
XMdummy_sel1_n vss sel1 vss vss sg13_lv_nmos w=30.8u l=0.13u as=8.932p ad=8.932p ps=62.18u pd=62.18u
XMdummy_sel1_p vdd sel1 vdd vdd sg13_lv_pmos w=47.6u l=0.13u as=13.8p ad=13.8p ps=95.78u pd=95.78u

.ends cic_array
