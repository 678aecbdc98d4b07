package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. bench census.tcl]

set top [file join [pwd] build unit census]

proc write_case {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A pool run from t0 to t1 seconds after 1e9 s, with its transient time if given.
proc pool_case {folder t0 t1 {seconds ""}} {
    write_case [file join $folder started] "[expr {wide((1000000000 + $t0) * 1000000000)}]\n"
    write_case [file join $folder ended] "[expr {wide((1000000000 + $t1) * 1000000000)}]\n"
    write_case [file join $folder status] "0\n"
    write_case [file join $folder run.log] [expr {$seconds eq "" ? "deck\n" : "Transient analysis time = $seconds\n"}]
}

proc job_case {folder t0 t1} {
    write_case [file join $folder command.log.cmd] "cd .\n"
    write_case [file join $folder command.log] "figures\n"
    file mtime [file join $folder command.log.cmd] [expr {1000000000 + $t0}]
    file mtime [file join $folder command.log] [expr {1000000000 + $t1}]
}

proc two_jobs {} {
    global top
    file delete -force $top
    set job [file join $top spec modulator tt_span_40]
    job_case $job 0 40
    pool_case [file join $job raw] 0 10 8.5
    pool_case [file join $job point_0.5] 5 20 12.5
    pool_case [file join $job blocks] 20 30
    set other [file join $top spec modulator tt_span_160]
    job_case $other 2 50
    pool_case [file join $other raw] 8 25 16.0
    set deck [file join $top spec ota2 tt]
    write_case [file join $deck run.log.cmd] "cd .\n"
    write_case [file join $deck run.log] "log\n"
    file mtime [file join $deck run.log.cmd] [expr {1000000000 + 8}]
    file mtime [file join $deck run.log] [expr {1000000000 + 9}]
}

test census-known {counts, sums, walls and peaks of two jobs and a deck} -body {
    two_jobs
    census $top
} -result [list \
    "modulator      2 jobs   3 transients       37 s   1 decks     10 s    0 signoff runs      0 s  wall     50 s  pool peak 3" \
    "ota2           1 jobs   0 transients        0 s   0 decks      0 s    1 signoff runs      1 s  wall      1 s  pool peak 1" \
    "pool runs in flight at most 3, with signoff's own deck runs at most 4" \
    "job modulator/tt_span_40              0 s to     40 s" \
    "job modulator/tt_span_160             2 s to     50 s"]

test census-job-order {jobs listed by start, from the first run's start, whichever folder sorts first} -body {
    two_jobs
    file mtime [file join $top spec modulator tt_span_40 command.log.cmd] [expr {1000000000 + 6}]
    lrange [census $top] end-1 end
} -result [list \
    "job modulator/tt_span_160             2 s to     50 s" \
    "job modulator/tt_span_40              6 s to     40 s"]

test census-peak-ends-first {a run that ends as another starts is not counted with it} -body {
    list [peak {{0 10} {10 20}}] [peak {{10 20} {0 10}}] [peak {{0 10} {5 20} {6 7}}]
} -result {1 1 3}

test census-garbled-stamp {a start that is not a time fails} -body {
    two_jobs
    write_case [file join $top spec modulator tt_span_40 raw started] "soon\n"
    census $top
} -returnCodes error -match glob -result "*raw/started holds 'soon', not a time"

test census-garbled-timer {a transient time that is not a number fails} -body {
    two_jobs
    write_case [file join $top spec modulator tt_span_40 raw run.log] "Transient analysis time = x\n"
    census $top
} -returnCodes error -match glob -result "*raw/run.log gives 'x' for its transient time"

test census-missing-end {a run without its end stamp fails} -body {
    two_jobs
    file delete [file join $top spec modulator tt_span_40 raw ended]
    census $top
} -returnCodes error -match glob -result "no file *raw/ended"

test census-no-spec {a folder without a spec run fails} -body {
    census [file join $top no_such_run]
} -returnCodes error -match glob -result "no spec folder under *"

cleanupTests
