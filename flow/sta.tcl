# Routed weapex_logic at one corner, slack or power

set results $::env(STA_RESULTS)

read_liberty $::env(STA_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef
report_parasitic_annotation
if {[llength [all_clocks]] == 0} {
    error "no clock in $::env(STA_SDC)"
}
set period [get_property [lindex [all_clocks] 0] period]

# 5 % derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

if {$::env(STA_FIGURE) eq "power"} {
    # Every input toggles once in ten CLK cycles, and the timer carries that through the logic.
    set_power_activity -input -activity 0.1
    report_power
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    puts [format "power_nw = %.3f" [expr {$total * 1e9}]]
} else {
    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    report_check_types -violators
    set setup [sta::worst_slack -max]
    set hold [sta::worst_slack -min]
    if {abs($setup) > $period || abs($hold) > $period} {
        error "no timed path: setup $setup ns, hold $hold ns"
    }
    puts [format "setup_ns = %.4f" $setup]
    puts [format "hold_ns = %.4f" $hold]
    puts [format "worst_ns = %.4f" [expr {min($setup, $hold)}]]
}
