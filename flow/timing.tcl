# Routed counter timing at one corner
foreach name {COUNTER_RESULTS COUNTER_SDC COUNTER_LIBERTY COUNTER_CORNER} {
    if {![info exists ::env($name)]} {
        puts "timing: $name is not set"
        exit 1
    }
}
set results $::env(COUNTER_RESULTS)
set corner $::env(COUNTER_CORNER)

# load the routed design with one Liberty corner
read_liberty $::env(COUNTER_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# report the worst paths and pulse widths
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded
report_check_types -min_pulse_width
with_output_to_variable report {report_check_types -min_pulse_width -violators}
set pulse_violations [regexp -all {VIOLATED} $report]

# count antenna violations on the routed nets
set antennas [check_antennas]

# An unconstrained design reports an infinite slack, so print nan for it.
proc slack {delay} {
    set value [worst_slack $delay]
    if {[catch {expr {abs($value) < 1e3}} finite] || !$finite} {
        return nan
    }
    return [format %.4f $value]
}

# print the figures
puts "setup_slack_${corner}_ns = [slack -max]"
puts "hold_slack_${corner}_ns = [slack -min]"
puts "pulse_width_violations_${corner} = $pulse_violations"
puts "antenna_violations_${corner} = $antennas"
