comparator offset by slow ramp

* Supply and clock, 1.5 ns period
Vdd vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0.5n 100p 100p 800p 1.5n)
Rclock clock_source clk 50

* Differential ramp, -12 mV to +12 mV in 0.1 mV per clock after two lead-in cycles
.param cm={vdd-0.2-cm_drop}
Vramp_p ramp_p 0 pwl(0 {cm-6m} 3.55n {cm-6m} 363.55n {cm+6m})
Vramp_n ramp_n 0 pwl(0 {cm+6m} 3.55n {cm+6m} 363.55n {cm-6m})
Rin_p ramp_p inp 50
Rin_n ramp_n inn 50

Xdut inp inn clk outp outn vdd 0 comparator

* Next-stage load, estimated: one latch set input (2 fF) and wire (2 fF)
Cload_p outp 0 4f
Cload_n outn 0 4f

.control
set num_threads=1
save vdd outp outn ramp_p ramp_n
tran 10p 365n 0 100p
linearize v(vdd) v(outp) v(outn) v(ramp_p) v(ramp_n)
let half = v(vdd)[0]/2

* Read each decision just before the clock falls
* Indexes count the 10 ps steps of the linearized waveforms.
let period = 150
let sample_offset = 88
let rise_offset = 5
let first = 2
let cycles = 243
let count_n = 0
let count_p = 0
let count_open = 0
let first_p = -1
let last_n = -1
let k = first
while k < cycles
  let index = 50 + k*period + sample_offset
  let decision = v(outp)[index] - v(outn)[index]
  if decision < -half
    let count_n = count_n + 1
    let last_n = k
  else
    if decision > half
      let count_p = count_p + 1
      if first_p < 0
        let first_p = k
      end
    else
      let count_open = count_open + 1
    end
  end
  let k = k + 1
end

* Refuse a ramp that does not cross or a transition wider than 1 mV
if count_n < 1
  echo "comp_offset: no outn decision on the ramp"
  quit 1
end
if count_p < 1
  echo "comp_offset: no outp decision on the ramp"
  quit 1
end
if last_n - first_p > 9
  echo "comp_offset: decisions change over more than 1 mV of input"
  quit 1
end

* Place the change where the outn count ends, so that dither near the trip point averages out
let index_first = 50 + first*period + rise_offset
let input_first = v(ramp_p)[index_first] - v(ramp_n)[index_first]
let input_next = v(ramp_p)[index_first + period] - v(ramp_n)[index_first + period]
let offset = 1000*(input_first + (input_next - input_first)*(count_n + count_open/2 - 0.5))
echo "offset_mv = $&offset"
.endc
.end
