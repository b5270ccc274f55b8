MOUFLON-SAR conversions of a sine at 31/64 of the clock, for the full scale that the codes show
* benches/sndr_codes.py includes the models, the cells, the core and this run's amp (peak,
* differential), duty and conversions above this deck, and runs it twice

.param fclk=100e6
.param fin={31/64*fclk}
.param cm={vdd-0.2}
.csparam tstop={1n + conversions/fclk}

* supplies, VCIC through 10 ohm
Vdd vdd 0 {vdd}
Vcic vcic_source 0 {vcic}
Rcic vcic_source vcic 10

* clock through 50 ohm, 100 ps edges, first rising edge at 1 ns
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p {duty/fclk-100p} {1/fclk})
Rclk clk_source clk 50

* differential input through 50 ohm per side
Vinp inp_source 0 sin({cm} {amp/2} {fin})
Vinn inn_source 0 sin({cm} {-amp/2} {fin})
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
* KLU gives the same waveforms as Sparse 1.3 on this circuit in about 0.84 of the time
option klu
save v(vdd) v(clk) v(xadc.track) v(xadc.valid0)
save v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dec5) v(dec4) v(dec3) v(dec2) v(dec1) v(dec0)
tran 20p $&tstop

* write the traces for the script
shell rm -f codes.txt
wrdata codes.txt v(vdd) v(clk) v(xadc.track) v(xadc.valid0) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dec5) v(dec4) v(dec3) v(dec2) v(dec1) v(dec0)
rusage all
.endc
.end
