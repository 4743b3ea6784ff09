# ------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then repair
# ------------------------------------------------------------
# The port delays from before the tree name the gate's clock and no
# reference pin, so they are cleared and set again from the tree.
set ::clock_tree_built 1
unset_input_delay [all_inputs]
unset_output_delay [all_outputs]
source $::env(SAR_CTRL_SDC)

estimate_parasitics -placement
repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose

set_dont_touch [get_cells {*_gate.gate *_gate.latch}]
