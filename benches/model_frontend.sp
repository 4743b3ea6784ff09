bisalt model front end: held sample against DC input and the DAC steps
* ------------------------------------------------------------
* model_frontend.sp  held-sample error and DAC steps for the model
* ------------------------------------------------------------
.include ../cells/bisalt_core.spice

* ------------------------------------------------------------
* Tolerances
* ------------------------------------------------------------
* The model's gain must match the transistors within 0.3 %, about 20 uV on a
* c8 step, so the floating plates need the tolerances of the DAC weight bench.
.option reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear

* ------------------------------------------------------------
* Supplies, reference and common mode
* ------------------------------------------------------------
Vdd        vdd      0  {vdd}
Vref       vref_src 0  {vref}
Rref       vref_src vref 50
Ven        en_src   0  {vdd}
Ren        en_src   vcm_en 50

* ------------------------------------------------------------
* Inputs and sampling
* ------------------------------------------------------------
* Thirteen complementary DC levels, 0.03 to 1.17 V on side p, 300 ns apart,
* which span the sine and the static inputs; each is tracked for 200 ns and read
* 40 ns after the switches open. Levels on the rails stalled the solver at the
* opening under mismatch at half the tolerances. The fourteenth
* sample, at 0.6 V on both sides, is held for the DAC moves.
Vinp       vinp_src 0  pwl(
+ 0 0.030   300n 0.030 301n 0.125   600n 0.125 601n 0.220   900n 0.220 901n 0.315
+ 1200n 0.315 1201n 0.410   1500n 0.410 1501n 0.505   1800n 0.505 1801n 0.600   2100n 0.600 2101n 0.695
+ 2400n 0.695 2401n 0.790   2700n 0.790 2701n 0.885   3000n 0.885 3001n 0.980   3300n 0.980 3301n 1.075
+ 3600n 1.075 3601n 1.170   3900n 1.170 3901n 0.600)
Vinn       vinn_src 0  pwl(
+ 0 1.170   300n 1.170 301n 1.075   600n 1.075 601n 0.980   900n 0.980 901n 0.885
+ 1200n 0.885 1201n 0.790   1500n 0.790 1501n 0.695   1800n 0.695 1801n 0.600   2100n 0.600 2101n 0.505
+ 2400n 0.505 2401n 0.410   2700n 0.410 2701n 0.315   3000n 0.315 3001n 0.220   3300n 0.220 3301n 0.125
+ 3600n 0.125 3601n 0.030   3900n 0.030 3901n 0.600)
Rinp       vinp_src vinp 100
Rinn       vinn_src vinn 100

* The logic's bridge drives sample with 0.3 ns edges.
Vsample    sample_src 0  pwl(
+ 0 0   20n 0 20.3n {vdd} 220n {vdd} 220.3n 0   320n 0 320.3n {vdd} 520n {vdd} 520.3n 0   620n 0 620.3n {vdd} 820n {vdd} 820.3n 0
+ 920n 0 920.3n {vdd} 1120n {vdd} 1120.3n 0   1220n 0 1220.3n {vdd} 1420n {vdd} 1420.3n 0   1520n 0 1520.3n {vdd} 1720n {vdd} 1720.3n 0   1820n 0 1820.3n {vdd} 2020n {vdd} 2020.3n 0
+ 2120n 0 2120.3n {vdd} 2320n {vdd} 2320.3n 0   2420n 0 2420.3n {vdd} 2620n {vdd} 2620.3n 0   2720n 0 2720.3n {vdd} 2920n {vdd} 2920.3n 0   3020n 0 3020.3n {vdd} 3220n {vdd} 3220.3n 0
+ 3320n 0 3320.3n {vdd} 3520n {vdd} 3520.3n 0   3620n 0 3620.3n {vdd} 3820n {vdd} 3820.3n 0   3920n 0 3920.3n {vdd} 4120n {vdd} 4120.3n 0)
Rsample    sample_src sample 50

* the comparator stays in reset, its inputs loading the plates
Vclkc      clkc_src 0  0
Rclkc      clkc_src clkc 50

* ------------------------------------------------------------
* DAC controls
* ------------------------------------------------------------
* c0 rises from ground to vref and c1 to c9 fall, c0 to c9 of side p and then
* of side n, one every 150 ns from 4.2 us.
.param first  = 4200n
.param period = 150n
Vcp0       cp0_src 0  pwl(0 0 {first+0*period} 0 {first+0*period+0.3n} {vdd})
Vcp1       cp1_src 0  pwl(0 {vdd} {first+1*period} {vdd} {first+1*period+0.3n} 0)
Vcp2       cp2_src 0  pwl(0 {vdd} {first+2*period} {vdd} {first+2*period+0.3n} 0)
Vcp3       cp3_src 0  pwl(0 {vdd} {first+3*period} {vdd} {first+3*period+0.3n} 0)
Vcp4       cp4_src 0  pwl(0 {vdd} {first+4*period} {vdd} {first+4*period+0.3n} 0)
Vcp5       cp5_src 0  pwl(0 {vdd} {first+5*period} {vdd} {first+5*period+0.3n} 0)
Vcp6       cp6_src 0  pwl(0 {vdd} {first+6*period} {vdd} {first+6*period+0.3n} 0)
Vcp7       cp7_src 0  pwl(0 {vdd} {first+7*period} {vdd} {first+7*period+0.3n} 0)
Vcp8       cp8_src 0  pwl(0 {vdd} {first+8*period} {vdd} {first+8*period+0.3n} 0)
Vcp9       cp9_src 0  pwl(0 {vdd} {first+9*period} {vdd} {first+9*period+0.3n} 0)
Vcn0       cn0_src 0  pwl(0 0 {first+10*period} 0 {first+10*period+0.3n} {vdd})
Vcn1       cn1_src 0  pwl(0 {vdd} {first+11*period} {vdd} {first+11*period+0.3n} 0)
Vcn2       cn2_src 0  pwl(0 {vdd} {first+12*period} {vdd} {first+12*period+0.3n} 0)
Vcn3       cn3_src 0  pwl(0 {vdd} {first+13*period} {vdd} {first+13*period+0.3n} 0)
Vcn4       cn4_src 0  pwl(0 {vdd} {first+14*period} {vdd} {first+14*period+0.3n} 0)
Vcn5       cn5_src 0  pwl(0 {vdd} {first+15*period} {vdd} {first+15*period+0.3n} 0)
Vcn6       cn6_src 0  pwl(0 {vdd} {first+16*period} {vdd} {first+16*period+0.3n} 0)
Vcn7       cn7_src 0  pwl(0 {vdd} {first+17*period} {vdd} {first+17*period+0.3n} 0)
Vcn8       cn8_src 0  pwl(0 {vdd} {first+18*period} {vdd} {first+18*period+0.3n} 0)
Vcn9       cn9_src 0  pwl(0 {vdd} {first+19*period} {vdd} {first+19*period+0.3n} 0)
Rcp0       cp0_src cp0 50
Rcp1       cp1_src cp1 50
Rcp2       cp2_src cp2 50
Rcp3       cp3_src cp3 50
Rcp4       cp4_src cp4 50
Rcp5       cp5_src cp5 50
Rcp6       cp6_src cp6 50
Rcp7       cp7_src cp7 50
Rcp8       cp8_src cp8 50
Rcp9       cp9_src cp9 50
Rcn0       cn0_src cn0 50
Rcn1       cn1_src cn1 50
Rcn2       cn2_src cn2 50
Rcn3       cn3_src cn3 50
Rcn4       cn4_src cn4 50
Rcn5       cn5_src cn5 50
Rcn6       cn6_src cn6 50
Rcn7       cn7_src cn7 50
Rcn8       cn8_src cn8 50
Rcn9       cn9_src cn9 50

* ------------------------------------------------------------
* Front end of the macro
* ------------------------------------------------------------
Xfe vinp vinn vref vcm outp outn cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 sample clkc vcm_en vdd 0 bisalt_core
Xlp outp 0 0 vdd vdd outp_load sky130_fd_sc_hd__buf_1
Xln outn 0 0 vdd vdd outn_load sky130_fd_sc_hd__buf_1

.tran 0.2n 7200n 0 0.2n

* ------------------------------------------------------------
* Measurements
* ------------------------------------------------------------
* A held error is the plate less its source, both read 40 ns after the opening.
* A step is the differential change over one move, signed so that every move
* counts positive, so the top_p to top_n coupling is counted as a BSS step sees it.
.control
save v(xfe.top_p) v(xfe.top_n) v(vinp_src) v(vinn_src)
run
let diff = v(xfe.top_p) - v(xfe.top_n)
let k = 0
repeat 13
  let t_read = k*300n + 260n
  meas tran top_p find v(xfe.top_p) at=$&t_read
  meas tran top_n find v(xfe.top_n) at=$&t_read
  meas tran in_p find v(vinp_src) at=$&t_read
  meas tran in_n find v(vinn_src) at=$&t_read
  let error_p = top_p - in_p
  let error_n = top_n - in_n
  echo "input_p{$&k} = $&in_p"
  echo "input_n{$&k} = $&in_n"
  echo "held_error_p{$&k} = $&error_p"
  echo "held_error_n{$&k} = $&error_n"
  let k = k + 1
end

compose rising values 1 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1
let sign = 2*rising - 1
let k = 0
repeat 20
  let t_before = 4200n + k*150n - 1n
  let t_after = t_before + 150n
  meas tran v_before find diff at=$&t_before
  meas tran v_after find diff at=$&t_after
  let step = sign[k]*(v_after - v_before)
  echo "step{$&k} = $&step"
  let k = k + 1
end
quit
.endc
.end
