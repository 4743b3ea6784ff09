* ------------------------------------------------------------
* bisalt_gates.spice  macro top level with gate-level logic
* ------------------------------------------------------------
.include bisalt_core.spice
.include $ROOT/build/kit_cells.spice
.include $ROOT/build/sar_ctrl_gates.spice

.subckt bisalt_gates vinp vinn vref vcm clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd vss

Xcore  vinp vinn vref vcm outp outn cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 sample clkc vcm_en vdd vss bisalt_core
* Input cells as in the d_cosim top. The clock buffer sharpens the 1 ns
* pin edge for the flops, as clock tree synthesis would: driven straight
* from the pin, both latches of a dfrtp are partly open during the slow
* edge and the cycle counter raced (doc/failures.rst).
Xclk_in clk   vss vss vdd vdd clk_b hd_extracted__buf_2
Xrst_in rst_n vss vss vdd vdd rst_b hd_extracted__buf_1
Xpd_in  pd    vss vss vdd vdd pd_b  hd_extracted__buf_1

* The gate netlist lists code from bit 9 down.
Xlogic clk_b rst_b pd_b outp outn cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 sample clkc vcm_en
+      code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss sar_ctrl_gates

.ends bisalt_gates
