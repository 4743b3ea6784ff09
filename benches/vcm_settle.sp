vcm_gen settling after enable and its level
* ------------------------------------------------------------
* vcm_settle.sp  Vcm divider wake and settled level
* ------------------------------------------------------------

vdd      vdd      0  {vdd}
vref     vref_src 0  {vref}
rref     vref_src vref 50

* enable at 0.5 us through the core's enable cell, as at power-down release
ven      en_src   0  pwl(0 0 0.5u 0 0.501u {vdd})
ren      en_src   en 50
xen      en 0 0 vdd vdd en_a sky130_fd_sc_hd__buf_1
xvcm     vref en_a vcm vdd 0 vcm_gen

* both c9 gates of the DAC load the pin
xgp      cap_p vcm 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xgn      cap_n vcm 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

.option reltol=1e-5
.tran 5n 12u

.control
save v(vcm) v(vref) i(vref)
run

* first sample 64 wake cycles and the sampling phase after release
meas tran vcm_first find v(vcm) at=5.1u
meas tran vcm_final find v(vcm) at=12u
meas tran ref_level find v(vref) at=12u
meas tran off_current avg i(vref) from=0.1u to=0.45u
let settle_error_mv = abs(vcm_first - vcm_final)*1e3
let vcm_offset_mv   = (vcm_final - ref_level/2)*1e3
let off_na          = -off_current*1e9
echo "vcm_v = $&vcm_final"
echo "settle_error_mv = $&settle_error_mv"
echo "vcm_offset_mv = $&vcm_offset_mv"
echo "off_na = $&off_na"
.endc
.end
