* MOUFLON-SAR top level: mouflon_adc, the product's ports with one VDD, around mouflon_core,
* whose blocks each have their own VDD pin so that a bench can measure each block's supply
* current apart (the sndr bench does). VCIC is already a pin of its own.

.subckt mouflon_adc vinp vinn clk vcic d5 d4 d3 d2 d1 d0 dec5 dec4 dec3 dec2 dec1 dec0 vdd vss
Xcore vinp vinn clk vcic d5 d4 d3 d2 d1 d0 dec5 dec4 dec3 dec2 dec1 dec0
+ vdd vdd vdd vdd vdd vdd vss mouflon_core
.ends mouflon_adc

* vdd_sample: both bootstrap samplers; vdd_comp: the six comparators; vdd_stage: the six stage
* controls; vdd_pulse: the five pulse generators (their replica gates run from VCIC); vdd_clock:
* the clock generator; vdd_array: the CIC array's logic and gate-drive inputs (the injector gates run
* from VCIC)
.subckt mouflon_core vinp vinn clk vcic d5 d4 d3 d2 d1 d0 dec5 dec4 dec3 dec2 dec1 dec0
+ vdd_sample vdd_comp vdd_stage vdd_pulse vdd_clock vdd_array vss

* samplers
Xsample_p vinp dac_p track vdd_sample vss bootstrap_switch
Xsample_n vinn dac_n track vdd_sample vss bootstrap_switch

* clock generator
Xclock clk valid0 track capture rst start_b5 sel5 vdd_clock vss clock_gen

* stage 5, MSB
Xcomp5 dac_p dac_n clk5 outp5 outn5 vdd_comp vss comparator
Xstage5 outp5 outn5 start_b5 rst capture qp5 qn5 valid5 clk5 d5 dec5 vdd_stage vss stage_ctrl
Xpulse5 outp5 outn5 qp5 qn5 rst fire_p5 fire_n5 start_b4 sel4 cell_sel4 vcic vdd_pulse vss pulse_gen

* stage 4
Xcomp4 dac_p dac_n clk4 outp4 outn4 vdd_comp vss comparator
Xstage4 outp4 outn4 start_b4 rst capture qp4 qn4 valid4 clk4 d4 dec4 vdd_stage vss stage_ctrl
Xpulse4 outp4 outn4 qp4 qn4 rst fire_p4 fire_n4 start_b3 sel3 cell_sel3 vcic vdd_pulse vss pulse_gen

* stage 3
Xcomp3 dac_p dac_n clk3 outp3 outn3 vdd_comp vss comparator
Xstage3 outp3 outn3 start_b3 rst capture qp3 qn3 valid3 clk3 d3 dec3 vdd_stage vss stage_ctrl
Xpulse3 outp3 outn3 qp3 qn3 rst fire_p3 fire_n3 start_b2 sel2 cell_sel2 vcic vdd_pulse vss pulse_gen

* stage 2
Xcomp2 dac_p dac_n clk2 outp2 outn2 vdd_comp vss comparator
Xstage2 outp2 outn2 start_b2 rst capture qp2 qn2 valid2 clk2 d2 dec2 vdd_stage vss stage_ctrl
Xpulse2 outp2 outn2 qp2 qn2 rst fire_p2 fire_n2 start_b1 sel1 cell_sel1 vcic vdd_pulse vss pulse_gen

* stage 1
Xcomp1 dac_p dac_n clk1 outp1 outn1 vdd_comp vss comparator
Xstage1 outp1 outn1 start_b1 rst capture qp1 qn1 valid1 clk1 d1 dec1 vdd_stage vss stage_ctrl
Xpulse1 outp1 outn1 qp1 qn1 rst fire_p1 fire_n1 start_b0 sel0 cell_sel0 vcic vdd_pulse vss pulse_gen

* stage 0, LSB; its valid is the end of conversion
Xcomp0 dac_p dac_n clk0 outp0 outn0 vdd_comp vss comparator
Xstage0 outp0 outn0 start_b0 rst capture qp0 qn0 valid0 clk0 d0 dec0 vdd_stage vss stage_ctrl

* CIC array with both sampling capacitors
Xdac dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 fire_p3 fire_n3 fire_p2 fire_n2 fire_p1 fire_n1
+ cell_sel4 cell_sel3 cell_sel2 cell_sel1 vcic vdd_array vss cic_array

* estimated wire loads until the core is drawn
Cwire_track track vss 20f
Cwire_capture capture vss 15f
Cwire_rst rst vss 20f
Cwire_clk clk vss 10f
Cwire_valid0 valid0 vss 5f
Cwire_vcic vcic vss 50f
.ends mouflon_core
