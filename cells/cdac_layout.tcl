# ------------------------------------------------------------
# cdac_layout.tcl  capacitor DAC layout, arrays and drivers
# ------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/cdac_layout.tcl
#
# Run from the project root; it writes build/cdac.gds (or $LAYOUT_GDS). The MOS
# devices come from the kit's generators, and everything else is painted as
# straight boxes. Each side is its own segmented common-centroid array, and the
# n side is the mirror image of the p side about a grounded met4 line.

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
# The unit pitch keeps every capm 1.34 um from met3 of another plate.
set pitch_x    3.7
set pitch_y    3.8
set side       16
set half       8
set x_p        5.8
set y_array    37.6
set slot_x0   -0.3
set slot_dx    0.42
set max_nets   6

set y_ring_b   [expr {$y_array - $pitch_y}]
set y_ring_t   [expr {$y_array + $side * $pitch_y}]
set x_ring     [expr {$x_p - $pitch_x}]
set x_centre   [expr {$x_p + ($side - 1) * $pitch_x + 2.85}]
set width      [expr {2 * $x_centre}]
set y_top      [expr {$y_ring_t + 4.1}]

# driver rows, links and rails
set y_n        5.6
set y_p        15.7
set y_link     9.0
set y_jog      24.57
set y_bus0     31.0
set bus_dy     0.6
set slice_dx   5.6
set device_dx  2.5
set rail_y     {vss 1.3 vcm_low 2.3 vdd 21.6 vref 22.6 vcm 23.6}

# ------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# x measured from x0 in direction d (+1 on the p side, -1 on the n side)
proc lrect {layer x0 d u1 y1 u2 y2} {
    rect $layer [expr {$x0 + $d * $u1}] $y1 [expr {$x0 + $d * $u2}] $y2
}

proc pin {text layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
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

# strap slots: the nets of each column in order, one met2 strap each
for {set c 0} {$c < $side} {incr c} {
    set found {}
    for {set r 0} {$r < $side} {incr r} { lappend found $net($r,$c) }
    set slots($c) [lsearch -all -inline -not -exact [lsort -dictionary -unique $found] empty]
    if {[llength $slots($c)] > $max_nets} { error "column $c carries more than $max_nets nets" }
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
# Unit capacitors
# ------------------------------------------------------------
# x0 is the capm edge nearer the trunk and d points away from it. The plate
# has a lip on its lower side that carries the via to the met2 strap.
proc unit {x0 d y slot} {
    lrect m3 $x0 $d -0.34 [expr {$y - 0.45}] 2.34 [expr {$y + 2.14}]
    lrect mimcap $x0 $d 0 $y 2 [expr {$y + 2}]
    lrect mimcc $x0 $d 0.16 [expr {$y + 0.16}] 1.84 [expr {$y + 1.84}]
    if {$slot ne ""} {
        set u [expr {$::slot_x0 + $::slot_dx * $slot}]
        lrect via2 $x0 $d $u [expr {$y - 0.40}] [expr {$u + 0.28}] [expr {$y - 0.12}]
    }
}

proc column_x {c d} {
    expr {$d > 0 ? $::x_p + $c * $::pitch_x : 2 * $::x_centre - $::x_p - $c * $::pitch_x}
}

proc slot_x {c d slot} {
    expr {[column_x $c $d] + $d * ($::slot_x0 + $::slot_dx * $slot + 0.14)}
}

proc bus_y {name} { expr {$::y_bus0 - $name * $::bus_dy} }

foreach {d side_name} {1 p -1 n} {
    for {set c 0} {$c < $side} {incr c} {
        set x0 [column_x $c $d]
        # a site that the table leaves empty holds no unit at all
        for {set r 0} {$r < $side} {incr r} {
            if {$net($r,$c) ne "empty"} {
                unit $x0 $d [expr {$y_array + $r * $pitch_y}] [lsearch -exact $slots($c) $net($r,$c)]
            }
        }

        # straps from the bus up to the highest unit of each net
        foreach name $slots($c) {
            set top 0
            for {set r 0} {$r < $side} {incr r} {
                if {$net($r,$c) eq $name} { set top [expr {$y_array + $r * $pitch_y - 0.07}] }
            }
            set x [slot_x $c $d [lsearch -exact $slots($c) $name]]
            set y [bus_y $name]
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] $top
            via1 $x $y
            lappend bus_x($side_name,$name) $x
        }
    }

    # top plates: a met4 line along each row, joined by the trunk, which
    # leaves the ring at the bottom and runs 2 um wide to the lower edge
    set trunk_x [column_x 0 $d]
    lrect m4 $trunk_x $d -1.45 [expr {$y_ring_b - 0.4}] -0.5 [expr {$y_ring_t - $pitch_y + 1.9}]
    lrect m4 $trunk_x $d -2.5 0 -0.5 [expr {$y_ring_b - 0.4}]
    for {set r 0} {$r < $side} {incr r} {
        set y [expr {$y_array + $r * $pitch_y}]
        lrect m4 $trunk_x $d -1.45 [expr {$y + 0.1}] [expr {($side - 1) * $pitch_x + 1.9}] [expr {$y + 1.9}]
    }
    pin top_$side_name m4 [expr {$trunk_x - $d * 1.5}] 0.3
}

# ------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------
# Dummy plates reach a met3 ring through short straps and their top plates
# form a met4 ring, both on vss, joined by vias at the corners.
set x_right [expr {$width - $x_ring}]
for {set c -1} {$c <= $side} {incr c} {
    set x0 [expr {$x_p + $c * $pitch_x}]
    foreach x [list $x0 [expr {$width - $x0 - 2}]] {
        unit $x 1 $y_ring_b ""
        unit $x 1 $y_ring_t ""
        rect m3 [expr {$x + 0.5}] [expr {$y_ring_b - 1.6}] [expr {$x + 1.5}] [expr {$y_ring_b - 0.45}]
        rect m3 [expr {$x + 0.5}] [expr {$y_ring_t + 2.14}] [expr {$x + 1.5}] [expr {$y_ring_t + 3.5}]
    }
}
for {set r 0} {$r < $side} {incr r} {
    set y [expr {$y_array + $r * $pitch_y}]
    unit $x_ring 1 $y ""
    unit [expr {$width - $x_ring - 2}] 1 $y ""
    rect m3 [expr {$x_ring - 1.5}] [expr {$y + 0.5}] [expr {$x_ring - 0.34}] [expr {$y + 1.5}]
    rect m3 [expr {$width - $x_ring + 1.5}] [expr {$y + 0.5}] [expr {$width - $x_ring + 0.34}] [expr {$y + 1.5}]
}
rect m3 0 [expr {$y_ring_b - 2.2}] $width [expr {$y_ring_b - 1.6}]
rect m3 0 [expr {$y_ring_t + 3.5}] $width $y_top
rect m3 0 [expr {[dict get $rail_y vss] - 0.3}] 0.6 $y_top
rect m3 [expr {$width - 0.6}] [expr {[dict get $rail_y vss] - 0.3}] $width $y_top

# the lower ring line is cut where the trunks leave
foreach {x1 x2} [list [expr {$x_ring + 0.1}] [expr {$x_p - 1.75}] \
                      [expr {$x_p - 0.2}] [expr {$width - $x_p + 0.2}] \
                      [expr {$width - $x_p + 1.75}] [expr {$width - $x_ring - 0.1}]] {
    rect m4 $x1 [expr {$y_ring_b + 0.1}] $x2 [expr {$y_ring_b + 1.9}]
}
rect m4 [expr {$x_ring + 0.1}] [expr {$y_ring_t + 0.1}] [expr {$width - $x_ring - 0.1}] [expr {$y_ring_t + 1.9}]
foreach x [list [expr {$x_ring + 0.1}] [expr {$width - $x_ring - 1.9}]] {
    rect m4 $x [expr {$y_ring_b + 0.1}] [expr {$x + 1.8}] $y_top
    rect via3 [expr {$x + 0.74}] [expr {$y_ring_t + 3.64}] [expr {$x + 1.06}] [expr {$y_ring_t + 3.96}]
}
rect m4 [expr {$x_centre - 0.3}] [expr {$y_ring_b + 0.1}] [expr {$x_centre + 0.3}] [expr {$y_ring_t + 1.9}]

# ------------------------------------------------------------
# Drivers
# ------------------------------------------------------------
# One slice a capacitor: the control inverter at a and the vref driver at b,
# where c9's nfet is the vcm gate on the vcm_low rail. Sources and tap rings reach
# met2 rails above and below the rows on met1, and each output rises on met3,
# then on met2 in a free gap between the strap slots to its bus.
proc rail {name} { dict get $::rail_y $name }

foreach name {vss vcm_low vdd vref vcm} {
    rect m2 0 [expr {[rail $name] - 0.3}] $width [expr {[rail $name] + 0.3}]
}
via2 0.3 [rail vss]
via2 [expr {$width - 0.3}] [rail vss]
rect m3 [expr {$x_centre - 0.17}] [expr {[rail vcm_low] - 0.17}] [expr {$x_centre + 0.17}] [expr {[rail vcm] + 0.17}]
via2 $x_centre [rail vcm_low]
via2 $x_centre [rail vcm]
rect nwell [expr {$x_p - 0.8}] [expr {$y_p - 5.1}] [expr {$width - $x_p + 0.8}] [expr {$y_p + 5.1}]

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

set gaps {}
foreach {d side_name} {1 p -1 n} {
    set used {}
    for {set k 0} {$k < 10} {incr k} {
        set a [expr {[column_x 0 $d] + $d * (1.0 + $k * $slice_dx)}]
        set b [expr {$a + $d * $device_dx}]
        lassign [lindex $driver_w $k] wn wp
        set control c$side_name$k
        set bottom b$side_name$k

        # control inverter
        nfet_at $a $d 0.42 inverter vss
        pfet_at $a $d 0.84 vdd
        gate_line $a 0.42 0.84
        drain_line $a $d
        rect m1 [expr {$a - 0.145}] 0 [expr {$a + 0.145}] [expr {$y_n - 0.21 - $pad_gap(nfet)}]
        pin $control m1 $a 0.2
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

        # output: met3 up from the pfet's drain, met2 up a gap to the bus
        set x_out [expr {$b + $d * 0.22}]
        via1 $x_out $y_p
        via2 $x_out $y_p
        set best ""
        for {set g 0} {$g < $side} {incr g} {
            set x_gap [expr {[column_x $g $d] + $d * 2.74}]
            if {[lsearch $used $g] < 0 && ($best eq "" || abs($x_gap - $x_out) < abs($best - $x_out))} {
                set best $x_gap
                set chosen $g
            }
        }
        lappend used $chosen
        rect m3 [expr {$x_out - 0.17}] [expr {$y_p - 0.17}] [expr {$x_out + 0.17}] [expr {$y_jog + 0.17}]
        rect m3 [expr {min($x_out, $best) - 0.17}] [expr {$y_jog - 0.17}] [expr {max($x_out, $best) + 0.17}] [expr {$y_jog + 0.17}]
        via2 $best $y_jog
        rect m2 [expr {$best - 0.14}] [expr {$y_jog - 0.19}] [expr {$best + 0.14}] [bus_y $k]
        via1 $best [bus_y $k]
        lappend bus_x($side_name,$k) $best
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
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    pin b$side_name$name m1 [expr {0.5 * ($x1 + $x2)}] $y
}

# ------------------------------------------------------------
# Supply labels and output
# ------------------------------------------------------------
pin vss  m2 [expr {$x_centre + 3}] [rail vss]
pin vcm  m2 [expr {$x_centre + 3}] [rail vcm]
pin vdd  m2 [expr {$x_centre + 3}] [rail vdd]
pin vref m2 [expr {$x_centre + 3}] [rail vref]

select top cell
gds write $out
puts "cdac [format %.2f $width] x [format %.2f $y_top] um"
quit -noprompt
