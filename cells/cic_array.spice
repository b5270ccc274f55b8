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
* Each stands for the cells that the group lacks: their selected mux branch, their gate
* drivers with the assist and its inverter, and their injector gates. Every event then loads its fire line alike and draws the
* same gate charge from VCIC at the same time, so the rail droops alike in the MSB event and
* in a bit event. Wide PMOS are drawn as 4 um fingers, like the cells' devices.
XMdummy_sel_p4_p dummy_x_p4 vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16 as=7.83p ad=6.96p ps=59.22u pd=52.64u
XMdummy_mux_p4_p dummy_drive_p4 fire_p4 dummy_x_p4 vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=4.35p ad=3.48p ps=32.9u pd=26.32u
XMdummy_mux_p4_n dummy_drive_p4 fire_p4 dummy_m_p4 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=4.35p ad=3.48p ps=32.9u pd=26.32u
XMdummy_sel_p4_n dummy_m_p4 vdd vss vss sg13_lv_nmos w=48u l=0.13u ng=16 as=7.83p ad=6.96p ps=59.22u pd=52.64u
XMdummy_on_p4_p dummy_on_p4 dummy_drive_p4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMdummy_on_p4_n dummy_on_p4 dummy_drive_p4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMdummy_assist_p4 vcic dummy_on_p4 dummy_gate_p4 vss sg13_lv_nmos w=96u l=0.13u ng=24 as=15.08p ad=13.92p ps=111.5u pd=103u
XMdummy_gate_p4_p dummy_gate_p4 dummy_drive_p4 vcic vcic sg13_lv_pmos w=64u l=0.13u ng=16 as=10.44p ad=9.28p ps=77.22u pd=68.64u
XMdummy_gate_p4_n dummy_gate_p4 dummy_drive_p4 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMdummy_inject_p4 vss dummy_gate_p4 vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMdummy_sel_n4_p dummy_x_n4 vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16 as=7.83p ad=6.96p ps=59.22u pd=52.64u
XMdummy_mux_n4_p dummy_drive_n4 fire_n4 dummy_x_n4 vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=4.35p ad=3.48p ps=32.9u pd=26.32u
XMdummy_mux_n4_n dummy_drive_n4 fire_n4 dummy_m_n4 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=4.35p ad=3.48p ps=32.9u pd=26.32u
XMdummy_sel_n4_n dummy_m_n4 vdd vss vss sg13_lv_nmos w=48u l=0.13u ng=16 as=7.83p ad=6.96p ps=59.22u pd=52.64u
XMdummy_on_n4_p dummy_on_n4 dummy_drive_n4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMdummy_on_n4_n dummy_on_n4 dummy_drive_n4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMdummy_assist_n4 vcic dummy_on_n4 dummy_gate_n4 vss sg13_lv_nmos w=96u l=0.13u ng=24 as=15.08p ad=13.92p ps=111.5u pd=103u
XMdummy_gate_n4_p dummy_gate_n4 dummy_drive_n4 vcic vcic sg13_lv_pmos w=64u l=0.13u ng=16 as=10.44p ad=9.28p ps=77.22u pd=68.64u
XMdummy_gate_n4_n dummy_gate_n4 dummy_drive_n4 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMdummy_inject_n4 vss dummy_gate_n4 vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u

XMdummy_sel_p3_p dummy_x_p3 vss vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24 as=11.31p ad=10.44p ps=85.54u pd=78.96u
XMdummy_mux_p3_p dummy_drive_p3 fire_p3 dummy_x_p3 vdd sg13_lv_pmos w=36u l=0.13u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u
XMdummy_mux_p3_n dummy_drive_p3 fire_p3 dummy_m_p3 vss sg13_lv_nmos w=36u l=0.13u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u
XMdummy_sel_p3_n dummy_m_p3 vdd vss vss sg13_lv_nmos w=72u l=0.13u ng=24 as=11.31p ad=10.44p ps=85.54u pd=78.96u
XMdummy_on_p3_p dummy_on_p3 dummy_drive_p3 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
XMdummy_on_p3_n dummy_on_p3 dummy_drive_p3 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.06p ad=3.48p ps=32.06u pd=27.48u
XMdummy_assist_p3 vcic dummy_on_p3 dummy_gate_p3 vss sg13_lv_nmos w=144u l=0.13u ng=36 as=22.04p ad=20.88p ps=163u pd=154.4u
XMdummy_gate_p3_p dummy_gate_p3 dummy_drive_p3 vcic vcic sg13_lv_pmos w=96u l=0.13u ng=24 as=15.08p ad=13.92p ps=111.5u pd=103u
XMdummy_gate_p3_n dummy_gate_p3 dummy_drive_p3 vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
XMdummy_inject_p3 vss dummy_gate_p3 vss vss sg13_lv_nmos w=48u l=0.5u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
XMdummy_sel_n3_p dummy_x_n3 vss vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24 as=11.31p ad=10.44p ps=85.54u pd=78.96u
XMdummy_mux_n3_p dummy_drive_n3 fire_n3 dummy_x_n3 vdd sg13_lv_pmos w=36u l=0.13u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u
XMdummy_mux_n3_n dummy_drive_n3 fire_n3 dummy_m_n3 vss sg13_lv_nmos w=36u l=0.13u ng=12 as=6.09p ad=5.22p ps=46.06u pd=39.48u
XMdummy_sel_n3_n dummy_m_n3 vdd vss vss sg13_lv_nmos w=72u l=0.13u ng=24 as=11.31p ad=10.44p ps=85.54u pd=78.96u
XMdummy_on_n3_p dummy_on_n3 dummy_drive_n3 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
XMdummy_on_n3_n dummy_on_n3 dummy_drive_n3 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.06p ad=3.48p ps=32.06u pd=27.48u
XMdummy_assist_n3 vcic dummy_on_n3 dummy_gate_n3 vss sg13_lv_nmos w=144u l=0.13u ng=36 as=22.04p ad=20.88p ps=163u pd=154.4u
XMdummy_gate_n3_p dummy_gate_n3 dummy_drive_n3 vcic vcic sg13_lv_pmos w=96u l=0.13u ng=24 as=15.08p ad=13.92p ps=111.5u pd=103u
XMdummy_gate_n3_n dummy_gate_n3 dummy_drive_n3 vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
XMdummy_inject_n3 vss dummy_gate_n3 vss vss sg13_lv_nmos w=48u l=0.5u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u

XMdummy_sel_p2_p dummy_x_p2 vss vdd vdd sg13_lv_pmos w=84u l=0.13u ng=28 as=13.05p ad=12.18p ps=98.7u pd=92.12u
XMdummy_mux_p2_p dummy_drive_p2 fire_p2 dummy_x_p2 vdd sg13_lv_pmos w=42u l=0.13u ng=14 as=6.96p ad=6.09p ps=52.64u pd=46.06u
XMdummy_mux_p2_n dummy_drive_p2 fire_p2 dummy_m_p2 vss sg13_lv_nmos w=42u l=0.13u ng=14 as=6.96p ad=6.09p ps=52.64u pd=46.06u
XMdummy_sel_p2_n dummy_m_p2 vdd vss vss sg13_lv_nmos w=84u l=0.13u ng=28 as=13.05p ad=12.18p ps=98.7u pd=92.12u
XMdummy_on_p2_p dummy_on_p2 dummy_drive_p2 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14 as=9.28p ad=8.12p ps=68.64u pd=60.06u
XMdummy_on_p2_n dummy_on_p2 dummy_drive_p2 vss vss sg13_lv_nmos w=28u l=0.13u ng=14 as=4.64p ad=4.06p ps=36.64u pd=32.06u
XMdummy_assist_p2 vcic dummy_on_p2 dummy_gate_p2 vss sg13_lv_nmos w=168u l=0.13u ng=42 as=25.52p ad=24.36p ps=188.8u pd=180.2u
XMdummy_gate_p2_p dummy_gate_p2 dummy_drive_p2 vcic vcic sg13_lv_pmos w=112u l=0.13u ng=28 as=17.4p ad=16.24p ps=128.7u pd=120.1u
XMdummy_gate_p2_n dummy_gate_p2 dummy_drive_p2 vss vss sg13_lv_nmos w=56u l=0.13u ng=14 as=9.28p ad=8.12p ps=68.64u pd=60.06u
XMdummy_inject_p2 vss dummy_gate_p2 vss vss sg13_lv_nmos w=56u l=0.5u ng=14 as=9.28p ad=8.12p ps=68.64u pd=60.06u
XMdummy_sel_n2_p dummy_x_n2 vss vdd vdd sg13_lv_pmos w=84u l=0.13u ng=28 as=13.05p ad=12.18p ps=98.7u pd=92.12u
XMdummy_mux_n2_p dummy_drive_n2 fire_n2 dummy_x_n2 vdd sg13_lv_pmos w=42u l=0.13u ng=14 as=6.96p ad=6.09p ps=52.64u pd=46.06u
XMdummy_mux_n2_n dummy_drive_n2 fire_n2 dummy_m_n2 vss sg13_lv_nmos w=42u l=0.13u ng=14 as=6.96p ad=6.09p ps=52.64u pd=46.06u
XMdummy_sel_n2_n dummy_m_n2 vdd vss vss sg13_lv_nmos w=84u l=0.13u ng=28 as=13.05p ad=12.18p ps=98.7u pd=92.12u
XMdummy_on_n2_p dummy_on_n2 dummy_drive_n2 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14 as=9.28p ad=8.12p ps=68.64u pd=60.06u
XMdummy_on_n2_n dummy_on_n2 dummy_drive_n2 vss vss sg13_lv_nmos w=28u l=0.13u ng=14 as=4.64p ad=4.06p ps=36.64u pd=32.06u
XMdummy_assist_n2 vcic dummy_on_n2 dummy_gate_n2 vss sg13_lv_nmos w=168u l=0.13u ng=42 as=25.52p ad=24.36p ps=188.8u pd=180.2u
XMdummy_gate_n2_p dummy_gate_n2 dummy_drive_n2 vcic vcic sg13_lv_pmos w=112u l=0.13u ng=28 as=17.4p ad=16.24p ps=128.7u pd=120.1u
XMdummy_gate_n2_n dummy_gate_n2 dummy_drive_n2 vss vss sg13_lv_nmos w=56u l=0.13u ng=14 as=9.28p ad=8.12p ps=68.64u pd=60.06u
XMdummy_inject_n2 vss dummy_gate_n2 vss vss sg13_lv_nmos w=56u l=0.5u ng=14 as=9.28p ad=8.12p ps=68.64u pd=60.06u

XMdummy_sel_p1_p dummy_x_p1 vss vdd vdd sg13_lv_pmos w=90u l=0.13u ng=30 as=13.92p ad=13.05p ps=105.3u pd=98.7u
XMdummy_mux_p1_p dummy_drive_p1 fire_p1 dummy_x_p1 vdd sg13_lv_pmos w=45u l=0.13u ng=15 as=6.96p ad=6.96p ps=52.64u pd=52.64u
XMdummy_mux_p1_n dummy_drive_p1 fire_p1 dummy_m_p1 vss sg13_lv_nmos w=45u l=0.13u ng=15 as=6.96p ad=6.96p ps=52.64u pd=52.64u
XMdummy_sel_p1_n dummy_m_p1 vdd vss vss sg13_lv_nmos w=90u l=0.13u ng=30 as=13.92p ad=13.05p ps=105.3u pd=98.7u
XMdummy_on_p1_p dummy_on_p1 dummy_drive_p1 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=15 as=9.28p ad=9.28p ps=68.64u pd=68.64u
XMdummy_on_p1_n dummy_on_p1 dummy_drive_p1 vss vss sg13_lv_nmos w=30u l=0.13u ng=15 as=4.64p ad=4.64p ps=36.64u pd=36.64u
XMdummy_assist_p1 vcic dummy_on_p1 dummy_gate_p1 vss sg13_lv_nmos w=180u l=0.13u ng=45 as=26.68p ad=26.68p ps=197.3u pd=197.3u
XMdummy_gate_p1_p dummy_gate_p1 dummy_drive_p1 vcic vcic sg13_lv_pmos w=120u l=0.13u ng=30 as=18.56p ad=17.4p ps=137.3u pd=128.7u
XMdummy_gate_p1_n dummy_gate_p1 dummy_drive_p1 vss vss sg13_lv_nmos w=60u l=0.13u ng=15 as=9.28p ad=9.28p ps=68.64u pd=68.64u
XMdummy_inject_p1 vss dummy_gate_p1 vss vss sg13_lv_nmos w=60u l=0.5u ng=15 as=9.28p ad=9.28p ps=68.64u pd=68.64u
XMdummy_sel_n1_p dummy_x_n1 vss vdd vdd sg13_lv_pmos w=90u l=0.13u ng=30 as=13.92p ad=13.05p ps=105.3u pd=98.7u
XMdummy_mux_n1_p dummy_drive_n1 fire_n1 dummy_x_n1 vdd sg13_lv_pmos w=45u l=0.13u ng=15 as=6.96p ad=6.96p ps=52.64u pd=52.64u
XMdummy_mux_n1_n dummy_drive_n1 fire_n1 dummy_m_n1 vss sg13_lv_nmos w=45u l=0.13u ng=15 as=6.96p ad=6.96p ps=52.64u pd=52.64u
XMdummy_sel_n1_n dummy_m_n1 vdd vss vss sg13_lv_nmos w=90u l=0.13u ng=30 as=13.92p ad=13.05p ps=105.3u pd=98.7u
XMdummy_on_n1_p dummy_on_n1 dummy_drive_n1 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=15 as=9.28p ad=9.28p ps=68.64u pd=68.64u
XMdummy_on_n1_n dummy_on_n1 dummy_drive_n1 vss vss sg13_lv_nmos w=30u l=0.13u ng=15 as=4.64p ad=4.64p ps=36.64u pd=36.64u
XMdummy_assist_n1 vcic dummy_on_n1 dummy_gate_n1 vss sg13_lv_nmos w=180u l=0.13u ng=45 as=26.68p ad=26.68p ps=197.3u pd=197.3u
XMdummy_gate_n1_p dummy_gate_n1 dummy_drive_n1 vcic vcic sg13_lv_pmos w=120u l=0.13u ng=30 as=18.56p ad=17.4p ps=137.3u pd=128.7u
XMdummy_gate_n1_n dummy_gate_n1 dummy_drive_n1 vss vss sg13_lv_nmos w=60u l=0.13u ng=15 as=9.28p ad=9.28p ps=68.64u pd=68.64u
XMdummy_inject_n1 vss dummy_gate_n1 vss vss sg13_lv_nmos w=60u l=0.5u ng=15 as=9.28p ad=9.28p ps=68.64u pd=68.64u

* VCIC decoupling
* The MSB event switches 16 gate drivers at once against 8 or fewer in a bit event. The
* local charge keeps VCIC equal for both, where the bench's 10 ohm feed would not.
XCdecouple vcic vss cap_cmim w=26u l=26u
XCdecouple2 vcic vss cap_cmim w=26u l=26u

.ends cic_array
