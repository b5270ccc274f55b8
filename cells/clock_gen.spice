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
XMN5 start_b clk start_n1 vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u    ; three in series, the clock edge on top
XMN6 start_n1 window_b start_n2 vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMN7 start_n2 ready vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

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
* The slowest corner sets t_d: it must stay at or below 3.0 ns there, so that at 55 % duty
* the timeout leaves 1.5 ns of track. Faster corners end their conversions sooner, so the
* shorter t_d of an inverter chain still comes after them at 45 % duty.
XMP12 slow1 clk_b vdd vdd sg13_lv_pmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u    ; t_d/8 a stage
XMN12 slow1 clk_b vss vss sg13_lv_nmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP13 slow2 slow1 vdd vdd sg13_lv_pmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN13 slow2 slow1 vss vss sg13_lv_nmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP14 slow3 slow2 vdd vdd sg13_lv_pmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN14 slow3 slow2 vss vss sg13_lv_nmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP15 slow4 slow3 vdd vdd sg13_lv_pmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN15 slow4 slow3 vss vss sg13_lv_nmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP16 slow5 slow4 vdd vdd sg13_lv_pmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN16 slow5 slow4 vss vss sg13_lv_nmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP17 slow6 slow5 vdd vdd sg13_lv_pmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN17 slow6 slow5 vss vss sg13_lv_nmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP18 slow7 slow6 vdd vdd sg13_lv_pmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN18 slow7 slow6 vss vss sg13_lv_nmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP19 slow8 slow7 vdd vdd sg13_lv_pmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN19 slow8 slow7 vss vss sg13_lv_nmos w=0.3u l=0.58u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP20 late_b slow8 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u    ; sharpen the slow edge
XMN20 late_b slow8 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP21 late late_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN21 late late_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* timeout = clock low AND delayed clock low
XMP22 timeout_b clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP23 timeout_b late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN22 timeout_b clk_b timeout_n1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN23 timeout_n1 late vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP24 timeout timeout_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN24 timeout timeout_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* stop_b = NOT((eoc OR timeout) AND start_b), so a start wins over a stale end
XMP25 stop_b start_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP26 stop_p1 eoc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP27 stop_b timeout stop_p1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN25 stop_b start_b stop_n1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN26 stop_n1 eoc vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN27 stop_n1 timeout vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* conversion latch, NAND pair: set by start_b, cleared by stop_b
XMP28 conv start_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u    ; track's falling edge
XMP29 conv conv_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN28 conv start_b conv_n1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN29 conv_n1 conv_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP30 conv_b stop_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP31 conv_b conv vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN30 conv_b stop_b conv_n2 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN31 conv_n2 conv vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* track, straight from the latch
XMP32 track conv vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u    ; two sampler gate drivers and wire, about 50 fF
XMN32 track conv vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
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
XMP62 clear_p1 capture vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u     ; three in series
XMP63 clear_p2 hold7 clear_p1 vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMP64 clear conv clear_p2 vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMN62 clear capture vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN63 clear hold7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN64 clear conv vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP65 clear_b clear vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN65 clear_b clear vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP66 rst clear_b vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u    ; 18 gates in six stages and wire, about 60 fF
XMN66 rst clear_b vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* start of the first comparator: start_b5 = rst OR track, from one gate before rst
* clear_b is the inverse of rst and conv the inverse of track, so this takes one gate.
XMP70 start_b5 clear_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP71 start_b5 conv vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN70 start_b5 clear_b start_n3 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMN71 start_n3 conv vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP72 sel5 start_b5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN72 sel5 start_b5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends clock_gen
