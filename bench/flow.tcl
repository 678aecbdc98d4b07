set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench logic.tcl]

set run [logic::run_folder $argv bench/flow.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not name an OpenROAD-flow-scripts flow folder"
}

# Every run starts empty, because make would otherwise keep an older run's results.
set work [file join $run orfs]
file delete -force $work
file mkdir $work
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=1]

# STOCK FLOW
set flow_log [file join $run flow.log]
set started [clock seconds]
if {[catch {exec {*}$make >& $flow_log} message]} {
    set channel [open $flow_log r]
    set lines [split [read $channel] \n]
    close $channel
    puts stderr [join [lrange $lines end-30 end] \n]
    fail "the flow stopped: $message"
}
set flow_seconds [expr {[clock seconds] - $started}]

if {[catch {exec {*}$make print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES print-OPENROAD_EXE 2>@1} printed]} {
    fail "make could not print the flow's variables: $printed"
}
if {[catch {logic::make_variables $printed} variables]} {
    fail $variables
}
dict with variables {}

# TIMING AT EACH CORNER
# The stock final report gives one worst setup slack over both corners and no hold slack,
# so each corner is timed again on 6_final.odb with its own Liberty, the flow's final SDC
# (derate included) and the flow's SPEF.
set corners_report [file join $REPORTS_DIR 6_corners.rpt]
set script [file join $run corners.tcl]
set channel [open $script w]
puts $channel [string map [list @SLOW@ $SLOW_LIB_FILES @FAST@ $FAST_LIB_FILES @RESULTS@ $RESULTS_DIR \
    @REPORT@ $corners_report @RUN@ $run] {
define_corners slow fast
foreach file {@SLOW@} { read_liberty -corner slow $file }
foreach file {@FAST@} { read_liberty -corner fast $file }
read_db @RESULTS@/6_final.odb
read_sdc @RESULTS@/6_final.sdc
read_spef @RESULTS@/6_final.spef

write_sdc @RUN@/corners.sdc
check_setup -verbose > @RUN@/check_setup.txt

proc section {channel title} {
    puts $channel "\n=========================================================================="
    puts $channel $title
    puts $channel "--------------------------------------------------------------------------"
}

set report [open @REPORT@ w]
section $report "timing derate"
set sdc [open @RUN@/corners.sdc r]
foreach line [split [read $sdc] \n] {
    if {[string match set_timing_derate* $line]} { puts $report $line }
}
close $sdc
section $report "check_setup"
set problems [open @RUN@/check_setup.txt r]
puts -nonewline $report [read $problems]
close $problems
foreach corner {slow fast} {
    section $report "corner $corner"
    puts $report [format "worst slack max %.4f" [worst_slack -scene $corner -max]]
    puts $report [format "worst slack min %.4f" [worst_slack -scene $corner -min]]
}
close $report

foreach corner {slow fast} {
    report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 4
    report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 4
}
}]
close $channel
if {[catch {exec $OPENROAD_EXE -exit -no_init -threads 1 -no_splash $script >& [file join $run corners.log]} message]} {
    fail "timing at each corner failed: $message (see [file join $run corners.log])"
}

# FIGURES
# Everything is read before anything is printed, so a failed read prints no figure.
if {[catch {
    set drc [logic::route_drc [file join $LOG_DIR 5_2_route.log] [file join $REPORTS_DIR 5_route_drc.rpt]]
    set antenna [logic::antenna [file join $LOG_DIR 5_2_route.log] [file join $REPORTS_DIR drt_antennas.log]]
    set timing [logic::corner_timing $corners_report]
    set metrics [logic::final_metrics [file join $LOG_DIR 6_report.json]]
} message]} {
    fail $message
}

puts "flow run took $flow_seconds s"
puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $timing $corner setup]"
    puts "hold_slack_${corner}_ns = [dict get $timing $corner hold]"
}
puts "derate_early = [dict get $timing early]"
puts "derate_late = [dict get $timing late]"
puts "cells = [dict get $metrics cells]"
puts "cell_area_um2 = [dict get $metrics cell_area]"
puts "die_area_um2 = [dict get $metrics die_area]"
