* Clock generator

.subckt clock_gen clk eoc track capture rst start_b5 sel5 vdd vss

* clock input
XMP1 clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u    ; 50 ohm source, 100 ps edges
XMN1 clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* delayed inverse of the clock, the start window
XMP2 window1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.174p ad=0.174p ps=1.78u pd=1.78u    ; start window about 150 ps, long enough to set the latch at slow_cold
XMN2 window1 clk vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP3 window2 window1 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN3 window2 window1 vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP4 window_b window2 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN4 window_b window2 vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* start_b = NOT(clk AND window_b AND ready)
* ready holds the start off until rst has been high for four gate delays, so every stage
* has cleared its decision and its next before a conversion starts.
XMP5 start_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP6 start_b window_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP7 start_b ready vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN5 start_b clk start_n1 vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u    ; three in series, the clock edge on top, into the latch's 8 um and 6 um gates
XMN6 start_n1 window_b start_n2 vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMN7 start_n2 ready vss vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u

* ready, rst delayed by four inverters
XMP8 ready1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN8 ready1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP9 ready2 ready1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN9 ready2 ready1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP10 ready3 ready2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN10 ready3 ready2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP11 ready ready3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN11 ready ready3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* timeout delay from the clock's falling edge
* t_d must stay at or below 3.0 ns, so that 1.5 ns of track is left at 55 % duty, and comes
* as close to it as it can at both slow corners, where the conversion needs the time. An rppd
* and cap_cmim set it, because an inverter chain is 0.45 ns longer at ss 1.08 V 85 C than at
* -20 C. The RC is charged straight from the clock pin, for a sharp start, and reset at once
* by the NMOS when the clock rises.
XMP12 delay_p1 clk vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; 0.7 kohm at ss 1.08 V, under a tenth of the rppd: its spread is a gate's
XRdelay delay_p1 delayed vss rppd w=0.5u l=17.4u    ; 9.0 kohm, 9.9 kohm at wcs: t_d near 2.95 ns at the slow corners
XCdelay delayed vss cap_cmim w=11.5u l=11.5u      ; 200 fF
XMN12 delayed clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* reading inverter, PMOS-strong on purpose
* At ss 1.08 V it switches at 0.536 of VDD at -20 C and 0.559 at 85 C, which makes up for
* the slower gates after it when cold, and at ff 1.32 V at 0.61, which keeps t_d at fast_hot
* near 2 ns. A balanced one (1.5 to 1) left t_d 0.19 ns longer at slow_cold than at slow_hot.
XMP20 late_b delayed vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=3.04p ad=4.64p ps=16.76u pd=33.16u
XMN20 late_b delayed vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP21 late late_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN21 late late_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* conversion latch: start_b sets it, eoc or the timeout clears it
* The clears pull conv down straight, two gates from TRACK, and share one start_b foot, so a
* start wins over a stale end. The timeout is the delayed clock low while the clock is low.
XMP28 conv start_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u    ; track's falling edge, about 22 um of gates on conv
XMP29 conv conv_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN28 latch_foot start_b vss vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u    ; carries the timeout's stack of three
XMN29 conv conv_b latch_foot vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN26 conv eoc latch_foot vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u    ; the end of conversion, the load valid0 had before
XMN22 conv late timeout_n1 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMN23 timeout_n1 clk_b latch_foot vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP30 conv_b conv vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN30 conv_b conv vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* track, straight from the latch
XMP32 track conv vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u    ; two sampler gate drivers and wire, about 50 fF
XMN32 track conv vss vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u    ; a sharp falling edge opens the samplers sooner
XMP41 track_logic conv vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN41 track_logic conv vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* capture pulse at track's rising edge
XMP33 hold1 track_logic vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u    ; capture width, five inverter delays
XMN33 hold1 track_logic vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP34 hold2 hold1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN34 hold2 hold1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP35 hold3 hold2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN35 hold3 hold2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP36 hold4 hold3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN36 hold4 hold3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP37 hold5 hold4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN37 hold5 hold4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP38 capture_b track_logic vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP39 capture_b hold5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN38 capture_b track_logic capture_n1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN39 capture_n1 hold5 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP40 capture capture_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; 12 latch gates in six stages and wire, about 40 fF
XMN40 capture capture_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* clear after the capture latches have closed
* The capture net itself is fed back, so rst cannot rise while any latch is still open.
* conv takes rst down at once when a conversion starts.
XMP60 hold6 hold5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN60 hold6 hold5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP61 hold7 hold6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN61 hold7 hold6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP62 clear_p1 capture vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u    ; three in series
XMP63 clear_p2 hold7 clear_p1 vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMP64 clear conv clear_p2 vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMN62 clear capture vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN63 clear hold7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN64 clear conv vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u     ; clear falling leads to comparator 5's clock
XMP65 clear_b clear vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u    ; the rst driver and start_b5, about 15 um
XMN65 clear_b clear vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP66 rst clear_b vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u    ; 18 gates in six stages and wire, about 60 fF
XMN66 rst clear_b vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* start of the first comparator: start_b5 = rst OR track, from one gate before rst
* clear_b is the inverse of rst and conv the inverse of track, so this takes one gate.
* The samplers open about 145 ps after TRACK falls at slow_hot (their gates below the input),
* and the path through clear is sized to clock comparator 5 some 35 ps later there (14 ps at
* fast_hot). A faster one would start it while the samplers still conduct.
XMP70 start_b5 clear_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP71 start_b5 conv vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN70 start_b5 clear_b start_n3 vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u    ; comparator 5's clock gate, 14 um, and wire
XMN71 start_n3 conv vss vss sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMP72 sel5 start_b5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN72 sel5 start_b5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends clock_gen
