# ------------------------------------------------------------
# sar_ctrl_synth.tcl  Yosys synthesis of sar_ctrl onto sky130_fd_sc_hd
# ------------------------------------------------------------
yosys -import

set liberty $::env(LIBERTY)
set build   $::env(BUILD)
set avoid   {-dont_use *lpflow* -dont_use *probe*}

# Read
read_liberty -lib $liberty
read_slang rtl/sar_ctrl.sv --top sar_ctrl

# Map
synth -top sar_ctrl -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# Ties and port buffers
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# Report and write
tee -o $build/sar_ctrl_stat.txt stat -liberty $liberty
write_json    $build/sar_ctrl_gates.json
write_verilog -noattr $build/sar_ctrl_gates.v
