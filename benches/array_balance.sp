CIC array DAC node capacitance balance

* supplies, VCIC through 10 ohm
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* idle array: no fire line and no select line asserted
Xarray dac_p dac_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcic vdd 0 cic_array

* each DAC node charged through 10 kohm by the same 200 mV step near the common mode
Vstep_p step_p 0 pwl(0 {vdd-0.3} 1n {vdd-0.3} 1.05n {vdd-0.1})
Vstep_n step_n 0 pwl(0 {vdd-0.3} 1n {vdd-0.3} 1.05n {vdd-0.1})
Rstep_p step_p dac_p 10k
Rstep_n step_n dac_n 10k

.control
set num_threads=1
save dac_p dac_n vdd
tran 20p 30n 0 50p

* 10 to 50 % rise of each node: the injectors' leakage at the fast corner keeps the nodes from
* reaching the source, so the upper point stays well below it
let low = vdd[0] - 0.28
let high = vdd[0] - 0.2
meas tran p_low when v(dac_p)=$&low rise=1
meas tran p_high when v(dac_p)=$&high rise=1
meas tran n_low when v(dac_n)=$&low rise=1
meas tran n_high when v(dac_n)=$&high rise=1

* capacitance from the rise time, t = R C ln(0.9 / 0.5)
let cap_p = (p_high - p_low) / (10e3 * ln(1.8)) * 1e15
let cap_n = (n_high - n_low) / (10e3 * ln(1.8)) * 1e15
let imbalance = 200 * abs(cap_p - cap_n) / (cap_p + cap_n)
echo "dac_p_cap_ff = $&cap_p"
echo "dac_n_cap_ff = $&cap_n"
echo "dac_cap_imbalance_pct = $&imbalance"
.endc
.end
