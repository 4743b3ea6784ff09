bisalt DAC settling over the BSS sequence, switch and comparator loads
* ------------------------------------------------------------
* dac_settling.sp  top-plate settling of every capacitor move
* ------------------------------------------------------------
.include ../cells/bisalt_core.spice

* ------------------------------------------------------------
* Timing
* ------------------------------------------------------------
* Clock edges start at first + n*period and fall 31.25 ns later. A move starts 6.25 ns after the
* falling edge starts, the latest that the timing budget lets the routed logic deliver it (25 ns
* before the next comparator edge), and sample opens as late. Moves of capacitors above stop are
* held off, so that each run can settle its last move.
.param period = 62.5n
.param first  = 10n
.param lead   = 6.25n
.param stop   = 9
.param late   = 1

.param move0  = {stop >= 0 ? first + 4*period  + 31.25n + lead : late}
.param move1  = {stop >= 1 ? first + 5*period  + 31.25n + lead : late}
.param move2  = {stop >= 2 ? first + 6*period  + 31.25n + lead : late}
.param move3  = {stop >= 3 ? first + 7*period  + 31.25n + lead : late}
.param move4  = {stop >= 4 ? first + 8*period  + 31.25n + lead : late}
.param move5  = {stop >= 5 ? first + 9*period  + 31.25n + lead : late}
.param move6  = {stop >= 6 ? first + 10*period + 31.25n + lead : late}
.param move7  = {stop >= 7 ? first + 11*period + 31.25n + lead : late}
.param move8  = {stop >= 8 ? first + 12*period + 31.25n + lead : late}
.param move9  = {stop >= 9 ? first + 13*period + 31.25n + lead : late}
.param opened = {first + 3*period + 31.25n + lead}
.csparam period = 62.5n
.csparam first  = 10n

* ------------------------------------------------------------
* Supplies, reference and inputs
* ------------------------------------------------------------
Vdd        vdd       0  {vdd}
Vref       vref_src  0  {vref}
Rref       vref_src  vref  50
Vinp       vinp_src  0  0.6
Vinn       vinn_src  0  0.6
Rinp       vinp_src  vinp  100
Rinn       vinn_src  vinn  100

* ------------------------------------------------------------
* Control drivers
* ------------------------------------------------------------
* The logic's own output cells drive the core: clkinv_1 for sample, and2_1 for clkc,
* and2_0 for c0 and nand2_1 for c1 to c9. clkinv_1 and nand2_1 invert, so their sources are
* the complements of their controls. The comparator clock runs from the first decision on.
Vsample    sample_src  0  pwl(0 0 {opened} 0 {opened+1n} {vdd})
Xsample    sample_src  0 0 vdd vdd  sample  sky130_fd_sc_hd__clkinv_1
Vclkc      clkc_src    0  pulse(0 {vdd} {first+4*period} 1n 1n 30.25n {period})
Xclkc      clkc_src vdd  0 0 vdd vdd  clkc  sky130_fd_sc_hd__and2_1
Ven        en_src      0  {vdd}
Xen        en_src      0 0 vdd vdd  vcm_en  sky130_fd_sc_hd__buf_1

* c0 moves from ground to vref on side n
Vcn0       cn0_src  0  pwl(0 0 {move0} 0 {move0+1n} {vdd})
Xcn0       cn0_src vdd  0 0 vdd vdd  cn0  sky130_fd_sc_hd__and2_0
Xcp0       0       vdd  0 0 vdd vdd  cp0  sky130_fd_sc_hd__and2_0

* c1 to c8 move from vref to ground and c9 from vref to vcm, all on side p
Vcp1       cp1_src  0  pwl(0 0 {move1} 0 {move1+1n} {vdd})
Vcp2       cp2_src  0  pwl(0 0 {move2} 0 {move2+1n} {vdd})
Vcp3       cp3_src  0  pwl(0 0 {move3} 0 {move3+1n} {vdd})
Vcp4       cp4_src  0  pwl(0 0 {move4} 0 {move4+1n} {vdd})
Vcp5       cp5_src  0  pwl(0 0 {move5} 0 {move5+1n} {vdd})
Vcp6       cp6_src  0  pwl(0 0 {move6} 0 {move6+1n} {vdd})
Vcp7       cp7_src  0  pwl(0 0 {move7} 0 {move7+1n} {vdd})
Vcp8       cp8_src  0  pwl(0 0 {move8} 0 {move8+1n} {vdd})
Vcp9       cp9_src  0  pwl(0 0 {move9} 0 {move9+1n} {vdd})
Xcp1       cp1_src vdd  0 0 vdd vdd  cp1  sky130_fd_sc_hd__nand2_1
Xcp2       cp2_src vdd  0 0 vdd vdd  cp2  sky130_fd_sc_hd__nand2_1
Xcp3       cp3_src vdd  0 0 vdd vdd  cp3  sky130_fd_sc_hd__nand2_1
Xcp4       cp4_src vdd  0 0 vdd vdd  cp4  sky130_fd_sc_hd__nand2_1
Xcp5       cp5_src vdd  0 0 vdd vdd  cp5  sky130_fd_sc_hd__nand2_1
Xcp6       cp6_src vdd  0 0 vdd vdd  cp6  sky130_fd_sc_hd__nand2_1
Xcp7       cp7_src vdd  0 0 vdd vdd  cp7  sky130_fd_sc_hd__nand2_1
Xcp8       cp8_src vdd  0 0 vdd vdd  cp8  sky130_fd_sc_hd__nand2_1
Xcp9       cp9_src vdd  0 0 vdd vdd  cp9  sky130_fd_sc_hd__nand2_1

* side n holds c1 to c9 on vref
Xcn1       0 vdd  0 0 vdd vdd  cn1  sky130_fd_sc_hd__nand2_1
Xcn2       0 vdd  0 0 vdd vdd  cn2  sky130_fd_sc_hd__nand2_1
Xcn3       0 vdd  0 0 vdd vdd  cn3  sky130_fd_sc_hd__nand2_1
Xcn4       0 vdd  0 0 vdd vdd  cn4  sky130_fd_sc_hd__nand2_1
Xcn5       0 vdd  0 0 vdd vdd  cn5  sky130_fd_sc_hd__nand2_1
Xcn6       0 vdd  0 0 vdd vdd  cn6  sky130_fd_sc_hd__nand2_1
Xcn7       0 vdd  0 0 vdd vdd  cn7  sky130_fd_sc_hd__nand2_1
Xcn8       0 vdd  0 0 vdd vdd  cn8  sky130_fd_sc_hd__nand2_1
Xcn9       0 vdd  0 0 vdd vdd  cn9  sky130_fd_sc_hd__nand2_1

* ------------------------------------------------------------
* Analog core
* ------------------------------------------------------------
Xcore vinp vinn vref vcm outp outn cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 sample clkc vcm_en vdd 0 bisalt_core
Xoutp      outp  0 0 vdd vdd  outp_load  sky130_fd_sc_hd__buf_1
Xoutn      outn  0 0 vdd vdd  outn_load  sky130_fd_sc_hd__buf_1

* tolerance for the floating top plates, checked by a run at half of it
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save v(xcore.top_p) v(xcore.top_n)
set results = ( )

* ------------------------------------------------------------
* One run a move
* ------------------------------------------------------------
* Run k ends the sequence at move k. The plates are read at the end of the low phase before
* the move (held), at the end of the move's own low phase, and at the ends of the low phases
* four, six and eight cycles later, with the comparator still clocked. At fast and hot the
* switches' leakage drifts the held plates by tens of uV a cycle, so the settled value is the
* straight line through the later readings taken back to the end of the move's low phase.
foreach last 0 1 2 3 4 5 6 7 8 9
  alterparam stop = $last
  reset
  let origin = first + (4 + $last)*period
  let ending = origin + period
  let late4 = ending + 4*period
  let late6 = ending + 6*period
  let late8 = ending + 8*period
  set origin = "$&origin"
  set ending = "$&ending"
  set late4 = "$&late4"
  set late6 = "$&late6"
  set late8 = "$&late8"
  tran 10p $late8 0 0.5n
  let vdiff = v(xcore.top_p) - v(xcore.top_n)
  meas tran held find vdiff at=$origin
  meas tran phase_end find vdiff at=$ending
  meas tran rest4 find vdiff at=$late4
  meas tran rest6 find vdiff at=$late6
  meas tran rest8 find vdiff at=$late8
  let settled = 2*rest4 - rest8
  let error = 1e3*(phase_end - settled)
  let step = 1e3*(settled - held)
  let bend = 1e3*(rest6 - (rest4 + rest8)/2)
  let drift = 1e3*(rest8 - rest4)/(4*period*1e6)
  set results = ( $results $&error $&step $&bend $&drift )
end

* ------------------------------------------------------------
* Figures
* ------------------------------------------------------------
* Every move lowers top_p - top_n. A settled step more than 15% from its ideal size means
* that the array was not driven as intended, and a bend of more than 0.01 LSB in the later
* readings means that the plates were still settling, so either fails the run.
let lsb_mv = 2400/1024
let unit_mv = 1200/256
compose units values 120 64 32 16 8 8 4 2 1 0.5
let worst = 0
let drift_worst = 0
foreach cap 0 1 2 3 4 5 6 7 8 9
  let slot = 4*$cap + 1
  let error = $results[$&slot]
  let slot = slot + 1
  let step = $results[$&slot]
  let slot = slot + 1
  let bend = $results[$&slot]
  let slot = slot + 1
  let drift = abs($results[$&slot])/lsb_mv
  let ideal = -units[$cap]*unit_mv
  if (step gt 0.85*ideal) | (step lt 1.15*ideal)
    echo "error: c$cap stepped $&step mV against $&ideal mV"
    quit 1
  end
  if abs(bend) gt 0.01*lsb_mv
    echo "error: c$cap still settling four cycles after its move, bend $&bend mV"
    quit 1
  end
  let settle = abs(error)/lsb_mv
  echo "c{$cap}_step_mv = $&step"
  echo "c{$cap}_settle_lsb = $&settle"
  if $cap eq 0
    let settle_units = abs(error)/unit_mv
    echo "c0_settle_units = $&settle_units"
  else
    if settle gt worst
      let worst = settle
    end
  end
  if drift gt drift_worst
    let drift_worst = drift
  end
end
echo "later_settle_lsb = $&worst"
echo "drift_lsb_per_us = $&drift_worst"
.endc

.end
