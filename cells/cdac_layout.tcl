# ------------------------------------------------------------
# cdac_layout.tcl  capacitor DAC layout, arrays and drivers
# ------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/cdac_layout.tcl
#
# Run from the project root; it writes build/cdac.gds (or $LAYOUT_GDS). The MOS
# devices come from the kit's generators, and everything else is painted as
# straight boxes. Each side is its own segmented common-centroid array, and the
# n side is the mirror image of the p side about the centre line, where both
# top plates leave the array and run down to the lower edge. A unit's weight
# follows the wiring that its bottom plate sees, so every unit is drawn alike.

# capacitor table and driver widths from the netlist generator
set table [exec python3 -c {
import sys
sys.path.insert(0, "cells")
from gen_cdac import UNITS, driver_size
for units in UNITS:
    print(units, *driver_size(units))
}]
set units [lmap {n wn wp} $table {set n}]
foreach {n wn wp} $table { lappend driver_w [list $wn $wp] }
set out   [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/cdac.gds"}]

# ------------------------------------------------------------
# Dimensions (um)
# ------------------------------------------------------------
# The unit pitch keeps every capm 1.34 um from met3 of another plate. Column 0
# is the one next to the centre line; the dummy column between the two sides
# lies between the trunks.
set pitch_x    3.7
set pitch_y    3.8
set side       16
set half       8
set x_ring     2.1
set inner      2.7
set y_array    37.6

# plate met3 beyond the capm
set plate_side 0.34
set plate_lo   0.45
set plate_hi   0.46

# strap slots across a column; the two outer ones hold grounded guards, which
# shield the straps inside from the row lines over the column gaps
set slot_u0   -0.26
set slot_dx    0.36
set slots_max  8
set strap_w    0.14

set x_centre   [expr {$x_ring + 2 + $inner + $side * $pitch_x}]
set width      [expr {2 * $x_centre}]
set y_ring_b   [expr {$y_array - $pitch_y}]
set y_ring_t   [expr {$y_array + $side * $pitch_y}]
set y_top      [expr {$y_ring_t + 4.1}]

# A row line only 0.6 um wide, over the middle of the capm, keeps most of
# its fringe on its own plate. The lines pass the last capm by as much at
# both ends.
set line_lo    0.7
set line_hi    1.3
set trunk_in   1.04
set trunk_out  1.34
set line_end   [expr {$inner - $trunk_in}]

# Grounded met4 runs beside a trunk only along the driver band, and 1.2 um
# off it, as every micron of it adds to the top-plate parasitic.
set shield_in  [expr {$trunk_out + 1.2}]
set shield_out [expr {$trunk_out + 1.5}]

# Row 0 has no row line beyond the gap under it, and column 0 gains the
# fringe of the trunk beside it. Their lines make up for both: 165 nm wider
# towards the lower dummies (row 15 65 nm towards the upper ones), and only
# 0.3 um wide from the trunk to just short of column 1, with a pad over
# column 0 just large enough for its contact.
set edge_lo    0.165
set edge_hi    0.065
set inner_w    0.3
set pad_w      0.4
set pad_l      0.5

# Each unit shields the straps under the row gap below it and the column gap
# beyond it with met2 on its own bottom plate. The row lines fringe onto
# these alike for every unit instead of onto ground. Column 0 keeps its
# shield back from the trunk.
set band_lo   -1.5
set band_hi   -0.60
set band_u1   -0.7
set band_u2    2.7
set band_in   -0.1
set skirt_u1   2.45
set skirt_u2   3.35

# driver rows, links and rails
set y_n        5.6
set y_p        15.7
set y_link     9.0
set y_bus0     31.0
set bus_dy     0.6
set slice_x0   3.7
set slice_dx   5.6
set device_dx  2.5
set x_vcm_tie  1.2
set rail_y     {vss 1.3 vcm_low 2.3 vdd 21.6 vref 22.6 vcm 23.6}

# ------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------
source [file join [file dirname [info script]] layout_procs.tcl]

# x measured from x0 in direction d (-1 on the p side, +1 on the n side)
proc lrect {layer x0 d u1 y1 u2 y2} {
    rect $layer [expr {$x0 + $d * $u1}] $y1 [expr {$x0 + $d * $u2}] $y2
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

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Magic writes as many cuts as a via box holds; its metals grow around it,
# less across a strap or a lip
set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
proc vias {kind x1 y1 x2 y2 {grow_x 0.06} {grow_y 0.06}} {
    foreach layer [dict get $::via_metals $kind] {
        rect $layer [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
    }
    rect $kind $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------
# Unit placement
# ------------------------------------------------------------
# An item {net mirror} sits on a cell (row, column) of the left half, and the
# cell (15 - row, 15 - column) gets its mirror net, so every capacitor has its
# centroid on the array's centre. Odd capacitors are paired as net and mirror.

proc items {parts} {
    set found {}
    set odd {}
    foreach {net n} $parts {
        for {set i 0} {$i < $n / 2} {incr i} { lappend found [list $net $net] }
        if {$n % 2} { lappend odd $net }
    }
    if {[llength $odd] % 2} { lappend odd empty }
    foreach {first second} $odd { lappend found [list $first $second] }
    return $found
}

set c5_a [expr {[lindex $units 5] / 2}]
set parts_a [list 0 [lindex $units 0] 1 [lindex $units 1] 2 [lindex $units 2] \
                  3 [lindex $units 3] 4 [lindex $units 4] 5 $c5_a]
set parts_b [list 5 [expr {[lindex $units 5] - $c5_a}]]
for {set k 6} {$k < 10} {incr k} { lappend parts_b $k [lindex $units $k] }
set items_a [items $parts_a]
set items_b [items $parts_b]
set taken [expr {[llength $items_a] + [llength $items_b]}]
if {$taken > $side * $half} { error "the table needs more than [expr {$side * $side}] units a side" }
for {} {$taken < $side * $half} {incr taken} { lappend items_a {empty empty} }

# group B on the two centre rows, filled column by column towards the centre
set b_columns [expr {([llength $items_b] + 1) / 2}]
set rows_b [list [expr {$half - 1}] $half]
set index 0
for {set c [expr {$half - $b_columns}]} {$c < $half} {incr c} {
    foreach r $rows_b {
        if {$index < [llength $items_b]} {
            set cell($r,$c) [lindex $items_b $index]
        } else {
            lappend items_a {empty empty}
        }
        incr index
    }
}

proc nets_in {c} {
    set found {}
    foreach key [array names ::cell *,$c] { lappend found {*}$::cell($key) }
    foreach {item n} [dict get $::share $c] { lappend found {*}$item }
    return [lsort -unique $found]
}

# group A: each capacitor but the largest is shared evenly over the columns,
# and its remainder goes first where its net already runs, then where the
# fewest nets run; the largest fills the rest
set preference {0 4 2 6 1 5 3 7}
set kinds {}
foreach item $items_a { dict incr kinds $item }
set kinds [lsort -stride 2 -index 1 -integer $kinds]
set share {}
for {set c 0} {$c < $half} {incr c} {
    dict set share $c {}
    set free($c) [expr {$side - [llength [array names cell *,$c]]}]
}
proc give {c item n} {
    if {$n <= 0} return
    if {$n > $::free($c)} { error "column $c has no room for $n units of $item" }
    set current [dict get $::share $c]
    dict incr current $item $n
    dict set ::share $c $current
    incr ::free($c) -$n
}
foreach {item n} [lrange $kinds 0 end-2] {
    for {set c 0} {$c < $half} {incr c} { give $c $item [expr {$n / $half}] }
    set ranked {}
    foreach c $preference {
        set present [expr {[lsearch -exact [nets_in $c] [lindex $item 0]] >= 0}]
        lappend ranked [list [expr {(1 - $present) * 100 + [llength [nets_in $c]] * 10 + [lsearch $preference $c]}] $c]
    }
    set rest [expr {$n % $half}]
    foreach pair [lsort -integer -index 0 $ranked] {
        set c [lindex $pair 1]
        if {$rest > 0 && $free($c) > 0} {
            give $c $item 1
            incr rest -1
        }
    }
    if {$rest} { error "no room for $item" }
}
set filler [lindex $kinds end-1]
for {set c 0} {$c < $half} {incr c} { give $c $filler $free($c) }

# within a column each item is spread evenly over the free rows
for {set c 0} {$c < $half} {incr c} {
    set rows {}
    for {set r 0} {$r < $side} {incr r} { if {![info exists cell($r,$c)]} { lappend rows $r } }
    set wanted {}
    foreach {item n} [dict get $share $c] {
        for {set i 0} {$i < $n} {incr i} {
            lappend wanted [list [expr {($i + 0.5) / $n}] $item]
        }
    }
    foreach r $rows entry [lsort -real -index 0 $wanted] { set cell($r,$c) [lindex $entry 1] }
}
for {set r 0} {$r < $side} {incr r} {
    for {set c 0} {$c < $half} {incr c} {
        set net($r,$c) [lindex $cell($r,$c) 0]
        set net([expr {$side - 1 - $r}],[expr {$side - 1 - $c}]) [lindex $cell($r,$c) 1]
    }
}

# strap slots: guard, nets in order, grounded fill, guard
for {set c 0} {$c < $side} {incr c} {
    set found {}
    for {set r 0} {$r < $side} {incr r} { lappend found $net($r,$c) }
    set slots($c) [concat vss [lsearch -all -inline -not -exact [lsort -dictionary -unique $found] empty]]
    if {[llength $slots($c)] > $slots_max - 1} { error "column $c carries more than [expr {$slots_max - 2}] nets" }
    while {[llength $slots($c)] < $slots_max} { lappend slots($c) vss }
}

# ------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------
load cdac -force
set sizes {nfet 0.42 nfet 0.84 pfet 0.84}
foreach pair $driver_w { lappend sizes nfet [lindex $pair 0] pfet [lindex $pair 1] }
foreach {kind w} $sizes {
    set key $kind,[format %g $w]
    if {![info exists device($key)]} {
        set device($key) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 w $w l 0.15]
    }
}
set device(nfet_lvt,0.84) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 0.84 l 0.35]
load cdac

# gate contact pad and tap ring, measured from the edge of the channel
set pad_gap(nfet)  0.16
set pad_gap(pfet)  0.205
set ring_gap(nfet) 0.785
set ring_gap(pfet) 0.83

proc place {kind w x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $::device($kind,[format %g $w]) child 0 0 parent [um $x] [um $y]
}

# ------------------------------------------------------------
# Unit capacitors and straps
# ------------------------------------------------------------
# x0 is the capm edge nearer the centre line and d points away from it.
proc row_y {r} { expr {$::y_array + $r * $::pitch_y} }

proc column_x {c d} { expr {$::x_centre + $d * ($::inner + $c * $::pitch_x)} }

proc slot_x {c d slot} { expr {[column_x $c $d] + $d * ($::slot_u0 + $::slot_dx * $slot)} }

proc bus_y {name} { expr {$::y_bus0 - $name * $::bus_dy} }

proc plate {x y} {
    rect m3 [expr {$x - $::plate_side}] [expr {$y - $::plate_lo}] \
            [expr {$x + 2 + $::plate_side}] [expr {$y + 2 + $::plate_hi}]
    rect mimcap $x $y [expr {$x + 2}] [expr {$y + 2}]
}

# capm contact under the row line, h tall and centred on the capm
proc unit {x0 d y h {length 1.68}} {
    set x [expr {$d < 0 ? $x0 - 2 : $x0}]
    set mid [expr {$y + 0.5 * ($::line_lo + $::line_hi)}]
    plate $x $y
    rect mimcc [expr {$x + 1 - $length / 2}] [expr {$mid - $h / 2}] \
               [expr {$x + 1 + $length / 2}] [expr {$mid + $h / 2}]
}

set y_strap_top [expr {[row_y [expr {$side - 1}]] - 0.06}]
foreach {d side_name} {-1 p 1 n} {
    for {set c 0} {$c < $side} {incr c} {
        set x0 [column_x $c $d]
        # units, stacked vias on the lower lip
        for {set r 0} {$r < $side} {incr r} {
            if {$c == 0} {
                unit $x0 $d [row_y $r] [expr {$pad_w - 0.08}] [expr {$pad_l - 0.12}]
            } else {
                unit $x0 $d [row_y $r] [expr {$line_hi - $line_lo - 0.12}]
            }
            set x [slot_x $c $d [lsearch -exact $slots($c) $net($r,$c)]]
            via1 $x [expr {[row_y $r] - 0.26}]
            via2 $x [expr {[row_y $r] - 0.26}]
        }

        # Every strap runs up to the top row, a grounded one from the ground
        # bar under the lower dummies. Grounded neighbours tie to the bar at
        # two heights, as two via arrays side by side would be too close on met1.
        foreach name $slots($c) slot [lsearch -all $slots($c) *] {
            set x [slot_x $c $d $slot]
            if {$name eq "vss"} {
                set y_low [expr {$y_ring_b - 2.1}]
                set y_tie [expr {$y_ring_b + ($slot % 2 ? 0.1 : -1.2)}]
                vias via1 [expr {$x - 0.13}] $y_tie [expr {$x + 0.13}] [expr {$y_tie + 0.78}] 0
            } else {
                set y_low [expr {[bus_y $name] - 0.2}]
                via1 $x [bus_y $name]
                lappend bus_x($side_name,$name) $x
            }
            rect m1 [expr {$x - $strap_w / 2}] $y_low [expr {$x + $strap_w / 2}] $y_strap_top
        }
    }
}

# ------------------------------------------------------------
# Unit shields and ground bars
# ------------------------------------------------------------
# Between two rows and between two columns no plate shields the straps from
# the row lines. A unit's shield joins its lip via pad; the part beyond the
# column stays 0.14 um clear of the next column's shield under the row gap.
foreach d {-1 1} {
    for {set c 0} {$c < $side} {incr c} {
        set x0 [column_x $c $d]
        set u1 [expr {$c == 0 ? $band_in : $band_u1}]
        for {set r 0} {$r < $side} {incr r} {
            set y [row_y $r]
            set x [slot_x $c $d [lsearch -exact $slots($c) $net($r,$c)]]
            set y_next [expr {$y + $pitch_y + $band_lo - 0.14}]
            lrect m2 $x0 $d $u1 [expr {$y + $band_lo}] $band_u2 [expr {$y + $band_hi}]
            rect m2 [expr {$x - 0.14}] [expr {$y + $band_hi - 0.02}] [expr {$x + 0.14}] [expr {$y - 0.3}]
            lrect m2 $x0 $d $skirt_u1 [expr {$y + $band_hi}] $band_u2 $y_next
            lrect m2 $x0 $d $band_u2 [expr {$y + $band_hi + 0.14}] $skirt_u2 $y_next
        }

        # ground bar for the grounded straps, tied to the met3 ring
        lrect m2 $x0 $d $band_u1 [expr {$y_ring_b - 2.15}] $band_u2 [expr {$y_ring_b + 1.8}]
        lrect via2 $x0 $d [expr {$band_u1 + 0.1}] [expr {$y_ring_b - 2.08}] \
                          [expr {$band_u2 - 0.1}] [expr {$y_ring_b - 1.72}]
    }
}

# ------------------------------------------------------------
# Top plates
# ------------------------------------------------------------
# row lines into the trunk, the trunk down to the lower edge
set x_line_out [expr {$inner + ($side - 1) * $pitch_x + 2 + $line_end}]
set x_split    [expr {$inner + $pitch_x - 0.15}]
set cut        [expr {0.5 * ($line_hi - $line_lo - $inner_w)}]
foreach d {-1 1} {
    for {set r 0} {$r < $side} {incr r} {
        set y [row_y $r]
        set lo [expr {$y + $line_lo - ($r == 0 ? $edge_lo : 0)}]
        set hi [expr {$y + $line_hi + ($r == $side - 1 ? $edge_hi : 0)}]
        set mid [expr {$y + 0.5 * ($line_lo + $line_hi)}]
        lrect m4 $x_centre $d $trunk_in [expr {$lo + $cut}] $x_split [expr {$hi - $cut}]
        lrect m4 $x_centre $d $x_split $lo $x_line_out $hi
        lrect m4 $x_centre $d [expr {$inner + 1 - $pad_l / 2}] [expr {$mid - $pad_w / 2}] \
                              [expr {$inner + 1 + $pad_l / 2}] [expr {$mid + $pad_w / 2}]
    }
    lrect m4 $x_centre $d $trunk_in 0 $trunk_out [expr {$y_ring_t - 0.5}]
}

# ------------------------------------------------------------
# Dummies and ring
# ------------------------------------------------------------
# capm contact clear of the row lines, lip via array under grounded met4
proc dummy {x y cu1 cu2 {lip ""}} {
    plate $x $y
    rect mimcc [expr {$x + $cu1}] [expr {$y + 0.16}] [expr {$x + $cu2}] [expr {$y + 1.84}]
    switch $lip {
        low  { vias via3 [expr {$x + $cu1}] [expr {$y - 0.42}] [expr {$x + $cu2}] [expr {$y - 0.1}] 0.06 0.03 }
        high { vias via3 [expr {$x + $cu1}] [expr {$y + 2.1}] [expr {$x + $cu2}] [expr {$y + 2.42}] 0.06 0.03 }
    }
}

# outer columns
set x_dummy_m4 [expr {$x_line_out + 0.3}]
foreach d {-1 1} {
    set x_mid [expr {$x_centre + $d * ($inner + $side * $pitch_x + 1)}]
    set reach [expr {$inner + $side * $pitch_x + 2 - $x_dummy_m4 - 0.08}]
    set contact [expr {$d < 0 ? [list 0.08 $reach] : [list [expr {2 - $reach}] 1.92]}]
    for {set r -1} {$r <= $side} {incr r} {
        set y [row_y $r]
        dummy [expr {$x_mid - 1}] $y {*}$contact low
        lrect m3 $x_mid $d 1.34 [expr {$y + 0.5}] [expr {$x_ring + 1}] [expr {$y + 1.5}]
    }
}

# lower and upper rows
foreach d {-1 1} {
    for {set c 0} {$c < $side} {incr c} {
        set x [expr {[column_x $c $d] + ($d < 0 ? -2 : 0)}]
        dummy $x $y_ring_b 0.16 1.84 low
        dummy $x $y_ring_t 0.16 1.84 high
        rect m3 [expr {$x + 0.5}] [expr {$y_ring_b - 1.6}] [expr {$x + 1.5}] [expr {$y_ring_b - $plate_lo}]
        rect m3 [expr {$x + 0.5}] [expr {$y_ring_t + 2 + $plate_hi}] [expr {$x + 1.5}] [expr {$y_ring_t + 3.5}]
    }
}

# The centre column sits on one met3 strip, only as wide as the capm needs,
# so that the trunks lie over as little ground as the rules allow.
rect m3 [expr {$x_centre - 1.14}] [expr {$y_ring_b - 1.6}] [expr {$x_centre + 1.14}] [expr {$y_ring_t + 3.5}]
for {set r -1} {$r <= $side} {incr r} {
    set y [row_y $r]
    rect mimcap [expr {$x_centre - 1}] $y [expr {$x_centre + 1}] [expr {$y + 2}]
    rect mimcc [expr {$x_centre - 0.16}] [expr {$y + 0.16}] [expr {$x_centre + 0.16}] [expr {$y + 1.84}]
}

# met3 ring
rect m3 0 [expr {$y_ring_b - 2.2}] $width [expr {$y_ring_b - 1.6}]
rect m3 0 [expr {$y_ring_t + 3.5}] $width $y_top
rect m3 0 [expr {[dict get $rail_y vss] - 0.3}] 0.6 $y_top
rect m3 [expr {$width - 0.6}] [expr {[dict get $rail_y vss] - 0.3}] $width $y_top

# Grounded met4 over the dummies and the centre line. Each piece stays under
# 3 um wide, so that the wide-metal spacing does not apply beside a top plate.
set y_low_m4 [expr {$y_ring_b - 0.5}]
set y_up_m4  [expr {$y_ring_t + 2.6}]
rect m4 0.9 [expr {$y_ring_t - 0.2}] [expr {$width - 0.9}] $y_up_m4
foreach d {-1 1} {
    lrect m4 $x_centre $d [expr {$x_centre - 0.9}] $y_low_m4 $x_dummy_m4 $y_up_m4
    lrect m4 $x_centre $d [expr {$x_centre - 0.9}] $y_low_m4 $shield_in [expr {$y_ring_b + 2.2}]
}
rect m4 [expr {$x_centre - 0.2}] [expr {[dict get $rail_y vss] - 0.3}] [expr {$x_centre + 0.2}] $y_up_m4

# centre line to the centre column
for {set r -1} {$r < $side} {incr r} {
    set y [row_y $r]
    vias via3 [expr {$x_centre - 0.16}] [expr {$y + 2.6}] [expr {$x_centre + 0.16}] [expr {$y + 3.5}] 0.02
}

# ------------------------------------------------------------
# Trunk shields below the array
# ------------------------------------------------------------
# Grounded met4 beside each trunk along the driver band, on met3 strips
# tied to the vss rail. Under the trunks lie only the quiet rails, so they
# get no met3 shield.
set y_vss    [expr {[dict get $rail_y vss] - 0.3}]
set y_vdd    [expr {[dict get $rail_y vdd] - 0.3}]
set x_shield [expr {0.5 * ($shield_in + $shield_out)}]
foreach d {-1 1} {
    lrect m4 $x_centre $d $shield_in $y_vss $shield_out $y_vdd
    lrect m3 $x_centre $d $shield_in $y_vss $shield_out $y_vdd
}
rect m3 [expr {$x_centre - 0.2}] $y_vss [expr {$x_centre + 0.2}] [expr {$y_ring_b - 1.6}]
for {set y 2.0} {$y < $y_vdd - 2.0} {set y [expr {$y + 3.0}]} {
    foreach x [list [expr {$x_centre - $x_shield}] $x_centre [expr {$x_centre + $x_shield}]] {
        vias via3 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$y + 2.0}] 0.02
    }
}

# ------------------------------------------------------------
# Drivers
# ------------------------------------------------------------
# One slice a capacitor, c0 next to the trunks: the control inverter at a and
# the vref driver at b, where c9's nfet is the vcm gate on the vcm_low rail.
# Sources and tap rings reach met2 rails above and below the rows on met1,
# and each output rises on met3 to its bus.
proc rail {name} { dict get $::rail_y $name }

foreach name {vss vcm_low vdd vref vcm} {
    rect m2 0 [expr {[rail $name] - 0.3}] $width [expr {[rail $name] + 0.3}]
}

# vss rail to the ring and the trunk shields
vias via2 0.16 [expr {[rail vss] - 0.44}] 0.44 [expr {[rail vss] + 0.44}]
vias via2 [expr {$width - 0.44}] [expr {[rail vss] - 0.44}] [expr {$width - 0.16}] [expr {[rail vss] + 0.44}]
foreach x [list [expr {$x_centre - $x_shield}] $x_centre [expr {$x_centre + $x_shield}]] {
    vias via2 [expr {$x - 0.4}] [expr {[rail vss] - 0.24}] [expr {$x + 0.4}] [expr {[rail vss] + 0.24}]
}

# vcm_low tied to vcm at both ends
foreach x [list $x_vcm_tie [expr {$width - $x_vcm_tie}]] {
    rect m3 [expr {$x - 0.17}] [expr {[rail vcm_low] - 0.17}] [expr {$x + 0.17}] [expr {[rail vcm] + 0.17}]
    via2 $x [rail vcm_low]
    via2 $x [rail vcm]
}

rect nwell 5.0 [expr {$y_p - 5.1}] [expr {$width - 5.0}] [expr {$y_p + 5.1}]

# source or tap line from a device towards its rail, on the left (-1) or right (+1)
proc riser {x d hand y_from y_to} {
    lrect m1 $x $d [expr {$hand * 0.32}] $y_from [expr {$hand * 0.6}] $y_to
}

proc tie {x d hand y} { mcon [expr {$x + $d * $hand * 0.46}] $y }

# a gate pad left unused is lengthened to the least met1 area
proc nfet_at {x d w name source {kind nfet}} {
    place $kind $w $x $::y_n
    if {$name ne "inverter"} {
        rect m1 [expr {$x - 0.145}] [expr {$::y_n - $w / 2.0 - 0.51}] [expr {$x + 0.145}] [expr {$::y_n - $w / 2.0 - 0.16}]
    }
    set ring [expr {$::y_n - $w / 2.0 - $::ring_gap(nfet)}]
    riser $x $d -1 $::y_n [expr {[rail $source] - 0.2}]
    via1 [expr {$x - $d * 0.46}] [rail $source]
    if {$source eq "vss"} {
        tie $x $d -1 $ring
    } else {
        riser $x $d 1 [expr {$ring + 0.2}] [expr {[rail vss] - 0.2}]
        tie $x $d 1 $ring
        via1 [expr {$x + $d * 0.46}] [rail vss]
    }
}

proc pfet_at {x d w source} {
    place pfet $w $x $::y_p
    rect m1 [expr {$x - 0.145}] [expr {$::y_p + $w / 2.0 + 0.205}] [expr {$x + 0.145}] [expr {$::y_p + $w / 2.0 + 0.555}]
    set ring [expr {$::y_p + $w / 2.0 + $::ring_gap(pfet)}]
    riser $x $d -1 $::y_p [expr {[rail $source] + 0.2}]
    via1 [expr {$x - $d * 0.46}] [rail $source]
    if {$source eq "vdd"} {
        tie $x $d -1 $ring
    } else {
        riser $x $d 1 [expr {$ring - 0.2}] [expr {[rail vdd] + 0.2}]
        tie $x $d 1 $ring
        via1 [expr {$x + $d * 0.46}] [rail vdd]
    }
}

# gate line between the nfet's upper pad and the pfet's lower pad
proc gate_line {x wn wp} {
    rect m1 [expr {$x - 0.145}] [expr {$::y_n + $wn / 2.0 + $::pad_gap(nfet)}] \
            [expr {$x + 0.145}] [expr {$::y_p - $wp / 2.0 - $::pad_gap(pfet)}]
}

proc drain_line {x d} { riser $x $d 1 $::y_n $::y_p }

foreach {d side_name} {-1 p 1 n} {
    for {set k 0} {$k < 10} {incr k} {
        set a [expr {$x_centre + $d * ($slice_x0 + $k * $slice_dx)}]
        set b [expr {$a + $d * $device_dx}]
        lassign [lindex $driver_w $k] wn wp
        set control c$side_name$k

        # control inverter
        nfet_at $a $d 0.42 inverter vss
        pfet_at $a $d 0.84 vdd
        gate_line $a 0.42 0.84
        drain_line $a $d
        rect m1 [expr {$a - 0.145}] 0 [expr {$a + 0.145}] [expr {$y_n - 0.21 - $pad_gap(nfet)}]
        port_pin $control m1 [expr {$a - 0.145}] 0 [expr {$a + 0.145}] 0.3
        rect m1 [expr {$a + $d * 0.32}] [expr {$y_link - 0.14}] [expr {$b + $d * 0.145}] [expr {$y_link + 0.14}]

        # vref driver, and for c9 the vcm gate, an lvt nfet
        if {$k < 9} {
            nfet_at $b $d $wn driver vss
        } else {
            set wn 0.84
            nfet_at $b $d $wn driver vcm_low nfet_lvt
        }
        pfet_at $b $d $wp vref
        gate_line $b $wn $wp
        drain_line $b $d

        # output: met3 up from the pfet's drain to its bus
        set x_out [expr {$b + $d * 0.22}]
        via1 $x_out $y_p
        via2 $x_out $y_p
        rect m3 [expr {$x_out - 0.17}] [expr {$y_p - 0.17}] [expr {$x_out + 0.17}] [expr {[bus_y $k] + 0.17}]
        via2 $x_out [bus_y $k]
        lappend bus_x($side_name,$k) $x_out
    }
}

# ------------------------------------------------------------
# Bottom-plate buses
# ------------------------------------------------------------
foreach key [array names bus_x] {
    lassign [split $key ,] side_name name
    set xs [lsort -real $bus_x($key)]
    set y [bus_y $name]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    net_label b$side_name$name m2 [expr {0.5 * ($x1 + $x2)}] $y
}

# ------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------
# supplies at the left end of each rail, where the core feeds them
foreach d {-1 1} name {top_p top_n} {
    set x1 [expr {$x_centre + $d * $trunk_in}]
    set x2 [expr {$x_centre + $d * $trunk_out}]
    port_pin $name m4 [expr {min($x1, $x2)}] 0 [expr {max($x1, $x2)}] 0.5
}
foreach name {vss vcm vdd vref} {
    port_pin $name m2 0 [expr {[rail $name] - 0.3}] 0.5 [expr {[rail $name] + 0.3}]
}

select top cell
gds write $out
puts "cdac [format %.2f $width] x [format %.2f $y_top] um"
quit -noprompt
