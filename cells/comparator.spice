* ------------------------------------------------------------
* comparator.spice  PMOS-input StrongARM latch comparator
* ------------------------------------------------------------

.subckt comparator inp inn clkc outp outn vdd vss

* ------------------------------------------------------------
* Clock inversion
* ------------------------------------------------------------
* clkb is low while clkc is high, which turns the tail on for evaluation. Each device is drawn as two
* mirrored halves, so clkb leaves on the centre line and loads xp and xn alike. The NMOS halves are
* of the least width, 0.42 um.
xckn  clkb clkc vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.84 pd=2.84 $ light load, the tail and four reset gates
xckp  clkb clkc vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 as=0.38 ad=0.38 ps=3.76 pd=3.76 $ as first sized, 1.5 times the NMOS

* ------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------
* The tail is long so that it sets the current. It is drawn as two 0.42 um halves beside clkb, twice
* its first width, because the drawn tail node (the pair's n-well and wiring) slowed the decision.
* The pair is in moderate inversion at the 0.6 V common mode at the slow corners only. At ff, 1.98 V,
* 85 C it is near strong inversion, and the noise is highest there.
* The pair keeps its first area. Four times the area halved its share of the offset (7.0 mV sigma
* at ss, 1.5 V, 0 C), but its 13 fF more Cp with the drawn switch put Cp at 85 fF against 77 fF.
* Its length stays at 0.35 um, where the lvt's threshold leaves room for the 0.88 V common mode: a
* 0.7 um or a standard-threshold pair did not decide there at ss, 1.5 V, 0 C. It is drawn as a
* cross-quad of one-micron fingers, so nf and the junctions follow the drawing.
xtail tail clkb vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.6  as=0.24 ad=0.24 ps=2.84 pd=2.84 $ sets the pair's current
xinp  dp   inp  tail tail sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=4 as=1.16 ad=0.58 ps=10.32 pd=5.16 $ lvt with well on source for the 0.88 V common mode, about 5 fF at the input
xinn  dn   inn  tail tail sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=4 as=1.16 ad=0.58 ps=10.32 pd=5.16 $ matched to xinp

* ------------------------------------------------------------
* Integration nodes
* ------------------------------------------------------------
xcdp  vss  dp   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ sets the integration time and the noise, top plate on vss
xcdn  vss  dn   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matched to xcdp

* ------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------
* The latch PMOS set nearly all of the offset that the pair leaves. At four times their first width
* their share falls from 3.7 to about 2.7 mV at ss, 1.5 V, 0 C, for 1.5 ns more decision time there.
xcpp  xp   xn   dp   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ turns on near 0.75 V on dp, which ends integration
xcpn  xn   xp   dn   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xcpp
xcnp  xp   xn   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum length for regeneration speed
xcnn  xn   xp   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xcnp

* ------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------
xrdp  dp   clkb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, empties the 35 fF of dp well within the low phase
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

.ends comparator
