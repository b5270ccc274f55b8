Bit-loop timing of the first three stages, large DC input

* clock_gen, stages 5 to 3 with the pulse generators of stages 5 and 4, the drawn array and
* the samplers. No stage below 3 exists, so every conversion is ended by the timeout.
.param cm={vdd-0.2}
.param diff_dc=0.06
.param fclk=100e6 duty=0.5
.csparam period={1/fclk}
.csparam duty={duty}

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
Xsample_p vinp dac_p track vdd 0 bootstrap_switch
Xsample_n vinn dac_n track vdd 0 bootstrap_switch

Xclock clk 0 track capture rst start_b5 sel5 vdd 0 clock_gen
Xcomp5 dac_p dac_n clk5 outp5 outn5 vdd 0 comparator
Xstage5 outp5 outn5 start_b5 rst capture qp5 qn5 valid5 clk5 d5 dec5 vdd 0 stage_ctrl
Cd5 d5 0 3f
Cdec5 dec5 0 3f
Xcomp4 dac_p dac_n clk4 outp4 outn4 vdd 0 comparator
Xstage4 outp4 outn4 start_b4 rst capture qp4 qn4 valid4 clk4 d4 dec4 vdd 0 stage_ctrl
Cd4 d4 0 3f
Cdec4 dec4 0 3f
Xcomp3 dac_p dac_n clk3 outp3 outn3 vdd 0 comparator
Xstage3 outp3 outn3 start_b3 rst capture qp3 qn3 valid3 clk3 d3 dec3 vdd 0 stage_ctrl
Cd3 d3 0 3f
Cdec3 dec3 0 3f
Xpulse5 outp5 outn5 qp5 qn5 rst fire_p5 fire_n5 start_b4 sel4 cell_sel4 vcic vdd 0 pulse_gen
Xpulse4 outp4 outn4 qp4 qn4 rst fire_p4 fire_n4 start_b3 sel3 cell_sel3 vcic vdd 0 pulse_gen
* the other three comparators in reset on the DAC nodes
Xcomp2 dac_p dac_n 0 outp2 outn2 vdd 0 comparator
Xcomp1 dac_p dac_n 0 outp1 outn1 vdd 0 comparator
Xcomp0 dac_p dac_n 0 outp0 outn0 vdd 0 comparator

* the drawn array with both Cs and its VCIC decoupling, groups 3 to 1 idle
Xdac dac_p dac_n fire_p5 fire_n5 fire_p4 fire_n4 0 0 0 0 0 0 cell_sel4 cell_sel3 0 0 vcic vdd 0 cic_array

* estimated wire loads of the converter's top level
Cwire_track track 0 20f
Cwire_capture capture 0 15f
Cwire_rst rst 0 20f

.control
set num_threads=1
save clk track capture clk5 clk4 clk3 valid5 vdd
tran 20p 20.5n
let half = v(vdd)[0]/2

* second conversion: clock edge to each comparator clock, and the timeout
let t_edge = -1
let t_clk5 = -1
let t_clk4 = -1
let t_clk3 = -1
let t_fall = -1
let t_track = -1
let t_capture = -1
let t_valid5 = -1
meas tran t_edge when v(clk)=$&half rise=2
meas tran t_clk5 when v(clk5)=$&half rise=1 from=10.5n
meas tran t_valid5 when v(valid5)=$&half rise=1 from=10.5n
meas tran t_clk4 when v(clk4)=$&half rise=1 from=10.5n
meas tran t_clk3 when v(clk3)=$&half rise=1 from=10.5n
meas tran t_fall when v(clk)=$&half fall=2
meas tran t_track when v(track)=$&half rise=1 from=$&t_fall

* the capture latches close when CAPTURE falls after TRACK has risen
meas tran t_capture when v(capture)=$&half fall=1 from=$&t_track
if t_edge < 0 or t_clk5 < t_edge or t_clk4 < t_clk5 or t_clk3 < t_clk4 or t_fall < 0 or t_track < t_fall or t_capture < t_track or t_valid5 < t_clk5
  echo "error: a comparator clock or the timeout is missing in the second conversion"
  quit 1
end
let first_clock = 1e9*(t_clk5 - t_edge)
let bit_54 = 1e9*(t_clk4 - t_clk5)
let bit_43 = 1e9*(t_clk3 - t_clk4)
let timeout = 1e9*(t_track - t_fall)
let capture_window = 1e9*(t_capture - t_track)
let decision = 1e9*(t_valid5 - t_clk5)
echo "figure: first_clock_ns = $&first_clock"
echo "figure: bit_54_ns = $&bit_54"
echo "figure: bit_43_ns = $&bit_43"
echo "figure: timeout_ns = $&timeout"
echo "figure: capture_ns = $&capture_window"
echo "figure: decision_ns = $&decision"
.endc
.end
