bisalt mismatch banks: unit capacitors and comparator offsets of one kit draw
* ------------------------------------------------------------
* mismatch_banks.sp  unit capacitor and comparator offset spreads
* ------------------------------------------------------------

* ------------------------------------------------------------
* Unit capacitors
* ------------------------------------------------------------
* 64 array units, each its own instance so that each draws its own mismatch,
* each read by the AC current in its own source.
Vunit      unit_top 0  dc 0 ac 1
Xunit1     unit_top u1   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit2     unit_top u2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit3     unit_top u3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit4     unit_top u4   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit5     unit_top u5   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit6     unit_top u6   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit7     unit_top u7   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit8     unit_top u8   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit9     unit_top u9   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit10    unit_top u10  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit11    unit_top u11  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit12    unit_top u12  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit13    unit_top u13  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit14    unit_top u14  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit15    unit_top u15  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit16    unit_top u16  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit17    unit_top u17  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit18    unit_top u18  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit19    unit_top u19  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit20    unit_top u20  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit21    unit_top u21  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit22    unit_top u22  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit23    unit_top u23  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit24    unit_top u24  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit25    unit_top u25  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit26    unit_top u26  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit27    unit_top u27  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit28    unit_top u28  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit29    unit_top u29  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit30    unit_top u30  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit31    unit_top u31  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit32    unit_top u32  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit33    unit_top u33  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit34    unit_top u34  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit35    unit_top u35  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit36    unit_top u36  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit37    unit_top u37  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit38    unit_top u38  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit39    unit_top u39  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit40    unit_top u40  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit41    unit_top u41  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit42    unit_top u42  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit43    unit_top u43  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit44    unit_top u44  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit45    unit_top u45  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit46    unit_top u46  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit47    unit_top u47  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit48    unit_top u48  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit49    unit_top u49  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit50    unit_top u50  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit51    unit_top u51  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit52    unit_top u52  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit53    unit_top u53  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit54    unit_top u54  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit55    unit_top u55  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit56    unit_top u56  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit57    unit_top u57  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit58    unit_top u58  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit59    unit_top u59  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit60    unit_top u60  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit61    unit_top u61  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit62    unit_top u62  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit63    unit_top u63  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xunit64    unit_top u64  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Vsense1    u1   0 0
Vsense2    u2   0 0
Vsense3    u3   0 0
Vsense4    u4   0 0
Vsense5    u5   0 0
Vsense6    u6   0 0
Vsense7    u7   0 0
Vsense8    u8   0 0
Vsense9    u9   0 0
Vsense10   u10  0 0
Vsense11   u11  0 0
Vsense12   u12  0 0
Vsense13   u13  0 0
Vsense14   u14  0 0
Vsense15   u15  0 0
Vsense16   u16  0 0
Vsense17   u17  0 0
Vsense18   u18  0 0
Vsense19   u19  0 0
Vsense20   u20  0 0
Vsense21   u21  0 0
Vsense22   u22  0 0
Vsense23   u23  0 0
Vsense24   u24  0 0
Vsense25   u25  0 0
Vsense26   u26  0 0
Vsense27   u27  0 0
Vsense28   u28  0 0
Vsense29   u29  0 0
Vsense30   u30  0 0
Vsense31   u31  0 0
Vsense32   u32  0 0
Vsense33   u33  0 0
Vsense34   u34  0 0
Vsense35   u35  0 0
Vsense36   u36  0 0
Vsense37   u37  0 0
Vsense38   u38  0 0
Vsense39   u39  0 0
Vsense40   u40  0 0
Vsense41   u41  0 0
Vsense42   u42  0 0
Vsense43   u43  0 0
Vsense44   u44  0 0
Vsense45   u45  0 0
Vsense46   u46  0 0
Vsense47   u47  0 0
Vsense48   u48  0 0
Vsense49   u49  0 0
Vsense50   u50  0 0
Vsense51   u51  0 0
Vsense52   u52  0 0
Vsense53   u53  0 0
Vsense54   u54  0 0
Vsense55   u55  0 0
Vsense56   u56  0 0
Vsense57   u57  0 0
Vsense58   u58  0 0
Vsense59   u59  0 0
Vsense60   u60  0 0
Vsense61   u61  0 0
Vsense62   u62  0 0
Vsense63   u63  0 0
Vsense64   u64  0 0

* ------------------------------------------------------------
* Comparators
* ------------------------------------------------------------
* 32 comparators with the top-plate load and logic input cells of the
* decision bench, each with its own input, found by a bisection of all 32
* at once at the two ends of the common-mode path. With 32 the fitted
* sigma is known within about 13 % (one standard error); eight left 27 %.
.param cm = 0.6
.param vd1  = 0
.param vd2  = 0
.param vd3  = 0
.param vd4  = 0
.param vd5  = 0
.param vd6  = 0
.param vd7  = 0
.param vd8  = 0
.param vd9  = 0
.param vd10 = 0
.param vd11 = 0
.param vd12 = 0
.param vd13 = 0
.param vd14 = 0
.param vd15 = 0
.param vd16 = 0
.param vd17 = 0
.param vd18 = 0
.param vd19 = 0
.param vd20 = 0
.param vd21 = 0
.param vd22 = 0
.param vd23 = 0
.param vd24 = 0
.param vd25 = 0
.param vd26 = 0
.param vd27 = 0
.param vd28 = 0
.param vd29 = 0
.param vd30 = 0
.param vd31 = 0
.param vd32 = 0

.subckt offset_fixture clock vdd top_p top_n bufp bufn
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
.ends offset_fixture

vdd   vdd   0 {vdd}
vclk  clock 0 pulse(0 {vdd} 3n 1n 1n 30.25n 62.5n)
x1   clock vdd p1   n1   bp1   bn1   offset_fixture
x2   clock vdd p2   n2   bp2   bn2   offset_fixture
x3   clock vdd p3   n3   bp3   bn3   offset_fixture
x4   clock vdd p4   n4   bp4   bn4   offset_fixture
x5   clock vdd p5   n5   bp5   bn5   offset_fixture
x6   clock vdd p6   n6   bp6   bn6   offset_fixture
x7   clock vdd p7   n7   bp7   bn7   offset_fixture
x8   clock vdd p8   n8   bp8   bn8   offset_fixture
x9   clock vdd p9   n9   bp9   bn9   offset_fixture
x10  clock vdd p10  n10  bp10  bn10  offset_fixture
x11  clock vdd p11  n11  bp11  bn11  offset_fixture
x12  clock vdd p12  n12  bp12  bn12  offset_fixture
x13  clock vdd p13  n13  bp13  bn13  offset_fixture
x14  clock vdd p14  n14  bp14  bn14  offset_fixture
x15  clock vdd p15  n15  bp15  bn15  offset_fixture
x16  clock vdd p16  n16  bp16  bn16  offset_fixture
x17  clock vdd p17  n17  bp17  bn17  offset_fixture
x18  clock vdd p18  n18  bp18  bn18  offset_fixture
x19  clock vdd p19  n19  bp19  bn19  offset_fixture
x20  clock vdd p20  n20  bp20  bn20  offset_fixture
x21  clock vdd p21  n21  bp21  bn21  offset_fixture
x22  clock vdd p22  n22  bp22  bn22  offset_fixture
x23  clock vdd p23  n23  bp23  bn23  offset_fixture
x24  clock vdd p24  n24  bp24  bn24  offset_fixture
x25  clock vdd p25  n25  bp25  bn25  offset_fixture
x26  clock vdd p26  n26  bp26  bn26  offset_fixture
x27  clock vdd p27  n27  bp27  bn27  offset_fixture
x28  clock vdd p28  n28  bp28  bn28  offset_fixture
x29  clock vdd p29  n29  bp29  bn29  offset_fixture
x30  clock vdd p30  n30  bp30  bn30  offset_fixture
x31  clock vdd p31  n31  bp31  bn31  offset_fixture
x32  clock vdd p32  n32  bp32  bn32  offset_fixture
.ic v(p1)={cm+vd1/2} v(n1)={cm-vd1/2} v(x1.outp)=0 v(x1.outn)={vdd}
.ic v(p2)={cm+vd2/2} v(n2)={cm-vd2/2} v(x2.outp)=0 v(x2.outn)={vdd}
.ic v(p3)={cm+vd3/2} v(n3)={cm-vd3/2} v(x3.outp)=0 v(x3.outn)={vdd}
.ic v(p4)={cm+vd4/2} v(n4)={cm-vd4/2} v(x4.outp)=0 v(x4.outn)={vdd}
.ic v(p5)={cm+vd5/2} v(n5)={cm-vd5/2} v(x5.outp)=0 v(x5.outn)={vdd}
.ic v(p6)={cm+vd6/2} v(n6)={cm-vd6/2} v(x6.outp)=0 v(x6.outn)={vdd}
.ic v(p7)={cm+vd7/2} v(n7)={cm-vd7/2} v(x7.outp)=0 v(x7.outn)={vdd}
.ic v(p8)={cm+vd8/2} v(n8)={cm-vd8/2} v(x8.outp)=0 v(x8.outn)={vdd}
.ic v(p9)={cm+vd9/2} v(n9)={cm-vd9/2} v(x9.outp)=0 v(x9.outn)={vdd}
.ic v(p10)={cm+vd10/2} v(n10)={cm-vd10/2} v(x10.outp)=0 v(x10.outn)={vdd}
.ic v(p11)={cm+vd11/2} v(n11)={cm-vd11/2} v(x11.outp)=0 v(x11.outn)={vdd}
.ic v(p12)={cm+vd12/2} v(n12)={cm-vd12/2} v(x12.outp)=0 v(x12.outn)={vdd}
.ic v(p13)={cm+vd13/2} v(n13)={cm-vd13/2} v(x13.outp)=0 v(x13.outn)={vdd}
.ic v(p14)={cm+vd14/2} v(n14)={cm-vd14/2} v(x14.outp)=0 v(x14.outn)={vdd}
.ic v(p15)={cm+vd15/2} v(n15)={cm-vd15/2} v(x15.outp)=0 v(x15.outn)={vdd}
.ic v(p16)={cm+vd16/2} v(n16)={cm-vd16/2} v(x16.outp)=0 v(x16.outn)={vdd}
.ic v(p17)={cm+vd17/2} v(n17)={cm-vd17/2} v(x17.outp)=0 v(x17.outn)={vdd}
.ic v(p18)={cm+vd18/2} v(n18)={cm-vd18/2} v(x18.outp)=0 v(x18.outn)={vdd}
.ic v(p19)={cm+vd19/2} v(n19)={cm-vd19/2} v(x19.outp)=0 v(x19.outn)={vdd}
.ic v(p20)={cm+vd20/2} v(n20)={cm-vd20/2} v(x20.outp)=0 v(x20.outn)={vdd}
.ic v(p21)={cm+vd21/2} v(n21)={cm-vd21/2} v(x21.outp)=0 v(x21.outn)={vdd}
.ic v(p22)={cm+vd22/2} v(n22)={cm-vd22/2} v(x22.outp)=0 v(x22.outn)={vdd}
.ic v(p23)={cm+vd23/2} v(n23)={cm-vd23/2} v(x23.outp)=0 v(x23.outn)={vdd}
.ic v(p24)={cm+vd24/2} v(n24)={cm-vd24/2} v(x24.outp)=0 v(x24.outn)={vdd}
.ic v(p25)={cm+vd25/2} v(n25)={cm-vd25/2} v(x25.outp)=0 v(x25.outn)={vdd}
.ic v(p26)={cm+vd26/2} v(n26)={cm-vd26/2} v(x26.outp)=0 v(x26.outn)={vdd}
.ic v(p27)={cm+vd27/2} v(n27)={cm-vd27/2} v(x27.outp)=0 v(x27.outn)={vdd}
.ic v(p28)={cm+vd28/2} v(n28)={cm-vd28/2} v(x28.outp)=0 v(x28.outn)={vdd}
.ic v(p29)={cm+vd29/2} v(n29)={cm-vd29/2} v(x29.outp)=0 v(x29.outn)={vdd}
.ic v(p30)={cm+vd30/2} v(n30)={cm-vd30/2} v(x30.outp)=0 v(x30.outn)={vdd}
.ic v(p31)={cm+vd31/2} v(n31)={cm-vd31/2} v(x31.outp)=0 v(x31.outn)={vdd}
.ic v(p32)={cm+vd32/2} v(n32)={cm-vd32/2} v(x32.outp)=0 v(x32.outn)={vdd}

* tolerance for the bisection's 12 uV steps on floating plates, as in the common-mode bench
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
* ------------------------------------------------------------
* Units
* ------------------------------------------------------------
ac lin 1 1meg 1meg
let k = 1
repeat 64
  let unit_ff = imag(i(vsense{$&k}))/(2*pi*1e6)*1e15
  echo "unit{$&k}_ff = $&unit_ff"
  let k = k + 1
end

* ------------------------------------------------------------
* Offsets by bisection
* ------------------------------------------------------------
* At 0.60 V seven halvings of a 128 mV window, thirteen sigma of the offset,
* leave 1 mV, a tenth of its sigma. At 0.88 V the window is 12.8 mV about the
* offset at 0.60 V, so the same halvings leave 0.1 mV, because the model needs
* the small change between the two. The search state is kept in the
* constants plot, because every tran opens a new plot.
save v(vdd)
save v(bp1) v(bn1) v(bp2) v(bn2) v(bp3) v(bn3) v(bp4) v(bn4)
save v(bp5) v(bn5) v(bp6) v(bn6) v(bp7) v(bn7) v(bp8) v(bn8)
save v(bp9) v(bn9) v(bp10) v(bn10) v(bp11) v(bn11) v(bp12) v(bn12)
save v(bp13) v(bn13) v(bp14) v(bn14) v(bp15) v(bn15) v(bp16) v(bn16)
save v(bp17) v(bn17) v(bp18) v(bn18) v(bp19) v(bn19) v(bp20) v(bn20)
save v(bp21) v(bn21) v(bp22) v(bn22) v(bp23) v(bn23) v(bp24) v(bn24)
save v(bp25) v(bn25) v(bp26) v(bn26) v(bp27) v(bn27) v(bp28) v(bn28)
save v(bp29) v(bn29) v(bp30) v(bn30) v(bp31) v(bn31) v(bp32) v(bn32)
setplot const
let start_low = -64m + 0*vector(32)
let start_high = 64m + 0*vector(32)
let found_start = 0*vector(32)
foreach level 0.60 0.88
  alterparam cm = $level
  setplot const
  if $level lt 0.7
    set first = 1
    let low = start_low
    let high = start_high
  else
    set first = 0
    let low = found_start - 6.4m
    let high = found_start + 6.4m
  end
  repeat 7
    let k = 0
    repeat 32
      let middle = (const.low[k] + const.high[k])/2
      let name = k + 1
      alterparam vd{$&name} = $&middle
      let k = k + 1
    end
    reset
    tran 50p 31n
    meas tran vsup find v(vdd) at=2n
    let k = 0
    repeat 32
      let name = k + 1
      let level_p = -1
      let level_n = -1
      meas tran level_p find v(bp{$&name}) at=30n
      meas tran level_n find v(bn{$&name}) at=30n
      let middle = (const.low[k] + const.high[k])/2
      if (level_p gt 0.9*vsup) & (level_n lt 0.1*vsup)
        let const.high[k] = middle
      else
        if (level_n gt 0.9*vsup) & (level_p lt 0.1*vsup)
          let const.low[k] = middle
        else
          echo "error: comparator $&name undecided at common mode $level"
          quit 1
        end
      end
      let k = k + 1
    end
  end

* a result in the outer tenth of its window may have been clipped by it
  let k = 0
  repeat 32
    let name = k + 1
    let found = (const.low[k] + const.high[k])/2
    let width = const.high[k] - const.low[k]
    if $first gt 0
      let centre = 0
      let span = 64m
    else
      let centre = const.found_start[k]
      let span = 6.4m
    end
    if abs(found - centre) gt 0.9*span
      echo "error: comparator $&name offset at the edge of its window at common mode $level"
      quit 1
    end
    if $first gt 0
      let const.found_start[k] = found
    end
    let found_mv = 1e3*found
    echo "offset_{$level}_{$&name}_mv = $&found_mv"
    let k = k + 1
  end
end
quit
.endc
.end
