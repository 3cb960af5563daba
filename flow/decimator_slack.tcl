foreach name {RESULTS_DIR SLOW_LIB FAST_LIB} {
    if {![info exists ::env($name)]} {
        puts stderr "decimator_slack: $name is not set"
        exit 1
    }
}
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef

# cells without fill and taps
set cells 0
set flip_flops 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [string match sg13g2_fill* [$master getName]]} {
        continue
    }
    incr cells
    if {[$master isSequential]} {
        incr flip_flops
    }
}
puts "cells = $cells"
puts "flip_flops = $flip_flops"

foreach corner {slow fast} {
    puts "setup_slack_$corner = [sta::worst_slack -corner $corner -max]"
    puts "hold_slack_$corner = [sta::worst_slack -corner $corner -min]"
}
