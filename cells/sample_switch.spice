* ------------------------------------------------------------
* sample_switch.spice  top-plate transmission gate, switched bodies
* ------------------------------------------------------------
*
* The NMOS sits in its own p-well (bn) over deep n-well, the PMOS in its own
* n-well (bp). Both wells follow vin while tracking, which removes the body
* effect from the on-resistance, and go to vss and vdd while the switch is off,
* so no junction on vout is forward-biased by the held top plate.

.subckt sample_switch vin vout sw sw_b vdd vss

* ------------------------------------------------------------
* Main transmission gate
* ------------------------------------------------------------
* Drains sit on the shared inner stripes, on the vout side, to keep vout's
* junction small. There are no charge-injection dummies. A dummy is on while the
* switch holds, and its channel made the load on vout swing from 23 to 70 fF with
* the held voltage. Injection is common to both sides and nearly linear in vin.
*
* The PMOS has a channel only above its threshold, which lies inside the swing,
* so its channel charge bows the held sample. The PMOS is therefore kept small and
* the NMOS leg carries the swing up to its cut-off. The PMOS stays LVT, because a
* standard-Vt one (|Vt| near 0.9 V at ss_cold) leaves 0.85 to 0.95 V at ss_cold
* with neither device well on.
*
* Junction areas and perimeters are those of the drawn diffusions.

* lower part of vin, wide to conduct close to its cut-off at 1.5 V
xmn      nd    sw    vin  bn   sky130_fd_pr__nfet_01v8_lvt  w=20 l=0.15 nf=4
+        ad=3.3   as=4.75  pd=21.32 ps=31.9
* about 550 Ohm in the NMOS leg, which flattens tau over vin (1.1 ns of variation
* at ss_cold, 2.5 ns without it) and halves the held-sample bow at the fast corners,
* drawn in the NMOS's p-well
xrn      nd    vout  bn        sky130_fd_pr__res_high_po_1p41 l=1.2
* upper part of vin, as small as tau at ss_cold allows, bow about 0.25 LSB at ff_hot_lv
xmp      vout  sw_b  vin  bp   sky130_fd_pr__pfet_01v8_lvt  w=14 l=0.35 nf=2
+        ad=2.03  as=4.06  pd=14.58 ps=29.16

* The NMOS opens first and its charge left a plate held at 0 V up to 2.9 mV below
* ground (ff_hot), which forward-biases its drain. This MIM lifts the plate by 3 to
* 4 mV as sw_b rises, the same on both sides.
xcc      vout  sw_b  sky130_fd_pr__cap_mim_m3_1 w=1 l=2

* ------------------------------------------------------------
* P-well switching
* ------------------------------------------------------------
* The well is tied to vin by a transmission gate, because the gate edges couple
* into a well held by a single device and lift it above vin.

* well to vin while tracking, n side in the switched p-well
xbn_inn  bn    sw    vin  bn   sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15 nf=1
+        ad=0.29  as=0.29  pd=2.58  ps=2.58
* well to vin while tracking, p side in a vdd n-well so both p+ stay reverse-biased
xbn_inp  bn    sw_b  vin  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35 nf=1
+        ad=0.29  as=0.29  pd=2.58  ps=2.58
* well to vss while off, drawn in the substrate so its n+ on bn never forward-biases
xbn_off  bn    sw_b  vss  vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 nf=1
+        ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------
* N-well switching
* ------------------------------------------------------------

* well to vin while tracking, p side in the switched n-well
xbp_inp  bp    sw_b  vin  bp   sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35 nf=1
+        ad=0.29  as=0.29  pd=2.58  ps=2.58
* well to vin while tracking, n side in the substrate so both n+ stay reverse-biased
xbp_inn  bp    sw    vin  vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15 nf=1
+        ad=0.29  as=0.29  pd=2.58  ps=2.58
* well to vdd while off, in a vdd n-well so its p+ on bp never forward-biases
xbp_off  bp    sw    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 nf=1
+        ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends sample_switch
