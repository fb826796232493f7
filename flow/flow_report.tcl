proc fail {message} {
    puts stderr "flow_report: $message"
    exit 1
}

foreach name {FLOW_ODB FLOW_SDC FLOW_LIB FLOW_RCX} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        fail "$name is not set or not readable"
    }
}

# LOAD
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# FIGURES
# OpenSTA gives seconds, and a huge value where no path was found.
set worst {}
foreach kind {max min} {
    set slack [sta::worst_slack_cmd $kind]
    if {![string is double -strict $slack] || abs($slack) > 1e-6} {
        fail "no $kind path was timed (worst slack $slack)"
    }
    lappend worst $slack
}
puts [format "slack_ns = %.4f" [expr {[tcl::mathfunc::min {*}$worst] * 1e9}]]

set antennas [check_antennas]
if {![string is integer -strict $antennas]} {
    fail "check_antennas returned '$antennas'"
}
puts "antenna_violations = $antennas"
