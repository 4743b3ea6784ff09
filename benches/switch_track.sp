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
xarrp    topp  botp  array256
xarrn    topn  botn  array256
cpp      topp  0  {cp_rest}
cpn      topn  0  {cp_rest}

* ------------------------------------------------------------
* Conversion moves of the bottom plates
* ------------------------------------------------------------
* After each opening the bottom plates carry each top plate to vcm in ten
* binary steps, one each clock period from the first decision, as the
* conversion does, while the input goes on moving beyond the open switch.
* The sample is the bottom-plate move that brings the plate to vcm, so a
* top-plate capacitance that varies with the plate voltage bends it as it
* bends the codes. Bench-only ideal parts: a track-and-hold of each plate
* sets the move, and alpha_move is near the array's share of the plate.
.param vcm_level  = 0.6
.param alpha_move = 0.97
ebufp    bufp  0  topp 0  1
ebufn    bufn  0  topn 0  1
sholdp   bufp  heldp  track 0  hold_switch
sholdn   bufn  heldn  track 0  hold_switch
cheldp   heldp 0  1p
cheldn   heldn 0  1p
.model   hold_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
vtrack   track 0  pwl(0 1 230n 1 231n 0 990n 0 991n 1 1u 1) r=0
vmove    move  0  pwl(0 0 290n 0 291n 0.5 352.5n 0.5 353.5n 0.75 415n 0.75 416n 0.875
+                     477.5n 0.875 478.5n 0.9375 540n 0.9375 541n 0.96875 602.5n 0.96875 603.5n 0.984375
+                     665n 0.984375 666n 0.9921875 727.5n 0.9921875 728.5n 0.99609375
+                     790n 0.99609375 791n 0.998046875 852.5n 0.998046875 853.5n 0.9990234375
+                     915n 0.9990234375 916n 0 1u 0) r=0
bmovep   botp  0  v = (vcm_level - v(heldp)) / alpha_move * v(move)
bmoven   botn  0  v = (vcm_level - v(heldn)) / alpha_move * v(move)
bconv    conv  0  v = v(topp) - v(topn) - alpha_move * (v(botp) - v(botn))

.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save topp topn sw conv
tran 0.2n 66.2u 0 1n

* samples at the last move, two warm-up periods skipped; the droop is
* the held value's change from the opening to the end of the hold
let vdiff   = v(topp)-v(topn)
let k       = 0
let droop   = 0
shell rm -f track_samples.txt
while k < 64
  let topen = (k+2)*1u + 240n
  let tmove = (k+2)*1u + 900n
  let tlate = (k+2)*1u + 960n
  unlet held_early
  unlet held_late
  unlet converted
  meas tran held_early find vdiff at=$&topen
  meas tran held_late  find vdiff at=$&tlate
  meas tran converted  find v(conv) at=$&tmove
  let early = held_early
  let late  = held_late
  let change = abs(late-early)
  if change > droop
    let droop = change
  end
  echo "$&converted" >> track_samples.txt
  let k = k+1
end

let track_droop_mv = droop*1e3
echo "track_droop_mv = $&track_droop_mv"
.endc
.end
