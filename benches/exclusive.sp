Decision latch exclusivity near the comparator threshold
.param cm={vdd-0.2}

* supplies
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* differential input through 50 ohm per side, one value a 2 ns cycle, set while rst is high
* 1 mV, 100 uV, 10 uV and 1 uV, each with both signs
Vinp inp_source 0 pwl(0 {cm+0.5m} 1950p {cm+0.5m} 2000p {cm-0.5m} 3950p {cm-0.5m} 4000p {cm+50u} 5950p {cm+50u} 6000p {cm-50u} 7950p {cm-50u} 8000p {cm+5u} 9950p {cm+5u} 10000p {cm-5u} 11950p {cm-5u} 12000p {cm+0.5u} 13950p {cm+0.5u} 14000p {cm-0.5u})
Vinn inn_source 0 pwl(0 {cm-0.5m} 1950p {cm-0.5m} 2000p {cm+0.5m} 3950p {cm+0.5m} 4000p {cm-50u} 5950p {cm-50u} 6000p {cm+50u} 7950p {cm+50u} 8000p {cm-5u} 9950p {cm-5u} 10000p {cm+5u} 11950p {cm+5u} 12000p {cm-0.5u} 13950p {cm-0.5u} 14000p {cm+0.5u})
Rinp inp_source inp 50
Rinn inn_source inn 50

* comparator, stage control and pulse generator as in one converter stage
Xcomp inp inn clk_comp outp outn vdd 0 comparator
Xstage outp outn start_b rst capture qp qn valid clk_comp d dec vdd 0 stage_ctrl
Xpulse outp outn qp qn rst fire_p fire_n next_b next select vcic vdd 0 pulse_gen

* loads, estimated: 16 cells and the replica on each fire line, the next stage's clock NOR,
* eight cell selects, the output register
Cfire_p fire_p 0 140f
Cfire_n fire_n 0 140f
Cnext_b next_b 0 16f
Cnext next 0 3f
Cselect select 0 120f
Cd d 0 3f
Cdec dec 0 3f

* controls through 50 ohm with 50 ps edges: rst for 0.5 ns, then the start, each cycle
Vrst rst_source 0 pulse({vdd} 0 500p 50p 50p 1400p 2000p)
Vstart start_source 0 pulse({vdd} 0 600p 50p 50p 1200p 2000p)
Vcapture capture_source 0 0
Rrst rst_source rst 50
Rstart start_source start_b 50
Rcapture capture_source capture 50

.control
set num_threads=1
save vdd qp qn fire_p fire_n outp outn
tran 5p 16n
let half = v(vdd)[0]/2
let both_q = (v(qp) gt half) * (v(qn) gt half)
let both_fire = (v(fire_p) gt half) * (v(fire_n) gt half)
let decided = (v(qp) gt half) + (v(qn) gt half)
let both_set = 0
let undecided = 0
let k = 0
while k < 8
  let t_start = k*2n + 0.55n
  let t_stop = k*2n + 1.95n
  meas tran q_overlap max both_q from=$&t_start to=$&t_stop
  meas tran fire_overlap max both_fire from=$&t_start to=$&t_stop
  meas tran any_decision max decided from=$&t_start to=$&t_stop
  if q_overlap > 0 or fire_overlap > 0
    let both_set = both_set + 1
  end
  if any_decision < 1
    let undecided = undecided + 1
  end
  let k = k + 1
end
echo "cycles without a decision: $&undecided of 8"
echo "both_set_count = $&both_set"
.endc
.end
