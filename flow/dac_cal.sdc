# Timing constraints of dac_cal, the scrambler and calibration logic

# logic clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Sign-off judges every corner with these derates, so the flow repairs against them too.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set therm [get_ports {therm[*]}]
set sel [get_ports {sel[*]}]
set rst_n [get_ports rst_n]
set other_inputs {}
foreach port [all_inputs -no_clocks] {
    set name [get_full_name $port]
    if {![string match {therm*} $name] && $name ne "rst_n"} {
        lappend other_inputs $port
    }
}
set other_outputs {}
foreach port [all_outputs] {
    if {![string match {sel*} [get_full_name $port]]} {
        lappend other_outputs $port
    }
}

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
# SEL leaves the logic for the DAC drivers in int1, so it carries an estimate of that wire
# (about 200 um) on top of the drivers' inputs.
set_load 0.05 $sel
set_max_fanout 8 [current_design]

# Decision to select. clk is the bench clock delayed by the clock generator, so its fall
# comes a register offset after the comparator strobe, 3.3 ns at the latest corner (ss_hot),
# and the comparators decide within 1.5 ns of the strobe at the slow corner. The scrambler
# holds therm on clk's fall, and SEL must reach the DAC slices 5 ns after the decision, which
# leaves 3.2 ns from the falling edge to sel. Both ports are timed against the rising edge,
# which dac_cal's code register shares with therm; the earliest change of therm is the next
# strobe.
set register_offset 3.3
set decision 1.5
set select_budget 5.0
set fall [expr {$clk_period / 2.0}]
set select_after_fall [expr {$select_budget - ($register_offset - $decision)}]
set_input_delay -clock clk -max [expr {$fall - ($register_offset - $decision)}] $therm
set_input_delay -clock clk -min [expr {$fall - $register_offset}] $therm
set_output_delay -clock clk -max [expr {$fall - $select_after_fall}] $sel
set_output_delay -clock clk -min 0.0 $sel

# Reset is asynchronous to clk. Its release keeps a bound of half a period to every
# register; removal is not timed because the pin has no defined edge against clk.
set_input_delay -clock clk 0.0 $rst_n
set_max_delay -ignore_clock_latency [expr {$clk_period / 2.0}] -from $rst_n
set_false_path -hold -from $rst_n

# other ports, a fifth of the period outside
set io_budget [expr {0.2 * $clk_period}]
if {[llength $other_inputs]} {
    set_input_delay -clock clk -max $io_budget $other_inputs
    set_input_delay -clock clk -min 0.0 $other_inputs
}
if {[llength $other_outputs]} {
    set_output_delay -clock clk -max $io_budget $other_outputs
    set_output_delay -clock clk -min 0.0 $other_outputs
}
