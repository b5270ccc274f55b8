MOUFLON-SAR output register replayed on the converter outputs of an sndr run
* benches/sndr_post.py includes vdd, tstop, the recorded waveforms' filesource and the
* register's d_cosim model above this deck. The
* register loads nothing in the converter (its bridges draw no current), so it runs here, on the
* waveforms that the sndr deck recorded at its pins, and not in the sndr deck, where an XSPICE
* bridge doubles the analog timepoints.
* Bridge values are the kit's typical Liberty for sg13g2_dfrbpq_1, as in the sar_out_cosim deck.

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=172p t_fall=131p

* the converter's clock pin, DEC and D, as the sndr run gave them
Arecorded %v([clk dec5 dec4 dec3 dec2 dec1 dec0 d5 d4 d3 d2 d1 d0]) recorded

* reset released 3 ns after the first clock edge, as in the sndr bench
Vrst rst_n_source 0 pwl(0 0 4n 0 4.1n {vdd})
Rrst rst_n_source rst_n 1k
Crst rst_n 0 5.09f

Ain [rst_n clk dec5 dec4 dec3 dec2 dec1 dec0 d5 d4 d3 d2 d1 d0]
+ [rst_n_bit clk_bit dec5_bit dec4_bit dec3_bit dec2_bit dec1_bit dec0_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit]
+ to_digital
Aregister [rst_n_bit clk_bit dec5_bit dec4_bit dec3_bit dec2_bit dec1_bit dec0_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit]
+ [meta_bit valid_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit] output_register
Aout [meta_bit valid_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit]
+ [meta valid code5 code4 code3 code2 code1 code0] to_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(meta)
tran 20p $&tstop
shell rm -f register_outputs.txt
wrdata register_outputs.txt v(clk) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(meta)
.endc
.end
