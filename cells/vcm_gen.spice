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
XMS    top   en_b    vref vref sky130_fd_pr__pfet_01v8  w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58  $ about 2 kOhm on, 1.5 % of the 150 kOhm arm

* divider, 2 x 150 kOhm
XRT    top   vcm     vss       sky130_fd_pr__res_high_po_0p35 l=160  $ 150 kOhm, 4 uA from vref while on
XRB    vcm   vss     vss       sky130_fd_pr__res_high_po_0p35 l=160  $ matches the upper arm

* decoupling, about 10 pF
* With the 75 kOhm source this gives tau of about 0.75 us, settled within 64 wake cycles.
XCD1   vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.5 pF each
XCD2   vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCD3   vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCD4   vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* wiring
CWV    vcm   vss  10f  $ estimated route to both DAC arrays and the pin

.ends vcm_gen
