sample_switch differential tracking of a -0.5 dBFS sine
* ------------------------------------------------------------
* switch_track.sp  64 held samples of a coherent sine
* ------------------------------------------------------------

.param fin       = {29/64*1e6}
.param amplitude = {0.6*pow(10, -0.5/20)}
.param rsource   = 100
.param cp_rest   = 47f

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
* Switches open 219 ns after each 1 us period starts, as at the falling edge
* in cycle 3 of the 16 MHz conversion clock.

vdd      vdd   0     {vdd}
vclk     clk_src 0   pulse(0 {vdd} 0 1n 1n 218n 1u)
rclk     clk_src clk 50

xdrv1    clk    0 0 vdd vdd  clk_b  sky130_fd_sc_hd__inv_2
xdrv2    clk_b  0 0 vdd vdd  sw     sky130_fd_sc_hd__inv_4
xdrv3    sw     0 0 vdd vdd  sw_b   sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------
* Differential input through the source impedance
* ------------------------------------------------------------

vinp     srcp  0  sin(0.6  {amplitude} {fin} 0 0 0)
vinn     srcn  0  sin(0.6 {-amplitude} {fin} 0 0 0)
rinp     srcp  vinp  {rsource}
rinn     srcn  vinn  {rsource}

* ------------------------------------------------------------
* Switches and top-plate loads
* ------------------------------------------------------------
* cp_rest is a bench load model for the comparator input and top-plate wiring,
* the share of the 77 fF Cp budget that the switch does not take.

xswp     vinp  topp  sw sw_b vdd 0  sample_switch
xswn     vinn  topn  sw sw_b vdd 0  sample_switch
xarrp    topp  0  array256
xarrn    topn  0  array256
cpp      topp  0  {cp_rest}
cpn      topn  0  {cp_rest}

.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save topp topn sw
tran 0.2n 66.2u 0 1n

* held samples, two warm-up periods skipped
let vdiff   = v(topp)-v(topn)
let k       = 0
let droop   = 0
shell rm -f track_samples.txt
while k < 64
  let topen = (k+2)*1u + 240n
  let tlate = (k+2)*1u + 960n
  unlet held_early
  unlet held_late
  meas tran held_early find vdiff at=$&topen
  meas tran held_late  find vdiff at=$&tlate
  let early = held_early
  let late  = held_late
  let change = abs(late-early)
  if change > droop
    let droop = change
  end
  echo "$&late" >> track_samples.txt
  let k = k+1
end

let track_droop_mv = droop*1e3
echo "track_droop_mv = $&track_droop_mv"
.endc
.end
