bisalt pd_current: power-down current with the clock stopped
* ------------------------------------------------------------
* pd_current.sp  power-down current, gate-level logic
* ------------------------------------------------------------
.include ../cells/bisalt_gates.spice
.include include/macro_bench.sp

* clock stopped low after 24 cycles, pd raised at 1.6 us, clock restarted at 3.2 us
Vclk       clk_mid  0        pulse(0 {vdd} 0    1n 1n 30.25n 62.5n 24)
Vclk_late  clk_src  clk_mid  pulse(0 {vdd} 3.2u 1n 1n 30.25n 62.5n)
Vpd        pd_src   0  pwl(0 0 1.6u 0 1.601u {vdd})

Vinp       vinp_src 0  0.8
Vinn       vinn_src 0  0.4

Xdut vinp vinn vref vcm clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd 0 bisalt_gates

.save i(Vdd) i(Vref) v(clk)
* power needs no tighter tolerance than this, checked by a run at half of it
.option reltol=1e-3
.tran 2n 5.2u

.control
run
meas tran supply_stopped    avg i(Vdd)  from=2.6u to=3.1u
meas tran reference_stopped avg i(Vref) from=2.6u to=3.1u
meas tran supply_running    avg i(Vdd)  from=4.2u to=5.2u
meas tran reference_running avg i(Vref) from=4.2u to=5.2u
let total_na         = -(supply_stopped + reference_stopped)*1e9
let supply_na        = -supply_stopped*1e9
let reference_na     = -reference_stopped*1e9
let clock_running_na = -(supply_running + reference_running)*1e9
echo "total_na = $&total_na"
echo "supply_na = $&supply_na"
echo "reference_na = $&reference_na"
echo "clock_running_na = $&clock_running_na"
.endc
.end
