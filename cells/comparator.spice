* Double-tail comparator

.subckt comparator inp inn clk outp outn vdd vss

* Latch clock
XMclock_p clk_b clk vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u      ; turns the latch tail on early, see below
XMclock_n clk_b clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* Pre-amplifier
* The narrow tail limits the pair to about 9 uA/um, where the table gives gm/ID = 10 at
* L = 0.5 um. The pre-amplifier gain that this buys divides the latch's mismatch, and a
* stronger tail (8 um) emptied fall_p and fall_n before the latch had started.
XMtail tail clk vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.725p ad=0.725p ps=5.58u pd=5.58u
XMinp fall_n inp tail vss sg13_lv_nmos w=40u l=0.5u ng=10 as=8.4p ad=7.6p ps=52.2u pd=43.8u      ; 20 um2, 0.87 mV delvto sigma
XMinn fall_p inn tail vss sg13_lv_nmos w=40u l=0.5u ng=10 as=8.4p ad=7.6p ps=52.2u pd=43.8u
XMreset_p fall_p clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMreset_n fall_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* Latch
* Latch nodes are held low through XMhold_p and XMhold_n while fall_n and fall_p are high.
* The PMOS pair sets the regeneration, and its length trades speed for offset: the kit's 2 nm
* length mismatch gives it 3.1 mV at L = 0.2 um and 2.4 mV at 0.26 um (fast_hot, cm_drop 0).
* The strong tail and the fast clock inverter pay this back: the latch pulls harder and
* sooner, so the hold devices let go while the fall nodes are still high and the input pair
* still has gain. Longer or larger hold devices load the fall nodes and cost more delay than
* the shorter pair gains.
XMlatch_tail top clk_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.36p ad=4.56p ps=34.68u pd=26.28u
XMlatch_pp latch_p latch_n top vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u
XMlatch_pn latch_n latch_p top vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u
XMlatch_np latch_p latch_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMlatch_nn latch_n latch_p vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMhold_p latch_p fall_n vss vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u
XMhold_n latch_n fall_p vss vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.32p ad=1.52p ps=17.16u pd=8.76u

* Outputs
* The sense inverters are skewed to a high threshold (4.5 um PMOS over 1.5 um NMOS), because both
* latch nodes rise together to about VDD/2 before they split (630 mV at slow_cold for 1 uV of
* input). There the sense output still stays above 0.76 V, so the losing output stays low.
* A 0.5 um NMOS tripped only at 0.8 VDD and cost 55 ps at slow_cold.
XMsense_pp sense_p latch_p vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.305p ad=1.305p ps=9.58u pd=9.58u    ; the 8 um driver: 80 ps sooner at slow_hot than 3 um, and 6 um raised the offset at fast_hot
XMsense_pn sense_p latch_p vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMsense_np sense_n latch_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.305p ad=1.305p ps=9.58u pd=9.58u
XMsense_nn sense_n latch_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMdrive_pp outp sense_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u    ; the pulse generator's fire NAND and one-shot on each output, about 35 um of gate
XMdrive_pn outp sense_p vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMdrive_np outn sense_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=2.32p ps=8.76u pd=17.16u
XMdrive_nn outn sense_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u

.ends
