# ------------------------------------------------------------
# judge.tcl  routed sar_ctrl at one corner, layout checks
# ------------------------------------------------------------
# Run as: openroad -exit judge.tcl, with JUDGE_ODB, JUDGE_LIB, JUDGE_RULES,
# JUDGE_SDC and JUDGE_OUT set. Figures go to JUDGE_OUT as "name value".
set out [open $::env(JUDGE_OUT) w]

read_db $::env(JUDGE_ODB)
read_liberty $::env(JUDGE_LIB)

# ------------------------------------------------------------
# Constraints and parasitics
# ------------------------------------------------------------
# The committed SDC is read afresh, so that the port budgets count from the
# tree's mean arrival at this corner alone.
set ::clock_tree_built 1
read_sdc $::env(JUDGE_SDC)
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(JUDGE_RULES)

# ------------------------------------------------------------
# Timing
# ------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts $out "setup $setup"
puts $out "hold $hold"

# ------------------------------------------------------------
# Layout
# ------------------------------------------------------------
set block [ord::get_db_block]

# The clock gates must leave the flow as the RTL instantiated them.
foreach gate {compare_gate decision_gate code_gate} {
    foreach {part master} {gate sky130_fd_sc_hd__and2_1 latch sky130_fd_sc_hd__dlrtn_1} {
        set inst [$block findInst $gate.$part]
        if {$inst eq "NULL" || [[$inst getMaster] getName] ne $master} {
            error "$gate.$part is no longer a $master"
        }
    }
}

set unplaced 0
foreach inst [$block getInsts] {
    if {![$inst isPlaced]} { incr unplaced }
}

# A signal net with two pins or more and no wire, or a supply pin on no net
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
foreach inst [$block getInsts] {
    foreach term [$inst getITerms] {
        if {[[$term getMTerm] getSigType] in {POWER GROUND} && [$term getNet] eq "NULL"} { incr unrouted }
    }
}

set antennas [check_antennas]

set core [$block getCoreArea]
set dbu  [$block getDbUnitsPerMicron]
set area [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]

puts $out "unplaced $unplaced"
puts $out "unrouted $unrouted"
puts $out "antennas $antennas"
puts $out "core_area $area"
close $out
