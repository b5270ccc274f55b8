MOUFLON-SAR start-up with the clock running
.include $ROOT/cells/cic_array.spice
.include $ROOT/cells/mouflon_adc.spice

.param fclk=100e6
.param cm={vdd-0.2}
.param diff_dc=0.1

* supply ramps from 0 to vdd in 10 ns, clock running from the start
Vdd vdd 0 pwl(0 0 10n {vdd})
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p {0.5/fclk-100p} {1/fclk})
Rclk clk_source clk 50

* fixed differential input through 50 ohm per side
Vinp inp_source 0 {cm+diff_dc/2}
Vinn inn_source 0 {cm-diff_dc/2}
Rinp inp_source vinp 50
Rinn inn_source vinn 50

* the core with every block on the one VDD, as mouflon_adc ties them
Xadc vinp vinn clk vcic d5 d4 d3 d2 d1 d0 dec5 dec4 dec3 dec2 dec1 dec0
+ vdd vdd vdd vdd vdd vdd 0 mouflon_core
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
save v(vdd) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dec5) v(dec4) v(dec3) v(dec2) v(dec1) v(dec0)

* twelve clock cycles; the supply reaches 90% at 9 ns
tran 50p 121n
let period = 10n
shell rm -f startup.txt
echo "# time d5 d4 d3 d2 d1 d0 dec5 dec4 dec3 dec2 dec1 dec0" > startup.txt
let k = 1
while k < 12
  let t_read = 1n + k*period - 0.3n
  meas tran o5 find v(d5) at=$&t_read
  meas tran o4 find v(d4) at=$&t_read
  meas tran o3 find v(d3) at=$&t_read
  meas tran o2 find v(d2) at=$&t_read
  meas tran o1 find v(d1) at=$&t_read
  meas tran o0 find v(d0) at=$&t_read
  meas tran e5 find v(dec5) at=$&t_read
  meas tran e4 find v(dec4) at=$&t_read
  meas tran e3 find v(dec3) at=$&t_read
  meas tran e2 find v(dec2) at=$&t_read
  meas tran e1 find v(dec1) at=$&t_read
  meas tran e0 find v(dec0) at=$&t_read
  echo "$&t_read $&o5 $&o4 $&o3 $&o2 $&o1 $&o0 $&e5 $&e4 $&e3 $&e2 $&e1 $&e0" >> startup.txt
  let k = k + 1
end
rusage time
.endc
.end
