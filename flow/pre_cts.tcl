# ------------------------------------------------------------
# pre_cts.tcl  clock gates opened for the tree builder
# ------------------------------------------------------------
# The tree builder moves each AND gate's clock input onto a tree buffer,
# which ODB refuses on a dont_touch instance (ODB-0370).
unset_dont_touch [get_cells {*_gate.gate}]

source [file join [file dirname [info script]] padding.tcl]
