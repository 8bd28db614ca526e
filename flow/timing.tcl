# Timing of the routed dac_cal at one corner, on its own Liberty and the extracted SPEF

foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set corner $::env(TIMING_CORNER)
set reports $::env(TIMING_REPORTS)

# design at this corner
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# The derates are part of the rule that is judged here, whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constraint and annotation checks
check_setup -verbose > $reports/check_$corner.rpt
report_parasitic_annotation -report_unannotated > $reports/parasitics_$corner.rpt

# slack
report_checks -path_delay max -group_path_count 10 -format full -digits 4 > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 10 -format full -digits 4 > $reports/hold_$corner.rpt

# falling edge to select, every select output
set sel [get_ports {sel[*]}]
report_checks -path_delay max -fall_from [get_clocks clk] -to $sel -group_path_count 64 \
    -endpoint_path_count 8 -format full -digits 4 > $reports/scrambler_$corner.rpt

# size
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    set type [[$inst getMaster] getType]
    if {$type ne "CORE_SPACER" && $type ne "CORE_WELLTAP"} {
        incr cells
    }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set design [open $reports/design_$corner.rpt w]
puts $design "cells = $cells"
puts $design [format "core_area_um2 = %.1f" $core_area]
close $design
