comparator offset and delay against common mode
* ------------------------------------------------------------
* comparator_cm.sp  offset and 0.5 LSB delay at four common modes
* ------------------------------------------------------------

* ------------------------------------------------------------
* Fixture
* ------------------------------------------------------------
* One comparator is swept over the common modes, so that under mismatch its offset change along
* the common-mode path is seen. Top plates and loads are those of the decision bench. For the
* delay the output latch starts opposite to the expected decision (start), so both buffers switch.
.param cm    = 0.6
.param vd    = 1.17m
.param start = 1

vdd   vdd   0 {vdd}
vclk  clock 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclk  clock clka 50
xbclk clka 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xdut  top_p top_n clkc outp outn vdd 0 comparator
xlp   outp 0 0 vdd vdd bufp sky130_fd_sc_hd__buf_1
xln   outn 0 0 vdd vdd bufn sky130_fd_sc_hd__buf_1
xcp1  0 top_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp2  0 top_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp3  0 top_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp4  0 top_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn1  0 top_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn2  0 top_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn3  0 top_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcn4  0 top_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
cwp   outp 0 2f $ estimated wire to the logic's input cell
cwn   outn 0 2f $ estimated wire to the logic's input cell

.ic v(top_p)={cm+vd/2} v(top_n)={cm-vd/2} v(outp)={start>0 ? 0 : vdd} v(outn)={start>0 ? vdd : 0}

* tolerance for the bisection's 12 uV steps on floating plates, checked by a run at half of it
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
save v(clkc) v(bufp) v(bufn) v(vdd)
set results = ( )

* Control values live in variables, because each tran opens a new plot and hides the vectors of the last one
foreach level 0.56 0.60 0.73 0.88
  alterparam cm = $level

* ------------------------------------------------------------
* Offset by bisection
* ------------------------------------------------------------
* Fourteen halvings of a 200 mV window leave 12 uV. The window spans about seven sigma of the
* offset under mismatch. The decision is read at 40 ns, near the end of the high phase.
  set low = -100m
  set high = 100m
  repeat 14
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vd = $middle
    alterparam start = 1
    reset
    tran 10p 41n
    meas tran vsup find v(vdd) at=5n
    let level_p = -1
    let level_n = -1
    meas tran level_p find v(bufp) at=40n
    meas tran level_n find v(bufn) at=40n
    if (level_p gt 0.9*vsup) & (level_n lt 0.1*vsup)
      set high = $middle
    else
      if (level_n gt 0.9*vsup) & (level_p lt 0.1*vsup)
        set low = $middle
      else
* Within 1 mV of the offset the latch may still be regenerating at 40 ns, most
* of all at 0.88 V at ss, 1.5 V, 0 C, so the search ends at that input.
        let window = $high - $low
        if window gt 1m
          echo "error: undecided output at common mode $level"
          quit 1
        end
        set low = $middle
        set high = $middle
        break
      end
    end
  end
  let found = ($low + $high)/2
  if (found lt -99m) | (found gt 99m)
    echo "error: offset outside the search window at common mode $level"
    quit 1
  end
  set found = "$&found"

* ------------------------------------------------------------
* Delay about the offset, both polarities
* ------------------------------------------------------------
* 0.5 LSB at every common mode. At 0.6 V the model's delay against overdrive
* also takes 0.05, 4 and 32 LSB.
  let path_start = abs($level - 0.6) lt 1m
  if path_start
    set drives = ( 0.117m 1.17m 9.38m 75m )
    set overdrives = 1
  else
    set drives = ( 1.17m )
    set overdrives = 0
  end
  set delays = ( )
  foreach drive $drives
    set worst = 0
    foreach sign 1 -1
      let shifted = $found + $sign*$drive
      set shifted = "$&shifted"
      alterparam vd = $shifted
      alterparam start = $sign
      reset
      tran 10p 41n
      meas tran vsup find v(vdd) at=5n
      let half = vsup/2
      let tc = -1
      let up = -1
      let down = -1
      meas tran tc when v(clkc)=half rise=1
      if $sign gt 0
        meas tran up when v(bufp)=half rise=1
        meas tran down when v(bufn)=half fall=1
      else
        meas tran up when v(bufn)=half rise=1
        meas tran down when v(bufp)=half fall=1
      end
      if (tc lt 0) | (up lt tc) | (down lt tc)
        echo "error: no decision at common mode $level for sign $sign and overdrive $drive"
        quit 1
      end
      let done = (up + down + abs(up - down))/2 - tc
      let worst = ($worst + done + abs($worst - done))/2
      set worst = "$&worst"
    end
    let drive_delay_ns = 1e9*$worst
    set delays = ( $delays $&drive_delay_ns )
  end
  if $overdrives gt 0
    echo "delay_060_od0_ns = $delays[1]"
    echo "delay_060_od1_ns = $delays[2]"
    echo "delay_060_od2_ns = $delays[3]"
    echo "delay_060_od3_ns = $delays[4]"
    set worst = $delays[2]
  else
    set worst = $delays[1]
  end
  let delay_ns = $worst
  let offset_mv = 1e3*$found
  set results = ( $results $&delay_ns $&offset_mv )
end

* ------------------------------------------------------------
* Figures
* ------------------------------------------------------------
echo "delay_056_ns = $results[1]"
echo "offset_056_mv = $results[2]"
echo "delay_060_ns = $results[3]"
echo "offset_060_mv = $results[4]"
echo "delay_073_ns = $results[5]"
echo "offset_073_mv = $results[6]"
echo "delay_088_ns = $results[7]"
echo "offset_088_mv = $results[8]"
let shift = $results[8] - $results[4]
let shift_abs = abs(shift)
echo "offset_shift_mv = $&shift"
echo "offset_shift_abs_mv = $&shift_abs"

* Largest offset over the four common modes, which is the systematic offset when there is no mismatch
let abs_056 = abs($results[2])
let abs_060 = abs($results[4])
let abs_073 = abs($results[6])
let abs_088 = abs($results[8])
let abs_low = (abs_056 + abs_060 + abs(abs_056 - abs_060))/2
let abs_high = (abs_073 + abs_088 + abs(abs_073 - abs_088))/2
let abs_max = (abs_low + abs_high + abs(abs_low - abs_high))/2
echo "offset_abs_max_mv = $&abs_max"
.endc

.end
