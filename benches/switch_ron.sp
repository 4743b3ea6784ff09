sample_switch on-resistance and off capacitance
* ------------------------------------------------------------
* switch_ron.sp  on-resistance sweep, tau and off capacitance
* ------------------------------------------------------------

* ------------------------------------------------------------
* Supplies and gate drive
* ------------------------------------------------------------

vdd      vdd   0     {vdd}
rctl_on  vdd   ctl_on   50
rctl_off 0     ctl_off  50

xdrv_on1   ctl_on  0 0 vdd vdd  on_b   sky130_fd_sc_hd__inv_2
xdrv_on2   on_b    0 0 vdd vdd  on_sw  sky130_fd_sc_hd__inv_4
xdrv_on3   on_sw   0 0 vdd vdd  on_swb sky130_fd_sc_hd__inv_4

xdrv_off1  ctl_off 0 0 vdd vdd  off_b   sky130_fd_sc_hd__inv_2
xdrv_off2  off_b   0 0 vdd vdd  off_sw  sky130_fd_sc_hd__inv_4
xdrv_off3  off_sw  0 0 vdd vdd  off_swb sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------
* Switch on, test current into vout
* ------------------------------------------------------------

vin      vin_on  0  0.6
xon      vin_on  vout_on  on_sw  on_swb  vdd 0  sample_switch
iprobe   0  vout_on  1u

* ------------------------------------------------------------
* Switch off, vout held at 0.6 V
* ------------------------------------------------------------

vin_off  vin_off   0  0.6
vout_off vout_off  0  dc 0.6 ac 1
xoff     vin_off   vout_off  off_sw  off_swb  vdd 0  sample_switch

* ------------------------------------------------------------
* Switch off over the held top-plate range
* ------------------------------------------------------------

vhold0   hold0  0  dc 0.00 ac 1
vhold1   hold1  0  dc 0.29 ac 1
vhold2   hold2  0  dc 0.58 ac 1
vhold3   hold3  0  dc 0.87 ac 1
vhold4   hold4  0  dc 1.16 ac 1
xhold0   vin_off  hold0  off_sw  off_swb  vdd 0  sample_switch
xhold1   vin_off  hold1  off_sw  off_swb  vdd 0  sample_switch
xhold2   vin_off  hold2  off_sw  off_swb  vdd 0  sample_switch
xhold3   vin_off  hold3  off_sw  off_swb  vdd 0  sample_switch
xhold4   vin_off  hold4  off_sw  off_swb  vdd 0  sample_switch

* ------------------------------------------------------------
* One array unit
* ------------------------------------------------------------

vunit    unit_top  0  dc 0 ac 1
xunit    unit_top  0  sky130_fd_pr__cap_mim_m3_1  w=2 l=2

.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
ac lin 1 1meg 1meg
let cp_switch = -imag(i(vout_off))/(2*pi*1e6)
let cunit     = -imag(i(vunit))/(2*pi*1e6)
let carray    = 256*cunit
let chold0    = -imag(i(vhold0))/(2*pi*1e6)
let chold1    = -imag(i(vhold1))/(2*pi*1e6)
let chold2    = -imag(i(vhold2))/(2*pi*1e6)
let chold3    = -imag(i(vhold3))/(2*pi*1e6)
let chold4    = -imag(i(vhold4))/(2*pi*1e6)
compose cp_sweep values $&chold0 $&chold1 $&chold2 $&chold3 $&chold4


dc vin 0 1.2 0.01
let ron       = (v(vout_on)-v(vin_on))/1u
* 100 Ohm source and the 77 fF Cp budget
let tau       = (ron+100)*(ac1.carray+77f)
let ron_max   = vecmax(ron)
let ron_min   = vecmin(ron)
let tau_max   = vecmax(tau)
let tau_var   = vecmax(tau)-vecmin(tau)
wrdata ron_vs_vin.txt ron

let ron_max_kohm  = ron_max/1e3
let ron_min_kohm  = ron_min/1e3
let tau_max_ns    = tau_max*1e9
let tau_var_ns    = tau_var*1e9
let carray_pf     = ac1.carray*1e12
let cp_switch_ff  = ac1.cp_switch*1e15
let cp_switch_min_ff = vecmin(ac1.cp_sweep)*1e15
let cp_switch_max_ff = vecmax(ac1.cp_sweep)*1e15
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"
echo "tau_max_ns = $&tau_max_ns"
echo "tau_var_ns = $&tau_var_ns"
echo "carray_pf = $&carray_pf"
echo "cp_switch_ff = $&cp_switch_ff"
echo "cp_switch_min_ff = $&cp_switch_min_ff"
echo "cp_switch_max_ff = $&cp_switch_max_ff"
.endc
.end
