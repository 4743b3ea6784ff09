bisalt static: 16 DC inputs across full scale, endpoint line
* ------------------------------------------------------------
* static.sp  whole-circuit DC transfer at 16 inputs
* ------------------------------------------------------------
.include ../cells/bisalt.spice
.include include/macro_bench.sp

* clock, 16 MHz with 1 ns edges
Vclk       clk_src  0  pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)

Vpd        pd_src   0  pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* staircase from -15/16 to +15/16 of full scale, 2 us a step. Each step falls
* in a sampling phase, 0.65 us into the conversion period, so no input moves
* while a conversion holds it: the drawn switch couples the input onto the held
* plate, and a step during a conversion moved its code by 1 LSB.
Vinp       vinp_src 0  pwl(
+ 0u 0.037500   7.65u 0.037500   7.66u 0.112500   9.65u 0.112500
+ 9.66u 0.187500   11.65u 0.187500   11.66u 0.262500   13.65u 0.262500
+ 13.66u 0.337500   15.65u 0.337500   15.66u 0.412500   17.65u 0.412500
+ 17.66u 0.487500   19.65u 0.487500   19.66u 0.562500   21.65u 0.562500
+ 21.66u 0.637500   23.65u 0.637500   23.66u 0.712500   25.65u 0.712500
+ 25.66u 0.787500   27.65u 0.787500   27.66u 0.862500   29.65u 0.862500
+ 29.66u 0.937500   31.65u 0.937500   31.66u 1.012500   33.65u 1.012500
+ 33.66u 1.087500   35.65u 1.087500   35.66u 1.162500)
Vinn       vinn_src 0  pwl(
+ 0u 1.162500   7.65u 1.162500   7.66u 1.087500   9.65u 1.087500
+ 9.66u 1.012500   11.65u 1.012500   11.66u 0.937500   13.65u 0.937500
+ 13.66u 0.862500   15.65u 0.862500   15.66u 0.787500   17.65u 0.787500
+ 17.66u 0.712500   19.65u 0.712500   19.66u 0.637500   21.65u 0.637500
+ 21.66u 0.562500   23.65u 0.562500   23.66u 0.487500   25.65u 0.487500
+ 25.66u 0.412500   27.65u 0.412500   27.66u 0.337500   29.65u 0.337500
+ 29.66u 0.262500   31.65u 0.262500   31.66u 0.187500   33.65u 0.187500
+ 33.66u 0.112500   35.65u 0.112500   35.66u 0.037500)

Xdut vinp vinn vref vcm clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd 0 bisalt

.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(vinp_src) v(vinn_src)
* tolerance for the floating top plates, checked by a run at half of it. With
* the drawn switch and comparator, 1e-4 moved one code at ss_cold by 1 LSB.
.option reltol=5e-5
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
