CIC array event timing on the schematic

* supplies, VCIC through 10 ohm
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* array alone, every cell at its MSB event (all select lines low)
Xarray dac_p dac_n fire_p5 fire_n5 0 0 0 0 0 0 0 0 0 0 0 0 vcic vdd 0 cic_array

* both DAC nodes start at the input common mode and float
.ic v(dac_p)={vdd-0.2} v(dac_n)={vdd-0.2}

* fire pulses through 50 ohm, 50 ps edges and a buffer like the pulse generator's output stage
* P takes a short pulse (about 180 to 200 ps on the fire line) at 0.5 ns and a 300 ps one at 6.5 ns,
* N takes 300 ps at 2.5 ns and the short one at 4.5 ns, so each width meets each node once at the
* common mode and once a step lower.
Vfire_p fire_p_source 0 pwl(0 0 500p 0 550p {vdd} 700p {vdd} 750p 0 6500p 0 6550p {vdd} 6800p {vdd} 6850p 0)
Vfire_n fire_n_source 0 pwl(0 0 2500p 0 2550p {vdd} 2800p {vdd} 2850p 0 4500p 0 4550p {vdd} 4700p {vdd} 4750p 0)
Rfire_p fire_p_source fire_p_in 50
Rfire_n fire_n_source fire_n_in 50
XMbuf_p1p fire_p_mid fire_p_in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMbuf_p1n fire_p_mid fire_p_in 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMbuf_p2p fire_p5 fire_p_mid vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=3.8p ad=4.8p ps=21.52u pd=31.92u
XMbuf_p2n fire_p5 fire_p_mid 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=2.9p ps=10.76u pd=21.16u
XMbuf_n1p fire_n_mid fire_n_in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMbuf_n1n fire_n_mid fire_n_in 0 0 sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMbuf_n2p fire_n5 fire_n_mid vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=3.8p ad=4.8p ps=21.52u pd=31.92u
XMbuf_n2n fire_n5 fire_n_mid 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=2.9p ps=10.76u pd=21.16u

.control
set num_threads=1
save vdd vcic dac_p dac_n fire_p5 fire_n5 xarray.xcell0.gate_p xarray.xcell0.gate_n xarray.xcell0.drive_p_b
+ xarray.xcell0.drive_n_b xarray.xcell0.idle xarray.xcell0.reservoir
tran 5p 8400p

* steps: P short, N long, N short, P long
meas tran p_short_start find v(dac_p) at=450p
meas tran p_short_end find v(dac_p) at=2400p
meas tran n_long_start find v(dac_n) at=2450p
meas tran n_long_end find v(dac_n) at=4400p
meas tran n_short_start find v(dac_n) at=4450p
meas tran n_short_end find v(dac_n) at=6400p
meas tran p_long_start find v(dac_p) at=6450p
meas tran p_long_end find v(dac_p) at=8350p
let short = (p_short_start - p_short_end + n_short_start - n_short_end) * 500
let long = (n_long_start - n_long_end + p_long_start - p_long_end) * 500
let short_loss = 100 * (long - short) / long
echo "step_short_mv = $&short"
echo "step_long_mv = $&long"
echo "short_pulse_loss_pct = $&short_loss"

* fire widths at VDD/2
let half = vdd[0] / 2
meas tran fire_short_rise when v(fire_p5)=$&half rise=1
meas tran fire_short_fall when v(fire_p5)=$&half fall=1
meas tran fire_long_rise when v(fire_n5)=$&half rise=1
meas tran fire_long_fall when v(fire_n5)=$&half fall=1
let width_short = (fire_short_fall - fire_short_rise) * 1e12
let width_long = (fire_long_fall - fire_long_rise) * 1e12
echo "fire_short_ps = $&width_short"
echo "fire_long_ps = $&width_long"

* injector gate of cell 0 in the 300 ps N event: on at half VCIC, off below 0.1 V
let gate_half = vcic[0] / 2
meas tran gate_on when v(xarray.xcell0.gate_n)=$&gate_half rise=1
meas tran gate_falls when v(xarray.xcell0.gate_n)=$&gate_half fall=1
meas tran gate_off when v(xarray.xcell0.gate_n)=0.1 fall=1
meas tran gate_peak max v(xarray.xcell0.gate_n) from=2500p to=3200p
meas tran drive_falls when v(xarray.xcell0.drive_n_b)=$&half fall=1 td=2400p
let on_delay = (gate_on - fire_long_rise) * 1e12
let drive_delay = (drive_falls - fire_long_rise) * 1e12
echo "drive_fall_delay_ps = $&drive_delay"
let off_from_start = (gate_off - fire_long_rise) * 1e12
let off_after_fall = (gate_off - fire_long_fall) * 1e12
echo "gate_on_delay_ps = $&on_delay"
echo "gate_off_from_start_ps = $&off_from_start"
echo "gate_off_after_fire_ps = $&off_after_fall"
echo "gate_peak_v = $&gate_peak"

* packet complete: reservoir within 2 % of its peak
meas tran reservoir_peak max v(xarray.xcell0.reservoir) from=2500p to=3400p
let reservoir_near = 0.98 * reservoir_peak
meas tran reservoir_full when v(xarray.xcell0.reservoir)=$&reservoir_near rise=1 td=2500p
let complete = (reservoir_full - fire_long_rise) * 1e12
let complete_margin = (fire_long_fall - reservoir_full) * 1e12
echo "reservoir_peak_v = $&reservoir_peak"
echo "packet_complete_ps = $&complete"
echo "packet_margin_ps = $&complete_margin"

* reset off before the gate rises: drive_n_b below 0.3 V against the gate above 0.3 V
meas tran reset_off when v(xarray.xcell0.drive_n_b)=0.3 fall=1 td=2400p
meas tran gate_rise_low when v(xarray.xcell0.gate_n)=0.3 rise=1 td=2400p
let reset_lead = (gate_rise_low - reset_off) * 1e12
echo "reset_off_lead_ps = $&reset_lead"

* reset back on after the gate is low: idle above 0.4 V against the gate below 0.1 V
meas tran idle_low min v(xarray.xcell0.idle) from=2500p to=3200p
meas tran idle_back when v(xarray.xcell0.idle)=0.4 rise=1 td=2700p
let reset_gap = (idle_back - gate_off) * 1e12
echo "idle_low_v = $&idle_low"
echo "reset_on_after_gate_off_ps = $&reset_gap"

* reservoir reset before the next event
meas tran reservoir_left find v(xarray.xcell0.reservoir) at=4400p
let left_mv = reservoir_left * 1000
echo "reservoir_left_mv = $&left_mv"
.endc
.end
