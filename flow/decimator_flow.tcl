#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set slack_script [file join $root flow decimator_slack.tcl]
source [file join $root flow decimator_figures.tcl]
set clock_period 50.0
set cores 2

proc fail {message} {
    puts stderr "decimator_flow: $message"
    exit 1
}

foreach name {SIGNOFF_DIR FLOW_HOME} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set run [file normalize $::env(SIGNOFF_DIR)]
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
file mkdir $run

# constraints
set sdc [open [file join $run decimator.sdc] w]
puts $sdc "current_design decimator
set clk_period $clock_period
create_clock -name clk -period \$clk_period \[get_ports clk\]
set_input_delay \[expr {\$clk_period * 0.2}\] -clock clk \[all_inputs -no_clocks\]
set_output_delay \[expr {\$clk_period * 0.2}\] -clock clk \[all_outputs\]"
close $sdc

# the platform's tracks miss the cell grid, so metal1 to metal5 get their own pitches
set tracks [open [file join $run make_tracks.tcl] w]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    puts $tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
}
puts $tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
close $tracks

set fastroute [open [file join $run fastroute.tcl] w]
puts $fastroute {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
close $fastroute

# flow settings, with filler cells but no decap cells
set config [open [file join $run config.mk] w]
puts $config "export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = [file join $root rtl decimator.sv]
export SDC_FILE = [file join $run decimator.sdc]
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = [file join $run make_tracks.tcl]
export FASTROUTE_TCL = [file join $run fastroute.tcl]
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2"
close $config

# stages
set started [clock seconds]
foreach stage {synth floorplan place cts route finish} {
    set log [file join $run flow_$stage.log]
    puts "stage $stage"
    if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] -C $run \
            DESIGN_CONFIG=[file join $run config.mk] WORK_HOME=$run NUM_CORES=$cores $stage >& $log}]} {
        exec tail -n 40 $log >@ stdout
        fail "stage $stage failed, log $log"
    }
}
set wall [expr {[clock seconds] - $started}]

set results [file join $run results ihp-sg13g2 decimator base]
set reports [file join $run reports ihp-sg13g2 decimator base]
foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "[file join $results $name] is missing"
    }
}

# slack at each corner, in its own openroad run
set ::env(RESULTS_DIR) $results
set ::env(SLOW_LIB) [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
set ::env(FAST_LIB) [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
set log [file join $run slack.log]
if {[catch {exec openroad -no_init -exit $slack_script >& $log}]} {
    exec cat $log >@ stdout
    fail "the slack run failed, log $log"
}
set handle [open $log]
set text [read $handle]
close $handle

# route violations, an empty report at zero, and slack
if {[catch {
    set violations [route_violations [file join $reports 5_route_drc.rpt]]
    set figures [slack_figures $text]
} message]} {
    fail $message
}

puts "flow_wall_s = $wall"
puts "cells = [dict get $figures cells]"
puts "flip_flops = [dict get $figures flip_flops]"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_slack_%s_ns = %.3f" $check $corner [dict get $figures ${check}_slack_$corner]]
    }
}
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" [dict get $figures setup_slack]]
puts [format "hold_slack_ns = %.3f" [dict get $figures hold_slack]]
