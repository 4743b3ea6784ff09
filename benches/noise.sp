comparator input-referred noise at the balanced evaluation point
* ------------------------------------------------------------
* noise.sp  comparator input-referred noise estimate from .noise
* ------------------------------------------------------------

* ------------------------------------------------------------
* Method
* ------------------------------------------------------------
* ngspice has no periodic noise analysis, so the figure is an estimate. Until the cross-coupled PMOS
* conduct, the comparator is a pair of current integrators on dp and dn, and its decision noise is the
* input-referred noise of that phase. A copy running in transient gives the integration time T_int, from
* dp and dn leaving ground to xp and xn starting to rise, and the voltage that ends it. A second copy is
* held at the middle of that ramp with clkc high. Its dp and dn are tied through 1 H inductors to half
* the end voltage, and xp and xn to ground, so the operating point is DC and balanced and the loop
* cannot regenerate. Across the band the inductors are open, so each integration node is a capacitor
* fed by its half of the pair. An integrator over T_int has a noise bandwidth of 1/(2*T_int), so the
* input-referred density is integrated from 10 kHz up to that frequency. The lower limit keeps the
* flicker noise that changes within one sine record of 64 conversions.

* ------------------------------------------------------------
* Transient copy
* ------------------------------------------------------------
* The plates are 2.36 pF of MIM and start from .ic at 0.6 V with 0.1 LSB between them.
.param vd_tran = 0.234m
.csparam vd_tran = 0.234m

vdd   vdd    0 {vdd}
vclk  clock  0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclk  clock  clka 50
xbclk clka 0 0 vdd vdd tclkc sky130_fd_sc_hd__buf_2
xtr   tp tn tclkc toutp toutn vdd 0 comparator
xtlp  toutp 0 0 vdd vdd tbufp sky130_fd_sc_hd__buf_1
xtln  toutn 0 0 vdd vdd tbufn sky130_fd_sc_hd__buf_1
xcp1  0 tp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp2  0 tp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp3  0 tp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp4  0 tp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn1  0 tn sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn2  0 tn sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn3  0 tn sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn4  0 tn sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ic v(tp)={0.6+vd_tran/2} v(tn)={0.6-vd_tran/2}

* The plates get a DC path only so that the held copy's operating point converges directly.
* Without it ngspice fell back to a transient operating point, which left the held nodes up
* to 46 mV apart at tighter tolerances. Through 1 TOhm the plates move less than 1 nV in 40 ns.
vtcm  tcm 0 0.6
rtp   tp tcm 1T
rtn   tn tcm 1T

* tolerance for the 0.234 mV input of the gain measure, checked by a run at half of it
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

* ------------------------------------------------------------
* Held copy
* ------------------------------------------------------------
* The input sources sit directly on the gates because they are the reference of the input-referred figure.
vhclk hclock 0 {vdd}
rhclk hclock hclka 50
xbhclk hclka 0 0 vdd vdd hclkc sky130_fd_sc_hd__buf_2
xnz   hp hn hclkc houtp houtn vdd 0 comparator
xhlp  houtp 0 0 vdd vdd hbufp sky130_fd_sc_hd__buf_1
xhln  houtn 0 0 vdd vdd hbufn sky130_fd_sc_hd__buf_1
vhp   hp 0 dc 0.6 ac 1
vhn   hn 0 dc 0.6 ac 0
vhold hold 0 0.3
ldp   xnz.dp hold 1
ldn   xnz.dn hold 1
lxp   xnz.xp 0    1
lxn   xnz.xn 0    1

* ------------------------------------------------------------
* Pair replica
* ------------------------------------------------------------
* The hand estimate needs the pair's gm, which an extracted netlist does not name. The replica is one
* side of the pair (xinp of the comparator's netlist, kept equal to it by hand) on its own sources,
* which the control section sets to the voltages of the pair, one operating point at a time.
vrg   rg 0 0.6
vrd   rd 0 0
vrs   rs 0 1
xrep  rd rg rs rs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 as=1.16 ad=0.58 ps=10.32 pd=5.16

* ------------------------------------------------------------
* Reset copy
* ------------------------------------------------------------
* clkc low, for the input capacitance that the DAC sees while it settles
vrclk rclock 0 0
rrclk rclock rclka 50
xbrclk rclka 0 0 vdd vdd rclkc sky130_fd_sc_hd__buf_2
xrs   rp rn rclkc routp routn vdd 0 comparator
xrlp  routp 0 0 vdd vdd rbufp sky130_fd_sc_hd__buf_1
xrln  routn 0 0 vdd vdd rbufn sky130_fd_sc_hd__buf_1
* 1 Ohm in series keeps the ideal sources from closing a loop through the extracted netlist's
* coupling capacitors, where the transient's first time point failed to converge
vrp   rps 0 dc 0.6 ac 1
vrn   rns 0 dc 0.6 ac 1 180
rrp   rps rp 1
rrn   rns rn 1

.control
save v(xtr.dp) v(xtr.dn) v(xtr.xp) v(xtr.xn) v(tp) v(tn) v(xtr.tail)
tran 10p 40n

* ------------------------------------------------------------
* Integration time
* ------------------------------------------------------------
let dcm = (v(xtr.dp) + v(xtr.dn))/2
let xcm = (v(xtr.xp) + v(xtr.xn))/2
let ddiff = v(xtr.dn) - v(xtr.dp)
let xdiff = v(xtr.xn) - v(xtr.xp)
let tstart = -1
let tend = -1
let vtrip = -1
meas tran tstart when dcm=0.02 rise=1
meas tran tend when xcm=0.02 rise=1
meas tran vtrip find dcm when xcm=0.02 rise=1
meas tran gain_diff find ddiff when xcm=0.02 rise=1
meas tran latch_diff find xdiff when xcm=0.02 rise=1
if (tstart lt 0) | (tend lt tstart) | (vtrip lt 0)
  echo "error: integration phase not found"
  quit 1
end
* The latch nodes must still be balanced where the window closes, or the phase was not linear
if abs(latch_diff) gt 3m
  echo "error: latch nodes differ by $&latch_diff V at the end of integration"
  quit 1
end
let t_int = tend - tstart

* ------------------------------------------------------------
* Pair gm across the window
* ------------------------------------------------------------
* The replica takes the mean gate and drain voltages of the two sides and the tail voltage at 11
* times across the window, and its gm is integrated by the trapezoid rule.
let gate_mean = (v(tp) + v(tn))/2
let drain_mean = (v(xtr.dp) + v(xtr.dn))/2
let step_at = 0
set gm_sum = 0
repeat 11
  setplot tran1
  let t_at = tstart + step_at*t_int/10
  meas tran gate_at find gate_mean at=$&t_at
  meas tran drain_at find drain_mean at=$&t_at
  meas tran tail_at find v(xtr.tail) at=$&t_at
  let weight = 1 - 0.5*((step_at eq 0) | (step_at eq 10))
  set weight_value = "$&weight"
  set gate_value = "$&gate_at"
  set drain_value = "$&drain_at"
  set tail_value = "$&tail_at"
  let step_at = step_at + 1
  alter vrg dc = $gate_value
  alter vrd dc = $drain_value
  alter vrs dc = $tail_value
  op
  let gm_weighted = $gm_sum + $weight_value*@m.xrep.msky130_fd_pr__pfet_01v8_lvt[gm]
  set gm_sum = "$&gm_weighted"
end
setplot tran1
let gm_area = $gm_sum*t_int/10
let band = 1/(2*t_int)
let vmid = vtrip/2
let gain = gain_diff/vd_tran
set band_value = "$&band"
set vmid_value = "$&vmid"
set t_int_value = "$&t_int"
set vtrip_value = "$&vtrip"
set gain_value = "$&gain"
set gm_area_value = "$&gm_area"

* ------------------------------------------------------------
* Balanced point
* ------------------------------------------------------------
alter vhold dc = $vmid_value
delete all
op
let tkelvin = @rhclk[temp] + 273.15
let ip = i(ldp)
let in = i(ldn)
let dpn = abs(v(xnz.dp) - v(xnz.dn))
let xpn = abs(v(xnz.xp) - v(xnz.xn))
if (dpn gt 2m) | (xpn gt 2m)
  echo "error: held nodes differ, dp-dn $&dpn V, xp-xn $&xpn V"
  quit 1
end
if (ip lt 0.1u) | (abs(ip - in) gt 0.01*ip)
  echo "error: pair currents unbalanced or off, $&ip A and $&in A"
  quit 1
end
let held_drain = v(xnz.dp)
let held_tail = v(xnz.tail)
set ip_value = "$&ip"
set tkelvin_value = "$&tkelvin"
set held_drain_value = "$&held_drain"
set held_tail_value = "$&held_tail"
alter vrg dc = 0.6
alter vrd dc = $held_drain_value
alter vrs dc = $held_tail_value
op
let gm_held = @m.xrep.msky130_fd_pr__pfet_01v8_lvt[gm]
set gm_held_value = "$&gm_held"

* ------------------------------------------------------------
* Noise
* ------------------------------------------------------------
noise v(xnz.dp, xnz.dn) vhp dec 20 10k $band_value
* the integrated noise is the current plot after the analysis
let input_noise_mv = 1e3*inoise_total
if input_noise_mv le 0
  echo "error: no noise figure"
  quit 1
end

* ------------------------------------------------------------
* Hand estimate
* ------------------------------------------------------------
* Over the window each side collects a noise charge of variance 2kT*gamma*integral(gm dt)
* against a signal charge of vin*integral(gm dt), so the input-referred variance is
* 4kT*gamma/integral(gm dt), with gamma 2/3. The integral comes from the replica's gm along
* the transient copy's window. The realized gain times c_int is smaller than the integral, because the
* pair's output conductance and the latch PMOS take part of the differential charge before the
* window closes. They take the same share of the noise charge, so that loss must not be
* counted against the signal alone.
let boltzmann = 1.380649e-23
let c_int = $ip_value*$t_int_value/$vtrip_value
let gm_window = $gm_area_value/$gm_held_value
let hand_noise_mv = 1e3*sqrt(4*boltzmann*$tkelvin_value*(2/3)/$gm_area_value)
set hand_value = "$&hand_noise_mv"
set c_int_value = "$&c_int"
set gm_window_value = "$&gm_window"
set noise_value = "$&input_noise_mv"

* ------------------------------------------------------------
* Input capacitance
* ------------------------------------------------------------
* Taken at the band edge, where the integrator gain is that of the real window. The held copy is
* driven differentially for this run only.
alter vhn acmag = 1
alter vhn acphase = 180
ac lin 1 $band_value $band_value
let cin_eval_ff = -1e15*imag(i(vhp))/(2*pi*real(frequency))
let cin_reset_ff = -1e15*imag(i(vrp))/(2*pi*real(frequency))

let band_mhz = 1e-6*$band_value
let t_int_ns = 1e9*$t_int_value
let c_int_ff = 1e15*$c_int_value
let gm_window_ns = 1e9*$gm_window_value
let gm_integral_ff = 1e15*$gm_area_value
echo "input_noise_mv = $noise_value"
echo "hand_noise_mv = $hand_value"
echo "band_mhz = $&band_mhz"
echo "t_int_ns = $&t_int_ns"
echo "integration_gain = $gain_value"
echo "c_int_ff = $&c_int_ff"
echo "gm_integral_ff = $&gm_integral_ff"
echo "gm_window_ns = $&gm_window_ns"
echo "cin_eval_ff = $&cin_eval_ff"
echo "cin_reset_ff = $&cin_reset_ff"
let pair_current_ua = 1e6*$ip_value
let pair_gm_over_id = $gm_held_value/$ip_value
echo "pair_current_ua = $&pair_current_ua"
echo "pair_gm_over_id = $&pair_gm_over_id"
.endc

.end
