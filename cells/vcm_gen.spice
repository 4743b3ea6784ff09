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
XRT    top   vcm     vss       sky130_fd_pr__res_high_po_0p35 l=300  $ 299 kOhm at tt, 273 to 341 kOhm over the corners
XRB    vcm   vss     vss       sky130_fd_pr__res_high_po_0p35 l=300  $ matches the upper arm

* decoupling, about 2 pF
* With the 150 kOhm source this gives tau of about 0.3 us at tt and 0.39 us at
* ss_hot, against 4.22 us from vcm_en to the end of the first sample. c9's charge
* kicks vcm by about 9 mV at each conversion at tt, which moves c9's one-LSB
* step by about 0.015 LSB.
XCD1   vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 0.98 pF at tt
XCD2   vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wiring
CWV    vcm   vss  10f  $ estimated route to both DAC arrays and the pin

.ends vcm_gen
