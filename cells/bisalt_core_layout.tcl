# ------------------------------------------------------------
# bisalt_core_layout.tcl  analog core assembled from its leaves
# ------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/bisalt_core_layout.tcl
#
# Run from the project root; it writes build/bisalt_core.gds (or $LAYOUT_GDS).
# The leaves are placed as their GDS in build/ holds them, and their sizes
# and pins are read from their labels, so the assembly follows a redrawn
# leaf. The kit cells come from the kit's views, and every wire is a
# straight box between known pins.

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/bisalt_core.gds"}]

# ------------------------------------------------------------
# Dimensions (um)
# ------------------------------------------------------------
# side columns from the outer edge inwards, as net and width
set left_column  {vss 1.6 vdd 1.6 vcm_en_a 0.4 vcm 0.6 vref 0.6 vinp 0.6}
set right_column {vss 1.6 vdd 1.6 vinn 0.6}
set column_gap   0.5
set column_clear 1.4

# kit cell row along the lower edge
set site         0.46
set y_row        0.6
set tap_every    20

# channel between the row and the band
set y_link       4.3
set y_sw         5.1
set y_sw_b       5.9
set y_band       7.0

# band: the switches' risers, then the control tracks, left of the p switch
set x_sw_riser   1.3
set x_sw_b_riser 0.6
set x_vin_via    0.4
set track_clear  2.0
set below_switch 0.6

# control crossings above the band
set jog_first    0.65
set jog_pitch    0.5
set jog_w        0.26
set dac_clear    0.5

# top-plate routes: met4 line with grounded met4 walls beside it and a
# grounded met2 plane below it
set route_w      0.4
set wall_gap     1.2
set exit_gap     0.6
set wall_w       0.5
set exit_clear   0.45
set plane_clear  0.3
set gap          [expr {$route_w + 2 * ($wall_gap + $wall_w)}]

# vcm_gen above the DAC, and the upper edge
set vcm_gap      1.5
set vcm_height   35
set top_clear    1.0

# ------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------
source [file join [file dirname [info script]] layout_procs.tcl]

proc unpaint {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    erase $layer
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.2}] [expr {$x + 0.185}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# via arrays over a box, from one metal up to another
proc stack {from to x1 y1 x2 y2} {
    for {set m $from} {$m <= $to} {incr m} { rect m$m $x1 $y1 $x2 $y2 }
    for {set m $from} {$m < $to} {incr m} {
        rect via$m [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# ------------------------------------------------------------
# Leaves and their pins
# ------------------------------------------------------------
# Each leaf's GDS is written out again as it was read (readonly), and a
# device cell that two leaves share by name is read once.
gds readonly true
gds noduplicates true
set unit [expr {round([cif scale out] * 1e6) / 1e6}]
foreach leaf {cdac comparator sample_switch vcm_gen} {
    set present($leaf) [file exists build/$leaf.gds]
    if {$present($leaf)} { gds read build/$leaf.gds }
}
if {!$present(cdac) || !$present(comparator) || !$present(sample_switch)} {
    error "the core needs build/cdac.gds, build/comparator.gds and build/sample_switch.gds"
}

# size and pins (x, y, layer), measured from the leaf's lower left corner
proc measure {leaf names} {
    load $leaf
    select top cell
    lassign [box values] x1 y1 x2 y2
    set ::size($leaf) [list [expr {($x2 - $x1) * $::unit}] [expr {($y2 - $y1) * $::unit}]]
    foreach name $names {
        select top cell
        findlabel $name
        lassign [box values] a1 b1 a2 b2
        select clear
        select area label
        if {[lsearch -exact [setlabel text] $name] < 0} { error "$leaf has no label $name" }
        set ::leaf_pin($leaf,$name) [list [expr {(0.5 * ($a1 + $a2) - $x1) * $::unit}] \
                                    [expr {(0.5 * ($b1 + $b2) - $y1) * $::unit}] [lindex [setlabel layer] 0]]
        select clear
    }
}

set controls {}
for {set k 0} {$k < 10} {incr k} { lappend controls cp$k cn$k }
measure cdac        [concat top_p top_n $controls vref vcm vdd vss]
measure comparator  {inp inn clkc outp outn vdd vss}
measure sample_switch {vin vout sw sw_b vdd vss}
if {$present(vcm_gen)} {
    measure vcm_gen {vref vcm_en vcm vdd vss}
    set vcm_height [lindex $size(vcm_gen) 1]
}

proc width {leaf} { lindex $::size($leaf) 0 }
proc height {leaf} { lindex $::size($leaf) 1 }
proc pin_x {leaf name} { lindex $::leaf_pin($leaf,$name) 0 }
proc pin_y {leaf name} { lindex $::leaf_pin($leaf,$name) 1 }
proc pin_layer {leaf name} { lindex $::leaf_pin($leaf,$name) 2 }

# ------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------
# The DAC's centre line is the core's, on a half site, so that the row's
# sites are mirror images about it.
set column_w 0
foreach {net w} $left_column { set column_w [expr {$column_w + $w + $column_gap}] }
set dac_w     [width cdac]
set half_site [expr {$site / 2.0}]
set x_c       [expr {ceil(($column_w + $column_clear + $dac_w / 2.0) / $half_site) * $half_site}]
set x_dac     [expr {$x_c - $dac_w / 2.0}]
set core_w    [expr {2 * $x_c}]

# column lines, the right ones measured from the right edge
set x 0
foreach {net w} $left_column {
    set line(left,$net) [list [expr {$x + $w / 2.0}] $w]
    set x [expr {$x + $w + $column_gap}]
}
set x 0
foreach {net w} $right_column {
    set line(right,$net) [list [expr {$core_w - $x - $w / 2.0}] $w]
    set x [expr {$x + $w + $column_gap}]
}
proc line_x {side net} { lindex $::line($side,$net) 0 }
proc line_edges {side net} {
    lassign $::line($side,$net) x w
    list [expr {$x - $w / 2.0}] [expr {$x + $w / 2.0}]
}

# band: the comparator on the centre line, a switch each side with vout
# inwards and its upper edge level with the comparator's
set cmp_w     [width comparator]
set cmp_h     [height comparator]
set sw_w      [width sample_switch]
set sw_h      [height sample_switch]
set x_cmp     [expr {$x_c - $cmp_w / 2.0}]
set y_cmp_top [expr {$y_band + $cmp_h}]
set x_ps      [expr {$x_cmp - $gap - $sw_w}]
set x_ns      [expr {2 * $x_c - $x_ps}]
set y_ss      [expr {$y_cmp_top - $sw_h}]
set x_gap     [expr {$x_cmp - $gap / 2.0}]
set track_max [expr {$x_ps - $track_clear}]
set track_min [expr {$x_ns + $track_clear}]

# A control pin beyond the tracks' reach crosses above the band at its own
# level, and the pin nearest the centre crosses lowest.
foreach side {p n} d {1 -1} {
    set jogged($side) {}
    set straight($side) {}
    set limit [expr {$d > 0 ? $track_max : $track_min}]
    for {set k 0} {$k < 10} {incr k} {
        set x [expr {$x_dac + [pin_x cdac c$side$k]}]
        if {$d * $x > $d * $limit} {
            lappend jogged($side) [list $k $x]
        } else {
            lappend straight($side) [list $k $x]
        }
    }
    set jogged($side) [lsort -real -index 1 [expr {$d > 0 ? "-decreasing" : "-increasing"}] $jogged($side)]
}
set levels [expr {max([llength $jogged(p)], [llength $jogged(n)])}]
set y_land [expr {$y_cmp_top + $jog_first + $levels * $jog_pitch}]

# the route's run clears the comparator, and its walls the DAC's edge
set y_run [expr {$y_cmp_top + $plane_clear + $wall_w + $wall_gap + $route_w / 2.0}]
set y_dac [expr {max($y_land + $dac_clear, $y_run + $route_w / 2.0 + $wall_gap + $wall_w + $exit_clear)}]
set y_vcm [expr {$y_dac + [height cdac] + $vcm_gap}]
set x_vcm $x_dac
set core_h [expr {$y_vcm + $vcm_height + $top_clear}]

# ------------------------------------------------------------
# Leaves
# ------------------------------------------------------------
load bisalt_core -force

proc place {leaf x y {orientation 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $leaf $orientation child 0 0 parent [um $x] [um $y]
}

place cdac          $x_dac $y_dac
place comparator    $x_cmp $y_band
place sample_switch $x_ps  $y_ss
place sample_switch $x_ns  $y_ss h
if {$present(vcm_gen)} { place vcm_gen $x_vcm $y_vcm }

# pins in the core's coordinates; the n switch is mirrored
proc dac_pin {name} { list [expr {$::x_dac + [pin_x cdac $name]}] [expr {$::y_dac + [pin_y cdac $name]}] }
proc cmp_pin {name} { list [expr {$::x_cmp + [pin_x comparator $name]}] [expr {$::y_band + [pin_y comparator $name]}] }
proc vcm_pin {name} { list [expr {$::x_vcm + [pin_x vcm_gen $name]}] [expr {$::y_vcm + [pin_y vcm_gen $name]}] }
proc switch_pin {side name} {
    set x [pin_x sample_switch $name]
    set y [expr {$::y_ss + [pin_y sample_switch $name]}]
    if {$side eq "p"} { return [list [expr {$::x_ps + $x}] $y] }
    return [list [expr {$::x_ns - $x}] $y]
}

# ------------------------------------------------------------
# Kit cell row
# ------------------------------------------------------------
# Each cell takes the free sites nearest its wanted place. Taps and fill
# close the row, so its rails and wells run unbroken; a site is left free at
# each end, where the wells overhang their cells.
set sites [expr {int(round($core_w / $site)) - 1}]
array set cell_sites {buf_1 3 buf_2 4 inv_2 3 inv_4 5 tapvpwrvgnd_1 1 fill_1 1 fill_2 2 fill_4 4 fill_8 8}
array set pin_offset {
    buf_1,A  {0.23  1.19}
    buf_1,X  {1.14  1.87}
    buf_2,A  {0.23  1.19}
    buf_2,X  {1.145 1.87}
    inv_2,A  {0.23  1.19}
    inv_2,Y  {0.69  1.19}
    inv_4,A  {0.23  1.19}
    inv_4,Y  {2.07  1.19}
}
set row {}

proc is_free {first count} {
    if {$first < 1 || $first + $count > $::sites} { return 0 }
    for {set i $first} {$i < $first + $count} {incr i} {
        if {[info exists ::taken($i)]} { return 0 }
    }
    return 1
}

proc occupy {name kind first} {
    for {set i $first} {$i < $first + $::cell_sites($kind)} {incr i} { set ::taken($i) $name }
    lappend ::row [list $name $kind $first]
    set ::cell_at($name) [list $kind $first]
}

# a cell whose pin (or origin, as -) should fall at x; a step of -1 or 1
# searches one way only
proc put {name kind pin x {step 0}} {
    set dx [expr {$pin eq "-" ? 0 : [lindex $::pin_offset($kind,$pin) 0]}]
    set wanted [expr {int(round(($x - $dx) / $::site))}]
    set count $::cell_sites($kind)
    for {set d 0} {$d < $::sites} {incr d} {
        set tries [expr {$step == 0 ? [list [expr {$wanted - $d}] [expr {$wanted + $d}]] : [list [expr {$wanted + $step * $d}]]}]
        foreach i $tries {
            if {[is_free $i $count]} {
                occupy $name $kind $i
                return
            }
        }
    }
    error "no room in the row for $name"
}

proc pin_of {name pin} {
    lassign $::cell_at($name) kind first
    lassign $::pin_offset($kind,$pin) dx dy
    list [expr {$first * $::site + $dx}] [expr {$::y_row + $dy}]
}

# comparator's clock and output buffers below its pins, the switch
# drivers to their left, the enable buffer below its column line
lassign [cmp_pin clkc] x_clkc
lassign [cmp_pin outp] x_outp
lassign [cmp_pin outn] x_outn
put clk_drive buf_2 X $x_clkc
put out_p     buf_1 A $x_outp
put out_n     buf_1 A $x_outn
set first [expr {[lindex $cell_at(out_n) 1] - 1 - 2 * $cell_sites(inv_4) - $cell_sites(inv_2)}]
if {![is_free $first [expr {2 * $cell_sites(inv_4) + $cell_sites(inv_2)}]]} { error "no room for the switch drivers" }
occupy sw_drive_a inv_2 $first
occupy sw_drive   inv_4 [expr {$first + $cell_sites(inv_2)}]
occupy sw_drive_b inv_4 [expr {$first + $cell_sites(inv_2) + $cell_sites(inv_4)}]
put en_drive buf_1 X [line_x left vcm_en_a]

# DAC control buffers: straight ones below their pins, crossing ones as
# near the band as the row allows, in the order of their pins
foreach side {p n} d {1 -1} {
    foreach entry $straight($side) {
        lassign $entry k x
        put ctl_$side$k buf_1 X $x
    }
    set limit [expr {$d > 0 ? $track_max : $track_min}]
    foreach entry $jogged($side) {
        lassign $entry k x
        put ctl_$side$k buf_1 X $limit [expr {-$d}]
        set limit [expr {[lindex [pin_of ctl_$side$k X] 0] - $d * $site}]
    }
}

# taps, then fill
for {set i 1} {$i < $sites} {incr i $tap_every} {
    put tap$i tapvpwrvgnd_1 - [expr {$i * $site}]
}
set fill 0
for {set i 1} {$i < $sites} {} {
    if {[info exists taken($i)]} {
        incr i
        continue
    }
    foreach kind {fill_8 fill_4 fill_2 fill_1} {
        if {[is_free $i $cell_sites($kind)]} {
            occupy fill[incr fill] $kind $i
            break
        }
    }
}
foreach entry $row {
    lassign $entry name kind first
    place sky130_fd_sc_hd__$kind [expr {$first * $site}] $y_row
}

# a pin reached on met2 through a contact and a via
proc pin_via {name pin} {
    lassign [pin_of $name $pin] x y
    mcon $x $y
    via1 $x $y
    return [list $x $y]
}

# a pin brought to a port on the lower edge
proc to_edge {name pin port} {
    lassign [pin_via $name $pin] x y
    vline m2 $x 0 $y 0.28
    port_pin $port m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 0.3
}

# ------------------------------------------------------------
# Row wiring
# ------------------------------------------------------------
# switch drivers chained on met1: sample, sample_b, sw, sw_b
to_edge sw_drive_a A sample
foreach {from to} {sw_drive_a sw_drive sw_drive sw_drive_b} {
    lassign [pin_of $from Y] x1 y
    lassign [pin_of $to A] x2
    mcon $x1 $y
    mcon $x2 $y
    hline m1 [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] $y 0.23
}
foreach {name y_line} [list sw_drive $y_sw sw_drive_b $y_sw_b] {
    lassign [pin_via $name Y] x y
    vline m2 $x $y $y_line 0.28
    via2 $x $y_line
}

# comparator clock and outputs, each through a met1 jog in the channel
foreach {pin name cell_pin} {clkc clk_drive X outp out_p A outn out_n A} {
    lassign [cmp_pin $pin] x_pin y_pin
    lassign [pin_via $name $cell_pin] x y
    vline m2 $x_pin $y_link [expr {$y_pin + 0.3}] 0.28
    via1 $x_pin $y_link
    hline m1 [expr {min($x, $x_pin) - 0.145}] [expr {max($x, $x_pin) + 0.145}] $y_link 0.29
    via1 $x $y_link
    vline m2 $x $y $y_link 0.28
}
to_edge clk_drive A clkc
to_edge out_p X outp
to_edge out_n X outn

# enable: vcm_en from the edge, vcm_en_a up its column line
to_edge en_drive A vcm_en
lassign [pin_via en_drive X] x y_en
via2 $x $y_en

# ------------------------------------------------------------
# Switch controls and inputs
# ------------------------------------------------------------
# sw runs lower and further out than sw_b, so sw_b's met3 riser never
# meets it
foreach side {p n} d {1 -1} {
    set x_edge [expr {$side eq "p" ? $x_ps : $x_ns}]
    lassign [switch_pin $side sw] x y_pin_sw
    lassign [switch_pin $side sw_b] x y_pin_sw_b
    set x_a [expr {$x_edge - $d * $x_sw_riser}]
    set x_b [expr {$x_edge - $d * $x_sw_b_riser}]
    set x_end($side,sw) $x_a
    set x_end($side,sw_b) $x_b
    via2 $x_a $y_sw
    vline m2 $x_a $y_sw $y_pin_sw 0.28
    hline m2 $x_a [expr {$x_edge + $d * 0.2}] $y_pin_sw 0.3
    vline m3 $x_b $y_sw_b $y_pin_sw_b 0.34
    via2 $x_b $y_pin_sw_b
    hline m2 $x_b [expr {$x_edge + $d * 0.2}] $y_pin_sw_b 0.3

    # input from its column line on met3
    set column [expr {$d > 0 ? "left" : "right"}]
    set net [expr {$d > 0 ? "vinp" : "vinn"}]
    lassign [switch_pin $side vin] x y
    set x_via [expr {$x_edge - $d * $x_vin_via}]
    hline m3 [line_x $column $net] [expr {$x_via + $d * 0.17}] $y 0.4
    via2 $x_via $y
    hline m2 $x_via [expr {$x_edge + $d * 0.2}] $y 0.3
    set y_end($net) $y
}
hline m3 [expr {$x_end(p,sw) - 0.17}] [expr {$x_end(n,sw) + 0.17}] $y_sw 0.34
hline m3 [expr {$x_end(p,sw_b) - 0.17}] [expr {$x_end(n,sw_b) + 0.17}] $y_sw_b 0.34

# ------------------------------------------------------------
# DAC controls
# ------------------------------------------------------------
# Each buffer output rises on met2 to its level, crosses on met1 to below
# its pin and rises on met1 into it. Levels fall towards the centre, so no
# rise meets another control's crossing.
proc control {name x_pin y_level} {
    lassign [pin_via $name X] x y
    vline m2 $x $y $y_level 0.28
    via1 $x $y_level
    hline m1 [expr {min($x, $x_pin) - 0.145}] [expr {max($x, $x_pin) + 0.145}] $y_level $::jog_w
    vline m1 $x_pin [expr {$y_level - $::jog_w / 2.0}] [expr {$::y_dac + 0.15}] 0.29
}

foreach side {p n} {
    foreach entry $straight($side) {
        lassign $entry k x
        control ctl_$side$k $x $y_land
        to_edge ctl_$side$k A c$side$k
    }
    set level 0
    foreach entry $jogged($side) {
        lassign $entry k x
        control ctl_$side$k $x [expr {$y_cmp_top + $jog_first + $level * $jog_pitch}]
        to_edge ctl_$side$k A c$side$k
        incr level
    }
}

# ------------------------------------------------------------
# Top-plate routes
# ------------------------------------------------------------
# Each route drops from its DAC exit to a run above the comparator, which
# feeds the comparator's input and turns down the gap to the switch's
# vout. The n route is the mirror image of the p route.
lassign [dac_pin top_p] x_exit
lassign [cmp_pin inp] x_inp
lassign [switch_pin p vout] x_vout y_vout
if {abs($x_exit - $x_c) > $cmp_w / 2.0} {
    error "top_p leaves the DAC [format %.2f [expr {$x_c - $x_exit}]] um from its centre line"
}
# Each piece carries its walls' gaps (left, below, right, above): the exit
# keeps the DAC's own 0.6 um beside its trunk, and the run ends there alike.
set half [expr {$route_w / 2.0}]
set route(p) [list \
    [list [expr {$x_exit - $half}] $y_run [expr {$x_exit + $half}] [expr {$y_dac + 0.1}] \
          $exit_gap $wall_gap $exit_gap $exit_gap] \
    [list [expr {$x_gap - $half}] [expr {$y_run - $half}] [expr {max($x_exit, $x_inp) + $half}] [expr {$y_run + $half}] \
          $wall_gap $wall_gap $exit_gap $wall_gap] \
    [list [expr {$x_inp - $half}] [expr {$y_cmp_top + 0.4}] [expr {$x_inp + $half}] $y_run \
          $wall_gap $exit_gap $wall_gap $wall_gap] \
    [list [expr {$x_gap - $half}] $y_vout [expr {$x_gap + $half}] [expr {$y_run + $half}] \
          $wall_gap $exit_gap $wall_gap $wall_gap]]
set route(n) {}
foreach r $route(p) {
    lassign $r x1 y1 x2 y2 left below right above
    lappend route(n) [list [expr {2 * $x_c - $x2}] $y1 [expr {2 * $x_c - $x1}] $y2 $right $below $left $above]
}
set routes [concat $route(p) $route(n)]

proc grow {r {extra 0}} {
    lassign $r x1 y1 x2 y2 left below right above
    list [expr {$x1 - $left - $extra}] [expr {$y1 - $below - $extra}] \
         [expr {$x2 + $right + $extra}] [expr {$y2 + $above + $extra}]
}

# walls: the routes grown by their gaps and the wall, less the routes grown
# by their gaps, kept off the comparator and the DAC's edge
set outer [expr {$wall_gap + $wall_w}]
foreach r $routes { rect m4 {*}[grow $r $wall_w] }
foreach r $routes { unpaint m4 {*}[grow $r] }
unpaint m4 $x_cmp [expr {$y_cmp_top - $outer}] [expr {$x_cmp + $cmp_w}] [expr {$y_cmp_top + 0.1}]
unpaint m4 [expr {$x_gap - $outer}] [expr {$y_dac - $exit_clear}] [expr {2 * $x_c - $x_gap + $outer}] [expr {$y_dac + 2 * $outer}]

# between the two exits the walls meet in one block, tied down at its foot
set x_block [expr {$x_c - 10}]
foreach r $route(p) { set x_block [expr {max($x_block, [lindex [grow $r] 2])}] }
set block_w [expr {2 * ($x_c - $x_block)}]
if {$block_w < 0.5} { error "the top-plate exits leave [format %.2f $block_w] um for the wall between them" }
set y_foot [expr {$y_run - $half - $wall_gap - $wall_w}]
rect m4 $x_block $y_foot [expr {2 * $x_c - $x_block}] [expr {$y_dac - $exit_clear}]
stack 2 4 [expr {$x_c - 0.25}] $y_foot [expr {$x_c + 0.25}] [expr {$y_foot + $wall_w}]
foreach r $routes { rect m4 {*}[lrange $r 0 3] }

# The upper wall runs on to the vss straps over the switches and the
# tracks, which ties the walls and the plane to ground.
set y_bus [expr {$y_run + $half + $wall_gap + $wall_w / 2.0}]
lassign [line_edges left vss] x1 x2
hline m4 $x1 $x_gap $y_bus $wall_w
stack 3 4 $x1 [expr {$y_bus - $wall_w / 2.0}] $x2 [expr {$y_bus + $wall_w / 2.0}]
lassign [line_edges right vss] x1 x2
hline m4 [expr {2 * $x_c - $x_gap}] $x2 $y_bus $wall_w
stack 3 4 $x1 [expr {$y_bus - $wall_w / 2.0}] $x2 [expr {$y_bus + $wall_w / 2.0}]

# plane: above the comparator and switches, and down the gaps to just
# above the vout joins
set x1 [expr {$x_gap - $gap / 2.0 + 0.1}]
set x2 [expr {2 * $x_c - $x1}]
rect m2 $x1 [expr {$y_cmp_top + $plane_clear}] $x2 [expr {$y_dac - $exit_clear}]
foreach x [list $x_gap [expr {2 * $x_c - $x_gap}]] {
    rect m2 [expr {$x - $gap / 2.0 + 0.1}] [expr {$y_vout + 0.6}] [expr {$x + $gap / 2.0 - 0.1}] [expr {$y_cmp_top + $plane_clear + 0.1}]
}

# walls to the plane: via arrays on the gaps' walls beside the comparator,
# away from the switches' MIMs, and on the lower wall above the comparator
foreach d {1 -1} {
    set x [expr {$x_c - $d * ($x_c - $x_gap - $half - $wall_gap - $wall_w / 2.0)}]
    foreach y [list [expr {$y_vout + 1.0}] [expr {$y_cmp_top - 1.0}]] {
        stack 2 4 [expr {$x - $wall_w / 2.0}] [expr {$y - 0.6}] [expr {$x + $wall_w / 2.0}] [expr {$y + 0.6}]
    }
    set x [expr {$x_c - $d * ($x_c - $x_cmp - 1.0)}]
    set y [expr {$y_run - $half - $wall_gap - $wall_w / 2.0}]
    stack 2 4 [expr {$x - 0.6}] [expr {$y - $wall_w / 2.0}] [expr {$x + 0.6}] [expr {$y + $wall_w / 2.0}]
}

# comparator inputs: met3 from the pin up to the route, as wide as the
# pin's wire inside the comparator
foreach name {inp inn} {
    lassign [cmp_pin $name] x
    vline m3 $x [expr {$y_cmp_top - 0.3}] $y_cmp_top 0.3
    vline m3 $x $y_cmp_top [expr {$y_cmp_top + 0.65}] 0.4
    via3 $x [expr {$y_cmp_top + 0.4}]
}

# switch outputs: via stack at the foot of the gap run, met2 into vout
foreach side {p n} d {1 -1} {
    lassign [switch_pin $side vout] x_pin y
    set x [expr {$side eq "p" ? $x_gap : 2 * $x_c - $x_gap}]
    via3 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    hline m2 $x [expr {$x_pin - $d * 0.2}] $y 0.3
}

# ------------------------------------------------------------
# Supplies
# ------------------------------------------------------------
# straps full height; the rest join them on met1 or met2
foreach side {left right} {
    foreach net {vss vdd} {
        lassign [line_edges $side $net] x1 x2
        rect m3 $x1 0 $x2 $core_h
        set strap($side,$net) [list $x1 $x2]
    }
}

# a met1 rail from a strap to x at y, with its via arrays on the strap
proc to_strap {side net x y w} {
    lassign $::strap($side,$net) x1 x2
    hline m1 [expr {$side eq "left" ? $x1 : $x2}] $x $y $w
    stack 1 3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# row rails
foreach side {left right} {
    foreach net {vss vdd} y [list $y_row [expr {$y_row + 2.72}]] {
        lassign $strap($side,$net) x1 x2
        stack 1 3 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    }
}

# switches at their port edges
foreach side {p n} column {left right} d {1 -1} {
    foreach net {vdd vss} {
        lassign [switch_pin $side $net] x y
        to_strap $column $net [expr {$x + $d * 0.2}] $y 0.48
    }
}

# The comparator's vss rail runs its full width and is joined at both
# edges; its vdd rail is met1 inside, so a short stub from each edge
# drops down the gap on met2 and passes under the switch on met1.
lassign [cmp_pin vss] x y
to_strap left vss [expr {$x_cmp + 0.3}] $y 0.48
to_strap right vss [expr {$x_cmp + $cmp_w - 0.3}] $y 0.48
lassign [cmp_pin vdd] x y_vdd
foreach d {1 -1} column {left right} {
    set x_edge [expr {$x_c - $d * $cmp_w / 2.0}]
    set x [expr {$x_c - $d * ($x_c - $x_gap)}]
    hline m1 [expr {$x_edge + $d * 1.0}] $x $y_vdd 0.48
    via1 $x $y_vdd
    vline m2 $x [expr {$y_ss - $below_switch}] $y_vdd 0.28
    via1 $x [expr {$y_ss - $below_switch}]
    to_strap $column vdd $x [expr {$y_ss - $below_switch}] 0.48
}

# DAC and vcm_gen supplies on met2 from the column lines
proc feed {net x_to y w layer} {
    lassign [line_edges left $net] x1 x2
    if {$layer eq "metal3"} {
        set x_via [expr {$x_to - 0.4}]
        hline m2 $x1 $x_via $y $w
        via2 $x_via $y
        hline m3 [expr {$x_via - 0.17}] [expr {$x_to + 0.3}] $y 0.34
    } else {
        hline m2 $x1 [expr {$x_to + 0.3}] $y $w
    }
    stack 2 3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}
foreach net {vss vdd vref vcm} {
    lassign [dac_pin $net] x y
    feed $net $x_dac $y 0.5 [pin_layer cdac $net]
    set y_feed(dac,$net) $y
}
if {$present(vcm_gen)} {
    foreach net {vref vcm_en vcm vdd vss} column {vref vcm_en_a vcm vdd vss} {
        lassign [vcm_pin $net] x y
        feed $column $x_vcm $y 0.5 [pin_layer vcm_gen $net]
        set y_feed(vcm,$column) $y
    }
}

# ------------------------------------------------------------
# Analog and enable lines
# ------------------------------------------------------------
foreach {side net y1} [list left vinp $y_end(vinp) right vinn $y_end(vinn) \
                            left vref $y_feed(dac,vref) left vcm $y_feed(dac,vcm)] {
    lassign [line_edges $side $net] x1 x2
    rect m3 $x1 [expr {$y1 - 0.25}] $x2 $core_h
    port_pin $net m3 $x1 [expr {$core_h - 0.5}] $x2 $core_h
}
lassign [line_edges left vcm_en_a] x1 x2
set y2 [expr {$present(vcm_gen) ? $y_feed(vcm,vcm_en_a) + 0.25 : $core_h}]
rect m3 $x1 [expr {$y_en - 0.17}] $x2 $y2

foreach net {vss vdd} {
    lassign $strap(left,$net) x1 x2
    port_pin $net m3 $x1 0 $x2 0.5
}

# ------------------------------------------------------------
# Fill block
# ------------------------------------------------------------
# met5 over the DAC, the routes, the comparator and the switches, whose
# highest metal is met4, drawn in a cell of its own. No met4 block is drawn:
# read back as obstruction paint it cuts off the fringe of every met4 edge
# beside it, and over the DAC and the routes it cut each top plate's
# extracted capacitance to about a third and the front end's Cp by about a
# third. The kit's technology locks the obstruction types, and a locked
# type is skipped without an error, so it is unlocked first.
tech unlock obsm5
load bisalt_core_fill_block -force
set x1 [expr {$x_gap - $gap / 2.0}]
set x2 [expr {2 * $x_c - $x1}]
rect obsm5 $x_dac $y_dac [expr {$x_dac + $dac_w}] [expr {$y_dac + [height cdac]}]
rect obsm5 $x1 [expr {$y_cmp_top + 0.1}] $x2 $y_dac
foreach x [list $x1 [expr {$x2 - $gap}]] {
    rect obsm5 $x [expr {$y_vout - $outer}] [expr {$x + $gap}] [expr {$y_cmp_top + 0.2}]
}
rect obsm5 $x_cmp $y_band [expr {$x_cmp + $cmp_w}] $y_cmp_top
rect obsm5 $x_ps $y_ss [expr {$x_ps + $sw_w}] [expr {$y_ss + $sw_h}]
rect obsm5 [expr {$x_ns - $sw_w}] $y_ss $x_ns [expr {$y_ss + $sw_h}]
load bisalt_core
place bisalt_core_fill_block 0 0

select top cell
lassign [box values] x1 y1 x2 y2
gds write $out
puts "bisalt_core [format %.2f [expr {($x2 - $x1) * $unit}]] x [format %.2f [expr {($y2 - $y1) * $unit}]] um"
quit -noprompt
