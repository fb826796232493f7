# CONSTRAINTS
# The clocks removed for the tree step come back
read_sdc $::env(HAUST_SDC)
set_propagated_clock [all_clocks]

# CLOCK PATH DRIVE
# The resizer leaves the gates that carry CLK as they are. The drivers of WLEN and of the input
# latch gates are taken to strength 4, and the gates that bring CLK to them to 4 for WLEN and 2
# for the latches, since low_seen drives the latter too and must still rise within a 1 ns low phase.
proc upsize {cell strength} {
    set master [get_property $cell ref_name]
    if {![regsub {_[0-9]+$} $master _$strength wider] || [llength [get_lib_cells */$wider]] == 0} {
        error "no strength $strength variant of $master"
    }
    if {$wider ne $master} {
        replace_cell $cell $wider
    }
}

proc driver_of {net} {
    return [get_cells -of_objects [get_pins -of_objects $net -filter "direction == output"]]
}

proc input_nets {cell} {
    set names {}
    foreach net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]] {
        lappend names [get_full_name $net]
    }
    return $names
}

proc upsize_from_clk {cell strength clk_strength} {
    upsize $cell $strength
    foreach net [input_nets $cell] {
        set driver [driver_of [get_nets $net]]
        if {[llength $driver] && "CLK" in [input_nets $driver]} {
            upsize $driver $clk_strength
        }
    }
}

upsize_from_clk [driver_of [get_nets -of_objects [get_pins AL*/GATE_N]]] 4 2
upsize_from_clk [driver_of [get_nets -of_objects [get_pins WEL*/GATE_N]]] 4 2
upsize_from_clk [driver_of [get_nets WLEN]] 4 4

# REPAIR
# Data reaches the input latches while they are open, so their setup slack reads zero and the
# stock hold repair adds no delay ahead of them. Hold is repaired here with setup set aside, and
# the timing after routing still checks that data arrives before the latches close.
estimate_parasitics -placement
repair_timing_helper -setup
repair_timing_helper -hold -allow_setup_violations
detailed_placement
check_placement -verbose
