# Usage: tclsh bench/census.tcl build/signoff/redzo
# The cost of each bench of a signoff run, read from its run folders, for the README.

# Epoch seconds of a file's change, to the nanosecond that stat gives.
proc changed {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set stamp [string trim [exec stat -c %.9Y $path]]
    if {![string is double -strict $stamp]} {
        error "stat gave '$stamp' for $path"
    }
    return $stamp
}

proc read_word {path} {
    if {[catch {open $path r} handle]} {
        error "no file $path"
    }
    set word [string trim [read $handle]]
    close $handle
    return $word
}

# A run of the pool: {start end cpu transient}, from the stamps it wrote in nanoseconds
# and ngspice's own timer; a deck has no transient time and counts its wall time.
proc pool_run {folder} {
    foreach name {started ended} {
        set $name [read_word [file join $folder $name]]
        if {![string is wide -strict [set $name]]} {
            error "$folder/$name holds '[set $name]', not a time"
        }
    }
    set start [expr {$started / 1e9}]
    set end [expr {$ended / 1e9}]
    set log [read_word [file join $folder run.log]]
    if {[regexp -line {^Transient analysis time\s*=\s*(\S+)} $log -> seconds]} {
        if {![string is double -strict $seconds]} {
            error "$folder/run.log gives '$seconds' for its transient time"
        }
        return [list $start $end $seconds 1]
    }
    return [list $start $end [expr {$end - $start}] 0]
}

# Every run of one bench: {kind start end cpu} with kind transient, deck or signoff. A
# point folder with command.log is a command job whose runs are its subfolders; one with
# run.log is a deck that signoff ran itself.
proc bench_runs {folder} {
    set runs {}
    set jobs {}
    foreach point [lsort [glob -nocomplain -type d -directory $folder *]] {
        if {[file exists [file join $point command.log]]} {
            lappend jobs [list [changed [file join $point command.log.cmd]] [changed [file join $point command.log]] \
                [file tail $folder]/[file tail $point]]
            foreach run [lsort [glob -nocomplain -type d -directory $point *]] {
                if {[file exists [file join $run status]]} {
                    lassign [pool_run $run] start end cpu transient
                    lappend runs [list [expr {$transient ? "transient" : "deck"}] $start $end $cpu]
                }
            }
        } elseif {[file exists [file join $point run.log]]} {
            set start [changed [file join $point run.log.cmd]]
            set end [changed [file join $point run.log]]
            lappend runs [list signoff $start $end [expr {$end - $start}]]
            lappend jobs [list $start $end ""]
        }
    }
    return [list $runs $jobs]
}

# Most intervals {start end} open at once.
proc peak {spans} {
    set events {}
    foreach span $spans {
        lappend events [list [lindex $span 0] 1] [list [lindex $span 1] -1]
    }
    set open 0
    set most 0
    foreach event [lsort -real -index 0 [lsort -integer -index 1 $events]] {
        incr open [lindex $event 1]
        set most [expr {max($most, $open)}]
    }
    return $most
}

proc census {top} {
    if {![file isdirectory [file join $top spec]]} {
        error "no spec folder under $top"
    }
    set every {}
    set pooled {}
    set lines {}
    set commands {}
    foreach folder [lsort [glob -nocomplain -type d -directory [file join $top spec] *]] {
        lassign [bench_runs $folder] runs jobs
        if {[llength $jobs] == 0} {
            continue
        }
        set count [dict create transient 0 deck 0 signoff 0]
        set cpu [dict create transient 0.0 deck 0.0 signoff 0.0]
        foreach run $runs {
            lassign $run kind start end seconds
            dict incr count $kind
            dict set cpu $kind [expr {[dict get $cpu $kind] + $seconds}]
            lappend every [list $start $end]
            if {$kind ne "signoff"} {
                lappend pooled [list $start $end]
            }
        }
        foreach job $jobs {
            if {[lindex $job 2] ne ""} {
                lappend commands $job
            }
        }
        set first [tcl::mathfunc::min {*}[lmap job $jobs {lindex $job 0}]]
        set last [tcl::mathfunc::max {*}[lmap job $jobs {lindex $job 1}]]
        lappend lines [format "%-12s %3d jobs %3d transients %8.0f s  %2d decks %6.0f s  %3d signoff runs %6.0f s  wall %6.0f s  pool peak %d" \
            [file tail $folder] [llength $jobs] [dict get $count transient] [dict get $cpu transient] \
            [dict get $count deck] [dict get $cpu deck] [dict get $count signoff] [dict get $cpu signoff] \
            [expr {$last - $first}] [peak [lmap run $runs {lrange $run 1 2}]]]
    }
    if {[llength $lines] == 0} {
        error "no bench run under $top/spec"
    }
    lappend lines "pool runs in flight at most [peak $pooled], with signoff's own deck runs at most [peak $every]"

    # Each command job from the first run's start, in the order the jobs started.
    set zero [tcl::mathfunc::min {*}[lmap span $every {lindex $span 0}] \
        {*}[lmap job $commands {lindex $job 0}]]
    foreach job [lsort -real -index 0 $commands] {
        lassign $job start end name
        lappend lines [format "job %-28s %6.0f s to %6.0f s" $name [expr {$start - $zero}] [expr {$end - $zero}]]
    }
    return $lines
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh bench/census.tcl SIGNOFF_FOLDER"
        exit 2
    }
    puts [join [census [lindex $argv 0]] "\n"]
}
