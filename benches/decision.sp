comparator decision time with top-plate load
* ------------------------------------------------------------
* decision.sp  comparator decision delay, energy and kickback
* ------------------------------------------------------------

* ------------------------------------------------------------
* Fixture
* ------------------------------------------------------------
* Each top plate is four 17 x 17 um MIM units, 2.36 pF at typical, like one DAC side.
* The plates float during evaluation and start from .ic, so kickback moves them as in the macro.
.subckt decision_fixture clock supply vdd top_p top_n bufp bufn
rclk  clock clka 50
xbclk clka 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xdut  top_p top_n clkc outp outn supply 0 comparator
xlp   outp 0 0 vdd vdd bufp sky130_fd_sc_hd__buf_1
xln   outn 0 0 vdd vdd bufn sky130_fd_sc_hd__buf_1
xcp1  0 top_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp2  0 top_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp3  0 top_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp4  0 top_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn1  0 top_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn2  0 top_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn3  0 top_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn4  0 top_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
cwp   outp 0 2f $ estimated wire to the logic's input cell
cwn   outn 0 2f $ estimated wire to the logic's input cell
.ends decision_fixture

* ------------------------------------------------------------
* Cases
* ------------------------------------------------------------
* a and b are 0.5 LSB (1.17 mV) at 0.6 V, c and d are 16 LSB (37.5 mV) at 0.88 V.
* Each output latch starts in the opposite state, so both buffers must switch.
.param vd_lsb = 1.17m
.param vd_big = 37.5m
.csparam vd_lsb = 1.17m

vdd   vdd    0 {vdd}
vsa   supa   0 {vdd}
vsb   supb   0 {vdd}
vsc   supc   0 {vdd}
vsd   supd   0 {vdd}
vclk  clock  0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)

xa clock supa vdd pa na bpa bna decision_fixture
xb clock supb vdd pb nb bpb bnb decision_fixture
xc clock supc vdd pc nc bpc bnc decision_fixture
xd clock supd vdd pd nd bpd bnd decision_fixture

.ic v(pa)={0.6+vd_lsb/2}  v(na)={0.6-vd_lsb/2}  v(xa.outp)=0     v(xa.outn)={vdd}
.ic v(pb)={0.6-vd_lsb/2}  v(nb)={0.6+vd_lsb/2}  v(xb.outp)={vdd} v(xb.outn)=0
.ic v(pc)={0.88+vd_big/2} v(nc)={0.88-vd_big/2} v(xc.outp)=0     v(xc.outn)={vdd}
.ic v(pd)={0.88-vd_big/2} v(nd)={0.88+vd_big/2} v(xd.outp)={vdd} v(xd.outn)=0

* tolerance for the 1.17 mV input on floating plates, checked by a run at half of it
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save v(xa.clkc) v(xb.clkc) v(xc.clkc) v(xd.clkc) v(bpa) v(bna) v(bpb) v(bnb) v(bpc) v(bnc) v(bpd) v(bnd)
+ v(pa) v(na) v(pb) v(nb) i(vsa) i(vsb) v(vdd)
tran 10p 72n

* ------------------------------------------------------------
* Edges
* ------------------------------------------------------------
meas tran vsup find v(vdd) at=5n
let half = vsup/2
let valid = 1
foreach case a b c d
  let tc_$case = -1
  let rise_$case = -1
  let fall_$case = -1
end
meas tran tc_a when v(xa.clkc)=half rise=1
meas tran tc_b when v(xb.clkc)=half rise=1
meas tran tc_c when v(xc.clkc)=half rise=1
meas tran tc_d when v(xd.clkc)=half rise=1
meas tran rise_a when v(bpa)=half rise=1
meas tran fall_a when v(bna)=half fall=1
meas tran rise_b when v(bnb)=half rise=1
meas tran fall_b when v(bpb)=half fall=1
meas tran rise_c when v(bpc)=half rise=1
meas tran fall_c when v(bnc)=half fall=1
meas tran rise_d when v(bnd)=half rise=1
meas tran fall_d when v(bpd)=half fall=1

* ------------------------------------------------------------
* Held levels
* ------------------------------------------------------------
* The decision must still stand at 71 ns, just before the next rising edge, after the whole reset phase.
meas tran hi_a find v(bpa) at=71n
meas tran lo_a find v(bna) at=71n
meas tran hi_b find v(bnb) at=71n
meas tran lo_b find v(bpb) at=71n
meas tran hi_c find v(bpc) at=71n
meas tran lo_c find v(bnc) at=71n
meas tran hi_d find v(bnd) at=71n
meas tran lo_d find v(bpd) at=71n

foreach case a b c d
  if (tc_$case lt 0) | (rise_$case lt tc_$case) | (fall_$case lt tc_$case)
    echo "error: case $case missed an edge"
    let valid = 0
  end
  if (hi_$case lt 0.9*vsup) | (lo_$case gt 0.1*vsup)
    echo "error: case $case lost its decision in reset"
    let valid = 0
  end
end

* ------------------------------------------------------------
* Figures
* ------------------------------------------------------------
* The later of the two buffer edges ends each decision, and the worse polarity is kept
let done_a = (rise_a + fall_a + abs(rise_a - fall_a))/2
let done_b = (rise_b + fall_b + abs(rise_b - fall_b))/2
let done_c = (rise_c + fall_c + abs(rise_c - fall_c))/2
let done_d = (rise_d + fall_d + abs(rise_d - fall_d))/2
let delay_a = done_a - tc_a
let delay_b = done_b - tc_b
let delay_c = done_c - tc_c
let delay_d = done_d - tc_d
let delay_ns = 1e9*(delay_a + delay_b + abs(delay_a - delay_b))/2
let delay_088_ns = 1e9*(delay_c + delay_d + abs(delay_c - delay_d))/2

* Energy is taken over one whole cycle, evaluation and reset, from the comparator supply alone
meas tran charge_a integ i(vsa) from=10n to=71n
meas tran charge_b integ i(vsb) from=10n to=71n
let energy_fj = -1e15*vsup*(charge_a + charge_b)/2

* Kickback is the largest move of the differential plate voltage during the high phase
let diff_a = v(pa) - v(na) - vd_lsb
let diff_b = v(pb) - v(nb) + vd_lsb
meas tran kmax_a max diff_a from=10n to=41n
meas tran kmin_a min diff_a from=10n to=41n
meas tran kmax_b max diff_b from=10n to=41n
meas tran kmin_b min diff_b from=10n to=41n
let kick_a = (abs(kmax_a) + abs(kmin_a) + abs(abs(kmax_a) - abs(kmin_a)))/2
let kick_b = (abs(kmax_b) + abs(kmin_b) + abs(abs(kmax_b) - abs(kmin_b)))/2
let kickback_mv = 1e3*(kick_a + kick_b + abs(kick_a - kick_b))/2

if valid gt 0.5
  echo "delay_ns = $&delay_ns"
  echo "delay_088_ns = $&delay_088_ns"
  echo "energy_fj = $&energy_fj"
  echo "kickback_mv = $&kickback_mv"
end
.endc

.end
