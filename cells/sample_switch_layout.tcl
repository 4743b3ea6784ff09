# ------------------------------------------------------------
# sample_switch_layout.tcl  sampling switch layout, switched wells
# ------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sample_switch_layout.tcl
#
# Run from the project root; it writes build/sample_switch.gds (or
# $LAYOUT_GDS). The MOS devices and the resistor come from the kit's
# generators, and the wells, the MIM and every wire are painted as boxes.

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/sample_switch.gds"}]

# ------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------
# The NMOS, its resistor and the p-well tie sit in a p-well over deep
# n-well, whose n-well ring on vdd also holds the two vdd-bodied PMOS.
# The PMOS and its well tie share their own n-well, 4.5 um from the
# deep n-well (nwell.7), and the substrate devices sit in the gap.
set width        22.7
set height       16.2

# deep n-well and its ring
set deep_x0      0.7
set deep_x1      12.8
set deep_y0      4.6
set deep_y1      14.55

# device centres
set main_y       9.575
set mn_x         6.27
set res_x        9.84
set bn_inn_x     3.18
set bn_inn_y     7.575
set vdd_row_y    3.9
set bn_inp_x     8.4
set bp_off_x     11.0
set substrate_x  14.7
set bp_inn_y     3.5
set bn_off_y     6.8
set mp_x         18.775
set bp_inp_y     3.2
set bp_well_x0   17.3

# horizontal tracks
set y_vdd        0.24
set y_sw         1.05
set y_sw_b       1.7
set y_bp         2.45
set y_vout       [expr {$main_y - 1.5}]
set y_nd         [expr {$main_y + 1.0}]
set y_vin        [expr {$main_y + 2.0}]
set y_vss        [expr {$height - 0.24}]

# compensation MIM, top plate on vout, bottom plate on sw_b
set mim_x        21.0
set mim_y        9.8
set mim_w        1.0
set mim_l        2.0

# ------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------
source [file join [file dirname [info script]] layout_procs.tcl]

proc mcon {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# li to m1 contacts in a row or column under one m1 strip, for well and
# substrate ties
proc ties {x1 y1 x2 y2} {
    set n [expr {max(1, int((hypot($x2 - $x1, $y2 - $y1) + 0.19) / 0.36))}]
    rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    for {set i 0} {$i < $n} {incr i} {
        set f [expr {$n == 1 ? 0.5 : double($i) / ($n - 1)}]
        mcon [expr {$x1 + $f * ($x2 - $x1)}] [expr {$y1 + $f * ($y2 - $y1)}]
    }
}

# an unused gate pad is lengthened to the least m1 area
proc pad_fill {x y} { rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + 0.4}] }

# ------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------
load sample_switch -force
set device(mn)     [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 4]
set device(mp)     [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 7 l 0.35 nf 2]
set device(res)    [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 1.2]
set device(n_lvt)  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15]
set device(n_svt)  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15]
set device(p_lvt)  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35]
set device(p_svt)  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15]
load sample_switch

proc place {kind x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $::device($kind) child 0 0 parent [um $x] [um $y]
}

place mn     $mn_x          $main_y
place res    $res_x         $main_y
place n_lvt  $bn_inn_x      $bn_inn_y
place p_lvt  $bn_inp_x      $vdd_row_y
place p_svt  $bp_off_x      $vdd_row_y
place n_lvt  $substrate_x   $bp_inn_y
place n_svt  $substrate_x   $bn_off_y
place mp     $mp_x          $main_y
place p_lvt  $mp_x          $bp_inp_y

# ------------------------------------------------------------
# Wells
# ------------------------------------------------------------
rect dnwell $deep_x0 $deep_y0 $deep_x1 $deep_y1
rect pwell [expr {$deep_x0 + 1.03}] [expr {$deep_y0 + 1.03}] [expr {$deep_x1 - 1.03}] [expr {$deep_y1 - 1.03}]
foreach {x1 y1 x2 y2} [list \
        [expr {$deep_x0 - 0.4}] [expr {$deep_y0 - 0.4}] [expr {$deep_x1 + 0.4}] [expr {$deep_y0 + 1.03}] \
        [expr {$deep_x0 - 0.4}] [expr {$deep_y1 - 1.03}] [expr {$deep_x1 + 0.4}] [expr {$deep_y1 + 0.4}] \
        [expr {$deep_x0 - 0.4}] [expr {$deep_y0 - 0.4}] [expr {$deep_x0 + 1.03}] [expr {$deep_y1 + 0.4}] \
        [expr {$deep_x1 - 1.03}] [expr {$deep_y0 - 0.4}] [expr {$deep_x1 + 0.4}] [expr {$deep_y1 + 0.4}]] {
    rect nwell $x1 $y1 $x2 $y2
}

# ring extension for the vdd-bodied PMOS
rect nwell [expr {$bn_inp_x - 1.155}] [expr {$vdd_row_y - 1.595}] [expr {$bp_off_x + 1.055}] $deep_y0

# PMOS well, bp
rect nwell $bp_well_x0 [expr {$bp_inp_y - 1.595}] [expr {$mp_x + 1.475}] [expr {$main_y + 4.595}]

# ------------------------------------------------------------
# Rails and tracks
# ------------------------------------------------------------
hline m1 0 $width $y_vdd 0.48
hline m1 0 $width $y_vss 0.48
hline m2 0 $width $y_sw 0.3
hline m2 0 $width $y_sw_b 0.3
hline m2 [expr {$bp_off_x + 0.22 - 0.14}] [expr {$mp_x - 0.89}] $y_bp 0.3
hline m2 0 [expr {$mp_x + 0.78}] $y_vin 0.4
hline m2 [expr {$mn_x - 0.62}] [expr {$res_x + 0.3}] $y_nd 0.3
hline m2 [expr {$res_x - 0.3}] $width $y_vout 0.3

# ------------------------------------------------------------
# Main NMOS, four fingers, drains on the inner stripes
# ------------------------------------------------------------
foreach dx {-0.96 0 0.96} { via1 [expr {$mn_x + $dx}] $y_vin }
foreach dx {-0.48 0.48}   { via1 [expr {$mn_x + $dx}] $y_nd }

# gate pads joined on m1 inside the ring, then down to sw
rect m1 [expr {$mn_x - 1.44}] [expr {$main_y + 2.66}] [expr {$mn_x + 0.865}] [expr {$main_y + 2.89}]
rect m1 [expr {$mn_x - 1.44}] [expr {$main_y - 2.89}] [expr {$mn_x + 0.385}] [expr {$main_y - 2.66}]
rect m1 [expr {$mn_x - 1.44}] [expr {$main_y - 2.89}] [expr {$mn_x - 1.30}] [expr {$main_y + 2.89}]
vline m1 [expr {$mn_x - 1.37}] [expr {$y_sw - 0.2}] [expr {$main_y - 2.66}] 0.14
via1 [expr {$mn_x - 1.37}] $y_sw

# ------------------------------------------------------------
# Resistor leg, nd at the top head and vout at the bottom head
# ------------------------------------------------------------
via1 $res_x $y_nd
via1 $res_x $y_vout

# ------------------------------------------------------------
# P-well ties, joined in li between the tap rings
# ------------------------------------------------------------
rect li [expr {$bn_inn_x + 0.705}] [expr {$bn_inn_y - 0.085}] [expr {$mn_x - 1.445}] [expr {$bn_inn_y + 0.085}]
rect li [expr {$mn_x + 1.445}] [expr {$main_y - 0.085}] [expr {$res_x - 1.185}] [expr {$main_y + 0.085}]
net_label bn li [expr {$mn_x + 1.53}] $main_y

# well to vin while tracking, n side: source to vin, drain to its ring
via1 [expr {$bn_inn_x - 0.22}] $bn_inn_y
vline m2 [expr {$bn_inn_x - 0.22}] $bn_inn_y $y_vin 0.28
rect m1 [expr {$bn_inn_x + 0.105}] [expr {$bn_inn_y - 0.1}] [expr {$bn_inn_x + 0.875}] [expr {$bn_inn_y + 0.1}]
ties [expr {$bn_inn_x + 0.79}] [expr {$bn_inn_y - 0.3}] [expr {$bn_inn_x + 0.79}] [expr {$bn_inn_y + 0.3}]
vline m1 $bn_inn_x [expr {$y_sw - 0.2}] [expr {$bn_inn_y - 0.66}] 0.29
via1 $bn_inn_x $y_sw
pad_fill $bn_inn_x [expr {$bn_inn_y + 0.66}]

# ------------------------------------------------------------
# Vdd-bodied PMOS in the ring extension
# ------------------------------------------------------------
# well to vin while tracking, p side: gate sw_b, vin up on m3, drain to the
# lower side of the resistor's ring
set x $bn_inp_x
set y $vdd_row_y
vline m1 $x [expr {$y_sw_b - 0.2}] [expr {$y - 0.705}] 0.31
via1 $x $y_sw_b
pad_fill $x [expr {$y + 0.705}]
via1 [expr {$x - 0.32}] $y
via2 [expr {$x - 0.32}] $y
vline m3 [expr {$x - 0.32}] $y $y_vin 0.34
via2 [expr {$x - 0.32}] $y_vin
via1 [expr {$x + 0.32}] $y
set ring_b [expr {$main_y - 3.245}]
vline m2 [expr {$x + 0.32}] $y $ring_b 0.28
via1 [expr {$x + 0.32}] $ring_b
ties [expr {$x + 0.32}] $ring_b [expr {$x + 0.92}] $ring_b
ties [expr {$x - 0.89}] [expr {$y - 1.33}] [expr {$x - 0.89}] [expr {$y + 1.33}]
vline m1 [expr {$x - 0.89}] $y_vdd [expr {$y + 1.33}] 0.29

# n-well to vdd while holding: gate sw, source and body on vdd, drain to bp
set x $bp_off_x
vline m1 $x [expr {$y_sw - 0.2}] [expr {$y - 0.705}] 0.29
via1 $x $y_sw
pad_fill $x [expr {$y + 0.705}]
rect m1 [expr {$x - 0.875}] [expr {$y - 0.1}] [expr {$x - 0.105}] [expr {$y + 0.1}]
ties [expr {$x - 0.79}] [expr {$y - 1.33}] [expr {$x - 0.79}] [expr {$y + 1.33}]
vline m1 [expr {$x - 0.79}] $y_vdd [expr {$y + 1.33}] 0.29
via1 [expr {$x + 0.22}] $y
vline m2 [expr {$x + 0.22}] $y_bp $y 0.28

# ------------------------------------------------------------
# Substrate NMOS
# ------------------------------------------------------------
# n-well to vin while tracking, n side: gate sw, vin down on m3, drain to bp
set x $substrate_x
set y $bp_inn_y
vline m1 $x [expr {$y_sw - 0.2}] [expr {$y - 0.66}] 0.29
via1 $x $y_sw
pad_fill $x [expr {$y + 0.66}]
via1 [expr {$x - 0.22}] $y
via2 [expr {$x - 0.22}] $y
vline m3 [expr {$x - 0.22}] $y $y_vin 0.34
via2 [expr {$x - 0.22}] $y_vin
via1 [expr {$x + 0.22}] $y
hline m2 [expr {$x + 0.22}] [expr {$mp_x - 0.89}] $y 0.28
via1 [expr {$mp_x - 0.89}] $y

# p-well to vss while holding: gate sw_b around the left, drain to the
# resistor's ring, source to its own ring
set y $bn_off_y
rect m1 [expr {$x - 1.5}] [expr {$y - 0.89}] [expr {$x + 0.145}] [expr {$y - 0.66}]
vline m1 [expr {$x - 1.385}] [expr {$y_sw_b - 0.2}] [expr {$y - 0.66}] 0.23
via1 [expr {$x - 1.385}] $y_sw_b
pad_fill $x [expr {$y + 0.66}]
rect m1 [expr {$res_x + 1.1}] [expr {$y - 0.1}] [expr {$x - 0.105}] [expr {$y + 0.1}]
ties [expr {$res_x + 1.27}] [expr {$y - 0.3}] [expr {$res_x + 1.27}] [expr {$y + 0.3}]
rect m1 [expr {$x + 0.105}] [expr {$y - 0.1}] [expr {$x + 0.875}] [expr {$y + 0.1}]

# substrate ties of both rings up to vss
vline m1 [expr {$x + 0.79}] [expr {$bp_inn_y - 1.285}] $y_vss 0.29
ties [expr {$x + 0.79}] [expr {$bp_inn_y - 1.0}] [expr {$x + 0.79}] [expr {$bp_inn_y + 1.0}]
ties [expr {$x + 0.79}] [expr {$bn_off_y - 1.0}] [expr {$x + 0.79}] [expr {$bn_off_y + 1.0}]

# ------------------------------------------------------------
# Main PMOS, two fingers, drain on the inner stripe
# ------------------------------------------------------------
foreach dx {-0.64 0.64} { via1 [expr {$mp_x + $dx}] $y_vin }
via1 $mp_x $y_vout

# gate pads joined below, then around the left to sw_b
rect m1 [expr {$mp_x - 0.475}] [expr {$main_y + 3.705}] [expr {$mp_x + 0.475}] [expr {$main_y + 3.935}]
rect m1 [expr {$mp_x - 1.7}] [expr {$main_y - 3.935}] [expr {$mp_x + 0.475}] [expr {$main_y - 3.705}]
vline m1 [expr {$mp_x - 1.6}] [expr {$y_sw_b - 0.2}] [expr {$main_y - 3.705}] 0.2
via1 [expr {$mp_x - 1.6}] $y_sw_b

# n-well ties: the PMOS ring and the tie switch's ring joined in li
rect li [expr {$mp_x - 0.975}] [expr {$bp_inp_y + 1.245}] [expr {$mp_x - 0.805}] [expr {$main_y - 4.245}]
net_label bp li [expr {$mp_x - 0.89}] [expr {$main_y - 4.7}]

# well to vin while tracking, p side in the switched well: gate sw_b,
# vin down on m3, drain to its ring
set x $mp_x
set y $bp_inp_y
vline m1 $x [expr {$y_sw_b - 0.2}] [expr {$y - 0.705}] 0.31
via1 $x $y_sw_b
pad_fill $x [expr {$y + 0.705}]
via1 [expr {$x + 0.32}] $y
via2 [expr {$x + 0.32}] $y
vline m3 [expr {$x + 0.32}] $y $y_vin 0.34
via2 [expr {$x + 0.32}] $y_vin
rect m1 [expr {$x - 0.975}] [expr {$y - 0.1}] [expr {$x - 0.205}] [expr {$y + 0.1}]
ties [expr {$x - 0.89}] $y_bp [expr {$x - 0.89}] $bp_inn_y

# bp from the vdd switch along its track to the left side of the ring
via1 [expr {$mp_x - 0.89}] $y_bp

# ------------------------------------------------------------
# Compensation MIM
# ------------------------------------------------------------
# The bottom plate is driven by sw_b, so the plate's rise as the switch
# opens offsets the NMOS charge that would take a plate held at 0 V below
# ground.
set x2 [expr {$mim_x + $mim_w}]
set y2 [expr {$mim_y + $mim_l}]
rect m3 [expr {$mim_x - 0.34}] [expr {$mim_y - 0.34}] [expr {$x2 + 0.34}] [expr {$y2 + 0.34}]
rect mimcap $mim_x $mim_y $x2 $y2
rect mimcc [expr {$mim_x + 0.16}] [expr {$mim_y + 0.16}] [expr {$x2 - 0.16}] [expr {$y2 - 0.16}]
rect m4 [expr {$mim_x + 0.1}] [expr {$mim_y + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
set top_x [expr {$mim_x + 0.2}]
rect m4 [expr {$top_x - 0.3}] $y_vout [expr {$top_x + 0.3}] [expr {$mim_y + 0.5}]
via3 $top_x $y_vout
via2 $top_x $y_vout
rect m3 [expr {$top_x - 0.25}] [expr {$y_vout - 0.25}] [expr {$top_x + 0.25}] [expr {$y_vout + 0.25}]
set bottom_x [expr {$x2 + 0.17}]
vline m3 $bottom_x $y_sw_b $mim_y 0.34
via2 $bottom_x $y_sw_b

# ------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------
port_pin vin   m2 0 [expr {$y_vin - 0.15}] 0.3 [expr {$y_vin + 0.15}]
port_pin vout  m2 [expr {$width - 0.3}] [expr {$y_vout - 0.15}] $width [expr {$y_vout + 0.15}]
port_pin sw    m2 0 [expr {$y_sw - 0.15}] 0.3 [expr {$y_sw + 0.15}]
port_pin sw_b  m2 0 [expr {$y_sw_b - 0.15}] 0.3 [expr {$y_sw_b + 0.15}]
port_pin vdd   m1 0 [expr {$y_vdd - 0.24}] 0.3 [expr {$y_vdd + 0.24}]
port_pin vss   m1 0 [expr {$y_vss - 0.24}] 0.3 [expr {$y_vss + 0.24}]

# No fill block is drawn. Read back from GDS, the kit's fill-block layers
# become obstruction paint between the wires, which hides a third of the
# wiring capacitance from Magic's extraction and trips via2.4a in its DRC.

select top cell
gds write $out
puts "sample_switch [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
