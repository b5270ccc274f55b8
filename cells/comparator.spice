* StrongARM comparator

.subckt comparator inp inn clk outp outn vdd vss

* Clocked tail
* Short and wide, so the tail node falls within the clock edge (271 ps decision at tt)
XMtail tail clk vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u

* Input pair
* 12 um2 each gives 1.1 mV delvto sigma per device. L = 0.75 um keeps the kit's
* 2 nm length mismatch near 0.3% of current, which at L = 0.5 um cost 1.4 mV per device.
* Drains sit on the inner diffusions to keep the integrating nodes small.
XMinp drain_p inp tail vss sg13_lv_nmos w=16u l=0.75u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u
XMinn drain_n inn tail vss sg13_lv_nmos w=16u l=0.75u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u

* NMOS latch
* At VDD - 0.2 V common mode the input pair is in triode while these devices decide,
* so their threshold mismatch reaches the input almost one to one. 2.1 um2 each is the
* most area that still leaves 470 ps at slow_cold, 0.58 V.
XMlatch_np latch_p latch_n drain_p vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u
XMlatch_nn latch_n latch_p drain_n vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u

* PMOS latch
* Minimum length for regeneration speed. It acts late, so its mismatch is attenuated.
XMlatch_pp latch_p latch_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMlatch_pn latch_n latch_p vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* Reset of latch nodes
* Restores the losing latch node from 0 V within 0.3 ns, so no decision carries over
XMreset_lp latch_p clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMreset_ln latch_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* Reset of pair drains
* Wider devices add clock kick to these nodes without shortening the reset much
XMreset_dp drain_p clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMreset_dn drain_n clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u

* Output inverters
* Skewed to a low threshold because both latch nodes dip together before they split.
* The losing output then stays below VDD/2 (0.34 V peak at tt, 0.5 mV input).
XMout_pp outp latch_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMout_pn outp latch_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMout_np outn latch_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMout_nn outn latch_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends
