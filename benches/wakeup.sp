bisalt wakeup: power-down release to a settled code, clk running
* ------------------------------------------------------------
* wakeup.sp  whole-circuit wake-up at +1/3 of full scale
* ------------------------------------------------------------
.include ../cells/bisalt.spice
.include include/macro_bench.sp

* clock, 16 MHz with 1 ns edges
* The clock rises 5 ns before pd is released at 0.5 us, so the release falls
* between edges and waits almost a whole cycle for the synchroniser.
Vclk       clk_src  0  pulse(0 {vdd} 57.5n 1n 1n 30.25n 62.5n)

* pd released at 0.5 us with the clock already running
Vpd        pd_src   0  pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
.csparam release = 0.5u
.csparam half    = {vdd/2}

* +1/3 of full scale puts a side at 0.8 V
Vinp       vinp_src 0  0.8
Vinn       vinn_src 0  0.4

Xdut vinp vinn vref vcm clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd 0 bisalt

.save v(xdut.sample) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(vinp_src) v(vinn_src) v(vcm)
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

* Vcm at the end of the first sample, the first fall of the core's sample net
* after release, so its time comes from the logic's own wake count. The settled
* value is read at the end of the tenth sample, the last of the run, at the
* same point of the conversion.
let first_end = -1
let late_prev = -1
let late_end = -1
meas tran first_end when v(xdut.sample)=$&half fall=1 td=$&release
meas tran late_prev when v(xdut.sample)=$&half fall=9 td=$&release
meas tran late_end  when v(xdut.sample)=$&half fall=10 td=$&release
if (first_end lt 0) | (late_prev lt 0) | (late_end lt 0)
  echo "error: the logic did not end ten samples after release"
  quit 1
end
meas tran vcm_first find v(vcm) at=$&first_end
meas tran vcm_prev  find v(vcm) at=$&late_prev
meas tran vcm_final find v(vcm) at=$&late_end
if abs(vcm_final - vcm_prev) gt 1e-4
  echo "error: vcm still moves by more than 0.1 mV a conversion at the end of the run"
  quit 1
end
let first_sample_us    = (first_end - release)*1e6
let vcm_first_error_mv = abs(vcm_first - vcm_final)*1e3
echo "first_sample_us = $&first_sample_us"
echo "vcm_settled_v = $&vcm_final"
echo "vcm_first_error_mv = $&vcm_first_error_mv"
quit
.endc
.end
