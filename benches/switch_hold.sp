sample_switch held top plate under DAC steps
* ------------------------------------------------------------
* switch_hold.sp  hold droop and junction bias of the held plate
* ------------------------------------------------------------

.param fin       = {29/64*1e6}
.param amplitude = {0.6*pow(10, -0.5/20)}
.param rsource   = 100
.param cp_rest   = 47f
.param dac_step  = {1.2*120/256}
.param tsample   = 220n
.param tstep     = 250n

* The falling case reaches 0 V at the end of the clock edge with the sine's
* largest slope and stays there, the lower end of the input range.
.param slope     = {2*3.14159265*fin*amplitude}

* ------------------------------------------------------------
* Unit array, 256 kit MIM units
* ------------------------------------------------------------

.subckt array16 top bottom
xu0  top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu1  top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu2  top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu3  top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu4  top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu5  top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu6  top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu7  top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu8  top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu9  top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu10 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu11 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu12 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu13 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu14 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu15 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends array16

.subckt array256 top bottom
xa0  top bottom array16
xa1  top bottom array16
xa2  top bottom array16
xa3  top bottom array16
xa4  top bottom array16
xa5  top bottom array16
xa6  top bottom array16
xa7  top bottom array16
xa8  top bottom array16
xa9  top bottom array16
xa10 top bottom array16
xa11 top bottom array16
xa12 top bottom array16
xa13 top bottom array16
xa14 top bottom array16
xa15 top bottom array16
.ends array256

* ------------------------------------------------------------
* Supplies and sampling clock
* ------------------------------------------------------------
* The clock starts high so that the operating point is taken while tracking.

vdd      vdd   0     {vdd}
vclk     clk_src 0   pwl(0 {vdd} 219n {vdd} 220n 0)
rclk     clk_src clk 50

xdrv1    clk    0 0 vdd vdd  clk_b  sky130_fd_sc_hd__inv_2
xdrv2    clk_b  0 0 vdd vdd  sw     sky130_fd_sc_hd__inv_4
xdrv3    sw     0 0 vdd vdd  sw_b   sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------
* Inputs through the source impedance
* ------------------------------------------------------------

vsrc_low   src_low   0  0
vsrc_high  src_high  0  1.2
vsrc_move  src_move  0  pwl(0 {slope*tsample} {tsample} 0)
rin_low    src_low   in_low   {rsource}
rin_high   src_high  in_high  {rsource}
rin_move   src_move  in_move  {rsource}

* ------------------------------------------------------------
* Bottom-plate drive
* ------------------------------------------------------------
* The whole array steps by the MSB move of 120 units, so the top plate moves
* by about 0.54 V after the division by Cp.

vbot_up    bsrc_up    0  pwl(0 0 {tstep} 0 {tstep+1n} {dac_step})
vbot_down  bsrc_down  0  pwl(0 {dac_step} {tstep} {dac_step} {tstep+1n} 0)
rbot_low   bsrc_up    bot_low   50
rbot_high  bsrc_down  bot_high  50
rbot_move  bsrc_up    bot_move  50

* ------------------------------------------------------------
* Switches and top-plate loads
* ------------------------------------------------------------
* cp_rest is a bench load model for the comparator input and top-plate wiring.

xsw_low    in_low   top_low   sw sw_b vdd 0  sample_switch
xsw_high   in_high  top_high  sw sw_b vdd 0  sample_switch
xsw_move   in_move  top_move  sw sw_b vdd 0  sample_switch
xarr_low   top_low   bot_low   array256
xarr_high  top_high  bot_high  array256
xarr_move  top_move  bot_move  array256
cp_low     top_low   0  {cp_rest}
cp_high    top_high  0  {cp_rest}
cp_move    top_move  0  {cp_rest}

.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save top_low top_high top_move in_move
+    xsw_low.bn xsw_low.bp xsw_high.bn xsw_high.bp xsw_move.bn xsw_move.bp
tran 0.1n 1030n 0 1n

* droop after the step settles, over 750 ns
meas tran low_start   find v(top_low)  at=270n
meas tran low_end     find v(top_low)  at=1020n
meas tran high_start  find v(top_high) at=270n
meas tran high_end    find v(top_high) at=1020n
meas tran move_start  find v(top_move) at=270n
meas tran move_end    find v(top_move) at=1020n
meas tran low_before  find v(top_low)  at=245n
meas tran high_before find v(top_high) at=245n
meas tran move_before find v(top_move) at=245n
meas tran move_sample find v(in_move)  at=220n

let droop_low  = (low_end-low_start)*1e3
let droop_high = (high_end-high_start)*1e3
let droop_move = (move_end-move_start)*1e3
let worst      = abs(droop_low)
if abs(droop_high) > worst
  let worst = abs(droop_high)
end
if abs(droop_move) > worst
  let worst = abs(droop_move)
end
let hold_droop_mv   = worst
let hold_droop_lsb  = worst/2.34
let step_low_mv     = (low_start-low_before)*1e3
let step_high_mv    = (high_start-high_before)*1e3
let step_move_mv    = (move_start-move_before)*1e3

* reverse bias of every vout junction while off, n+ in bn and p+ in bp
let bias_n_low  = v(top_low)-v(xsw_low.bn)
let bias_n_high = v(top_high)-v(xsw_high.bn)
let bias_n_move = v(top_move)-v(xsw_move.bn)
let bias_p_low  = v(xsw_low.bp)-v(top_low)
let bias_p_high = v(xsw_high.bp)-v(top_high)
let bias_p_move = v(xsw_move.bp)-v(top_move)
meas tran margin_n  min bias_n_low  from=240n to=1030n
meas tran margin_n2 min bias_n_high from=240n to=1030n
meas tran margin_n3 min bias_n_move from=240n to=1030n
meas tran margin_p  min bias_p_low  from=240n to=1030n
meas tran margin_p2 min bias_p_high from=240n to=1030n
meas tran margin_p3 min bias_p_move from=240n to=1030n
meas tran move_min  min v(in_move)  from=240n to=1030n
compose margins values $&margin_n $&margin_n2 $&margin_n3 $&margin_p $&margin_p2 $&margin_p3
let hold_junction_margin_v = vecmin(margins)
let hold_move_min_v        = move_min

echo "hold_droop_mv = $&hold_droop_mv"
echo "hold_droop_lsb = $&hold_droop_lsb"
echo "hold_droop_low_mv = $&droop_low"
echo "hold_droop_high_mv = $&droop_high"
echo "hold_droop_move_mv = $&droop_move"
echo "hold_step_low_mv = $&step_low_mv"
echo "hold_step_high_mv = $&step_high_mv"
echo "hold_step_move_mv = $&step_move_mv"
echo "hold_move_sample_v = $&move_sample"
echo "hold_move_min_v = $&hold_move_min_v"
echo "hold_junction_margin_v = $&hold_junction_margin_v"
.endc
.end
