bisalt static: 16 DC inputs across full scale, endpoint line
* ------------------------------------------------------------
* static.sp  whole-circuit DC transfer at 16 inputs
* ------------------------------------------------------------
.include ../cells/bisalt.spice
.include include/macro_bench.sp

* clock, 16 MHz with 1 ns edges
Vclk       clk_src  0  pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)

Vpd        pd_src   0  pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* staircase from -15/16 to +15/16 of full scale, 2 us a step from 5 us
Vinp       vinp_src 0  pwl(
+ 0u 0.037500   7u 0.037500   7.01u 0.112500   9u 0.112500
+ 9.01u 0.187500   11u 0.187500   11.01u 0.262500   13u 0.262500
+ 13.01u 0.337500   15u 0.337500   15.01u 0.412500   17u 0.412500
+ 17.01u 0.487500   19u 0.487500   19.01u 0.562500   21u 0.562500
+ 21.01u 0.637500   23u 0.637500   23.01u 0.712500   25u 0.712500
+ 25.01u 0.787500   27u 0.787500   27.01u 0.862500   29u 0.862500
+ 29.01u 0.937500   31u 0.937500   31.01u 1.012500   33u 1.012500
+ 33.01u 1.087500   35u 1.087500   35.01u 1.162500)
Vinn       vinn_src 0  pwl(
+ 0u 1.162500   7u 1.162500   7.01u 1.087500   9u 1.087500
+ 9.01u 1.012500   11u 1.012500   11.01u 0.937500   13u 0.937500
+ 13.01u 0.862500   15u 0.862500   15.01u 0.787500   17u 0.787500
+ 17.01u 0.712500   19u 0.712500   19.01u 0.637500   21u 0.637500
+ 21.01u 0.562500   23u 0.562500   23.01u 0.487500   25u 0.487500
+ 25.01u 0.412500   27u 0.412500   27.01u 0.337500   29u 0.337500
+ 29.01u 0.262500   31u 0.262500   31.01u 0.187500   33u 0.187500
+ 33.01u 0.112500   35u 0.112500   35.01u 0.037500)

Xdut vinp vinn vref vcm clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd 0 bisalt

.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(vinp_src) v(vinn_src)
* tolerance for the floating top plates, checked by a run at half of it
.option reltol=1e-4
* KLU, and bypass of devices whose terminal voltages moved less than the
* tolerances, cut the run by 1.6 times and give the codes of a run at half reltol
.option klu bypass=1
.tran 5n 38u

.control
set wr_singlescale
set wr_vecnames
run
let vin_diff = v(vinp_src) - v(vinn_src)
wrdata trace.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) vin_diff
.endc
.end
