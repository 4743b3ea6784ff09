# ------------------------------------------------------------
# vcm_gen_layout.tcl  Vcm divider, switch and decoupling layout
# ------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/vcm_gen_layout.tcl
#
# Run from the project root; it writes build/vcm_gen.gds (or $LAYOUT_GDS).
# The transistors and the resistor array come from the kit's generators, and
# the MIM and every wire are painted as boxes.

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/vcm_gen.gds"}]

# ------------------------------------------------------------
# Sizes (um), as in the schematic
# ------------------------------------------------------------
# two arms of interleaved segments, a dummy at each end, at the generator's
# bar pitch
set segment_l    20.5
set segments     14
set columns      [expr {2 * $segments + 2}]
set pitch        0.83
set mim_side     22

# ------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------
# Ports on the left edge, the switch and the inverter in a column beside
# them, then the resistor array and the two MIMs side by side.
set width        78.4

# switch and inverter, by gate centre
set x_switch     2.3
set y_switch     12.0
set x_inverter   [expr {$x_switch - 0.22}]
set y_inv_n      2.0
set y_inv_p      5.6
set y_enable     3.75

# resistor array centre, via heights on its heads, and the rise of top
set x_array      17.4
set y_array      13.25
set level_upper  10.45
set level_lower  11.25
set level_end    12.05
set x_top        3.9

# vcm riser right of the array, and the MIMs
set x_vcm        [expr {$x_array + 13.5}]
set x_mim        32.75
set mim_gap      1.2
set y_mim        1.5

# horizontal tracks, each to its port on the left edge
set y_vss        0.25
set y_vdd        $y_inv_p
set y_vcm_en     8.0
set y_vref       24.8
set y_vcm        [expr {$y_array + 12.65}]
set height       [expr {$y_array + 13.105}]

# ------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------
source [file join [file dirname [info script]] layout_procs.tcl]

proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# on a gate pad, long side along the pad
proc via1h {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.2}] [expr {$x + 0.185}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a via array: the cut layer over the area, both metals 0.1 beyond it
proc via_array {cut lower upper x1 y1 x2 y2} {
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# li to m1 contacts in a column under one m1 strip, for ring ties
proc ties {x y1 y2} {
    rect m1 [expr {$x - 0.145}] [expr {$y1 - 0.145}] [expr {$x + 0.145}] [expr {$y2 + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
}

# an unused gate pad is lengthened to the least m1 area
proc pad_fill {x y side} {
    rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + $side * 0.4}]
}

# ------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------
load vcm_gen -force
set device(switch)  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 0.15]
set device(inv_p)   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15]
set device(inv_n)   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15]
set device(divider) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $segment_l nx $columns]
load vcm_gen

proc place {kind x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $::device($kind) child 0 0 parent [um $x] [um $y]
}

place switch   $x_switch    $y_switch
place inv_p    $x_inverter  $y_inv_p
place inv_n    $x_inverter  $y_inv_n
place divider  $x_array     $y_array

# ------------------------------------------------------------
# Rails
# ------------------------------------------------------------
# vss runs along the lower edge on m1 and m2, over the array's guard ring
hline m1 0 $width $y_vss 0.5
hline m2 0 $width $y_vss 0.5
via_array via1 m1 m2 0.2 [expr {$y_vss - 0.13}] [expr {$x_mim - 0.5}] [expr {$y_vss + 0.13}]
set y_ring [expr {$y_array - 12.895}]
rect mcon [expr {$x_array - 12.4}] [expr {$y_ring - 0.085}] [expr {$x_array + 12.4}] [expr {$y_ring + 0.085}]

# ------------------------------------------------------------
# Enable inverter
# ------------------------------------------------------------
set x $x_inverter
set x_ring [expr {$x - 0.79}]

# n side: source and ring down to the rail
rect m1 [expr {$x - 0.875}] [expr {$y_inv_n - 0.1}] [expr {$x - 0.105}] [expr {$y_inv_n + 0.1}]
ties $x_ring [expr {$y_inv_n - 0.5}] [expr {$y_inv_n + 0.5}]
vline m1 $x_ring $y_vss [expr {$y_inv_n + 0.5}] 0.29
pad_fill $x [expr {$y_inv_n - 0.6}] -1

# p side: source and ring to the vdd track
rect m1 [expr {$x - 0.875}] [expr {$y_inv_p - 0.1}] [expr {$x - 0.105}] [expr {$y_inv_p + 0.1}]
ties $x_ring [expr {$y_inv_p - 0.5}] [expr {$y_inv_p + 0.5}]
hline m2 0 [expr {$x_ring + 0.14}] $y_vdd 0.5
via_array via1 m1 m2 [expr {$x_ring - 0.13}] [expr {$y_vdd - 0.3}] [expr {$x_ring + 0.13}] [expr {$y_vdd + 0.3}]
pad_fill $x [expr {$y_inv_p + 0.625}] 1

# gates joined between the rings, vcm_en from the left on m3
rect m1 [expr {$x - 0.145}] [expr {$y_inv_n + 0.37}] [expr {$x + 0.145}] [expr {$y_inv_p - 0.625}]
set x_enable [expr {$x - 0.55}]
hline m1 $x_enable $x $y_enable 0.29
via1 $x_enable $y_enable
hline m2 0.5 $x_enable $y_enable 0.3
via2 0.5 $y_enable
vline m3 0.5 $y_enable $y_vcm_en 0.5
hline m3 0 0.75 $y_vcm_en 0.5

# en_b: both drains up to the switch's lower gate pad
set x_drain [expr {$x + 0.22}]
via1 $x_drain $y_inv_n
via1 $x_drain $y_inv_p
set y_gate [expr {$y_switch - 2.435 + 0.085}]
vline m2 $x_drain $y_inv_n $y_gate 0.28
via1h $x_switch $y_gate
net_label en_b m2 $x_drain $y_enable

# ------------------------------------------------------------
# Series switch, n-well on vref
# ------------------------------------------------------------
set x $x_switch
set y $y_switch
rect m1 [expr {$x - 0.875}] [expr {$y - 0.1}] [expr {$x - 0.105}] [expr {$y + 0.1}]
ties [expr {$x - 0.79}] [expr {$y - 1.0}] [expr {$y + 1.0}]
pad_fill $x [expr {$y + 2.435}] 1

# vref down from its track to the source
set x_source [expr {$x - 0.22}]
via1 $x_source [expr {$y + 1.5}]
vline m2 $x_source [expr {$y + 1.5}] $y_vref 0.28
via2 $x_source $y_vref
hline m3 0 [expr {$x_source + 0.17}] $y_vref 0.5

# top: drain round the left of the array to the upper arm's first segment
set x_drain [expr {$x + 0.22}]
via1 $x_drain $y
hline m2 $x_drain $x_top $y 0.3
vline m2 $x_top [expr {$y_array - $level_end - 0.15}] [expr {$y + 0.15}] 0.3
net_label top m2 $x_top [expr {$y - 1.0}]

# ------------------------------------------------------------
# Divider array
# ------------------------------------------------------------
# Columns run D A B A B ... A B D from the left: the upper arm's segment k
# at column 2k - 1, the lower arm's segment k, counted from vcm, at column
# 2 (segments + 1 - k). Both arms snake from head to head on m2, the upper
# arm's links at one height on each head and the lower arm's at another, so
# that each passes over the other's heads. Both arms end on the lower heads.
proc column_x {k} { expr {$::x_array + ($k - ($::columns - 1) / 2.0) * $::pitch} }
proc upper {k} { expr {2 * $k - 1} }
proc lower {k} { expr {2 * ($::segments + 1 - $k)} }

proc link {first second edge level} {
    set y [expr {$::y_array + $edge * $level}]
    via1 [column_x $first] $y
    via1 [column_x $second] $y
    hline m2 [column_x $first] [column_x $second] $y 0.3
}

# a head tied to the guard ring in li
proc to_ring {k edge} {
    set x [column_x $k]
    rect li [expr {$x - 0.175}] [expr {$::y_array + $edge * 12.3}] \
            [expr {$x + 0.175}] [expr {$::y_array + $edge * 12.9}]
}

for {set k 1} {$k < $segments} {incr k} {
    set edge [expr {$k % 2 ? 1 : -1}]
    link [upper $k] [upper [expr {$k + 1}]] $edge $level_upper
    link [lower $k] [lower [expr {$k + 1}]] $edge $level_lower
}

# dummies and the lower arm's last head to vss
foreach edge {-1 1} {
    to_ring 0 $edge
    to_ring [expr {$columns - 1}] $edge
}
to_ring [lower $segments] -1

# top in at the upper arm's first head
set y_end [expr {$y_array - $level_end}]
via1 [column_x [upper 1]] $y_end
hline m2 [expr {$x_top - 0.15}] [column_x [upper 1]] $y_end 0.3

# vcm: both arms' last heads, then up on m3 right of the array
via1 [column_x [upper $segments]] $y_end
via1 [column_x [lower 1]] $y_end
hline m2 [column_x [upper $segments]] $x_vcm $y_end 0.3
via2 $x_vcm $y_end
vline m3 $x_vcm [expr {$y_end - 0.17}] [expr {$y_vcm + 0.25}] 0.5
hline m3 0 [expr {$x_vcm + 0.25}] $y_vcm 0.5

# ------------------------------------------------------------
# Decoupling MIMs
# ------------------------------------------------------------
# One m4 sheet over both top plates, on vcm, and one m3 sheet under both
# bottom plates, down to the vss rail. m4 bridging the two caps in narrow
# straps broke met4.5a.
set x_second [expr {$x_mim + $mim_side + $mim_gap}]
set x_plate_end [expr {$x_second + $mim_side + 0.34}]
rect m3 [expr {$x_mim - 0.34}] 0 $x_plate_end [expr {$y_mim + $mim_side + 0.34}]
foreach x1 [list $x_mim $x_second] {
    set x2 [expr {$x1 + $mim_side}]
    set y2 [expr {$y_mim + $mim_side}]
    rect mimcap $x1 $y_mim $x2 $y2
    rect mimcc [expr {$x1 + 0.16}] [expr {$y_mim + 0.16}] [expr {$x2 - 0.16}] [expr {$y2 - 0.16}]
}
rect m4 [expr {$x_mim - 0.14}] [expr {$y_mim - 0.14}] [expr {$x_plate_end - 0.2}] [expr {$y_vcm + 0.25}]
hline m4 [expr {$x_vcm - 0.25}] $x_mim $y_vcm 0.5
via_array via3 m3 m4 [expr {$x_vcm - 0.16}] [expr {$y_vcm - 0.9}] [expr {$x_vcm + 0.16}] [expr {$y_vcm + 0.16}]
via_array via2 m2 m3 $x_mim [expr {$y_vss - 0.14}] [expr {$x_plate_end - 0.5}] [expr {$y_vss + 0.14}]

# ------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------
port_pin vref    m3 0 [expr {$y_vref - 0.25}]   0.5 [expr {$y_vref + 0.25}]
port_pin vcm_en  m3 0 [expr {$y_vcm_en - 0.25}] 0.5 [expr {$y_vcm_en + 0.25}]
port_pin vcm     m3 0 [expr {$y_vcm - 0.25}]    0.5 [expr {$y_vcm + 0.25}]
port_pin vdd     m2 0 [expr {$y_vdd - 0.25}]    0.5 [expr {$y_vdd + 0.25}]
port_pin vss     m2 0 [expr {$y_vss - 0.25}]    0.5 [expr {$y_vss + 0.25}]

select top cell
gds write $out
puts "vcm_gen [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
