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
* Each pair is the AOI input gates (2 um NMOS, 3 um PMOS) of the cells that the group lacks.
XMdummy_fire_p4_n vss fire_p4 vss vss sg13_lv_nmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMdummy_fire_p4_p vdd fire_p4 vdd vdd sg13_lv_pmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
XMdummy_fire_n4_n vss fire_n4 vss vss sg13_lv_nmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMdummy_fire_n4_p vdd fire_n4 vdd vdd sg13_lv_pmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
XMdummy_fire_p3_n vss fire_p3 vss vss sg13_lv_nmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
XMdummy_fire_p3_p vdd fire_p3 vdd vdd sg13_lv_pmos w=36u l=0.13u as=10.44p ad=10.44p ps=72.58u pd=72.58u
XMdummy_fire_n3_n vss fire_n3 vss vss sg13_lv_nmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
XMdummy_fire_n3_p vdd fire_n3 vdd vdd sg13_lv_pmos w=36u l=0.13u as=10.44p ad=10.44p ps=72.58u pd=72.58u
XMdummy_fire_p2_n vss fire_p2 vss vss sg13_lv_nmos w=28u l=0.13u as=8.12p ad=8.12p ps=56.58u pd=56.58u
XMdummy_fire_p2_p vdd fire_p2 vdd vdd sg13_lv_pmos w=42u l=0.13u as=12.18p ad=12.18p ps=84.58u pd=84.58u
XMdummy_fire_n2_n vss fire_n2 vss vss sg13_lv_nmos w=28u l=0.13u as=8.12p ad=8.12p ps=56.58u pd=56.58u
XMdummy_fire_n2_p vdd fire_n2 vdd vdd sg13_lv_pmos w=42u l=0.13u as=12.18p ad=12.18p ps=84.58u pd=84.58u
XMdummy_fire_p1_n vss fire_p1 vss vss sg13_lv_nmos w=30u l=0.13u as=8.7p ad=8.7p ps=60.58u pd=60.58u
XMdummy_fire_p1_p vdd fire_p1 vdd vdd sg13_lv_pmos w=45u l=0.13u as=13.05p ad=13.05p ps=90.58u pd=90.58u
XMdummy_fire_n1_n vss fire_n1 vss vss sg13_lv_nmos w=30u l=0.13u as=8.7p ad=8.7p ps=60.58u pd=60.58u
XMdummy_fire_n1_p vdd fire_n1 vdd vdd sg13_lv_pmos w=45u l=0.13u as=13.05p ad=13.05p ps=90.58u pd=90.58u

* VCIC decoupling
* The MSB event switches 16 gate drivers at once against 8 or fewer in a bit event. The
* local charge keeps VCIC equal for both, where the bench's 10 ohm feed would not.
XCdecouple vcic vss cap_cmim w=26u l=26u
XCdecouple2 vcic vss cap_cmim w=26u l=26u

* estimated wire loads until the array is drawn
Cwire_dac_p dac_p vss 20f
Cwire_dac_n dac_n vss 20f
Cwire_fire_p5 fire_p5 vss 15f
Cwire_fire_n5 fire_n5 vss 15f
Cwire_fire_p4 fire_p4 vss 15f
Cwire_fire_n4 fire_n4 vss 15f
Cwire_fire_p3 fire_p3 vss 15f
Cwire_fire_n3 fire_n3 vss 15f
Cwire_fire_p2 fire_p2 vss 15f
Cwire_fire_n2 fire_n2 vss 15f
Cwire_fire_p1 fire_p1 vss 15f
Cwire_fire_n1 fire_n1 vss 15f
Cwire_sel4 sel4 vss 10f
Cwire_sel3 sel3 vss 10f
Cwire_sel2 sel2 vss 10f
Cwire_sel1 sel1 vss 10f
.ends cic_array
