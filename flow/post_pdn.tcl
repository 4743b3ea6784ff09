# ------------------------------------------------------------
# post_pdn.tcl  clock gates held once the grid connects them
# ------------------------------------------------------------
# global_connect skips dont_touch instances, so the AND gates are held only
# after the grid has tied their supplies. The latches stay free until after
# CTS, because placement buffers the clear net up to their RESET_B pins.
set_dont_touch [get_cells {*_gate.gate}]
