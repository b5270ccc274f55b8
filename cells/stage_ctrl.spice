* Stage control

.subckt stage_ctrl outp outn start_b rst capture qp qn valid clk_comp d dec vdd vss

* local inverse of rst
XMP0 rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN0 rst_b rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u       ; the clear edge: two 8 um feet and the two pull-ups

* decision latch, P side: qp_bar = NOT(rst_b AND (outp AND qn_bar OR qp))
* The set path runs through qn_bar, so the two sides block each other and regenerate to one
* winner when a comparator near threshold raises both outputs. rst_b at the foot keeps a
* late comparator edge during track from setting the latch.
XMP1 qp_bar rst_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; clears qp through its 8 um inverter 0.3 ns after rst at slow_cold, where 1 um took 0.8 ns
XMP2 set_p1 outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP3 set_p1 qn_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP4 qp_bar qp set_p1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN1 qp_bar outp set_n1 vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u      ; three in series, the decision edge on top
XMN2 set_n1 qn_bar foot_p vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMN3 foot_p rst_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u
XMN4 qp_bar qp foot_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* decision latch, N side
XMP5 qn_bar rst_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP6 set_p2 outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP7 set_p2 qp_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP8 qn_bar qn set_p2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN5 qn_bar outn set_n2 vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMN6 set_n2 qp_bar foot_n vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMN7 foot_n rst_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u
XMN8 qn_bar qn foot_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* decision outputs to the pulse generator
XMP9 qp qp_bar vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u    ; the fire NAND's 12 um input
XMN9 qp qp_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   ; reset edge only
XMP10 qn qn_bar vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMN10 qn qn_bar vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u

* valid = qp OR qn
XMP11 valid qp_bar vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; the comparator clock's 12 um gate, wide so that the clock's fight with qp ends sooner
XMP12 valid qn_bar vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMN11 valid qp_bar valid_n1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN12 valid_n1 qn_bar vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* comparator clock = NOT start_b AND NOT valid, one gate from the previous stage's end
* rst clears start_b at its source, so it needs no input here. start_b is the late input, so
* its PMOS sits at the output and valid's at the rail keeps the inner node charged.
* qp and qn pull the clock down a gate ahead of valid, against the pull-up until valid rises,
* so the comparator's reset starts sooner. The reset gives back the charge that the evaluation
* drew from the DAC nodes, partly differential, and it must be over before the next stage's
* comparator starts.
XMP13 clk_p1 valid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=3.04p ad=4.64p ps=16.76u pd=33.16u    ; comparator clock gates and wire, about 35 fF, and the qp and qn pull-downs' drains
XMP14 clk_comp start_b clk_p1 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=3.04p ad=4.64p ps=16.76u pd=33.16u
XMN13 clk_comp start_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN14 clk_comp valid vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN15 clk_comp qp vss vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMN16 clk_comp qn vss vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u

* capture clock, local inverse
XMP19 capture_b capture vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN19 capture_b capture vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* capture latch for d, transparent while capture is high
XMN20 d_store capture qp vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP20 d_store capture_b qp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP21 d_store_b d_store vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN21 d_store_b d_store vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP22 d_keep_p capture vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; weak keeper, on only while capture is low
XMP23 d_store d_store_b d_keep_p vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN22 d_store d_store_b d_keep_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN23 d_keep_n capture_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP24 d d_store_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN24 d d_store_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* capture latch for dec
XMN25 dec_store capture valid vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP25 dec_store capture_b valid vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP26 dec_store_b dec_store vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN26 dec_store_b dec_store vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP27 dec_keep_p capture vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP28 dec_store dec_store_b dec_keep_p vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN27 dec_store dec_store_b dec_keep_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN28 dec_keep_n capture_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP29 dec dec_store_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN29 dec dec_store_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends stage_ctrl
