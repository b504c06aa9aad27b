# Slack and violations of the routed conversion control, one corner at a time

set platform $::env(PLATFORM_DIR)
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# typical Liberty for the power figure only
define_corners {*}[dict keys $corners] typ
dict for {corner lib} $corners {
    read_liberty -corner $corner $platform/lib/$lib
}
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Slack
set setup_worst 1e9
set hold_worst 1e9
foreach corner [dict keys $corners] {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
    puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
    set setup_worst [expr {min($setup_worst, $setup)}]
    set hold_worst [expr {min($hold_worst, $hold)}]
    report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded
    report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded
}

# DONE and TH to the unit drive, apart
foreach {figure inputs} {done_path done th_path th[*]} {
    set path_end [find_timing_paths -corner slow -path_delay max -from [get_ports $inputs] \
        -to [get_ports {hi[*] lo[*]}]]
    puts [format "%s_slack_slow_ns = %.3f" $figure [sta::time_sta_ui [$path_end slack]]]
    report_checks -corner slow -path_delay max -from [get_ports $inputs] \
        -to [get_ports {hi[*] lo[*]}] -fields {input_pin slew cap fanout}
}
puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]

# Power at 100 MS/s, typical Liberty
# Each flash bit and DONE toggle at most twice a conversion, so we take an activity of 0.5.
set_power_activity -input -activity 0.5
with_output_to_variable power_report { report_power -corner typ }
puts $power_report
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power_report -> total_w]} {
    error "no total in the power report"
}
set logic_mw [expr {$total_w * 1e3}]
puts [format "logic_power_mw = %.4f" $logic_mw]
set committed [read [open $::env(LOGIC_POWER_FILE)]]
if {![regexp {logic_power=([0-9.eE+-]+)m} $committed -> table_mw]} {
    error "no logic_power in $::env(LOGIC_POWER_FILE)"
}
puts [format "logic_power_table_error_pct = %.2f" [expr {abs($logic_mw - $table_mw) / $logic_mw * 100}]]

# Violations
set routing [llength [regexp -all -inline -line {^\s*violation type:} \
    [read [open $::env(REPORTS_DIR)/5_route_drc.rpt]]]]
set antenna [check_antennas]

# OpenSTA crashes counting fanout here, so that count comes from the flow's own final metrics.
set metrics [read [open $::env(LOG_DIR)/6_report.json]]
if {![regexp {"finish__timing__drv__max_fanout":\s*([0-9]+)} $metrics -> fanout]} {
    error "no fanout count in 6_report.json"
}
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                      + $fanout}]
report_check_types -max_slew -max_capacitance -violators
puts "routing_violations = $routing"
puts "antenna_violations = $antenna"
puts "electrical_violations = $electrical"
puts "violations = [expr {$routing + $antenna + $electrical}]"

# Size
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![[$inst getMaster] isFiller] && [[$inst getMaster] getType] ne "CORE_SPACER"} {
        incr cells
    }
}
puts "cells = $cells"
