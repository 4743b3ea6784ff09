bisalt frontend: top-plate parasitic and DAC attenuation
* ------------------------------------------------------------
* frontend.sp  Cp and alpha of the sampling front end
* ------------------------------------------------------------
.include ../cells/bisalt_core.spice

Vdd        vdd      0  {vdd}
Vref       vref_src 0  {vref}
Rref       vref_src vref 50

* both sides sample 0.6 V until 300 ns, then c0 of side p moves to vref at 500 ns
Vinp       vinp_src 0  0.6
Vinn       vinn_src 0  0.6
Rinp       vinp_src vinp 100
Rinn       vinn_src vinn 100
Vsample    sample_src 0  pwl(0 {vdd} 300n {vdd} 301n 0)
Rsample    sample_src sample 50
Vclkc      clkc_src 0  0
Rclkc      clkc_src clkc 50
Ven        en_src   0  {vdd}
Ren        en_src   vcm_en 50

* DAC controls at their start state
Vcp0       cp0_src 0  pwl(0 0 500n 0 501n {vdd})
Rcp0       cp0_src cp0 50
Vcn0       cn0_src 0  0
Rcn0       cn0_src cn0 50
Vcp1       cp1_src 0  {vdd}
Rcp1       cp1_src cp1 50
Vcn1       cn1_src 0  {vdd}
Rcn1       cn1_src cn1 50
Vcp2       cp2_src 0  {vdd}
Rcp2       cp2_src cp2 50
Vcn2       cn2_src 0  {vdd}
Rcn2       cn2_src cn2 50
Vcp3       cp3_src 0  {vdd}
Rcp3       cp3_src cp3 50
Vcn3       cn3_src 0  {vdd}
Rcn3       cn3_src cn3 50
Vcp4       cp4_src 0  {vdd}
Rcp4       cp4_src cp4 50
Vcn4       cn4_src 0  {vdd}
Rcn4       cn4_src cn4 50
Vcp5       cp5_src 0  {vdd}
Rcp5       cp5_src cp5 50
Vcn5       cn5_src 0  {vdd}
Rcn5       cn5_src cn5 50
Vcp6       cp6_src 0  {vdd}
Rcp6       cp6_src cp6 50
Vcn6       cn6_src 0  {vdd}
Rcn6       cn6_src cn6 50
Vcp7       cp7_src 0  {vdd}
Rcp7       cp7_src cp7 50
Vcn7       cn7_src 0  {vdd}
Rcn7       cn7_src cn7 50
Vcp8       cp8_src 0  {vdd}
Rcp8       cp8_src cp8 50
Vcn8       cn8_src 0  {vdd}
Rcn8       cn8_src cn8 50
Vcp9       cp9_src 0  {vdd}
Rcp9       cp9_src cp9 50
Vcn9       cn9_src 0  {vdd}
Rcn9       cn9_src cn9 50

Xfe vinp vinn vref vcm outp outn cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 sample clkc vcm_en vdd 0 bisalt_core
Xlp outp 0 0 vdd vdd outp_load sky130_fd_sc_hd__buf_1
Xln outn 0 0 vdd vdd outn_load sky130_fd_sc_hd__buf_1

* one array unit
Vunit      unit_top 0  dc 0 ac 1
Xunit      unit_top 0  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* top-plate steps of a few mV need a tight tolerance
.option reltol=1e-5 vntol=1e-7
.tran 0.5n 800n

.control
run
meas tran top_before    find v(xfe.top_p)     at=490n
meas tran top_after     find v(xfe.top_p)     at=790n
meas tran bottom_before find v(xfe.xdac.bp0)  at=490n
meas tran bottom_after  find v(xfe.xdac.bp0)  at=790n
meas tran other_before  find v(xfe.top_n)     at=490n
meas tran other_after   find v(xfe.top_n)     at=790n
* The differential step counts the top_p to top_n coupling twice, as a BSS step sees it.
let top_step    = (top_after - top_before) - (other_after - other_before)
let bottom_step = bottom_after - bottom_before
let alpha       = top_step/(bottom_step*120/256)
ac lin 1 1meg 1meg
let unit_ff = -imag(i(vunit))/(2*pi*1e6)*1e15
let cp_ff   = unit_ff*(120*tran1.bottom_step/tran1.top_step - 256)
let array_pf = 256*unit_ff/1000
let coupling_mv = (tran1.other_after - tran1.other_before)*1000
echo "alpha = $&tran1.alpha"
echo "cp_ff = $&cp_ff"
echo "unit_ff = $&unit_ff"
echo "array_pf = $&array_pf"
echo "top_step_v = $&tran1.top_step"
echo "coupling_mv = $&coupling_mv"
.endc
.end
