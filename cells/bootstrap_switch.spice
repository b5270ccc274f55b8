* Bootstrapped sampling switch

.subckt bootstrap_switch vin vout track vdd vss
* track inverter
XMinvp track_b track vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u    ; track_b drives two 6 um gates within 30 ps
XMinvn track_b track vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sampling switch
XMsw vout gate vin vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u    ; about 70 ohm at vin 1.15 V, settles 490 fF in 0.6 ns at tt, pedestal -40 mV

* boost capacitor and its charge path
XCb top bottom cap_cmim w=18u l=18u                                                               ; 490 fF, boosts the gate by 0.85 VDD against 90 fF of gate node
XMcharge top gate vdd top sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u           ; recharges Cb well within the 5 ns hold
XMdischarge bottom track_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* boost path while tracking
XMbottom bottom gate vin vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u   ; lifts the bottom plate to vin in 150 ps
XMconnect gate pgate top top sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u   ; gate reaches vin + 0.8 V 190 ps after track
XMstart pgate track bottom vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMfollow pgate gate bottom vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrelease pgate track vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* gate pull-down for hold
* The cascode keeps the boosted gate (up to vin + VDD) off the oxide of XMoff.
XMcascode gate vdd pulldown vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u ; gate below vin + Vth 100 ps after track falls
XMoff pulldown track_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u
.ends
