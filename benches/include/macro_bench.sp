* ------------------------------------------------------------
* macro_bench.sp  supplies, clock and output loads of the macro
* ------------------------------------------------------------

* supply and reference
Vdd        vdd      0  {vdd}
Vref       vref_src 0  {vref}
Rref       vref_src vref 50

* clock source impedance
Rclk       clk_src  clk 50

* reset pulse
* The reset falls at 20 ns instead of starting low, because the d_cosim model of the
* logic clears only on an edge of its asynchronous clear.
Vrst       rst_src  0  pwl(0 {vdd} 20n {vdd} 21n 0 0.2u 0 0.201u {vdd})

* control and input source impedances
Rpd        pd_src   pd  50
Rrst       rst_src  rst_n 50
Rinp       vinp_src vinp 100
Rinn       vinn_src vinn 100

* output loads
Xload0   code0 0 0 vdd vdd code0_load sky130_fd_sc_hd__buf_1
Xload1   code1 0 0 vdd vdd code1_load sky130_fd_sc_hd__buf_1
Xload2   code2 0 0 vdd vdd code2_load sky130_fd_sc_hd__buf_1
Xload3   code3 0 0 vdd vdd code3_load sky130_fd_sc_hd__buf_1
Xload4   code4 0 0 vdd vdd code4_load sky130_fd_sc_hd__buf_1
Xload5   code5 0 0 vdd vdd code5_load sky130_fd_sc_hd__buf_1
Xload6   code6 0 0 vdd vdd code6_load sky130_fd_sc_hd__buf_1
Xload7   code7 0 0 vdd vdd code7_load sky130_fd_sc_hd__buf_1
Xload8   code8 0 0 vdd vdd code8_load sky130_fd_sc_hd__buf_1
Xload9   code9 0 0 vdd vdd code9_load sky130_fd_sc_hd__buf_1
Xloadv     valid 0 0 vdd vdd valid_load sky130_fd_sc_hd__buf_1
