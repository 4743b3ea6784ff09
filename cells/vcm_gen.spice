* ------------------------------------------------------------
* vcm_gen.spice  Vref/2 divider, gated off in power-down
* ------------------------------------------------------------

.subckt vcm_gen vref vcm_en vcm vdd vss

* enable inverter
XMIN   en_b  vcm_en  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum, drives one gate
XMIP   en_b  vcm_en  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ minimum, drives one gate

* series switch
* The n-well sits on vref, its own source. On a vdd n-well the body effect left
* the switch near threshold and vcm settled at 0.42 V. Its gate swings to vdd, at
* least 0.3 V above vref, so the switch is firmly off in power-down.
XMS    top   en_b    vref vref sky130_fd_pr__pfet_01v8  w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58  $ about 1.8 kOhm on at tt, 0.6 % of an arm

* divider, 2 x 300 kOhm, 2.4 uW from vref at tt
* Each conversion c9's bottom plate, about 27 fF with its wiring, is taken from
* vref to vcm, and that charge lifts the settled vcm by about Q f R/2 (2.4 mV at
* tt). The first sample after release has seen no such charge, so higher arms
* widen its error from settled even when vcm settles fast: 500 kOhm arms with
* 2.5 pF gave 8.8 mV at ss_hot in the vcm_settle bench, against 6 mV (1 %).
* Each arm is 14 segments in series, interleaved with the other arm's between
* a dummy at each end. Every segment brings its own heads, about 1 kOhm, so
* 14 x 20.5 um of body gives the 299 kOhm of one 300 um device at tt.

* upper arm, top to vcm
XRT1   top   nt1   vss  sky130_fd_pr__res_high_po_0p35 l=20.5  $ arm 299 kOhm at tt, 272 to 340 kOhm from ff_hot to ss_hot
XRT2   nt1   nt2   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT3   nt2   nt3   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT4   nt3   nt4   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT5   nt4   nt5   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT6   nt5   nt6   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT7   nt6   nt7   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT8   nt7   nt8   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT9   nt8   nt9   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT10  nt9   nt10  vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT11  nt10  nt11  vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT12  nt11  nt12  vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT13  nt12  nt13  vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRT14  nt13  vcm   vss  sky130_fd_pr__res_high_po_0p35 l=20.5

* lower arm, vcm to vss
XRB1   vcm   nb1   vss  sky130_fd_pr__res_high_po_0p35 l=20.5  $ matches the upper arm
XRB2   nb1   nb2   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB3   nb2   nb3   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB4   nb3   nb4   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB5   nb4   nb5   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB6   nb5   nb6   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB7   nb6   nb7   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB8   nb7   nb8   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB9   nb8   nb9   vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB10  nb9   nb10  vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB11  nb10  nb11  vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB12  nb11  nb12  vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB13  nb12  nb13  vss  sky130_fd_pr__res_high_po_0p35 l=20.5
XRB14  nb13  vss   vss  sky130_fd_pr__res_high_po_0p35 l=20.5

* end dummies
XRD1   vss   vss   vss  sky130_fd_pr__res_high_po_0p35 l=20.5  $ as a segment, so the end segments etch alike
XRD2   vss   vss   vss  sky130_fd_pr__res_high_po_0p35 l=20.5

* decoupling, about 2 pF
* With the 150 kOhm source this gives tau of about 0.3 us at tt and 0.39 us at
* ss_hot, against 4.22 us from vcm_en to the end of the first sample. c9's charge
* kicks vcm by about 9 mV at each conversion at tt, which moves c9's one-LSB
* step by about 0.015 LSB.
XCD1   vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 0.98 pF at tt
XCD2   vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends vcm_gen
