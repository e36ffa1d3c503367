# Worst setup and hold slack of the routed logic at each Liberty corner, one corner loaded
# at a time, on the flow's extracted parasitics. Prints one "corner CHECK SLACK_PS" line
# a check, then the crossing endpoints that no exception names.
foreach variable {RESULTS CORNER LIBS SDC} {
    if {![info exists ::env(STA_$variable)]} {
        puts stderr "sta: STA_$variable is not set"
        exit 1
    }
}
set results $::env(STA_RESULTS)

foreach library $::env(STA_LIBS) {
    read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set corner $::env(STA_CORNER)
puts "slack $corner setup [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "slack $corner hold [sta::format_time [sta::worst_slack_cmd min] 3]"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 3 -digits 1

# Every timed path between the two clocks must end on a listed crossing register
set listed 0
set unlisted 0
foreach {from to} {ref_clk div div ref_clk} {
    set ends [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] \
                  -path_delay max -group_path_count 100000 -endpoint_path_count 1]
    foreach end $ends {
        set pin [get_full_name [$end pin]]
        if {![regexp {^(edges\.gray_meta|profile_crossing\.destination_data|readback_crossing\.destination_data)\[} $pin]} {
            puts "unlisted crossing $from to $to at $pin"
            incr unlisted
        } else {
            incr listed
        }
    }
}
puts "listed $corner $listed"
puts "unlisted $corner $unlisted"
