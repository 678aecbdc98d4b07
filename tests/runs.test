package require tcltest
namespace import tcltest::*

# bench/runs.tcl reads the run's settings when sourced; these stand in for signoff's.
set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice
set ::env(SIGNOFF_DIR) [file join [pwd] build unit]
set ::env(SIGNOFF_VDD) 1.8
set ::env(SIGNOFF_CORNER) ss
source [file join [file dirname [info script]] .. bench runs.tcl]

set scratch [file join [pwd] build unit runs]
file delete -force $scratch
file mkdir $scratch

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# WINDOW
test window-constants {the window opens 32 periods after the first edge, 41.75 us} -body {
    set found [window_constants [file join $root bench window.spice]]
    list [dict get $found period] [dict get $found settle_cycles] [dict get $found measured_cycles] \
        [near $window_start 41.75e-6 1e-15] [near $window_end [expr {41.75e-6 + 250e-6}] 1e-15]
} -result {976.5625e-9 32 256 1 1}

test window-missing {a missing window file fails} -body {
    window_constants [file join $scratch no_such_window.spice]
} -returnCodes error -match glob -result "no window file *"

test window-garbled {a window file without its settling count fails} -body {
    window_constants [write_case window_short.spice ".param period=976.5625e-9 first_edge=10.5e-6 measured_cycles=256\n"]
} -returnCodes error -match glob -result "* gives no number for settle_cycles"

test window-not-number {a value that is not a number fails} -body {
    window_constants [write_case window_word.spice ".param period=1u first_edge=10.5e-6 settle_cycles=32 measured_cycles=256\n"]
} -returnCodes error -match glob -result "* gives no number for period"

# POINT ERRORS
test point-error-injected {+3.1 mV of bridge offset is taken off the applied input, not added} -body {
    set run [dict create recovered_mv 81.0 applied_mv 83.1]
    list [near [point_error_pct $run 3.1] 1.25 1e-9] [near [point_error_pct $run 0.0] 2.527 1e-3]
} -result {1 1}

test point-error-negative {-2.6 mV on a negative point} -body {
    near [point_error_pct [dict create recovered_mv -20.2 applied_mv -22.6] -2.6] 1.0 1e-9
} -result 1

test worst-over-fractions {only the fractions and CLK-low asked for, worst by magnitude either order} -body {
    set points {{a 0.5 0.5} {b -0.5 0.5} {c 1.0 0.5} {d 0.5 0.499}}
    set results [list {e 0.2} {e 0.9} {e 5.0} {e 7.0}]
    set reversed [list {e 0.9} {e 0.2} {e 5.0} {e 7.0}]
    list [worst_over $results $points {0.5 -0.5} 0.5 e] [worst_over $reversed $points {0.5 -0.5} 0.5 e] \
        [worst_over $results $points {1.0} 0.5 e] [worst_over $results $points {0.5 -0.5} 0.499 e]
} -result {0.9 0.9 5.0 7.0}

test worst-over-none {no point of the fractions asked for fails} -body {
    worst_over [list {e 0.2}] {{a 0.5 0.5}} {0.75} 0.5 e
} -returnCodes error -result "no values to take the worst of"

# RUN LOGS
test analysis-seconds {ngspice's own timer, or nothing} -body {
    list [analysis_seconds "No. of Data Rows : 3\nTransient analysis time = 151.43\n"] \
        [analysis_seconds "No. of Data Rows : 3\n"] [analysis_seconds "Transient analysis time = abc\n"]
} -result {151.43 {} {}}

test collect-names-run {a failed run names its corner, range, input and code} -body {
    set folder [file join $scratch failed]
    file mkdir $folder
    write_case failed/status "1\n"
    collect $folder point_1.0 163.1 44 0.5 160
} -returnCodes error -match glob -result "run point_1.0 (ss, 160 mV range, vin 163.1 mV, code 44, CLK low 0.5): ngspice failed in *"

test collect-no-timer {a run whose log has no transient time fails} -body {
    set folder [file join $scratch untimed]
    file mkdir $folder
    write_case untimed/status "0\n"
    write_case untimed/run.log "No. of Data Rows : 3\n"
    collect $folder raw 3.1 32 0.5 160
} -returnCodes error -match glob -result "run raw (ss, 160 mV range, vin 3.1 mV, code 32, CLK low 0.5): no transient analysis time in *"

test collect-error-line {an error line in the log fails} -body {
    set folder [file join $scratch erred]
    file mkdir $folder
    write_case erred/status "0\n"
    write_case erred/run.log "Error: no such vector v(dout)\nTransient analysis time = 1.0\n"
    collect $folder raw -2.6 32 0.5 40
} -returnCodes error -match glob -result "run raw (ss, 40 mV range, vin -2.6 mV, code 32, CLK low 0.5) reported 'Error: no such vector v(dout)'*"

# POOL ORDER
test pool-order-holdings {a job holding no run goes before one holding two, whatever the ticket order} -body {
    set held {100 100}
    set tickets {{100 2 1 5} {200 1 1 9}}
    list [pool::order $tickets $held] [pool::order [lreverse $tickets] $held]
} -result {{{0 1 9 200} {2 1 5 100} {3 1 5 100}} {{0 1 9 200} {2 1 5 100} {3 1 5 100}}}

test pool-order-chain {among equal ranks the longer chain first, then the earlier ticket} -body {
    set tickets {{300 1 1 1} {400 1 3 8} {500 1 3 2}}
    list [lindex [pool::order $tickets {}] 0 3] [lindex [pool::order [lreverse $tickets] {}] 0 3] \
        [lindex [pool::order $tickets {}] 2 3]
} -result {500 500 300}

test pool-share {a job starts its requests among the first free ones} -body {
    set requests {{0 1 9 200} {1 3 5 100} {2 1 5 100} {3 1 5 100}}
    list [pool::share $requests 1 100] [pool::share $requests 2 100] [pool::share $requests 4 100] \
        [pool::share $requests 0 200] [pool::share $requests -2 200]
} -result {0 1 3 0 0}

test pool-alive {a holder whose start differs is dead, as is a pid that is gone} -body {
    set me [pool::identity]
    list [pool::alive $me] [pool::alive [list [pid] 1]] [pool::alive {abc 1}] [pool::alive [list [pid] ""]]
} -result {1 0 0 0}

# POOL RUNS
# Other ngspice runs on the machine take cores from the pool, so these tests see none.
rename pool::others pool::machine_others
proc pool::others {held} {
    return 0
}

test pool-run-limit {four tasks on two cores: never more than two at once, each finished once} -setup {
    set saved [list $pool::folder [info exists pool::cores]]
    set pool::folder [file join $scratch pool]
    set pool::cores 2
    set pool::poll_ms 50
    set ::ended {}
} -body {
    set tasks {}
    for {set i 0} {$i < 4} {incr i} {
        set folder [file join $scratch task$i]
        file mkdir $folder
        lappend tasks [list $folder "sleep 0.4"]
    }
    pool::run_all $tasks 1 {lappend ::ended}
    set spans {}
    foreach task $tasks {
        set folder [lindex $task 0]
        lappend spans [list [pool::read_file $folder/started] [pool::read_file $folder/ended]]
    }
    set most 0
    foreach span $spans {
        set at [lindex $span 0]
        set count 0
        foreach other $spans {
            incr count [expr {[lindex $other 0] <= $at && $at < [lindex $other 1]}]
        }
        set most [expr {max($most, $count)}]
    }
    list [lsort -integer $::ended] $most [glob -nocomplain -directory $pool::folder *]
} -cleanup {
    set pool::folder [lindex $saved 0]
    unset pool::cores
    set pool::poll_ms 500
} -result {{0 1 2 3} 2 {}}

test pool-run-failure {a failed collection ends the other runs and its error stands} -setup {
    set saved $pool::folder
    set pool::folder [file join $scratch pool_failure]
    set pool::cores 2
    set pool::poll_ms 50
} -body {
    set quick [file join $scratch quick]
    set slow [file join $scratch slow]
    file mkdir $quick $slow
    set started [clock milliseconds]
    set caught [catch {pool::run_all [list [list $quick "true"] [list $slow "sleep 30"]] 1 \
        {apply {{index} {if {$index == 0} {error "run 0 is garbled"}}}}} message]
    list $caught $message [expr {[clock milliseconds] - $started < 5000}] \
        [glob -nocomplain -directory $pool::folder slot.*]
} -cleanup {
    set pool::folder $saved
    unset pool::cores
    set pool::poll_ms 500
} -result {1 {run 0 is garbled} 1 {}}

test pool-stale-slot {a slot whose holder has died is taken again} -setup {
    set saved $pool::folder
    set pool::folder [file join $scratch pool_stale]
    file mkdir $pool::folder
    set pool::cores 1
} -body {
    write_case pool_stale/slot.0 "999999999 12345\n"
    list [pool::holders] [file tail [pool::take]] [pool::holders]
} -cleanup {
    file delete -force $pool::folder
    set pool::folder $saved
    unset pool::cores
} -result [list {} slot.0 [pid]]

rename pool::others {}
rename pool::machine_others pool::others

test pool-others-counted {ngspice runs that no slot of this pool holds are counted} -body {
    expr {[pool::others {}] >= 0}
} -result 1

test pool-others-no-pgrep {a pgrep that cannot run fails instead of counting none} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch no_such_folder]
} -body {
    pool::others {}
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result "pgrep failed: *"

cleanupTests
