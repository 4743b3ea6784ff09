* ------------------------------------------------------------
* comparator.spice  PMOS-input StrongARM latch comparator
* ------------------------------------------------------------

.subckt comparator inp inn clkc outp outn vdd vss

* ------------------------------------------------------------
* Clock inversion
* ------------------------------------------------------------
* clkb is low while clkc is high, which turns the tail on for evaluation
xckn  clkb clkc vss  vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 $ light load, the tail and four reset gates
xckp  clkb clkc vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 $ twice the NMOS for a centred threshold

* ------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------
* The tail is kept narrow and long so that it limits the current and holds the pair in moderate
* inversion at the 0.6 V common mode. A wide tail puts the pair in strong inversion there and
* the noise at ss, 1.5 V, 85 C rises from 0.35 to 0.54 mV, while the 0.88 V case resolves in a third of the high phase either way.
xtail tail clkb vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.6  as=0.12 ad=0.12 ps=1.42 pd=1.42 $ about 7.5 uA at ss, 1.5 V, 85 C
xinp  dp   inp  tail tail sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt with well on source for the 0.88 V common mode, about 5 fF at the gate
xinn  dn   inn  tail tail sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xinp

* ------------------------------------------------------------
* Integration nodes
* ------------------------------------------------------------
xcdp  vss  dp   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ sets the integration time and the noise, bottom plate c0 on vss
xcdn  vss  dn   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matched to xcdp

* ------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------
xcpp  xp   xn   dp   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ turns on near 0.75 V on dp, which ends integration
xcpn  xn   xp   dn   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xcpp
xcnp  xp   xn   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum length for regeneration speed
xcnn  xn   xp   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xcnp

* ------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------
xrdp  dp   clkb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, empties 13 fF well within the low phase
xrdn  dn   clkb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xrxp  xp   clkb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xrxn  xn   clkb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* ------------------------------------------------------------
* Latch node buffers
* ------------------------------------------------------------
* The threshold sits near half the supply, above the common-mode rise of xp and xn before they split
xsbn  setb   xn vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, light load on the latch
xsbp  setb   xn vdd vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice the NMOS for a centred threshold
xrbn  resetb xp vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, light load on the latch
xrbp  resetb xp vdd vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice the NMOS for a centred threshold

* ------------------------------------------------------------
* Output SR latch
* ------------------------------------------------------------
* NAND pair, so that setb and resetb both high during reset hold the last decision
xo1pa outp setb vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ drives one buf_1 and the output wire
xo1pb outp outn vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ same as xo1pa
xo1na outp setb sp   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ stacked pair, twice minimum
xo1nb sp   outn vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ stacked pair, twice minimum
xo2pa outn resetb vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of xo1pa
xo2pb outn outp vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of xo1pb
xo2na outn resetb sn vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of xo1na
xo2nb sn   outp vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of xo1nb

* ------------------------------------------------------------
* Estimated wire and well loads
* ------------------------------------------------------------
cwclkb clkb vss 1.5f $ clock line across the tail and the four reset gates
cwtail tail vss 3f   $ common source wire and the pair's n-well to substrate
cwoutp outp vss 1f   $ output wire to the cell edge
cwoutn outn vss 1f   $ output wire to the cell edge

.ends comparator
