MOUFLON-SAR bit-loop timing, DC input
.include $ROOT/cells/cic_array.spice
.include $ROOT/cells/mouflon_adc.spice

.param fclk=100e6
.param duty=0.5
.param cm={vdd-0.2}
.param diff_dc=0.013

* supplies, VCIC through 10 ohm
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* clock through 50 ohm, 100 ps edges, first rising edge at 1 ns
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p {duty/fclk-100p} {1/fclk})
Rclk clk_source clk 50

* DC input through 50 ohm per side
Vinp inp_source 0 {cm+diff_dc/2}
Vinn inn_source 0 {cm-diff_dc/2}
Rinp inp_source vinp 50
Rinn inn_source vinn 50

* the core with every block on the one VDD, as mouflon_adc ties them
Xadc vinp vinn clk vcic d5 d4 d3 d2 d1 d0 dec5 dec4 dec3 dec2 dec1 dec0
+ vdd vdd vdd vdd vdd vdd 0 mouflon_core

* output register inputs, estimated
Cd5 d5 0 3f
Cd4 d4 0 3f
Cd3 d3 0 3f
Cd2 d2 0 3f
Cd1 d1 0 3f
Cd0 d0 0 3f
Cdec5 dec5 0 3f
Cdec4 dec4 0 3f
Cdec3 dec3 0 3f
Cdec2 dec2 0 3f
Cdec1 dec1 0 3f
Cdec0 dec0 0 3f

.control
set num_threads=1
rusage time
save v(clk) v(vdd) v(vcic) v(xadc.track) v(xadc.rst)
save v(xadc.sel5) v(xadc.sel4) v(xadc.sel3) v(xadc.sel2) v(xadc.sel1) v(xadc.sel0)
save v(xadc.clk5) v(xadc.clk4) v(xadc.clk3) v(xadc.clk2) v(xadc.clk1) v(xadc.clk0)
save v(xadc.valid5) v(xadc.valid4) v(xadc.valid3) v(xadc.valid2) v(xadc.valid1) v(xadc.valid0)
save v(xadc.qp5) v(xadc.qp4) v(xadc.qp3) v(xadc.qp2) v(xadc.qp1) v(xadc.qp0)
save v(xadc.qn5) v(xadc.qn4) v(xadc.qn3) v(xadc.qn2) v(xadc.qn1) v(xadc.qn0)
save v(xadc.fire_p5) v(xadc.fire_p4) v(xadc.fire_p3) v(xadc.fire_p2) v(xadc.fire_p1)
save v(xadc.fire_n5) v(xadc.fire_n4) v(xadc.fire_n3) v(xadc.fire_n2) v(xadc.fire_n1)
* The gate traces are the pulse generators' replica injector gates: the drawn array is
* simulated from its flat extraction, where the cells' own gate nodes have no fixed names.
save v(xadc.xpulse5.rep_gate) v(xadc.xpulse4.rep_gate) v(xadc.xpulse3.rep_gate)
save v(xadc.xpulse2.rep_gate) v(xadc.xpulse1.rep_gate)
save v(xadc.dac_p) v(xadc.dac_n)

* six conversions; the post script reads conversions 1 to 4
tran 20p 52n

* one fire trace per event, the two sides being exclusive, and the replica gate of each event
let fire5 = v(xadc.fire_p5) + v(xadc.fire_n5)
let fire4 = v(xadc.fire_p4) + v(xadc.fire_n4)
let fire3 = v(xadc.fire_p3) + v(xadc.fire_n3)
let fire2 = v(xadc.fire_p2) + v(xadc.fire_n2)
let fire1 = v(xadc.fire_p1) + v(xadc.fire_n1)
let gate5 = v(xadc.xpulse5.rep_gate)
let gate4 = v(xadc.xpulse4.rep_gate)
let gate3 = v(xadc.xpulse3.rep_gate)
let gate2 = v(xadc.xpulse2.rep_gate)
let gate1 = v(xadc.xpulse1.rep_gate)
let dac_cm = (v(xadc.dac_p) + v(xadc.dac_n))/2
let dac_diff = v(xadc.dac_p) - v(xadc.dac_n)

* write the traces and their names for the post script
shell rm -f timing.txt timing_names.txt
echo "clk vdd vcic track rst sel5 sel4 sel3 sel2 sel1 sel0 clk5 clk4 clk3 clk2 clk1 clk0" > timing_names.txt
echo "valid5 valid4 valid3 valid2 valid1 valid0 qp5 qp4 qp3 qp2 qp1 qp0 qn5 qn4 qn3 qn2 qn1 qn0" >> timing_names.txt
echo "fire5 fire4 fire3 fire2 fire1 gate5 gate4 gate3 gate2 gate1 dac_cm dac_diff" >> timing_names.txt
wrdata timing.txt v(clk) v(vdd) v(vcic) v(xadc.track) v(xadc.rst) v(xadc.sel5) v(xadc.sel4) v(xadc.sel3) v(xadc.sel2) v(xadc.sel1) v(xadc.sel0) v(xadc.clk5) v(xadc.clk4) v(xadc.clk3) v(xadc.clk2) v(xadc.clk1) v(xadc.clk0) v(xadc.valid5) v(xadc.valid4) v(xadc.valid3) v(xadc.valid2) v(xadc.valid1) v(xadc.valid0) v(xadc.qp5) v(xadc.qp4) v(xadc.qp3) v(xadc.qp2) v(xadc.qp1) v(xadc.qp0) v(xadc.qn5) v(xadc.qn4) v(xadc.qn3) v(xadc.qn2) v(xadc.qn1) v(xadc.qn0) fire5 fire4 fire3 fire2 fire1 gate5 gate4 gate3 gate2 gate1 dac_cm dac_diff
rusage time
.endc
.end
