# Lap controller constraints

set period 10.0
set stage_delay [expr {$period / 66}]

# The locked loop leaves clk0 ahead of ref by the static phase offset of the PFD and pump,
# -142 ps at tt in the design notes (Pump switch halves driven out of step). Crossings
# between the two clocks are timed at -0.15 ns.
set locked_phase -0.15

# Clocks
create_clock -name clk0 -period $period [get_ports clk0]
create_clock -name refclk -period $period \
    -waveform [list [expr {-$locked_phase}] [expr {$period / 2 - $locked_phase}]] [get_ports refclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk0 tap11 tap22 en oe code[*]}]
set_input_transition 0.05 [get_ports refclk]
set_load 0.015 [all_outputs]

# Ring taps: tap k switches k stage delays after each clk0 edge and again half a period later
foreach tap {11 22} {
    set port [get_ports tap$tap]
    set_input_delay -clock clk0 -max [expr {$period / 2 + $tap * $stage_delay}] $port
    set_input_delay -clock clk0 -min [expr {$tap * $stage_delay}] $port
}

# Code, steady from 20 to 30 ns of the frame around its capture on clk33 at 25 ns
set_input_delay -clock clk0 -clock_fall -max [expr {$period / 2}] [get_ports code[*]]
set_input_delay -clock clk0 -clock_fall -min [expr {$period / 2}] [get_ports code[*]]

# en resets asynchronously and oe passes a two-stage synchroniser, so neither is timed
set_false_path -from [get_ports {en oe}]

# The restart request crosses from clk0 into a two-stage synchroniser on ref, whose first stage
# samples 0.15 ns after clk0. It is bounded at one period instead of that edge pair.
set_max_delay $period -from [get_clocks clk0] -to [get_clocks refclk] -ignore_clock_latency
set_false_path -hold -from [get_clocks clk0] -to [get_clocks refclk]

# Outputs within 1 ns of the clock edge that launches them, rising or falling
set_max_delay 1.0 -from [get_clocks clk0] \
    -to [get_ports {sel_hi[*] sel_lo[*] pol arm_open arm_close force_low frame}]
set_max_delay 1.0 -from [get_clocks refclk] -to [get_ports {hold pfd_hold}]
