package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. bench solver.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Paired lines of a point: the reference recovers 80 mV plus the move, with longest runs 4
# to 6; the setting reads shift_uv higher and its longest run is run.
proc paired_log {shift_uv run {cpu 100.0}} {
    set lines {}
    set k 0
    foreach move {-0.2 -0.1 0.0 0.1 0.2 0.3} {
        set recovered [expr {80.0 + 1e-3 * $move}]
        lappend lines [format "paired reference %s %.6f 80.0 %d 3 0.1 0.2 150.0" $move $recovered [expr {4 + $k % 3}]]
        lappend lines [format "paired klu %s %.6f 80.0 %d 3 0.1 0.2 %.1f" $move [expr {$recovered + 1e-3 * $shift_uv}] $run $cpu]
        incr k
    }
    return [join $lines "\n"]
}

test paired-records {every field of a line, keyed by setting and move; other lines pass by} -body {
    set records [paired_records "run raw: x\npaired klu 0.1 80.000100 80.0 5 3 0.1 0.2 99.5\ntransients = 1"]
    list [dict keys $records] [dict get $records klu 0.1 recovered] [dict get $records klu 0.1 longest] \
        [dict get $records klu 0.1 cpu]
} -result {klu 80.000100 5 99.5}

test paired-records-garbled {a paired line with a field missing or not a number fails} -body {
    list [catch {paired_records "paired klu 0.1 80.0 80.0 5 3 0.1 0.2"} message] $message \
        [catch {paired_records "paired klu 0.1 80.0 80.0 five 3 0.1 0.2 99.5"} message] $message
} -result {1 {paired line 'paired klu 0.1 80.0 80.0 5 3 0.1 0.2' has 8 fields, not 9} 1 {paired line 'paired klu 0.1 80.0 80.0 five 3 0.1 0.2 99.5' holds 'five', not a number}}

test judge-taken {20 uV higher and runs of 5 inside the reference's 4 to 6: taken} -body {
    set result [judge [paired_records [paired_log 20.0 5 100.0]] klu]
    list [near [dict get $result difference_uv] 20.0 1e-6] [dict get $result taken] \
        [near [dict get $result cpu] 100.0 1e-9] [near [dict get $result reference_cpu] 150.0 1e-9]
} -result {1 1 1 1}

test judge-bias {30 uV either way is refused, whichever sign} -body {
    list [dict get [judge [paired_records [paired_log 30.0 5]] klu] taken] \
        [dict get [judge [paired_records [paired_log -30.0 5]] klu] taken] \
        [near [dict get [judge [paired_records [paired_log -30.0 5]] klu] difference_uv] -30.0 1e-6]
} -result {0 0 1}

test judge-loop {runs of 7 lie outside the reference's 4 to 6, and runs of 3 below it} -body {
    list [dict get [judge [paired_records [paired_log 0.0 7]] klu] taken] \
        [lindex [dict get [judge [paired_records [paired_log 0.0 7]] klu] longest] 3] \
        [dict get [judge [paired_records [paired_log 0.0 3]] klu] taken]
} -result {0 0 0}

test judge-missing-run {a setting short of one of the six moves fails} -body {
    set text [join [lsearch -all -inline -not [split [paired_log 0.0 5] "\n"] "paired klu 0.3 *"] "\n"]
    judge [paired_records $text] klu
} -returnCodes error -result "setting 'klu' has no run at 0.3 uV"

test judge-missing-setting {a setting that never ran fails} -body {
    judge [paired_records [paired_log 0.0 5]] klu_step
} -returnCodes error -result "no runs of setting 'klu_step'"

test report-missing-log {a batch without its logs fails} -body {
    set folder [file join [pwd] build unit solver_batch]
    file mkdir $folder
    set handle [open [file join $folder commit] w]
    puts $handle abc1234
    close $handle
    report [list $folder] [file join [pwd] build unit solver.rst]
} -returnCodes error -match glob -result "no log *command.log"

test report-no-batch {no batch at all fails} -body {
    report {} [file join [pwd] build unit solver.rst]
} -returnCodes error -result "no batch of paired runs to report"

test kept-sections {earlier batches stay in order, and a batch written again is dropped} -body {
    set path [file join [pwd] build unit solver_kept.rst]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "Paired solver runs\n==================\n\nHeader.\n"
    puts $handle "Runs of commit aaa1111: klu\n---\n\nfirst\n"
    puts $handle "Runs of commit bbb2222: step25\n---\n\nsecond\n"
    puts $handle "Runs of commit ccc3333: klu\n---\n\nthird"
    close $handle
    set kept [kept_sections $path {bbb2222}]
    list [llength $kept] [lindex [split [lindex $kept 0] "\n"] 0] [lindex [split [lindex $kept 0] "\n"] end] \
        [lindex [split [lindex $kept 1] "\n"] 0] [lindex [split [lindex $kept 1] "\n"] end]
} -result {2 {Runs of commit aaa1111: klu} first {Runs of commit ccc3333: klu} third}

test kept-sections-none {no record yet keeps nothing} -body {
    kept_sections [file join [pwd] build unit no_such_record.rst] {}
} -result {}

cleanupTests
