bisalt power: supply and reference power at 1 MS/s, gate-level logic
* ------------------------------------------------------------
* power.sp  whole-circuit power over two conversions
* ------------------------------------------------------------
.include ../cells/bisalt_gates.spice
.include include/macro_bench.sp

* clock, 16 MHz with 1 ns edges
Vclk       clk_src  0  pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)

Vpd        pd_src   0  pwl(0 {vdd} 0.3u {vdd} 0.301u 0)

* mid-scale sine slice, so every capacitor moves as in normal use
Vinp       vinp_src 0  sin(0.6  0.566 453.125k)
Vinn       vinn_src 0  sin(0.6 -0.566 453.125k)

Xdut vinp vinn vref vcm clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd 0 bisalt_gates

.save v(valid) v(clk) v(pd) i(Vdd) i(Vref)
* power needs no tighter tolerance than this, checked by a run at half of it
.option reltol=1e-3
.tran 2n 8u
.meas tran supply_avg    avg i(Vdd)  from=6u to=8u
.meas tran reference_avg avg i(Vref) from=6u to=8u
.meas tran supply_uw     param='-supply_avg*vdd*1e6'
.meas tran reference_uw  param='-reference_avg*vref*1e6'
.meas tran total_uw      param='supply_uw + reference_uw'

* The gate netlist and its cells state their estimated wire load and the
* number of cell types extracted from the kit's layouts; a netlist without
* them stops the run.
.meas tran wire_load_ff    param='logic_wire_load_ff'
.meas tran extracted_cells param='logic_extracted_cells'

* two valid pulses in the window show that the macro converted throughout
.meas tran valid_first   when v(valid)='vdd/2' rise=1 from=6u
.meas tran valid_second  when v(valid)='vdd/2' rise=2 from=6u
.meas tran conversion_us param='(valid_second - valid_first)*1e6'

* Release to the first valid takes 81 rising clock edges in the RTL: two
* for the synchroniser, 63 of wake count, one to start and 15 of the
* conversion. The edges are counted from the first one after pd falls.
.meas tran release       when v(pd)='vdd/2' fall=1
.meas tran edge_first    when v(clk)='vdd/2' rise=1 from=0.301u
.meas tran valid_wake    when v(valid)='vdd/2' rise=1
.meas tran wake_edges    param='floor((valid_wake - edge_first)/62.5n) + 1'
.end
