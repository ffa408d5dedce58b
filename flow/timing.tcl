# one corner a session, so no other corner's views leak into the delays
set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef

set derate [expr {$::env(FLOW_DERATE_PCT) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]
puts "derate_pct [expr {$derate * 100.0}]"

# unrouted signal nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted_nets $unrouted"

check_setup -verbose
# worst slack in seconds, printed in ns
puts "setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
report_checks -path_delay min_max -digits 3
