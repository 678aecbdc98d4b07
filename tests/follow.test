package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join [pwd] build unit follow]
file delete -force $scratch
file mkdir [file join $scratch tt_span_40] [file join $scratch tt_span_160]

proc write_case {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A process that has ended, so the follower reads once and stops.
proc ended {} {
    set pid [exec sh -c {sleep 0 & echo $!}]
    after 200
    return $pid
}

test follow-run-lines {run, deck and model lines with their folder; figures and a half line left out} -body {
    write_case [file join $scratch tt_span_40 command.log] \
        "injected_mv = 0\nrun raw: vin 0.0 mV, code 32\ntrim_code = 32\nrun point_0.5: vin 20"
    write_case [file join $scratch tt_span_160 command.log] "deck blocks: 124 s\nmodel point_1.0: 158 mV\n"
    exec tclsh [file join $root bench follow.tcl] [ended] [file join $scratch tt_span_40 command.log] \
        [file join $scratch tt_span_160 command.log] [file join $scratch tt_span_80 command.log]
} -result "tt_span_40: run raw: vin 0.0 mV, code 32\ntt_span_160: deck blocks: 124 s\ntt_span_160: model point_1.0: 158 mV"

test follow-while-running {lines written while the job runs are printed once each} -body {
    set log [file join $scratch tt_span_40 command.log]
    write_case $log "run raw: a\n"
    set job [exec sh -c "sleep 2.5 & echo \$!"]
    set pipe [open "|tclsh [file join $root bench follow.tcl] $job $log" r]
    after 1200
    set handle [open $log a]
    puts $handle "run point_0.5: b"
    close $handle
    set text [read $pipe]
    close $pipe
    set text
} -result "tt_span_40: run raw: a\ntt_span_40: run point_0.5: b\n"

cleanupTests
