Clock generator timeout delay
.param fclk=100e6
.param duty=0.5

* supply, clock through 50 ohm with 100 ps edges, first rising edge at 1 ns
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p {duty/fclk-100p} {1/fclk})
Rclk clk_source clk 50

* no end of conversion, so every conversion ends by the timeout
Xclock clk 0 track capture rst start_b5 sel5 vdd 0 clock_gen

* loads as in the converter, estimated: two samplers, twelve capture latch gates, the
* stages' rst inputs and comparator 5's clock NOR
Ctrack track 0 50f
Ccapture capture 0 40f
Crst rst 0 60f
Cstart start_b5 0 16f
Csel5 sel5 0 3f

.control
set num_threads=1
save clk track vdd
tran 10p 32n
let half = v(vdd)[0]/2
let worst_delay = 0
let least_track = 1
let k = 1
while k < 3
  let t_edge = 1n + k*10n
  let t_fall = -1
  let t_rise = -1
  let t_next = -1
  meas tran t_fall when v(clk)=$&half fall=1 from=$&t_edge
  meas tran t_rise when v(track)=$&half rise=1 from=$&t_edge
  let t_after = t_edge + 5n
  meas tran t_next when v(clk)=$&half rise=1 from=$&t_after
  if t_fall < t_edge or t_rise < t_edge or t_next < t_edge
    echo "error: no timeout in period $&k"
    quit 1
  end
  let delay = 1e9*(t_rise - t_fall)
  let track_time = 1e9*(t_next - t_rise)
  echo "period $&k: timeout $&delay ns after the falling edge, track $&track_time ns"
  if delay > worst_delay
    let worst_delay = delay
  end
  if track_time < least_track*1e9
    let least_track = track_time/1e9
  end
  let k = k + 1
end
let least_track_ns = least_track*1e9
echo "timeout_delay_ns = $&worst_delay"
echo "timeout_track_ns = $&least_track_ns"
.endc
.end
