* ------------------------------------------------------------
* bisalt_core.spice  analog core with its logic interface cells
* ------------------------------------------------------------
* Kit cells at transistor level stand on every net between the analog blocks and
* the conversion logic, so the logic (d_cosim bridges or gates) touches only them.

.subckt bisalt_core vinp vinn vref vcm outp outn cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 sample clkc vcm_en vdd vss

* sampling switches
* sw_b is taken from sw, as in the switch benches, so the NMOS always opens
* before the PMOS. Driven side by side, the PMOS opened first and the held
* sample bowed more at the fast corners.
Xsw_drive_a sample   vss vss vdd vdd sample_b  sky130_fd_sc_hd__inv_2
Xsw_drive   sample_b vss vss vdd vdd sw        sky130_fd_sc_hd__inv_4
Xsw_drive_b sw       vss vss vdd vdd sw_b      sky130_fd_sc_hd__inv_4
Xswitch_p   vinp top_p sw sw_b vdd vss sample_switch
Xswitch_n   vinn top_n sw sw_b vdd vss sample_switch

* DAC control buffers
Xctl_p0     cp0      vss vss vdd vdd dcp0      sky130_fd_sc_hd__buf_1
Xctl_p1     cp1      vss vss vdd vdd dcp1      sky130_fd_sc_hd__buf_1
Xctl_p2     cp2      vss vss vdd vdd dcp2      sky130_fd_sc_hd__buf_1
Xctl_p3     cp3      vss vss vdd vdd dcp3      sky130_fd_sc_hd__buf_1
Xctl_p4     cp4      vss vss vdd vdd dcp4      sky130_fd_sc_hd__buf_1
Xctl_p5     cp5      vss vss vdd vdd dcp5      sky130_fd_sc_hd__buf_1
Xctl_p6     cp6      vss vss vdd vdd dcp6      sky130_fd_sc_hd__buf_1
Xctl_p7     cp7      vss vss vdd vdd dcp7      sky130_fd_sc_hd__buf_1
Xctl_p8     cp8      vss vss vdd vdd dcp8      sky130_fd_sc_hd__buf_1
Xctl_p9     cp9      vss vss vdd vdd dcp9      sky130_fd_sc_hd__buf_1
Xctl_n0     cn0      vss vss vdd vdd dcn0      sky130_fd_sc_hd__buf_1
Xctl_n1     cn1      vss vss vdd vdd dcn1      sky130_fd_sc_hd__buf_1
Xctl_n2     cn2      vss vss vdd vdd dcn2      sky130_fd_sc_hd__buf_1
Xctl_n3     cn3      vss vss vdd vdd dcn3      sky130_fd_sc_hd__buf_1
Xctl_n4     cn4      vss vss vdd vdd dcn4      sky130_fd_sc_hd__buf_1
Xctl_n5     cn5      vss vss vdd vdd dcn5      sky130_fd_sc_hd__buf_1
Xctl_n6     cn6      vss vss vdd vdd dcn6      sky130_fd_sc_hd__buf_1
Xctl_n7     cn7      vss vss vdd vdd dcn7      sky130_fd_sc_hd__buf_1
Xctl_n8     cn8      vss vss vdd vdd dcn8      sky130_fd_sc_hd__buf_1
Xctl_n9     cn9      vss vss vdd vdd dcn9      sky130_fd_sc_hd__buf_1

* capacitor DAC
Xdac        top_p top_n dcp0 dcp1 dcp2 dcp3 dcp4 dcp5 dcp6 dcp7 dcp8 dcp9 dcn0 dcn1 dcn2 dcn3 dcn4 dcn5 dcn6 dcn7 dcn8 dcn9 vref vcm vdd vss cdac

* comparator
Xclk_drive  clkc     vss vss vdd vdd clkc_a    sky130_fd_sc_hd__buf_2
Xcomparator top_p top_n clkc_a cmp_p cmp_n vdd vss comparator
Xout_p      cmp_p    vss vss vdd vdd outp      sky130_fd_sc_hd__buf_1
Xout_n      cmp_n    vss vss vdd vdd outn      sky130_fd_sc_hd__buf_1

* common-mode reference
Xen_drive   vcm_en   vss vss vdd vdd vcm_en_a  sky130_fd_sc_hd__buf_1
Xvcm        vref vcm_en_a vcm vdd vss vcm_gen

.ends bisalt_core
