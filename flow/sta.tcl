read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design quench_cal
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# DERATE
set derate [expr {$::env(DERATE_PCT) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]
puts "derate_pct = $::env(DERATE_PCT)"

# PARASITICS
# Outputs with no net (unused adder sums, the spare output of tie cells, the tree's dummy loads)
# have nothing to annotate, so only drivers with a load are counted.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name == "" || [string match "Found *" $name]} { continue }
    set net [[get_pins $name] net]
    if {$net == "NULL"} { continue }
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
        puts "unannotated driver: $name"
        incr unannotated
    }
}
puts "unannotated_loaded = $unannotated"

# CONSTRAINTS
with_output_to_variable problems { check_setup -verbose }
set problem_lines 0
foreach line [split $problems "\n"] {
    if {[string trim $line] != ""} {
        puts "check_setup: $line"
        incr problem_lines
    }
}
puts "setup_problems = $problem_lines"

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "sta_done"
