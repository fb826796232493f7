current_design haust_ctrl

set period 10.0

# CLOCKS
# The host may hold CLK high for anything from 1 ns to 9 ns of the cycle. Both extremes are timed
# at once as two clocks on the one pin, which never run together.
set clocks {clk_short_high clk_long_high}
create_clock -name clk_short_high -period $period -waveform {0 1} [get_ports CLK]
create_clock -name clk_long_high -period $period -waveform {0 9} -add [get_ports CLK]
set_clock_groups -physically_exclusive -group clk_short_high -group clk_long_high

# HOST INPUTS
set host_inputs [get_ports {A[*] D[*] WE SPD}]
# Host edges of 100 ps from 0 to 100%, as in the benches, are 60 ps from 20% to 80%.
set_input_transition 0.06 [all_inputs]
foreach clock $clocks {
    set_input_delay -clock $clock -max [expr {$period - 0.5}] -add_delay $host_inputs
    set_input_delay -clock $clock -min 0.1 -add_delay $host_inputs
}

# ASYNCHRONOUS INPUTS
# DONE_EV and PGOOD come from self-timed analog events and are monotonic. The logic is built so
# that their edges never race a captured CLK edge, so no path from them is timed.
set_false_path -from [get_ports {DONE_EV PGOOD}]

# PD resets the controller asynchronously. The host holds CLK low while PD falls and gives the
# first edge no sooner than 0.5 ns later, which the wake bench covers on transistors.
set_false_path -from [get_ports PD]

# LATCH LOOPS AND CLOCK GATES
# low_seen's input term that holds its own value is masked by the same signal that opens the
# latch (CLK low, start or the done event), so no change travels round the loop.
set_false_path -from [get_cells low_seen*] -to [get_pins low_seen*/D]

# The same term holds low_seen's input high when CLK rises on an idle macro, so the CLK edge that
# closes the latch does not reach its input.
set_false_path -hold -from [get_ports CLK] -to [get_pins low_seen*/D]

# The low_seen latch is opened by start or the done event while CLK is high, and the input
# latches reopen at the close of an access with CLK still high. Their gates combine CLK with
# state on purpose, so no gating check is inferred on them. CLK against low_seen, which decides
# whether an edge is accepted, keeps its check.
proc gate_driver {pins} {
    set net [get_nets -of_objects $pins]
    return [get_cells -of_objects [get_pins -of_objects $net -filter "direction == output"]]
}
set_disable_inferred_clock_gating [gate_driver [get_pins low_seen*/GATE]]
set_disable_inferred_clock_gating [gate_driver [get_pins AL*/GATE_N]]
set_disable_inferred_clock_gating [gate_driver [get_pins WEL*/GATE_N]]

# WORDLINE ENABLE
# The controller's share of the 0.8 ns CLK to wordline budget at ss, after the VDDP buffer and
# the WLEN wire.
set_max_delay 0.4 -from [get_ports CLK] -to [get_ports WLEN]

# LOADS
# Each output drives the input of one VDDP buffer, 1.6 fF in ngspice at tt, taken as 2 fF with
# its stub. WLEN drives four of them.
set_load 0.002 [all_outputs]
set_load 0.008 [get_ports WLEN]
