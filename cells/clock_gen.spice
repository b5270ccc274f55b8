* Clock generator

.subckt clock_gen clk eoc track capture rst sel5 vdd vss

* clock input buffer
XMP1 clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u    ; 50 ohm source, 100 ps edges
XMN1 clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP2 clk_buf clk_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2 clk_buf clk_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* start pulse at the clock's rising edge
XMP3 rise1 clk_buf vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.174p ad=0.174p ps=1.78u pd=1.78u    ; start width about 120 ps, long enough to flip the latch at slow_cold
XMN3 rise1 clk_buf vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP4 rise2 rise1 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN4 rise2 rise1 vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP5 rise3 rise2 vdd vdd sg13_lv_pmos w=0.6u l=0.26u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN5 rise3 rise2 vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP6 start_b clk_buf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP7 start_b rise3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN6 start_b clk_buf start_n1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN7 start_n1 rise3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP8 start start_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN8 start start_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* timeout delay from the clock's falling edge
* Long-channel stages give t_d of about 2.5 ns at tt without a long chain.
XMP9 slow1 clk_b vdd vdd sg13_lv_pmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u    ; t_d/8 per stage at tt
XMN9 slow1 clk_b vss vss sg13_lv_nmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP10 slow2 slow1 vdd vdd sg13_lv_pmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN10 slow2 slow1 vss vss sg13_lv_nmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP11 slow3 slow2 vdd vdd sg13_lv_pmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN11 slow3 slow2 vss vss sg13_lv_nmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP12 slow4 slow3 vdd vdd sg13_lv_pmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN12 slow4 slow3 vss vss sg13_lv_nmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP13 slow5 slow4 vdd vdd sg13_lv_pmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN13 slow5 slow4 vss vss sg13_lv_nmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP14 slow6 slow5 vdd vdd sg13_lv_pmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN14 slow6 slow5 vss vss sg13_lv_nmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP15 slow7 slow6 vdd vdd sg13_lv_pmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN15 slow7 slow6 vss vss sg13_lv_nmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP16 slow8 slow7 vdd vdd sg13_lv_pmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN16 slow8 slow7 vss vss sg13_lv_nmos w=0.3u l=0.9u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP17 late_b slow8 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u    ; sharpen the slow edge
XMN17 late_b slow8 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP18 late late_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN18 late late_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* timeout = clock low AND delayed clock low
XMP19 timeout_b clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP20 timeout_b late vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN19 timeout_b clk_b timeout_n1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN20 timeout_n1 late vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP21 timeout timeout_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN21 timeout timeout_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* end of conversion or timeout, masked by start so start wins
XMP22 end_p1 eoc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP23 end_b timeout end_p1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN22 end_b eoc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN23 end_b timeout vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP24 stop_p1 start vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP25 stop end_b stop_p1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN24 stop start vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN25 stop end_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* conversion latch, set by start, cleared by stop
XMP26 conv_p1 stop vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP27 conv conv_b conv_p1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN26 conv stop vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN27 conv conv_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP28 conv_p2 start vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP29 conv_b conv conv_p2 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN28 conv_b start vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN29 conv_b conv vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* track and its driver
XMP30 track_logic conv vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN30 track_logic conv vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP31 track_pre track_logic vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN31 track_pre track_logic vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP32 track track_pre vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u    ; two sampler gate drivers and wire, about 50 fF
XMN32 track track_pre vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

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

* start of the first comparator, two gates after rst so the sampler is off
XMP67 release1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN67 release1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP68 release2 release1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN68 release2 release1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP69 sel5 release2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN69 sel5 release2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends clock_gen
