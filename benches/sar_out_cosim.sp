MOUFLON-SAR output register sar_out in d_cosim
* Bridge values are the kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C) for sg13g2_dfrbpq_1,
* the flip-flop that synthesis maps sar_out to, at 0.0966 ns of CLK transition and 0.0234 pF:
*   input threshold: input_threshold_pct_rise and _fall, 50 % of VDD
*   CLK to Q: cell_rise 0.260 ns, cell_fall 0.247 ns, so the d_cosim delay is their mean, 0.253 ns
*   Q transition, 20 to 80 %: rise_transition 0.103 ns, fall_transition 0.079 ns, so the full
*   ramps of the output bridge are 0.172 and 0.131 ns
*   pin capacitance: CLK 2.77 fF, D 1.42 fF, RESET_B 5.09 fF
* The input bridge adds only 1 ps, because the Liberty delay is counted from the clock's 50 %
* crossing and already holds the register's input stage.

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=172p t_fall=131p
.model output_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_out_cosim.vvp"]
+ delay=253p

* supply, the reference of every logic level
Vdd vdd 0 {vdd}

* clock through 50 ohm, 100 ps edges, first rising edge at 1 ns
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclk clk_source clk 50
Cclk clk 0 2.77f

* reset released at 4 ns, between the first two clock edges
Vrst rst_n_source 0 pwl(0 0 4n 0 4.1n {vdd})
Rrst rst_n_source rst_n 1k
Crst rst_n 0 5.09f

* eight conversions, each captured 5 ns after its clock edge (6, 16, ... 76 ns)
*   d       101101 010010 110010 011111 101010 111111 000000 100001
*   dec     111111 111111 111110 111011 011111 110101 111111 111101
*   code    101101 010010 110011 011100 100000 111000 000000 100010
*   meta    0      0      1      1      1      1      0      1
Vd5 d5_source 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0 46n 0 46.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd})
Vd4 d4_source 0 pwl(0 0 16n 0 16.1n {vdd} 46n {vdd} 46.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0)
Vd3 d3_source 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 36n 0 36.1n {vdd} 66n {vdd} 66.1n 0)
Vd2 d2_source 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 36n 0 36.1n {vdd} 46n {vdd} 46.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0)
Vd1 d1_source 0 pwl(0 0 16n 0 16.1n {vdd} 66n {vdd} 66.1n 0)
Vd0 d0_source 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 36n 0 36.1n {vdd} 46n {vdd} 46.1n 0 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd})
Vdec5 dec5_source 0 pwl(0 0 6n 0 6.1n {vdd} 46n {vdd} 46.1n 0 56n 0 56.1n {vdd})
Vdec4 dec4_source 0 pwl(0 0 6n 0 6.1n {vdd})
Vdec3 dec3_source 0 pwl(0 0 6n 0 6.1n {vdd} 56n {vdd} 56.1n 0 66n 0 66.1n {vdd})
Vdec2 dec2_source 0 pwl(0 0 6n 0 6.1n {vdd} 36n {vdd} 36.1n 0 46n 0 46.1n {vdd})
Vdec1 dec1_source 0 pwl(0 0 6n 0 6.1n {vdd} 56n {vdd} 56.1n 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0)
Vdec0 dec0_source 0 pwl(0 0 6n 0 6.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd})

* converter outputs through 1 kohm into the register's pins
Rd5 d5_source d5 1k
Rd4 d4_source d4 1k
Rd3 d3_source d3 1k
Rd2 d2_source d2 1k
Rd1 d1_source d1 1k
Rd0 d0_source d0 1k
Rdec5 dec5_source dec5 1k
Rdec4 dec4_source dec4 1k
Rdec3 dec3_source dec3 1k
Rdec2 dec2_source dec2 1k
Rdec1 dec1_source dec1 1k
Rdec0 dec0_source dec0 1k
Cd5 d5 0 1.42f
Cd4 d4 0 1.42f
Cd3 d3 0 1.42f
Cd2 d2 0 1.42f
Cd1 d1 0 1.42f
Cd0 d0 0 1.42f
Cdec5 dec5 0 1.42f
Cdec4 dec4 0 1.42f
Cdec3 dec3 0 1.42f
Cdec2 dec2 0 1.42f
Cdec1 dec1 0 1.42f
Cdec0 dec0 0 1.42f

* output register
* The co-simulation takes each vector MSB first: {rst_n, clk, dec[5:0], d[5:0]} in and
* {meta, valid, code[5:0]} out.
Ain [rst_n clk dec5 dec4 dec3 dec2 dec1 dec0 d5 d4 d3 d2 d1 d0]
+ [rst_n_bit clk_bit dec5_bit dec4_bit dec3_bit dec2_bit dec1_bit dec0_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit]
+ to_digital
Aregister [rst_n_bit clk_bit dec5_bit dec4_bit dec3_bit dec2_bit dec1_bit dec0_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit]
+ [meta_bit valid_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit] output_register
Aout [meta_bit valid_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit]
+ [meta valid code5 code4 code3 code2 code1 code0] to_analog

.control
set num_threads=1
save vdd clk rst_n meta valid code5 code4 code3 code2 code1 code0
tran 10p 92n
let half = v(vdd)[0]/2
compose expected_code values 45 18 51 28 32 56 0 34
compose expected_meta values 0 0 1 1 1 1 0 1
let failures = 0

* outputs in reset and after the release, before any registered conversion
foreach t_read 0.9n 3n 9n
  meas tran c5 find v(code5) at=$t_read
  meas tran c4 find v(code4) at=$t_read
  meas tran c3 find v(code3) at=$t_read
  meas tran c2 find v(code2) at=$t_read
  meas tran c1 find v(code1) at=$t_read
  meas tran c0 find v(code0) at=$t_read
  meas tran read_valid find v(valid) at=$t_read
  meas tran read_meta find v(meta) at=$t_read
  let code = 32*(c5 gt half) + 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
  let level = (read_valid gt half) + (read_meta gt half)
  echo "reset at $t_read: code $&code, valid and meta $&level"
  if code > 0 or level > 0
    let failures = failures + 1
  end
end

* each conversion 2 ns before the edge that follows its own
let k = 0
while k < 8
  let t_read = 19n + k*10n
  meas tran c5 find v(code5) at=$&t_read
  meas tran c4 find v(code4) at=$&t_read
  meas tran c3 find v(code3) at=$&t_read
  meas tran c2 find v(code2) at=$&t_read
  meas tran c1 find v(code1) at=$&t_read
  meas tran c0 find v(code0) at=$&t_read
  meas tran read_valid find v(valid) at=$&t_read
  meas tran read_meta find v(meta) at=$&t_read
  let code = 32*(c5 gt half) + 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
  let valid_level = read_valid gt half
  let meta_level = read_meta gt half
  let code_expected = expected_code[k]
  let meta_expected = expected_meta[k]
  echo "conversion $&k: code $&code (expected $&code_expected), valid $&valid_level, meta $&meta_level (expected $&meta_expected)"
  if code ne code_expected
    let failures = failures + 1
  end
  if valid_level ne 1
    let failures = failures + 1
  end
  if meta_level ne meta_expected
    let failures = failures + 1
  end
  let k = k + 1
end
echo "cosim_failures = $&failures"
.endc
.end
