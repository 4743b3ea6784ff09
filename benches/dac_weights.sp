bisalt cdac weights: top-plate step of every BSS move against its share
* ------------------------------------------------------------
* dac_weights.sp  capacitor weights of the DAC from its steps
* ------------------------------------------------------------
.include ../cells/sample_switch.spice
.include ../cells/comparator.spice

* ------------------------------------------------------------
* Tolerances
* ------------------------------------------------------------
* 0.01 LSB is 23 uV on a floating top plate, far below the default reltol.
.option reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.param tstep = 0.2n

* ------------------------------------------------------------
* Timing
* ------------------------------------------------------------
* The switches open at 200 ns. The moves follow one a period apart, c0 to c9
* on side p and then on side n, and each is read 1 ns before the next starts.
.param opened = 200n
.param first  = 300n
.param period = 150n

* ------------------------------------------------------------
* Supplies, reference and inputs
* ------------------------------------------------------------
Vdd        vdd       0  {vdd}
Vref       vref_src  0  {vref}
Rref       vref_src  vref  50
Vcm        vcm_src   0  {vref/2}
Rcm        vcm_src   vcm   50
Vinp       vinp_src  0  0.6
Vinn       vinn_src  0  0.6
Rinp       vinp_src  vinp  100
Rinn       vinn_src  vinn  100

* ------------------------------------------------------------
* Sampling switches and comparator, as in the core
* ------------------------------------------------------------
Vsample    sample_src  0  pwl(0 {vdd} {opened} {vdd} {opened+1n} 0)
Rsample    sample_src  sample  50
Xsw_drive_a sample    0 0 vdd vdd  sample_b  sky130_fd_sc_hd__inv_2
Xsw_drive   sample_b  0 0 vdd vdd  sw        sky130_fd_sc_hd__inv_4
Xsw_drive_b sw        0 0 vdd vdd  sw_b      sky130_fd_sc_hd__inv_4
Xswitch_p   vinp top_p sw sw_b vdd 0  sample_switch
Xswitch_n   vinn top_n sw sw_b vdd 0  sample_switch

* the comparator stays in reset, its inputs loading the plates
Vclkc      clkc_src  0  0
Rclkc      clkc_src  clkc  50
Xclk_drive  clkc  0 0 vdd vdd  clkc_a  sky130_fd_sc_hd__buf_2
Xcomparator top_p top_n clkc_a cmp_p cmp_n vdd 0  comparator
Xout_p      cmp_p  0 0 vdd vdd  outp  sky130_fd_sc_hd__buf_1
Xout_n      cmp_n  0 0 vdd vdd  outn  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------
* DAC controls
* ------------------------------------------------------------
* c0 starts on ground and rises to vref, c1 to c8 fall from vref to ground,
* c9 falls from vref to vcm. Each control passes a buf_1 as in the core.
Vcp0  sp0  0  pwl(0 0     {first+0*period}  0     {first+0*period+1n}  {vdd})
Vcp1  sp1  0  pwl(0 {vdd} {first+1*period}  {vdd} {first+1*period+1n}  0)
Vcp2  sp2  0  pwl(0 {vdd} {first+2*period}  {vdd} {first+2*period+1n}  0)
Vcp3  sp3  0  pwl(0 {vdd} {first+3*period}  {vdd} {first+3*period+1n}  0)
Vcp4  sp4  0  pwl(0 {vdd} {first+4*period}  {vdd} {first+4*period+1n}  0)
Vcp5  sp5  0  pwl(0 {vdd} {first+5*period}  {vdd} {first+5*period+1n}  0)
Vcp6  sp6  0  pwl(0 {vdd} {first+6*period}  {vdd} {first+6*period+1n}  0)
Vcp7  sp7  0  pwl(0 {vdd} {first+7*period}  {vdd} {first+7*period+1n}  0)
Vcp8  sp8  0  pwl(0 {vdd} {first+8*period}  {vdd} {first+8*period+1n}  0)
Vcp9  sp9  0  pwl(0 {vdd} {first+9*period}  {vdd} {first+9*period+1n}  0)
Vcn0  sn0  0  pwl(0 0     {first+10*period} 0     {first+10*period+1n} {vdd})
Vcn1  sn1  0  pwl(0 {vdd} {first+11*period} {vdd} {first+11*period+1n} 0)
Vcn2  sn2  0  pwl(0 {vdd} {first+12*period} {vdd} {first+12*period+1n} 0)
Vcn3  sn3  0  pwl(0 {vdd} {first+13*period} {vdd} {first+13*period+1n} 0)
Vcn4  sn4  0  pwl(0 {vdd} {first+14*period} {vdd} {first+14*period+1n} 0)
Vcn5  sn5  0  pwl(0 {vdd} {first+15*period} {vdd} {first+15*period+1n} 0)
Vcn6  sn6  0  pwl(0 {vdd} {first+16*period} {vdd} {first+16*period+1n} 0)
Vcn7  sn7  0  pwl(0 {vdd} {first+17*period} {vdd} {first+17*period+1n} 0)
Vcn8  sn8  0  pwl(0 {vdd} {first+18*period} {vdd} {first+18*period+1n} 0)
Vcn9  sn9  0  pwl(0 {vdd} {first+19*period} {vdd} {first+19*period+1n} 0)

Rcp0  sp0  ap0  50
Rcp1  sp1  ap1  50
Rcp2  sp2  ap2  50
Rcp3  sp3  ap3  50
Rcp4  sp4  ap4  50
Rcp5  sp5  ap5  50
Rcp6  sp6  ap6  50
Rcp7  sp7  ap7  50
Rcp8  sp8  ap8  50
Rcp9  sp9  ap9  50
Rcn0  sn0  an0  50
Rcn1  sn1  an1  50
Rcn2  sn2  an2  50
Rcn3  sn3  an3  50
Rcn4  sn4  an4  50
Rcn5  sn5  an5  50
Rcn6  sn6  an6  50
Rcn7  sn7  an7  50
Rcn8  sn8  an8  50
Rcn9  sn9  an9  50

Xctl_p0  ap0  0 0 vdd vdd  cp0  sky130_fd_sc_hd__buf_1
Xctl_p1  ap1  0 0 vdd vdd  cp1  sky130_fd_sc_hd__buf_1
Xctl_p2  ap2  0 0 vdd vdd  cp2  sky130_fd_sc_hd__buf_1
Xctl_p3  ap3  0 0 vdd vdd  cp3  sky130_fd_sc_hd__buf_1
Xctl_p4  ap4  0 0 vdd vdd  cp4  sky130_fd_sc_hd__buf_1
Xctl_p5  ap5  0 0 vdd vdd  cp5  sky130_fd_sc_hd__buf_1
Xctl_p6  ap6  0 0 vdd vdd  cp6  sky130_fd_sc_hd__buf_1
Xctl_p7  ap7  0 0 vdd vdd  cp7  sky130_fd_sc_hd__buf_1
Xctl_p8  ap8  0 0 vdd vdd  cp8  sky130_fd_sc_hd__buf_1
Xctl_p9  ap9  0 0 vdd vdd  cp9  sky130_fd_sc_hd__buf_1
Xctl_n0  an0  0 0 vdd vdd  cn0  sky130_fd_sc_hd__buf_1
Xctl_n1  an1  0 0 vdd vdd  cn1  sky130_fd_sc_hd__buf_1
Xctl_n2  an2  0 0 vdd vdd  cn2  sky130_fd_sc_hd__buf_1
Xctl_n3  an3  0 0 vdd vdd  cn3  sky130_fd_sc_hd__buf_1
Xctl_n4  an4  0 0 vdd vdd  cn4  sky130_fd_sc_hd__buf_1
Xctl_n5  an5  0 0 vdd vdd  cn5  sky130_fd_sc_hd__buf_1
Xctl_n6  an6  0 0 vdd vdd  cn6  sky130_fd_sc_hd__buf_1
Xctl_n7  an7  0 0 vdd vdd  cn7  sky130_fd_sc_hd__buf_1
Xctl_n8  an8  0 0 vdd vdd  cn8  sky130_fd_sc_hd__buf_1
Xctl_n9  an9  0 0 vdd vdd  cn9  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------
* DAC under test
* ------------------------------------------------------------
Xdac top_p top_n cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 vref vcm vdd 0 cdac

.tran {tstep} {first+20*period} 0 {tstep}

* ------------------------------------------------------------
* Measurements
* ------------------------------------------------------------
* A step is the differential change over one period, signed so that every
* move counts positive. Its share is its units over the 255.5 a side that
* the moves sum to (c9 moves by half of vref). One gain, from the sum over
* both sides, is taken out, and one unit moved by vref is 2 LSB.
.control
save v(top_p) v(top_n) v(vref)
run
let diff = v(top_p) - v(top_n)
compose units  values 120 64 32 16 8 8 4 2 1 0.5 120 64 32 16 8 8 4 2 1 0.5
compose rising values 1 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1
let sign = 2*rising - 1

let first = 300n
let period = 150n
let step = vector(20)
let tail = vector(20)
let k = 0
repeat 20
  let t_before = first + k*period - 1n
  let t_after = t_before + period
  let t_mid = t_after - period/3
  meas tran v_before find diff at=$&t_before
  meas tran v_mid find diff at=$&t_mid
  meas tran v_after find diff at=$&t_after
  let step[k] = sign[k]*(v_after - v_before)
  let tail[k] = abs(v_after - v_mid)
  let k = k + 1
end

let gain = mean(step)/mean(units)
let error = 2*(step/gain - units)
let max_error_lsb = vecmax(abs(error))
let settle_lsb = 2*vecmax(tail)/gain
let vref_end = v(vref)[length(v(vref)) - 1]
let alpha = gain*256/vref_end
echo "alpha = $&alpha"
echo "settle_lsb = $&settle_lsb"
let k = 0
repeat 10
  let ep = error[k]
  let en = error[k + 10]
  echo "error_p{$&k}_lsb = $&ep"
  echo "error_n{$&k}_lsb = $&en"
  let k = k + 1
end
echo "max_error_lsb = $&max_error_lsb"
quit
.endc
.end
