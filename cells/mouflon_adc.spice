* MOUFLON-SAR top level

.subckt mouflon_adc vinp vinn clk vcic d5 d4 d3 d2 d1 d0 dec5 dec4 dec3 dec2 dec1 dec0 vdd vss

* samplers
Xsample_p vinp dac_p track vdd vss bootstrap_switch
Xsample_n vinn dac_n track vdd vss bootstrap_switch

* clock generator
Xclock clk valid0 track capture rst sel5 vdd vss clock_gen

* stage 5, MSB
Xcomp5 dac_p dac_n clk5 outp5 outn5 vdd vss comparator
Xstage5 outp5 outn5 sel5 rst capture done5 qp5 qn5 valid5 clk5 d5 dec5 sel4 vdd vss stage_ctrl
Xpulse5 valid5 qp5 qn5 fire_p5 fire_n5 done5 vdd vss pulse_gen

* stage 4
Xcomp4 dac_p dac_n clk4 outp4 outn4 vdd vss comparator
Xstage4 outp4 outn4 sel4 rst capture done4 qp4 qn4 valid4 clk4 d4 dec4 sel3 vdd vss stage_ctrl
Xpulse4 valid4 qp4 qn4 fire_p4 fire_n4 done4 vdd vss pulse_gen

* stage 3
Xcomp3 dac_p dac_n clk3 outp3 outn3 vdd vss comparator
Xstage3 outp3 outn3 sel3 rst capture done3 qp3 qn3 valid3 clk3 d3 dec3 sel2 vdd vss stage_ctrl
Xpulse3 valid3 qp3 qn3 fire_p3 fire_n3 done3 vdd vss pulse_gen

* stage 2
Xcomp2 dac_p dac_n clk2 outp2 outn2 vdd vss comparator
Xstage2 outp2 outn2 sel2 rst capture done2 qp2 qn2 valid2 clk2 d2 dec2 sel1 vdd vss stage_ctrl
Xpulse2 valid2 qp2 qn2 fire_p2 fire_n2 done2 vdd vss pulse_gen

* stage 1
Xcomp1 dac_p dac_n clk1 outp1 outn1 vdd vss comparator
Xstage1 outp1 outn1 sel1 rst capture done1 qp1 qn1 valid1 clk1 d1 dec1 sel0 vdd vss stage_ctrl
Xpulse1 valid1 qp1 qn1 fire_p1 fire_n1 done1 vdd vss pulse_gen

* stage 0, LSB; its valid is the end of conversion
Xcomp0 dac_p dac_n clk0 outp0 outn0 vdd vss comparator
Xstage0 outp0 outn0 sel0 rst capture vss qp0 qn0 valid0 clk0 d0 dec0 sel_spare vdd vss stage_ctrl

* CIC array with both sampling capacitors
Xdac dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 fire_p3 fire_n3 fire_p2 fire_n2 fire_p1 fire_n1
+ sel4 sel3 sel2 sel1 vcic vdd vss cic_array

* dummy load on sel0, eight cell select inputs as on sel4
XMdummy_sel0_n vss sel0 vss vss sg13_lv_nmos w=35.2u l=0.13u as=10.21p ad=10.21p ps=70.98u pd=70.98u
XMdummy_sel0_p vdd sel0 vdd vdd sg13_lv_pmos w=54.4u l=0.13u as=15.78p ad=15.78p ps=109.4u pd=109.4u

* estimated wire loads until the core is drawn
Cwire_track track vss 20f
Cwire_capture capture vss 15f
Cwire_rst rst vss 20f
Cwire_clk clk vss 10f
Cwire_valid0 valid0 vss 5f
Cwire_vcic vcic vss 50f
.ends mouflon_adc
