# Yosys's abc hangs under a long TMPDIR.
set ::env(TMPDIR) /tmp

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set library sky130_fd_sc_hd
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/$library/lib/${library}__tt_025C_1v80.lib
if {![file readable $liberty]} {
    error "no Liberty file at $liberty"
}
set liberty_text [read [open $liberty]]

# Cell type that drives a net, or an error if no single kit cell does.
proc driver_type {net} {
    set dump [yosys tee -q -s result.string dump w:$net %ci1 t:${::library}__* %i]
    set types [regexp -all -inline "cell \\\\?(${::library}__\\w+)" $dump]
    if {[llength $types] != 2} {
        error "net $net is not driven by exactly one kit cell"
    }
    return [lindex $types 1]
}

# Swap the driver of a net for the same function at the given drive strength.
proc upsize {net strength} {
    set old [driver_type $net]
    set new [regsub {_[0-9]+$} $old _$strength]
    if {[string first "cell (\"$new\")" $::liberty_text] < 0} {
        error "$old has no variant $new in the kit"
    }
    yosys chtype -set $new w:$net %ci1 t:$old %i
}

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/haust_ctrl.sv
yosys hierarchy -check -top haust_ctrl

# MAP
yosys synth -top haust_ctrl -flatten
yosys dfflibmap -dont_use *lpflow* -liberty $liberty
yosys abc -dont_use *lpflow* -liberty $liberty
yosys opt_clean -purge

# DRIVE
# WLEN drives only its VDDP buffer, and input_hold closes
# 22 latches right after CLK rise, which sets the hold time of the inputs.
upsize WLEN 2
upsize input_hold 4

# TIES AND BUFFERS
yosys hilomap -singleton -hicell ${library}__conb_1 HI -locell ${library}__conb_1 LO
yosys insbuf -buf ${library}__buf_2 A X
yosys opt_clean
yosys check -assert

file mkdir build
yosys write_json build/haust_ctrl.json
