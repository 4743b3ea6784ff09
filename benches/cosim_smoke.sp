sar_ctrl d_cosim smoke test
* ------------------------------------------------------------
* cosim_smoke.sp  sar_ctrl in d_cosim behind kit buffers
* ------------------------------------------------------------

* Kit models and cells
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd = 1.8

* ------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------
Vdd    vdd      0  {vdd}
Vss    vss      0  0

Vclk   clk_src  0  pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
Vrst   rst_src  0  pwl(0 0 100n 0 101n {vdd})
Vpd    pd_src   0  0

* Fixed comparator answer, high in odd clock cycles, so that every
* conversion decides 1 0 1 0 ... and gives code 661
Voutp  outp_src 0  pulse(0 {vdd} 87.5n 1n 1n 61.5n 125n)
Voutn  outn_src 0  pulse({vdd} 0 87.5n 1n 1n 61.5n 125n)

Rclk   clk_src clk_pad 50
Rrst   rst_src rst_pad 50
Rpd    pd_src pd_pad 50
Routp  outp_src outp_pad 50
Routn  outn_src outn_pad 50

* ------------------------------------------------------------
* Input cells and bridge
* ------------------------------------------------------------
Xin_clk   clk_pad vss vss vdd vdd clk_in sky130_fd_sc_hd__buf_1
Xin_rst   rst_pad vss vss vdd vdd rst_in sky130_fd_sc_hd__buf_1
Xin_pd    pd_pad vss vss vdd vdd pd_in sky130_fd_sc_hd__buf_1
Xin_outp  outp_pad vss vss vdd vdd outp_in sky130_fd_sc_hd__buf_1
Xin_outn  outn_pad vss vss vdd vdd outn_in sky130_fd_sc_hd__buf_1

* Node lists run from the vector's MSB, in[4], down to in[0]
Ainputs [outn_in outp_in pd_in rst_in clk_in] [outn_d outp_d pd_d rst_d clk_d] to_digital
.model to_digital adc_bridge(in_low=0.8 in_high=1.0)

* ------------------------------------------------------------
* Logic
* ------------------------------------------------------------
* The output list runs from out[33] (valid) down to out[0] (cp0)
Alogic [outn_d outp_d pd_d rst_d clk_d]
+ [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d vcm_en_d
+ clkc_d sample_d cn9_d cn8_d cn7_d cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d
+ cp9_d cp8_d cp7_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d] logic
.model logic d_cosim(simulation="build/sar_ctrl_cosim.so")

* ------------------------------------------------------------
* Output bridge and cells
* ------------------------------------------------------------
Aoutputs [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d vcm_en_d
+ clkc_d sample_d cn9_d cn8_d cn7_d cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d
+ cp9_d cp8_d cp7_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d]
+ [valid_a code9_a code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a vcm_en_a
+ clkc_a sample_a cn9_a cn8_a cn7_a cn6_a cn5_a cn4_a cn3_a cn2_a cn1_a cn0_a
+ cp9_a cp8_a cp7_a cp6_a cp5_a cp4_a cp3_a cp2_a cp1_a cp0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)

Xout_cp0     cp0_a vss vss vdd vdd cp0 sky130_fd_sc_hd__buf_1
Xout_cp1     cp1_a vss vss vdd vdd cp1 sky130_fd_sc_hd__buf_1
Xout_cp2     cp2_a vss vss vdd vdd cp2 sky130_fd_sc_hd__buf_1
Xout_cp3     cp3_a vss vss vdd vdd cp3 sky130_fd_sc_hd__buf_1
Xout_cp4     cp4_a vss vss vdd vdd cp4 sky130_fd_sc_hd__buf_1
Xout_cp5     cp5_a vss vss vdd vdd cp5 sky130_fd_sc_hd__buf_1
Xout_cp6     cp6_a vss vss vdd vdd cp6 sky130_fd_sc_hd__buf_1
Xout_cp7     cp7_a vss vss vdd vdd cp7 sky130_fd_sc_hd__buf_1
Xout_cp8     cp8_a vss vss vdd vdd cp8 sky130_fd_sc_hd__buf_1
Xout_cp9     cp9_a vss vss vdd vdd cp9 sky130_fd_sc_hd__buf_1
Xout_cn0     cn0_a vss vss vdd vdd cn0 sky130_fd_sc_hd__buf_1
Xout_cn1     cn1_a vss vss vdd vdd cn1 sky130_fd_sc_hd__buf_1
Xout_cn2     cn2_a vss vss vdd vdd cn2 sky130_fd_sc_hd__buf_1
Xout_cn3     cn3_a vss vss vdd vdd cn3 sky130_fd_sc_hd__buf_1
Xout_cn4     cn4_a vss vss vdd vdd cn4 sky130_fd_sc_hd__buf_1
Xout_cn5     cn5_a vss vss vdd vdd cn5 sky130_fd_sc_hd__buf_1
Xout_cn6     cn6_a vss vss vdd vdd cn6 sky130_fd_sc_hd__buf_1
Xout_cn7     cn7_a vss vss vdd vdd cn7 sky130_fd_sc_hd__buf_1
Xout_cn8     cn8_a vss vss vdd vdd cn8 sky130_fd_sc_hd__buf_1
Xout_cn9     cn9_a vss vss vdd vdd cn9 sky130_fd_sc_hd__buf_1
Xout_sample  sample_a vss vss vdd vdd sample sky130_fd_sc_hd__buf_1
Xout_clkc    clkc_a vss vss vdd vdd clkc sky130_fd_sc_hd__buf_1
Xout_vcm_en  vcm_en_a vss vss vdd vdd vcm_en sky130_fd_sc_hd__buf_1
Xout_code0   code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
Xout_code1   code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
Xout_code2   code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
Xout_code3   code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
Xout_code4   code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
Xout_code5   code5_a vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
Xout_code6   code6_a vss vss vdd vdd code6 sky130_fd_sc_hd__buf_1
Xout_code7   code7_a vss vss vdd vdd code7 sky130_fd_sc_hd__buf_1
Xout_code8   code8_a vss vss vdd vdd code8 sky130_fd_sc_hd__buf_1
Xout_code9   code9_a vss vss vdd vdd code9 sky130_fd_sc_hd__buf_1
Xout_valid   valid_a vss vss vdd vdd valid sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------
.control
set num_threads = 1
set norefvalue
save valid sample clkc vcm_en cp0 cn0 cp9 cn9 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
* Without the 1 ns step limit this deck stops at the 31st clk edge
* with a timestep too small, whenever the output bridge and its cells
* are present.
tran 0.1n 8.5u 0 1n
rusage totaltime

meas tran vcm_rise   when v(vcm_en)=0.9 rise=1
meas tran first_rise when v(valid)=0.9  rise=1
meas tran valid_rise when v(valid)=0.9  rise=3
meas tran valid_fall when v(valid)=0.9  fall=3

let code_time = valid_rise + 31.25n
meas tran bit0 find v(code0) at=$&code_time
meas tran bit1 find v(code1) at=$&code_time
meas tran bit2 find v(code2) at=$&code_time
meas tran bit3 find v(code3) at=$&code_time
meas tran bit4 find v(code4) at=$&code_time
meas tran bit5 find v(code5) at=$&code_time
meas tran bit6 find v(code6) at=$&code_time
meas tran bit7 find v(code7) at=$&code_time
meas tran bit8 find v(code8) at=$&code_time
meas tran bit9 find v(code9) at=$&code_time
let code = 0
let code = code + 1 * (bit0 gt 0.9)
let code = code + 2 * (bit1 gt 0.9)
let code = code + 4 * (bit2 gt 0.9)
let code = code + 8 * (bit3 gt 0.9)
let code = code + 16 * (bit4 gt 0.9)
let code = code + 32 * (bit5 gt 0.9)
let code = code + 64 * (bit6 gt 0.9)
let code = code + 128 * (bit7 gt 0.9)
let code = code + 256 * (bit8 gt 0.9)
let code = code + 512 * (bit9 gt 0.9)

let wake_us        = first_rise * 1e6
let valid_period_ns = (valid_rise - first_rise) * 1e9 / 2
let valid_width_ns  = (valid_fall - valid_rise) * 1e9
echo "wake_us = $&wake_us"
echo "valid_period_ns = $&valid_period_ns"
echo "valid_width_ns = $&valid_width_ns"
echo "code = $&code"
.endc

.end
