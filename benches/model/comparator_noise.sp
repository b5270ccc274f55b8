Comparator noise at the start of evaluation, an estimate from the pre-amplifier

* The comparator is dynamic: in evaluation its pre-amplifier integrates the input pair's
* current on the fall nodes, and no operating point holds that state. The noise analysis
* therefore runs on comparator_preamp, the cell's own tail and input pair, written from the
* netlist, with the clock high, the fall nodes held at VDD by inductors and their charge read
* as a voltage on fixed capacitors. The input-referred density is integrated over the
* integration time that the comparators deck measures on the whole cell.
.option sparse
.param cm={vdd-0.2}

Vdd vdd 0 {vdd}
Vclock clock 0 {vdd}
Vcm in_n 0 {cm}
Vdiff in_p in_n dc 0 ac 1
Xpreamp in_p in_n clock fall_p fall_n vdd 0 comparator_preamp
Lhold_p fall_p vdd 1
Lhold_n fall_n vdd 1
Cfall_p fall_p 0 20f
Cfall_n fall_n 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input-referred density of the pre-amplifier, differential
noise v(fall_p, fall_n) vdiff dec 20 1e6 100e9
setplot noise1
wrdata noise.txt inoise_spectrum

let points = length(frequency)
echo "figure: noise_points = $&points"
.endc
.end
