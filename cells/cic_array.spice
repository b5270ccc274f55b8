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
XCs_p dac_p vss cap_cmim w=18.2u l=18.2u
XCs_n dac_n vss cap_cmim w=18.2u l=18.2u

* dummy cells on the fire lines of groups 4 to 1, one lumped copy a line
* Each stands for the cells that the group lacks: their selected mux branch, their VCIC gate
* drivers and their injector gates. Every event then loads its fire line alike and draws the
* same gate charge from VCIC at the same time, so the rail droops alike in the MSB event and
* in a bit event. Wide PMOS are drawn as 4 um fingers, like the cells' devices.
XMdummy_sel_p4_p dummy_x_p4 vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16 as=7.83p ad=6.96p ps=59.22u pd=52.64u
XMdummy_mux_p4_p dummy_drive_p4 fire_p4 dummy_x_p4 vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=4.35p ad=3.48p ps=32.9u pd=26.32u
XMdummy_mux_p4_n dummy_drive_p4 fire_p4 dummy_m_p4 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=4.35p ad=3.48p ps=32.9u pd=26.32u
XMdummy_sel_p4_n dummy_m_p4 vdd vss vss sg13_lv_nmos w=48u l=0.13u ng=16 as=7.83p ad=6.96p ps=59.22u pd=52.64u
XMdummy_gate_p4_p dummy_gate_p4 dummy_drive_p4 vcic vcic sg13_lv_pmos w=128u l=0.13u ng=32 as=19.72p ad=18.56p ps=145.9u pd=137.3u
XMdummy_gate_p4_n dummy_gate_p4 dummy_drive_p4 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMdummy_inject_p4 vss dummy_gate_p4 vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMdummy_sel_n4_p dummy_x_n4 vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16 as=7.83p ad=6.96p ps=59.22u pd=52.64u
XMdummy_mux_n4_p dummy_drive_n4 fire_n4 dummy_x_n4 vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=4.35p ad=3.48p ps=32.9u pd=26.32u
XMdummy_mux_n4_n dummy_drive_n4 fire_n4 dummy_m_n4 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=4.35p ad=3.48p ps=32.9u pd=26.32u
XMdummy_sel_n4_n dummy_m_n4 vdd vss vss sg13_lv_nmos w=48u l=0.13u ng=16 as=7.83p ad=6.96p ps=59.22u pd=52.64u
XMdummy_gate_n4_p dummy_gate_n4 dummy_drive_n4 vcic vcic sg13_lv_pmos w=128u l=0.13u ng=32 as=19.72p ad=18.56p ps=145.9u pd=137.3u
XMdummy_gate_n4_n dummy_gate_n4 dummy_drive_n4 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMdummy_inject_n4 vss dummy_gate_n4 vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u

XMdummy_sel_p3_p dummy_x_p3 vss vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24 as=11.31p ad=10.44p ps=85.54u pd=78.96u
XMdummy_mux_p3_p dummy_drive_p3 fire_p3 dummy_x_p3 vdd sg13_lv_pmos w=36u l=0.13u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u
XMdummy_mux_p3_n dummy_drive_p3 fire_p3 dummy_m_p3 vss sg13_lv_nmos w=36u l=0.13u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u
XMdummy_sel_p3_n dummy_m_p3 vdd vss vss sg13_lv_nmos w=72u l=0.13u ng=24 as=11.31p ad=10.44p ps=85.54u pd=78.96u
XMdummy_gate_p3_p dummy_gate_p3 dummy_drive_p3 vcic vcic sg13_lv_pmos w=192u l=0.13u ng=48 as=29p ad=27.84p ps=214.5u pd=205.9u
XMdummy_gate_p3_n dummy_gate_p3 dummy_drive_p3 vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
XMdummy_inject_p3 vss dummy_gate_p3 vss vss sg13_lv_nmos w=48u l=0.5u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
XMdummy_sel_n3_p dummy_x_n3 vss vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24 as=11.31p ad=10.44p ps=85.54u pd=78.96u
XMdummy_mux_n3_p dummy_drive_n3 fire_n3 dummy_x_n3 vdd sg13_lv_pmos w=36u l=0.13u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u
XMdummy_mux_n3_n dummy_drive_n3 fire_n3 dummy_m_n3 vss sg13_lv_nmos w=36u l=0.13u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u
XMdummy_sel_n3_n dummy_m_n3 vdd vss vss sg13_lv_nmos w=72u l=0.13u ng=24 as=11.31p ad=10.44p ps=85.54u pd=78.96u
XMdummy_gate_n3_p dummy_gate_n3 dummy_drive_n3 vcic vcic sg13_lv_pmos w=192u l=0.13u ng=48 as=29p ad=27.84p ps=214.5u pd=205.9u
XMdummy_gate_n3_n dummy_gate_n3 dummy_drive_n3 vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
XMdummy_inject_n3 vss dummy_gate_n3 vss vss sg13_lv_nmos w=48u l=0.5u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u

XMdummy_sel_p2_p dummy_x_p2 vss vdd vdd sg13_lv_pmos w=84u l=0.13u ng=28 as=13.05p ad=12.18p ps=98.7u pd=92.12u
XMdummy_mux_p2_p dummy_drive_p2 fire_p2 dummy_x_p2 vdd sg13_lv_pmos w=42u l=0.13u ng=14 as=6.96p ad=6.09p ps=52.64u pd=46.06u
XMdummy_mux_p2_n dummy_drive_p2 fire_p2 dummy_m_p2 vss sg13_lv_nmos w=42u l=0.13u ng=14 as=6.96p ad=6.09p ps=52.64u pd=46.06u
XMdummy_sel_p2_n dummy_m_p2 vdd vss vss sg13_lv_nmos w=84u l=0.13u ng=28 as=13.05p ad=12.18p ps=98.7u pd=92.12u
XMdummy_gate_p2_p dummy_gate_p2 dummy_drive_p2 vcic vcic sg13_lv_pmos w=224u l=0.13u ng=56 as=33.64p ad=32.48p ps=248.8u pd=240.2u
XMdummy_gate_p2_n dummy_gate_p2 dummy_drive_p2 vss vss sg13_lv_nmos w=56u l=0.13u ng=14 as=9.28p ad=8.12p ps=68.64u pd=60.06u
XMdummy_inject_p2 vss dummy_gate_p2 vss vss sg13_lv_nmos w=56u l=0.5u ng=14 as=9.28p ad=8.12p ps=68.64u pd=60.06u
XMdummy_sel_n2_p dummy_x_n2 vss vdd vdd sg13_lv_pmos w=84u l=0.13u ng=28 as=13.05p ad=12.18p ps=98.7u pd=92.12u
XMdummy_mux_n2_p dummy_drive_n2 fire_n2 dummy_x_n2 vdd sg13_lv_pmos w=42u l=0.13u ng=14 as=6.96p ad=6.09p ps=52.64u pd=46.06u
XMdummy_mux_n2_n dummy_drive_n2 fire_n2 dummy_m_n2 vss sg13_lv_nmos w=42u l=0.13u ng=14 as=6.96p ad=6.09p ps=52.64u pd=46.06u
XMdummy_sel_n2_n dummy_m_n2 vdd vss vss sg13_lv_nmos w=84u l=0.13u ng=28 as=13.05p ad=12.18p ps=98.7u pd=92.12u
XMdummy_gate_n2_p dummy_gate_n2 dummy_drive_n2 vcic vcic sg13_lv_pmos w=224u l=0.13u ng=56 as=33.64p ad=32.48p ps=248.8u pd=240.2u
XMdummy_gate_n2_n dummy_gate_n2 dummy_drive_n2 vss vss sg13_lv_nmos w=56u l=0.13u ng=14 as=9.28p ad=8.12p ps=68.64u pd=60.06u
XMdummy_inject_n2 vss dummy_gate_n2 vss vss sg13_lv_nmos w=56u l=0.5u ng=14 as=9.28p ad=8.12p ps=68.64u pd=60.06u

XMdummy_sel_p1_p dummy_x_p1 vss vdd vdd sg13_lv_pmos w=90u l=0.13u ng=30 as=13.92p ad=13.05p ps=105.3u pd=98.7u
XMdummy_mux_p1_p dummy_drive_p1 fire_p1 dummy_x_p1 vdd sg13_lv_pmos w=45u l=0.13u ng=15 as=6.96p ad=6.96p ps=52.64u pd=52.64u
XMdummy_mux_p1_n dummy_drive_p1 fire_p1 dummy_m_p1 vss sg13_lv_nmos w=45u l=0.13u ng=15 as=6.96p ad=6.96p ps=52.64u pd=52.64u
XMdummy_sel_p1_n dummy_m_p1 vdd vss vss sg13_lv_nmos w=90u l=0.13u ng=30 as=13.92p ad=13.05p ps=105.3u pd=98.7u
XMdummy_gate_p1_p dummy_gate_p1 dummy_drive_p1 vcic vcic sg13_lv_pmos w=240u l=0.13u ng=60 as=35.96p ad=34.8p ps=266u pd=257.4u
XMdummy_gate_p1_n dummy_gate_p1 dummy_drive_p1 vss vss sg13_lv_nmos w=60u l=0.13u ng=15 as=9.28p ad=9.28p ps=68.64u pd=68.64u
XMdummy_inject_p1 vss dummy_gate_p1 vss vss sg13_lv_nmos w=60u l=0.5u ng=15 as=9.28p ad=9.28p ps=68.64u pd=68.64u
XMdummy_sel_n1_p dummy_x_n1 vss vdd vdd sg13_lv_pmos w=90u l=0.13u ng=30 as=13.92p ad=13.05p ps=105.3u pd=98.7u
XMdummy_mux_n1_p dummy_drive_n1 fire_n1 dummy_x_n1 vdd sg13_lv_pmos w=45u l=0.13u ng=15 as=6.96p ad=6.96p ps=52.64u pd=52.64u
XMdummy_mux_n1_n dummy_drive_n1 fire_n1 dummy_m_n1 vss sg13_lv_nmos w=45u l=0.13u ng=15 as=6.96p ad=6.96p ps=52.64u pd=52.64u
XMdummy_sel_n1_n dummy_m_n1 vdd vss vss sg13_lv_nmos w=90u l=0.13u ng=30 as=13.92p ad=13.05p ps=105.3u pd=98.7u
XMdummy_gate_n1_p dummy_gate_n1 dummy_drive_n1 vcic vcic sg13_lv_pmos w=240u l=0.13u ng=60 as=35.96p ad=34.8p ps=266u pd=257.4u
XMdummy_gate_n1_n dummy_gate_n1 dummy_drive_n1 vss vss sg13_lv_nmos w=60u l=0.13u ng=15 as=9.28p ad=9.28p ps=68.64u pd=68.64u
XMdummy_inject_n1 vss dummy_gate_n1 vss vss sg13_lv_nmos w=60u l=0.5u ng=15 as=9.28p ad=9.28p ps=68.64u pd=68.64u

* VCIC decoupling
* The MSB event switches 16 gate drivers at once against 8 or fewer in a bit event. The
* local charge keeps VCIC equal for both, where the bench's 10 ohm feed would not.
XCdecouple vcic vss cap_cmim w=26u l=26u
XCdecouple2 vcic vss cap_cmim w=26u l=26u

.ends cic_array
