# ------------------------------------------------------------
# layout_procs.tcl  painting procedures shared by the layout scripts
# ------------------------------------------------------------
# Sourced by the layout scripts after the kit's Magic start-up. Vias and
# contacts stay in each script, because their pads differ from block to block.

snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a wire of width w along x (hline) or y (vline)
proc hline {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vline {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc port_pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc net_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
