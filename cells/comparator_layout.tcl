# ------------------------------------------------------------
# comparator_layout.tcl  StrongARM comparator layout
# ------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/comparator_layout.tcl
#
# Run from the project root; it writes build/comparator.gds (or $LAYOUT_GDS).
# The devices come from the kit's generators with their tap rings, and the
# wires are straight boxes. The p side (inp, dp, xp) is drawn on the left and
# mirrored onto the right, with clkb on the centre line. The cell carries no
# fill-block layer: read back by Magic it shields every wire from the
# substrate, and the extracted capacitance of dp fell from 8.6 to 2.7 fF.

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/comparator.gds"}]

# ------------------------------------------------------------
# Sizes (um), as in cells/comparator.spice
# ------------------------------------------------------------
set pair_l      0.35
set pair_finger 1
set latch_p_w   4
set latch_n_w   1
set reset_w     0.42
set buffer_n_w  0.42
set buffer_p_w  0.84
set nand_w      0.84
set clock_n_w   0.42
set clock_p_w   0.65
set tail_w      0.84
set tail_l      0.6
set mim_side    2

# ------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------
# x is measured from the centre line; y from the lower edge.
set half_width  9.4
set x_latch     3.3
set x_xrx       1.2
set x_xrd       5.4
set x_clock     0.79
set x_buffer    2.9
set x_nand_a    5.0
set x_nand_b    7.1
set x_mim       4.9
set x_stub      2.5
set x_twist     0.85
set pad_twist   0.365
set x_clkb      2.0
set x_cross_out 6.1

set y_vss_low   0.9
set y_logic_n   2.7
set y_logic_p   8.0
set y_vdd_low   10.04
set y_vss_mid   10.94
set y_latch_n   12.75
set y_latch_p   18.55
set y_vdd_mid   21.94
set y_quad      28.4
set y_mim       15.6

# crossing wires in the gaps between rows
set y_cross_low  14.5
set y_cross_high 15.5
set y_cross_out 4.4
set y_cross_in  5.1
set y_feed      6.0

# pair: row pitch with a shared ring strip, drain tracks and gate tracks
set unit_dy     [expr {$pair_finger + 1.31}]
set track_dy    -0.1
set x_joint     3.9
set x_gate      4.7
set y_top       [expr {$y_quad + 6.5}]

# ------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::half_width}]
    set x2 [expr {$x2 + $::half_width}]
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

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

# a bottom pad lengthened downwards to carry a via
proc pad_via {name} {
    set x [dict get $::device($name) x]
    lassign [pad $name bottom] p1 p2
    set y [expr {$p2 - 0.145}]
    via1h $x $y
    return $y
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.2}] [expr {$x + 0.185}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y {half 0.2}} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# met1 up to met3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# horizontal and vertical wires of a given width, centred on a line
proc hwire {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# a port label covers a small square of its metal, which is written as the pin
proc label_at {text layer x y {port 0}} {
    set x [expr {$x + $::half_width}]
    set size [expr {$port ? 0.1 : 0}]
    box [um [expr {$x - $size}]] [um [expr {$y - $size}]] [um [expr {$x + $size}]] [um [expr {$y + $size}]]
    label $text c $layer
    if {$port} { port make }
}

# ------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------
# A device is placed by the centre of its tap ring, mirrored on the right,
# so that the two sides are exact mirror images. Its geometry is kept in
# ::device(NAME): source-drain columns, diffusion, gate pads and ring.
load comparator -force
set made {}

proc device {name kind w l x y {options {}}} {
    set nf 1
    set topc 1
    set botc 1
    set flip 0
    set mirror [expr {$x > 0.01}]
    foreach {key value} $options { set $key $value }
    set key [list $kind $w $l $nf $topc $botc]
    if {![dict exists $::made $key]} {
        dict set ::made $key [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
            w $w l $l nf $nf topc $topc botc $botc]
        load comparator
    }
    set nmos [string match nfet* $kind]
    set contact_gap [expr {$nmos ? 0.70 : 0.75}]
    set pad_gap [expr {$nmos ? 0.16 : 0.205}]
    if {$flip} { lassign [list $botc $topc] topc botc }
    set gap_top [expr {$topc ? $contact_gap : 0.39}]
    set gap_bot [expr {$botc ? $contact_gap : 0.39}]
    set pitch [expr {$l + 0.29}]
    set centre [expr {$y + ($gap_bot - $gap_top) / 2.0}]
    set half_x [expr {$nf * $pitch / 2.0 + 0.655}]
    set half_y [expr {($w + $gap_top + $gap_bot) / 2.0 + 0.17}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} { lappend columns [expr {$x + ($k - $nf / 2.0) * $pitch}] }
    set d1 [expr {$centre - $w / 2.0}]
    set d2 [expr {$centre + $w / 2.0}]
    set geometry [dict create x $x y $y columns $columns diff [list $d1 $d2] \
        ring [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]] \
        top [list [expr {$d2 + $pad_gap}] [expr {$d2 + $pad_gap + 0.23}]] \
        bottom [list [expr {$d1 - $pad_gap - 0.23}] [expr {$d1 - $pad_gap}]]]
    set ::device($name) $geometry

    set px [expr {$x + $::half_width}]
    box [um $px] [um $y] [um $px] [um $y]
    set orientation [lindex {0 h v 180} [expr {$mirror + 2 * $flip}]]
    getcell [dict get $::made $key] $orientation child 0 0 parent [um $px] [um $y]
}

proc column {name k} { lindex [dict get $::device($name) columns] $k }
proc diff {name} { dict get $::device($name) diff }
proc pad {name side} { dict get $::device($name) $side }
proc ring {name} { dict get $::device($name) ring }

# y inside the diffusion at a fraction from its lower edge
proc along {name fraction} {
    lassign [diff $name] d1 d2
    expr {$d1 + $fraction * ($d2 - $d1)}
}

# source-drain column k continued to y as a met1 strip beside it, on the
# side away (+1 right, -1 left) from the gate pads
proc riser {name k away y} {
    set x [column $name $k]
    rect m1 [expr {$x + $away * 0.1}] [along $name 0.5] [expr {$x + $away * 0.38}] $y
    return [expr {$x + $away * 0.24}]
}

# a row of contacts from a ring strip at y to the met1 above it
proc tie {x y} {
    rect m1 [expr {$x - 0.33}] [expr {$y - 0.145}] [expr {$x + 0.33}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.27}] [expr {$y - 0.085}] [expr {$x + 0.27}] [expr {$y + 0.085}]
}

proc ring_bottom {name} { expr {[lindex [ring $name] 1] + 0.085} }
proc ring_top {name} { expr {[lindex [ring $name] 3] - 0.085} }

# ------------------------------------------------------------
# Input pair: cross-quad with dummies on tail
# ------------------------------------------------------------
# Each row is one six-finger device: a dummy finger at each end, then two
# fingers of one side around their drain and two of the other. The upper
# row is D A A B B D and the lower row, flipped so that its gate pads face
# down, D B B A A D, where A is xinp (dp) and B is xinn (dn). Sources and
# dummies share the tail diffusions between them.
set x_unit [expr {$pair_l + 0.29}]
foreach {row y flip first second} [list top [expr {$y_quad + $unit_dy / 2.0}] 0 a b \
                                        bottom [expr {$y_quad - $unit_dy / 2.0}] 1 b a] {
    set name pair_$row
    device $name pfet_01v8_lvt $pair_finger $pair_l 0 $y [list nf 6 botc 0 flip $flip]
    set side [expr {$flip ? -1 : 1}]
    lassign [pad $name [expr {$flip ? "bottom" : "top"}]] p1 p2
    set edge [expr {$flip ? $p2 : $p1}]
    set far [expr {$edge + $side * 0.35}]
    lassign [diff $name] d1 d2
    set inner [expr {$flip ? $d2 : $d1}]
    set outer [expr {$flip ? $d1 : $d2}]

    # tail columns to the ring strip between the rows
    foreach k {0 1 3 5 6} {
        set x [column $name $k]
        rect li [expr {$x - 0.085}] [expr {$y_quad - $side * 0.05}] [expr {$x + 0.085}] [expr {$inner + $side * 0.1}]
    }

    # two-finger gates, one bar each, and the end fingers tied to tail
    foreach unit [list $first $second] d {-1 1} {
        set x [expr {$d * $x_unit}]
        rect m1 [expr {$x - 0.475}] $edge [expr {$x + 0.475}] $far
        set gate_via($unit,$row) [expr {$edge + $side * 0.15}]
        via1 $x $gate_via($unit,$row)
        set drain($unit,$row) $x
        set x_end [column $name [expr {$d < 0 ? 0 : 6}]]
        rect m1 [expr {$x_end - 0.115}] $outer [expr {$x_end + 0.115}] [expr {$edge + $side * 0.23}]
        rect m1 [expr {$x_end - $d * 0.115}] $edge [expr {$x_end - $d * 0.59}] [expr {$edge + $side * 0.23}]
    }
}

# drain tracks (met2): each drain runs to its own net's joint on that
# net's side, so the lower row's tracks pass each other. dp takes the outer
# height in the upper row and the inner one in the lower row, dn the other
# way round, so that each net has one of each.
set y_upper_out [expr {$y_quad + $unit_dy / 2.0 + $track_dy}]
set y_upper_in  [expr {$y_upper_out - 0.49}]
set y_lower_in  [expr {2 * $y_quad - $y_upper_in}]
set y_lower_out [expr {2 * $y_quad - $y_upper_out}]
foreach {d unit y_short y_long} [list -1 a $y_upper_out $y_lower_in 1 b $y_upper_in $y_lower_out] {
    hwire m2 [expr {$d * $x_joint}] $drain($unit,top) $y_short
    hwire m2 [expr {$d * $x_joint}] $drain($unit,bottom) $y_long
    via1 $drain($unit,top) $y_short
    via1 $drain($unit,bottom) $y_long
}

# dn's lower track passes under xinp's gate pad on its way to its joint, so
# dp's upper track runs on towards xinn's pad to match it.
set stub_end -0.6
hwire m2 $drain(a,top) [expr {$drain(b,top) + $stub_end}] $y_upper_out


# gate tracks (met3) above and below the quad, in the same manner
set y_gate_upper     [expr {$y_quad + 6.0}]
set y_gate_lower_in  [expr {$y_quad - 6.0}]
set y_gate_lower_out [expr {$y_quad - 6.7}]
foreach {d unit y_long} [list -1 a $y_gate_lower_in 1 b $y_gate_lower_out] {
    hwire m3 [expr {$d * ($x_gate + 0.15)}] $drain($unit,top) $y_gate_upper
    hwire m3 [expr {$d * ($x_gate + 0.15)}] $drain($unit,bottom) $y_long
    vwire m3 [expr {$d * $x_gate}] [expr {$y_gate_lower_out - 0.15}] $y_top
    foreach {row y_to} [list top $y_gate_upper bottom $y_long] {
        set x $drain($unit,$row)
        vwire m2 $x $gate_via($unit,$row) $y_to 0.28
        via2 $x $y_to
    }
}

# tail: met1 strap on the lower ring strip with a row of contacts
set y_strap [expr {$y_quad - $unit_dy / 2.0 - ($pair_finger + 1.48) / 2.0 + 0.085}]
rect m1 -2.6 [expr {$y_strap - 0.115}] 2.6 [expr {$y_strap + 0.115}]
for {set x -2.25} {$x <= 2.26} {set x [expr {$x + 0.5}]} { mcon $x $y_strap }

# ------------------------------------------------------------
# Tail source
# ------------------------------------------------------------
# Two mirrored halves in the middle of the latch PMOS row, in its n-well,
# with their drains on the strip they share and the gate pads joined below.
set x_tail [expr {($tail_l + 0.29) / 2.0 + 0.57}]
foreach d {-1 1} p {p n} {
    device xtail$p pfet_01v8 [expr {$tail_w / 2.0}] $tail_l [expr {$d * $x_tail}] $y_latch_p {topc 0}
    set outside [expr {$d < 0 ? 0 : 1}]
    set x_tie [riser xtail$p $outside $d [expr {$y_vdd_mid - 0.2}]]
    tie $x_tie [ring_top xtail$p]
}
set y [along xtailp 0.5]
rect m1 [expr {-[column xtailn 0] - 0.115}] [expr {$y - 0.2}] [expr {[column xtailn 0] + 0.115}] [expr {$y + 0.2}]
via1 0 $y
vwire m2 0 $y $y_strap 0.28
via1 0 [expr {$y_strap - 0.2}]
lassign [pad xtailp bottom] p1 p2
rect m1 [expr {-$x_clkb - 0.16}] [expr {$p2 - 0.29}] [expr {$x_clkb + 0.16}] $p2
set y_tail_gate [expr {$p2 - 0.145}]
set x_well [expr {$x_latch + 1.055}]
rect nwell [expr {-$x_well}] [expr {$y_latch_p - 2.92}] $x_well [expr {$y_latch_p + 2.92}]

# ------------------------------------------------------------
# Latch, resets and output stage, each side
# ------------------------------------------------------------
# inside and outside name the columns nearer to and further from the centre line
foreach {d p q} {-1 p n 1 n p} {
    set inside [expr {$d < 0 ? 1 : 0}]
    set outside [expr {1 - $inside}]
    set buffer_net [expr {$p eq "p" ? "resetb" : "setb"}]
    set out_net [expr {$p eq "p" ? "outn" : "outp"}]

    device xcp$p pfet_01v8 $latch_p_w 0.15 [expr {$d * $x_latch}] $y_latch_p {topc 0}
    device xcn$p nfet_01v8 $latch_n_w 0.15 [expr {$d * $x_latch}] $y_latch_n {botc 0}
    device xrx$p nfet_01v8 $reset_w 0.15 [expr {$d * $x_xrx}] $y_latch_n {topc 0}
    device xrd$p nfet_01v8 $reset_w 0.15 [expr {$d * $x_xrd}] $y_latch_n {topc 0}

    # integration node: the pair's joint runs on down to the reset, past
    # the latch PMOS source on the outside column
    set x_line [expr {$d * $x_joint}]
    set y_reset [along xrd$p 0.6]
    vwire m2 $x_line [expr {$y_reset - 0.14}] [expr {$y_upper_out + 0.15}]
    set y [along xcp$p 0.7]
    via1 [column xcp$p $outside] $y
    hwire m2 [column xcp$p $outside] $x_line $y 0.4
    via1 [column xrd$p $inside] $y_reset
    hwire m2 [column xrd$p $inside] $x_line $y_reset 0.4

    # latch node: both drains on the inside column, joined on met2, and
    # the reset's drain on met1
    set x_x [column xcp$p $inside]
    set y_low [along xcn$p 0.8]
    set y_high [along xcp$p 0.2]
    via1 $x_x $y_low
    via1 $x_x $y_high
    vwire m2 $x_x $y_low $y_high 0.28
    rect m1 [column xrx$p $outside] [expr {$y_low - 0.125}] $x_x [expr {$y_low + 0.125}]

    # gate column between the latch pads, with a stub to the crossing
    set x_gate_col [expr {$d * $x_latch}]
    rect m1 [expr {$x_gate_col - 0.145}] [lindex [pad xcn$p top] 0] \
            [expr {$x_gate_col + 0.145}] [lindex [pad xcp$p bottom] 1]
    hwire m1 $x_gate_col [expr {$d * $x_stub}] $y_cross_high
    stack [expr {$d * $x_stub}] $y_cross_high

    # the latch node crosses to the other side's gate column on met3,
    # stepping from the lower to the upper height on the centre line, so
    # that each node runs half its way at each height; there the n side
    # passes over the p side on met4
    via2 $x_x $y_cross_low
    if {$p eq "p"} {
        hwire m3 $x_x 0.15 $y_cross_low
        vwire m3 0 [expr {$y_cross_low - 0.15}] [expr {$y_cross_high + 0.15}]
        hwire m3 -0.15 [expr {-$d * $x_stub}] $y_cross_high

        # the n side's contacts to met4, copied so both nodes carry the same metal
        via3 [expr {-$x_twist}] $y_cross_low 0.25
        via3 $x_twist $y_cross_high 0.25
    } else {
        hwire m3 $x_x $x_twist $y_cross_low
        via3 $x_twist $y_cross_low $pad_twist
        hwire m4 $x_twist -0.15 $y_cross_low
        vwire m4 0 [expr {$y_cross_low - 0.15}] [expr {$y_cross_high + 0.15}]
        hwire m4 0.15 [expr {-$x_twist}] $y_cross_high
        via3 [expr {-$x_twist}] $y_cross_high $pad_twist
        hwire m3 [expr {-$x_twist}] [expr {-$d * $x_stub}] $y_cross_high
    }

    # sources and rings to the rails
    set x_tie [riser xcn$p $outside $d [expr {$y_vss_mid + 0.2}]]
    tie [expr {$x_tie + $d * 0.1}] [ring_bottom xcn$p]
    set x_tie [riser xrx$p $inside [expr {-$d}] [expr {$y_vss_mid + 0.2}]]
    tie $x_tie [ring_bottom xrx$p]
    set x_tie [riser xrd$p $outside $d [expr {$y_vss_mid + 0.2}]]
    tie $x_tie [ring_bottom xrd$p]
    rect m1 [expr {$d * $x_latch - 0.33}] [ring_top xcp$p] [expr {$d * $x_latch + 0.33}] [expr {$y_vdd_mid - 0.2}]
    tie [expr {$d * $x_latch}] [ring_top xcp$p]

    # reset gates on clkb
    pad_via xrd$p
    set y_clock_bus [pad_via xrx$p]
    hwire m2 0 [expr {$d * $x_xrd}] $y_clock_bus 0.28

    # latch node down to the buffer on met3
    set x_feed [column xrx$p $outside]
    set y_from [along xrx$p 0.5]
    stack $x_feed $y_from
    vwire m3 $x_feed $y_feed $y_from 0.34

    # integration capacitor: bottom plate (met3) on the integration node,
    # top plate (met4) tied to the vss rail through a column of via arrays
    set x1 [expr {$d * $x_mim}]
    set x2 [expr {$d * ($x_mim + $mim_side)}]
    set y2 [expr {$y_mim + $mim_side}]
    rect m3 [expr {$x1 - $d * 0.34}] [expr {$y_mim - 0.34}] [expr {$x2 + $d * 0.34}] [expr {$y2 + 0.34}]
    rect mimcap $x1 $y_mim $x2 $y2
    rect mimcc [expr {$x1 + $d * 0.16}] [expr {$y_mim + 0.16}] [expr {$x2 - $d * 0.16}] [expr {$y2 - 0.16}]
    rect m4 [expr {$x1 - $d * 0.14}] [expr {$y_mim - 0.14}] [expr {$x2 + $d * 0.14}] [expr {$y2 + 0.14}]
    set y_lip [expr {$y_mim + $mim_side / 2.0}]
    rect m3 $x_line [expr {$y_lip - 0.3}] [expr {$x1 - $d * 0.34}] [expr {$y_lip + 0.3}]
    via2 $x_line $y_lip
    set x_tie [expr {$x2 + $d * 0.64}]
    rect m4 [expr {$x2 + $d * 0.14}] [expr {$y_vss_mid - 0.24}] [expr {$x2 + $d * 1.14}] [expr {$y2 + 0.14}]
    foreach layer {m3 m2} {
        rect $layer [expr {$x_tie - 0.5}] [expr {$y_vss_mid - 0.24}] [expr {$x_tie + 0.5}] [expr {$y_vss_mid + 0.24}]
    }
    rect via3 [expr {$x_tie - 0.42}] [expr {$y_vss_mid - 0.16}] [expr {$x_tie + 0.42}] [expr {$y_vss_mid + 0.16}]
    rect via2 [expr {$x_tie - 0.42}] [expr {$y_vss_mid - 0.14}] [expr {$x_tie + 0.42}] [expr {$y_vss_mid + 0.14}]
    rect via1 [expr {$x_tie - 0.42}] [expr {$y_vss_mid - 0.13}] [expr {$x_tie + 0.42}] [expr {$y_vss_mid + 0.13}]

    # ------------------------------------------------------------
    # Output stage: buffer, then the NAND driving out_net
    # ------------------------------------------------------------
    device xbn$p nfet_01v8 $buffer_n_w 0.15 [expr {$d * $x_buffer}] $y_logic_n {botc 0}
    device xbp$p pfet_01v8 $buffer_p_w 0.15 [expr {$d * $x_buffer}] $y_logic_p {topc 0}
    device xna$p nfet_01v8 $nand_w 0.15 [expr {$d * $x_nand_a}] $y_logic_n {botc 0}
    device xpa$p pfet_01v8 $nand_w 0.15 [expr {$d * $x_nand_a}] $y_logic_p {topc 0}
    device xnb$p nfet_01v8 $nand_w 0.15 [expr {$d * $x_nand_b}] $y_logic_n {botc 0}
    device xpb$p pfet_01v8 $nand_w 0.15 [expr {$d * $x_nand_b}] $y_logic_p {topc 0}

    # gate lines
    foreach {n_name p_name} [list xbn$p xbp$p xna$p xpa$p xnb$p xpb$p] {
        set x [dict get $::device($n_name) x]
        rect m1 [expr {$x - 0.145}] [lindex [pad $n_name top] 0] [expr {$x + 0.145}] [lindex [pad $p_name bottom] 1]
    }

    # buffer: sources inside, output on the outside columns
    set x_tie [riser xbn$p $inside [expr {-$d}] [expr {$y_vss_low + 0.2}]]
    tie $x_tie [ring_bottom xbn$p]
    set x_tie [riser xbp$p $inside [expr {-$d}] [expr {$y_vdd_low - 0.2}]]
    tie $x_tie [ring_top xbp$p]
    set x_o [column xbn$p $outside]
    rect m1 [expr {$x_o + $d * 0.1}] [along xbn$p 0.5] [expr {$x_o + $d * 0.38}] [along xbp$p 0.5]
    rect m1 [expr {$x_o + $d * 0.1}] [expr {$y_feed - 0.15}] [expr {$d * $x_nand_a}] [expr {$y_feed + 0.15}]
    stack $x_feed $y_feed
    rect m1 $x_feed [expr {$y_feed - 0.15}] [expr {$d * $x_buffer}] [expr {$y_feed + 0.15}]

    # NAND a: PMOS source inside on vdd, both drains outside on out_net,
    # which leaves the lower edge on met2
    set x_tie [riser xpa$p $inside [expr {-$d}] [expr {$y_vdd_low - 0.2}]]
    tie $x_tie [ring_top xpa$p]
    set x_o [column xna$p $outside]
    set x_out($out_net) [expr {$x_o + $d * 0.24}]
    set y_out_via [expr {$y_vss_low + 0.6}]
    set y_link [along xpa$p 0.8]
    rect m1 [expr {$x_o + $d * 0.1}] [expr {$y_out_via - 0.2}] [expr {$x_o + $d * 0.38}] [expr {$y_link + 0.125}]
    via1 $x_out($out_net) $y_out_via
    vwire m2 $x_out($out_net) 0 $y_out_via 0.28
    set x_ring_tie [expr {$d * $x_nand_a - $d * 0.45}]
    tie $x_ring_tie [ring_bottom xna$p]
    rect m1 [expr {$x_ring_tie - 0.33}] [expr {$y_vss_low + 0.2}] [expr {$x_ring_tie + 0.33}] [ring_bottom xna$p]

    # NAND b: sources outside on the rails, PMOS drain inside joins out_net,
    # NMOS drain inside on the stack node
    set x_tie [riser xpb$p $outside $d [expr {$y_vdd_low - 0.2}]]
    tie $x_tie [ring_top xpb$p]
    set x_tie [riser xnb$p $outside $d [expr {$y_vss_low + 0.2}]]
    tie $x_tie [ring_bottom xnb$p]
    rect m1 [column xpa$p $outside] [expr {$y_link - 0.125}] [column xpb$p $inside] [expr {$y_link + 0.125}]
    set y_stack [along xna$p 0.7]
    via1 [column xna$p $inside] $y_stack
    via1 [column xnb$p $inside] $y_stack
    hwire m2 [column xna$p $inside] [column xnb$p $inside] $y_stack 0.28

    # out_net crosses to the other side's NAND b gate on met3
    set y_cross [expr {$p eq "p" ? $y_cross_out : $y_cross_in}]
    stack $x_out($out_net) $y_cross
    hwire m3 $x_out($out_net) [expr {-$d * $x_cross_out}] $y_cross
    set y_stub [expr {$p eq "p" ? $y_cross_in : $y_cross_out}]
    hwire m1 [expr {$d * $x_nand_b}] [expr {$d * $x_cross_out}] $y_stub
    stack [expr {$d * $x_cross_out}] $y_stub

    label_at d$p m2 $x_line [expr {$y_quad - 1}]
    label_at x$p m2 $x_x [expr {0.5 * ($y_low + $y_high)}]
    label_at $buffer_net m1 [expr {$d * $x_nand_a}] $y_feed
    label_at s$p m2 [expr {$d * 0.5 * ($x_nand_a + $x_nand_b)}] $y_stack
}

# ------------------------------------------------------------
# Clock inverter and clkb on the centre line
# ------------------------------------------------------------
# Two mirrored halves whose rings share the strip on the centre line. The
# drains face each other across it, and clkb rises from between them.
foreach d {-1 1} p {p n} {
    device xckn$p nfet_01v8 $clock_n_w 0.15 [expr {$d * $x_clock}] $y_logic_n
    device xckp$p pfet_01v8 $clock_p_w 0.15 [expr {$d * $x_clock}] $y_logic_p {topc 0}
    set inside [expr {$d < 0 ? 1 : 0}]
    set outside [expr {1 - $inside}]
    set x [expr {$d * $x_clock}]
    rect m1 [expr {$x - 0.145}] [lindex [pad xckn$p top] 0] [expr {$x + 0.145}] [lindex [pad xckp$p bottom] 1]
    set x_tie [riser xckn$p $outside $d [expr {$y_vss_low + 0.2}]]
    tie $x_tie [ring_bottom xckn$p]
    set x_tie [riser xckp$p $outside $d [expr {$y_vdd_low - 0.2}]]
    tie $x_tie [ring_top xckp$p]
    riser xckn$p $inside [expr {-$d}] [along xckp$p 0.8]
}
set y_clkb [along xckpp 0.8]
rect m1 [expr {-[column xckpp 1]}] [expr {$y_clkb - 0.2}] [column xckpp 1] [expr {$y_clkb + 0.2}]
via1 0 $y_clkb
vwire m2 0 $y_clkb $y_clock_bus 0.28

# two branches up to the tail gates, clear of the latch nodes' crossing
foreach d {-1 1} {
    vwire m2 [expr {$d * $x_clkb}] $y_clock_bus $y_tail_gate 0.28
    via1h [expr {$d * $x_clkb}] $y_tail_gate
}
lassign [pad xcknp bottom] p1 p2
rect m1 [expr {-$x_clock - 0.145}] [expr {$p2 - 0.29}] [expr {$x_clock + 0.145}] $p2
set y_clkc [expr {$p2 - 0.145}]
via1h 0 $y_clkc
vwire m2 0 0 $y_clkc 0.32

# ------------------------------------------------------------
# Rails and edge straps
# ------------------------------------------------------------
set x_edge $half_width
foreach y [list $y_vss_low $y_vss_mid] {
    hwire m1 [expr {-$x_edge}] $x_edge $y 0.48
}
foreach y [list $y_vdd_low $y_vdd_mid] {
    hwire m1 [expr {-$x_edge + 0.7}] [expr {$x_edge - 0.7}] $y 0.48
}
foreach d {-1 1} {
    vwire m2 [expr {$d * ($x_edge - 0.25)}] [expr {$y_vss_low - 0.24}] [expr {$y_vss_mid + 0.24}] 0.5
    vwire m2 [expr {$d * ($x_edge - 0.95)}] [expr {$y_vdd_low - 0.24}] [expr {$y_vdd_mid + 0.24}] 0.5
    foreach y [list $y_vss_low $y_vss_mid] { via1 [expr {$d * ($x_edge - 0.25)}] $y }
    foreach y [list $y_vdd_low $y_vdd_mid] { via1 [expr {$d * ($x_edge - 0.95)}] $y }
}

# ------------------------------------------------------------
# Labels and ports
# ------------------------------------------------------------
label_at tail m1 0 $y_strap
label_at clkb m2 0 $y_clock_bus
label_at inp m3 [expr {-$x_gate}] [expr {$y_top - 0.1}] 1
label_at inn m3 $x_gate [expr {$y_top - 0.1}] 1
label_at clkc m2 0 0.1 1
label_at outp m2 $x_out(outp) 0.1 1
label_at outn m2 $x_out(outn) 0.1 1
label_at vdd m1 0 $y_vdd_mid 1
label_at vss m1 0 $y_vss_low 1

select top cell
gds write $out
puts "comparator [format %.2f [expr {2 * $half_width}]] x [format %.2f $y_top] um"
quit -noprompt
