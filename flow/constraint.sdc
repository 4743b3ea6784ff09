# ------------------------------------------------------------
# constraint.sdc  clocks, port budgets and derates of sar_ctrl
# ------------------------------------------------------------
set period 62.5
set half   [expr {$period / 2}]
set gates  {compare_gate decision_gate code_gate}

# ------------------------------------------------------------
# Clocks
# ------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]

# Each clock gate's AND output gets its own clock, so that its latency is
# traced through the clock input alone and never through the enable latch.
create_generated_clock -name compare_clock -combinational \
    -source [get_ports clk] [get_pins compare_gate.gate/X]
create_generated_clock -name decision_clock -combinational \
    -source [get_ports clk] [get_pins decision_gate.gate/X]
create_generated_clock -name code_clock -combinational \
    -source [get_ports clk] [get_pins code_gate.gate/X]

# clkc is forwarded to the comparator, so once the tree is built the
# comparator's ports count from a clock on that pin. CTS refuses a second
# clock on the compare_clock tree (CTS-0114), so before it the gate's own
# clock stands in.
set built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$built} {
    create_generated_clock -name clkc -combinational \
        -source [get_pins compare_gate.gate/X] [get_ports clkc]
    set comparator_clock clkc
} else {
    set comparator_clock compare_clock
}

# Jitter of the chip's clock
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {$built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------
# Clock gate checks
# ------------------------------------------------------------
# The generated clocks stop OpenSTA from inferring the gating checks, so each
# AND gate gets them as data checks: the latched enable must settle before clk
# rises and hold until clk has fallen at the gate. A data check takes the same
# edge by default, so the multicycles move setup to the next rising edge and
# hold to the falling edge that opened the latch.
foreach gate $gates {
    set_data_check -rise_from [get_pins $gate.gate/A] -to [get_pins $gate.gate/B] -setup 0
    set_data_check -fall_from [get_pins $gate.gate/A] -to [get_pins $gate.gate/B] -hold 0
    set_multicycle_path -setup 1 -from [get_cells $gate.latch] -through [get_pins $gate.gate/B]
    set_multicycle_path -hold -1 -from [get_cells $gate.latch] -through [get_pins $gate.gate/B]
}

# ------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------
set comparator_ports [get_ports {outp outn}]
set clear_ports      [get_ports {rst_n pd}]
set core_outputs     [get_ports {cp[*] cn[*] sample}]
set bus_outputs      [get_ports {code[*] valid vcm_en}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $comparator_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n pd}]

# The core's input cells (buf_1 on each DAC control, clkc and vcm_en, inv_2 on
# sample) with a few fF of route. The code bus runs to the chip's logic.
set_load 0.005 [get_ports {cp[*] cn[*] clkc vcm_en}]
set_load 0.008 [get_ports sample]
set_load 0.015 [get_ports {code[*] valid}]

# ------------------------------------------------------------
# Derates
# ------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator decides while clkc is high, within 20 ns at 0.5 LSB
# overdrive by the specification, and its output latch holds the decision
# until the next rising edge. The decision is registered at the falling edge.
set_input_delay -clock $comparator_clock -max 20.0 $comparator_ports
set_input_delay -clock $comparator_clock -min 0.0  $comparator_ports

# The DAC controls and sample move at a falling edge, or at a rising one in
# a cycle without a clkc pulse. They must reach the core 25 ns before the next
# comparator edge, so that the DAC settles in between, and must not move
# before the comparator's own edge.
set_output_delay -clock $comparator_clock -max 25.0 $core_outputs
set_output_delay -clock $comparator_clock -min 0.0  $core_outputs

# The chip's logic registers the code bus on the next rising edge, with its
# own setup and route in a third of the period and 0.5 ns of hold and skew.
set_output_delay {*}$outside -max 20.0 $bus_outputs
set_output_delay {*}$outside -min -0.5 $bus_outputs

# rst_n and pd clear at once and are released through the synchroniser, so
# their delay is bound from the pin alone and has no hold check. The release
# must reach every register within half a cycle, well before vcm_en lets any
# register other than the synchroniser move.
set_input_delay -clock clk 0.0 $clear_ports
set_max_delay $half -ignore_clock_latency -from $clear_ports
set_false_path -hold -from $clear_ports
