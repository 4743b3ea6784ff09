bisalt sine: -0.5 dBFS coherent sine, 64 samples at 1 MS/s
* ------------------------------------------------------------
* sine.sp  whole-circuit SNDR of a coherent sine
* ------------------------------------------------------------
.include ../cells/bisalt.spice
.include include/macro_bench.sp

* clock, 16 MHz with 1 ns edges
Vclk       clk_src  0  pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)

* power-down released after 0.5 us
Vpd        pd_src   0  pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* 29 cycles in 64 samples, 0.566 V peak on each side
.param fin = '29/64*1meg'
.param peak = '0.6*10**(-0.5/20)'
Vinp       vinp_src 0  sin(0.6  {peak} {fin})
Vinn       vinn_src 0  sin(0.6 {-peak} {fin})

Xdut vinp vinn vref vcm clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd 0 bisalt

.save v(xdut.xcore.top_p) v(xdut.xcore.top_n) v(xdut.sample) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(vinp_src) v(vinn_src) v(vdd) v(vref_src) i(Vdd) i(Vref)
* tolerance for the floating top plates, checked by a run at half of it
.option reltol=1e-4
* KLU, and bypass of devices whose terminal voltages moved less than the
* tolerances, cut the run by 1.6 times and give the codes of a run at half reltol
.option klu bypass=1
.tran 5n 70u

* Measures stay inside the control section, because batch mode runs a deck with
* .meas lines and a run command twice.
.control
set wr_singlescale
set wr_vecnames
run
meas tran supply_avg    avg i(Vdd)  from=10u to=70u
meas tran reference_avg avg i(Vref) from=10u to=70u
meas tran supply_level    find v(vdd)      at=10u
meas tran reference_level find v(vref_src) at=10u
let power_uw = -(supply_avg*supply_level + reference_avg*reference_level)*1e6
echo "power_uw = $&power_uw"
let vin_diff = v(vinp_src) - v(vinn_src)
wrdata plates.txt v(xdut.xcore.top_p) v(xdut.xcore.top_n) v(xdut.sample)
wrdata trace.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) vin_diff
.endc
.end
