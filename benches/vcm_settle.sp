bisalt vcm_settle: Vcm wake-up with the DAC's c9 load, timed by the conversion logic
* ------------------------------------------------------------
* vcm_settle.sp  Vcm wake-up under the DAC's c9 load
* ------------------------------------------------------------

* ------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------
Vdd        vdd      0  {vdd}
Vref       vref_src 0  {vref}
Rref       vref_src vref 50

* ------------------------------------------------------------
* Clock, reset, power-down and comparator answer
* ------------------------------------------------------------
* The clock rises 5 ns before pd is released at 0.5 us, so the release falls
* between edges and waits almost a whole cycle for the synchroniser, as in the
* wakeup bench.
* The reset pulse is there because the d_cosim model clears only on an edge.
Vclk       clk      0  pulse(0 {vdd} 57.5n 1n 1n 30.25n 62.5n)
Vrst       rst_n    0  pwl(0 {vdd} 20n {vdd} 21n 0 0.2u 0 0.201u {vdd})
Vpd        pd       0  pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
.csparam release = 0.5u
.csparam half    = {vdd/2}

* Every decision answers high, so side p's c9 moves to vcm in every conversion,
* as exactly one side's does in the macro.
Voutp      outp     0  {vdd}
Voutn      outn     0  0

* ------------------------------------------------------------
* Conversion logic
* ------------------------------------------------------------
* Node lists run from the vector's MSB down to bit 0, as in the macro top level.
Ato_logic   [outn outp pd rst_n clk] [outn_d outp_d pd_d rst_d clk_d] to_logic
Alogic      [outn_d outp_d pd_d rst_d clk_d]
+           [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d vcm_en_d clkc_d sample_d cn9_d cn8_d cn7_d cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d cp9_d cp8_d cp7_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d] sar_logic
Afrom_logic [vcm_en_d sample_d cn9_d cp9_d] [vcm_en sample cn9 cp9] from_logic
.model to_logic   adc_bridge (in_low='0.4*vdd' in_high='0.6*vdd')
.model from_logic dac_bridge (out_low=0 out_high='vdd' out_undef='0.5*vdd' t_rise=0.3n t_fall=0.3n)
.model sar_logic  d_cosim    (simulation="$ROOT/build/sar_ctrl_cosim.so")

* ------------------------------------------------------------
* Common-mode reference behind the core's enable cell
* ------------------------------------------------------------
Xen_drive  vcm_en 0 0 vdd vdd vcm_en_a sky130_fd_sc_hd__buf_1
Xvcm       vref vcm_en_a vcm vdd 0 vcm_gen

* ------------------------------------------------------------
* c9 of both sides, the DAC's only load on vcm
* ------------------------------------------------------------
* The core's control buffer, the inverter, the vref driver and the Vcm gate as
* the DAC's generator writes them, and one unit capacitor to a top plate held
* at 0.6 V. The rest of the array puts about 2.4 pF in series with the unit, so
* a held top plate overstates the charge by 0.4 %. CWp9 and CWn9 stand for the
* bottom-plate wiring, 26 fF in the extracted core, which takes more charge from
* vcm at each move than the unit itself, and CWvcm for the 69 fF of vcm's own
* wiring in the DAC and the core's route to it.
Xctl_p9    cp9 0 0 vdd vdd dcp9 sky130_fd_sc_hd__buf_1
XMIp9N     cp9_b  dcp9   0     0    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMIp9P     cp9_b  dcp9   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMDp9P     bp9    cp9_b  vref  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMVp9N     bp9    cp9_b  vcm   0    sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
XCp9       top    bp9    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
CWp9       bp9    0      26f

Xctl_n9    cn9 0 0 vdd vdd dcn9 sky130_fd_sc_hd__buf_1
XMIn9N     cn9_b  dcn9   0     0    sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMIn9P     cn9_b  dcn9   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMDn9P     bn9    cn9_b  vref  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMVn9N     bn9    cn9_b  vcm   0    sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
XCn9       top    bn9    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
CWn9       bn9    0      26f

Vtop       top      0  0.6
CWvcm      vcm      0  69f

* ------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------
* tolerance, checked by a run at half of it
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save v(vcm) v(vref) i(Vref) v(sample)
tran 2n 12.2u 0 10n

* The first fall of sample after release ends the first sample, so its time
* comes from the logic's own wake count. The settled value is read at the
* end of the eighth sample, at the same point of the conversion, so that it
* holds the steady charge that c9 takes from vcm at each conversion.
let first_end = -1
let late_end = -1
let late_prev = -1
meas tran first_end when v(sample)=$&half fall=1 td=$&release
meas tran late_prev when v(sample)=$&half fall=7 td=$&release
meas tran late_end  when v(sample)=$&half fall=8 td=$&release
if (first_end lt 0) | (late_prev lt 0) | (late_end lt 0)
  echo "error: the logic did not end eight samples after release"
  quit 1
end
if abs(late_end - first_end - 7e-6) gt 5e-9
  echo "error: the conversions after the first are not 1 us apart"
  quit 1
end

meas tran vcm_first find v(vcm) at=$&first_end
meas tran vcm_prev  find v(vcm) at=$&late_prev
meas tran vcm_final find v(vcm) at=$&late_end
meas tran vcm_high  max  v(vcm) from=$&late_prev to=$&late_end
meas tran vcm_low   min  v(vcm) from=$&late_prev to=$&late_end
meas tran ref_level find v(vref) at=$&late_end
meas tran on_current  avg i(Vref) from=$&late_prev to=$&late_end
meas tran off_current avg i(Vref) from=0.1u to=0.45u
if abs(vcm_final - vcm_prev) gt 1e-4
  echo "error: vcm still moves by more than 0.1 mV a conversion at the end of the run"
  quit 1
end

let first_sample_us = (first_end - release)*1e6
let settle_error_mv = abs(vcm_first - vcm_final)*1e3
let vcm_offset_mv   = (vcm_final - ref_level/2)*1e3
let ripple_mv       = (vcm_high - vcm_low)*1e3
let reference_uw    = -on_current*ref_level*1e6
let off_na          = -off_current*1e9
echo "first_sample_us = $&first_sample_us"
echo "vcm_v = $&vcm_final"
echo "settle_error_mv = $&settle_error_mv"
echo "vcm_offset_mv = $&vcm_offset_mv"
echo "ripple_mv = $&ripple_mv"
echo "reference_uw = $&reference_uw"
echo "off_na = $&off_na"
quit
.endc
.end
