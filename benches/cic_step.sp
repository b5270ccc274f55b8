CIC unit step
.include $ROOT/cells/cic_array.spice

* supplies, VCIC through 10 ohm
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* input through 50 ohm and the real samplers, stepping down from the common mode
Vin input_source 0 pwl(0 {vdd-0.2} 1950p {vdd-0.2} 2000p {vdd-0.2-0.15} 3950p {vdd-0.2-0.15} 4000p {vdd-0.2-0.25} 5950p {vdd-0.2-0.25} 6000p {vdd-0.2-0.35})
Rin input_source input 50
Xsample_p input dac_p track vdd 0 bootstrap_switch
Xsample_n input dac_n track vdd 0 bootstrap_switch

* six comparators held in reset
Xcomp0 dac_p dac_n 0 outp0 outn0 vdd 0 comparator
Xcomp1 dac_p dac_n 0 outp1 outn1 vdd 0 comparator
Xcomp2 dac_p dac_n 0 outp2 outn2 vdd 0 comparator
Xcomp3 dac_p dac_n 0 outp3 outn3 vdd 0 comparator
Xcomp4 dac_p dac_n 0 outp4 outn4 vdd 0 comparator
Xcomp5 dac_p dac_n 0 outp5 outn5 vdd 0 comparator

* stage_ctrl inputs and wire on the comparator outputs (estimated)
Cload_p0 outp0 0 5f
Cload_n0 outn0 0 5f
Cload_p1 outp1 0 5f
Cload_n1 outn1 0 5f
Cload_p2 outp2 0 5f
Cload_n2 outn2 0 5f
Cload_p3 outp3 0 5f
Cload_n3 outn3 0 5f
Cload_p4 outp4 0 5f
Cload_n4 outn4 0 5f
Cload_p5 outp5 0 5f
Cload_n5 outn5 0 5f

* array, cell 14 fired at its bit event (group 1) by a real pulse generator
Xarray dac_p dac_n 0 0 0 0 0 0 0 0 fire_p1 fire_n1 0 0 0 sel1 vcic vdd 0 cic_array
Xpulse valid 0 0 0 valid_mid fire_p1 fire_n1 next_b next select vcic vdd 0 pulse_gen
Cload_next next 0 5f

* start at the common mode; each track phase then sets the level
.ic v(dac_p)={vdd-0.2} v(dac_n)={vdd-0.2}

* control sources, 50 ohm and 50 ps edges into buffers, one firing every 2 ns
* The decision is return-to-zero and rises with valid, as the stage control gives it, so one
* buffer drives both, and the pulse generator is cleared between firings by its inverse. The
* buffer drives the generator's comparator-output input, which starts the pulse in the
* converter, and holds it longer than the pulse, so the decision input stays low.
Vtrack track_source 0 pwl(0 0 20p 0 70p {vdd} 370p {vdd} 420p 0 2020p 0 2070p {vdd} 2370p {vdd} 2420p 0 4020p 0 4070p {vdd} 4370p {vdd} 4420p 0 6020p 0 6070p {vdd} 6370p {vdd} 6420p 0)
Vsel sel_source 0 {vdd}
Vvalid valid_source 0 pwl(0 0 650p 0 700p {vdd} 1500p {vdd} 1550p 0 2650p 0 2700p {vdd} 3500p {vdd} 3550p 0 4650p 0 4700p {vdd} 5500p {vdd} 5550p 0 6650p 0 6700p {vdd} 7500p {vdd} 7550p 0)
Rtrack track_source track_in 50
Rsel sel_source sel_in 50
Rvalid valid_source valid_in 50

* track buffer
XMtrack1_p track_mid track_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMtrack1_n track_mid track_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMtrack2_p track track_mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.74p ad=1.16p ps=12.58u pd=8.58u
XMtrack2_n track track_mid 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* select and valid buffers, as the stage control drives them
XMsel1_p sel_mid sel_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsel1_n sel_mid sel_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMsel2_p sel1 sel_mid vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMsel2_n sel1 sel_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMvalid1_p valid_mid valid_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMvalid1_n valid_mid valid_in 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMvalid2_p valid valid_mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u      ; the stage control's qp inverter
XMvalid2_n valid valid_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u

.control
set num_threads=1
save dac_p fire_p1 i(Vcic)
* The four levels share one transient, so the large netlist is expanded only once.
tran 10p 8000p

* step at the common mode
meas tran before find v(dac_p) at=700p
meas tran after find v(dac_p) at=1950p
meas tran tp_rise when v(fire_p1)=0.54 rise=1
meas tran tp_fall when v(fire_p1)=0.54 fall=1
meas tran vcic_charge integ i(Vcic) from=700p to=1950p
let step = (before-after)*1000
let step_cm0 = step
let fire_width = (tp_fall-tp_rise)*1e12
let charge = -vcic_charge*1e15
echo "step_mv = $&step"
echo "step_cm0_mv = $&step"
echo "dac_start_v = $&before"
echo "fire_width_ps = $&fire_width"
echo "vcic_charge_fc = $&charge"

* step 0.15 V below
meas tran before find v(dac_p) at=2700p
meas tran after find v(dac_p) at=3950p
let step = (before-after)*1000
echo "step_cm15_mv = $&step"

* step 0.25 V below
meas tran before find v(dac_p) at=4700p
meas tran after find v(dac_p) at=5950p
let step = (before-after)*1000
echo "step_cm25_mv = $&step"

* step 0.35 V below
meas tran before find v(dac_p) at=6700p
meas tran after find v(dac_p) at=7950p
let step = (before-after)*1000
echo "step_cm35_mv = $&step"

* change of step at the lowest level, against the common mode
let flatness = 100*abs(step - step_cm0)/step_cm0
echo "step_flatness_pct = $&flatness"
.endc
.end
