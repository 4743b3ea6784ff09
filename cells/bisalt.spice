* ------------------------------------------------------------
* bisalt.spice  macro top level with d_cosim conversion logic
* ------------------------------------------------------------
.include bisalt_core.spice

.subckt bisalt vinp vinn vref vcm clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd vss

Xcore vinp vinn vref vcm outp outn cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 sample clkc vcm_en vdd vss bisalt_core

* input cells
Xclk_in     clk      vss vss vdd vdd clk_k    sky130_fd_sc_hd__buf_2
Xrst_in     rst_n    vss vss vdd vdd rst_k    sky130_fd_sc_hd__buf_1
Xpd_in      pd       vss vss vdd vdd pd_k     sky130_fd_sc_hd__buf_1

* conversion logic
* Node lists run from the vector's MSB down to bit 0.
Ato_logic   [outn outp pd_k rst_k clk_k] [outn_d outp_d pd_d rst_d clk_d] to_logic
Alogic      [outn_d outp_d pd_d rst_d clk_d]
+           [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d vcm_en_d clkc_d sample_d cn9_d cn8_d cn7_d cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d cp9_d cp8_d cp7_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d] sar_logic
Afrom_logic [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d vcm_en_d clkc_d sample_d cn9_d cn8_d cn7_d cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d cp9_d cp8_d cp7_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d]
+           [valid_k code9_k code8_k code7_k code6_k code5_k code4_k code3_k code2_k code1_k code0_k vcm_en clkc sample cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0] from_logic
.model to_logic   adc_bridge (in_low='0.4*vdd' in_high='0.6*vdd')
.model from_logic dac_bridge (out_low=0 out_high='vdd' out_undef='0.5*vdd' t_rise=0.3n t_fall=0.3n)
.model sar_logic  d_cosim    (simulation="$ROOT/build/sar_ctrl_cosim.so")

* output cells
Xcode_out0  code0_k  vss vss vdd vdd code0    sky130_fd_sc_hd__buf_2
Xcode_out1  code1_k  vss vss vdd vdd code1    sky130_fd_sc_hd__buf_2
Xcode_out2  code2_k  vss vss vdd vdd code2    sky130_fd_sc_hd__buf_2
Xcode_out3  code3_k  vss vss vdd vdd code3    sky130_fd_sc_hd__buf_2
Xcode_out4  code4_k  vss vss vdd vdd code4    sky130_fd_sc_hd__buf_2
Xcode_out5  code5_k  vss vss vdd vdd code5    sky130_fd_sc_hd__buf_2
Xcode_out6  code6_k  vss vss vdd vdd code6    sky130_fd_sc_hd__buf_2
Xcode_out7  code7_k  vss vss vdd vdd code7    sky130_fd_sc_hd__buf_2
Xcode_out8  code8_k  vss vss vdd vdd code8    sky130_fd_sc_hd__buf_2
Xcode_out9  code9_k  vss vss vdd vdd code9    sky130_fd_sc_hd__buf_2
Xvalid_out  valid_k  vss vss vdd vdd valid    sky130_fd_sc_hd__buf_2

.ends bisalt
