bisalt transitions: slow ramp over six codes about a chosen code
* ------------------------------------------------------------
* transitions.sp  whole-circuit code transitions on a slow ramp
* ------------------------------------------------------------
.include ../cells/bisalt.spice
.include include/macro_bench.sp

* clock, 16 MHz with 1 ns edges
Vclk       clk_src  0  pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)

Vpd        pd_src   0  pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* ramp_centre (differential, V) is set by the transitions command bench
* from the model's transition level at the corner. The ramp moves 1/8 LSB
* a conversion, from 3.25 LSB below it to 3.25 LSB above it.
.param ramp_centre = 0
.param lsb   = '2.4/1024'
.param low   = 'ramp_centre - 3.25*lsb'
.param high  = 'ramp_centre + 3.25*lsb'
Vinp       vinp_src 0  pwl(0 {0.6+low/2} 4u {0.6+low/2} 56u {0.6+high/2})
Vinn       vinn_src 0  pwl(0 {0.6-low/2} 4u {0.6-low/2} 56u {0.6-high/2})

Xdut vinp vinn vref vcm clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd 0 bisalt

.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(vinp_src) v(vinn_src)
* tolerance for the floating top plates, as in the static deck
.option reltol=5e-5
* KLU and bypass as in the static deck
.option klu bypass=1
.tran 5n 57u

.control
set wr_singlescale
set wr_vecnames
run
let vin_diff = v(vinp_src) - v(vinn_src)
wrdata trace.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) vin_diff
quit
.endc
.end
