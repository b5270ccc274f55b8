MOUFLON-SAR conversions ended by the timeout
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
save v(clk) v(vdd) v(xadc.track)
save v(xadc.clk5) v(xadc.clk4) v(xadc.clk3) v(xadc.clk2) v(xadc.clk1) v(xadc.clk0)
save v(xadc.valid5) v(xadc.valid4) v(xadc.valid3) v(xadc.valid2) v(xadc.valid1) v(xadc.valid0)
save v(xadc.qp5) v(xadc.qp4) v(xadc.qp3) v(xadc.qp2) v(xadc.qp1) v(xadc.qp0)
shell rm -f reference.txt reference_names.txt short.txt short_names.txt
echo "clk vdd track clk5 clk4 clk3 clk2 clk1 clk0 valid5 valid4 valid3 valid2 valid1 valid0 qp5 qp4 qp3 qp2 qp1 qp0" > reference_names.txt
echo "clk vdd track clk5 clk4 clk3 clk2 clk1 clk0 valid5 valid4 valid3 valid2 valid1 valid0 qp5 qp4 qp3 qp2 qp1 qp0" > short_names.txt

* reference decisions with the normal clock
tran 20p 32n
wrdata reference.txt v(clk) v(vdd) v(xadc.track) v(xadc.clk5) v(xadc.clk4) v(xadc.clk3) v(xadc.clk2) v(xadc.clk1) v(xadc.clk0) v(xadc.valid5) v(xadc.valid4) v(xadc.valid3) v(xadc.valid2) v(xadc.valid1) v(xadc.valid0) v(xadc.qp5) v(xadc.qp4) v(xadc.qp3) v(xadc.qp2) v(xadc.qp1) v(xadc.qp0)

* a 20 % duty clock, so the timeout ends every conversion
alterparam duty = 0.2
reset
tran 20p 52n
wrdata short.txt v(clk) v(vdd) v(xadc.track) v(xadc.clk5) v(xadc.clk4) v(xadc.clk3) v(xadc.clk2) v(xadc.clk1) v(xadc.clk0) v(xadc.valid5) v(xadc.valid4) v(xadc.valid3) v(xadc.valid2) v(xadc.valid1) v(xadc.valid0) v(xadc.qp5) v(xadc.qp4) v(xadc.qp3) v(xadc.qp2) v(xadc.qp1) v(xadc.qp0)
.endc
.end
