bisalt wakeup: power-down release to a settled code, clk running
* ------------------------------------------------------------
* wakeup.sp  whole-circuit wake-up at +1/3 of full scale
* ------------------------------------------------------------
.include ../cells/bisalt.spice
.include include/macro_bench.sp

* clock, 16 MHz with 1 ns edges
Vclk       clk_src  0  pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)

* pd released at 0.5 us with the clock already running
Vpd        pd_src   0  pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* +1/3 of full scale puts a side at 0.8 V
Vinp       vinp_src 0  0.8
Vinn       vinn_src 0  0.4

Xdut vinp vinn vref vcm clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd 0 bisalt

.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(vinp_src) v(vinn_src) v(vcm)
* tolerance for the floating top plates, checked by a run at half of it
.option reltol=1e-4
* KLU, and bypass of devices whose terminal voltages moved less than the
* tolerances, cut the run by 1.6 times and give the codes of a run at half reltol
.option klu bypass=1
.tran 5n 14u

.control
set wr_singlescale
set wr_vecnames
run
let vin_diff = v(vinp_src) - v(vinn_src)
wrdata trace.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) vin_diff
meas tran vcm_settled find v(vcm) at=4.5u
echo "vcm_at_4u5 = $&vcm_settled"
.endc
.end
