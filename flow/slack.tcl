set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIBERTY)
read_liberty -corner fast $::env(FAST_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts "== check_setup"
check_setup -verbose

# WORST SLACK OF EACH PATH GROUP
foreach corner {slow fast} {
    foreach delay {max min} {
        puts "== slack $corner $delay"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
    }
}
puts "== end"
