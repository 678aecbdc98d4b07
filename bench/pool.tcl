namespace eval pool {
    # One folder for every job on the machine, so that the fault copies share it too.
    variable folder /tmp/redzo-pool
    variable poll_ms 500
    variable log ""
}

# CAPACITY
proc pool::cores {} {
    variable cores
    if {[info exists cores]} {
        return $cores
    }
    # nproc counts the affinity mask, but takes OMP_NUM_THREADS first, which signoff sets.
    set count [string trim [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]]
    if {![string is integer -strict $count] || $count < 1} {
        error "core count '$count' is not a positive integer"
    }
    set cores $count
    return $cores
}

# Fields of /proc/PID/stat from the state on, after the command name, which may hold
# spaces; empty when there is no such process.
proc pool::stat {pid} {
    if {[catch {open /proc/$pid/stat r} handle]} {
        return {}
    }
    set text [read $handle]
    close $handle
    return [split [string trim [string range $text [expr {[string last ")" $text] + 1}] end]]]
}

# Start time of a process in clock ticks (field 22), or "" when there is none.
proc pool::started {pid} {
    return [lindex [stat $pid] 19]
}

proc pool::parent {pid} {
    return [lindex [stat $pid] 1]
}

proc pool::identity {} {
    return [list [pid] [started [pid]]]
}

# Whether a holder {pid start} still runs. A pid that was reused has another start.
proc pool::alive {holder} {
    lassign $holder pid start
    return [expr {[string is integer -strict $pid] && $start ne "" && [started $pid] eq $start}]
}

proc pool::read_file {path} {
    if {[catch {open $path r} handle]} {
        return ""
    }
    set text [string trim [read $handle]]
    close $handle
    return $text
}

# Writes a file whole under another name first, so that a reader never sees half of it.
proc pool::partial {text} {
    variable folder
    set path [file join $folder partial.[pid]]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc pool::write_file {path text} {
    file rename -force [partial $text] $path
}

# SLOTS
# A slot file is made as a hard link, which fails where the slot exists, so two jobs never
# hold one slot. It names its holder's pid and start; a slot whose holder has died is
# free again.
proc pool::holders {} {
    variable folder
    set held {}
    foreach path [glob -nocomplain -directory $folder slot.*] {
        set holder [read_file $path]
        if {$holder eq "" || ![alive $holder]} {
            file delete $path
            continue
        }
        lappend held [lindex $holder 0]
    }
    return $held
}

proc pool::take {} {
    variable folder
    for {set k 0} {$k < [cores]} {incr k} {
        set path [file join $folder slot.$k]
        if {[file exists $path]} {
            continue
        }
        set source [partial [identity]]
        set taken [expr {![catch {file link -hard $path $source}]}]
        file delete $source
        if {$taken} {
            return $path
        }
    }
    return ""
}

# ngspice runs on the machine that no slot accounts for (signoff's own deck runs).
proc pool::others {held} {
    # pgrep exits 1 when nothing matches; any other failure is an error.
    if {[catch {exec pgrep -x ngspice} text options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind eq "CHILDSTATUS" && $code == 1} {
            return 0
        }
        error "pgrep failed: $text"
    }
    set count 0
    foreach pid [split [string trim $text]] {
        set ancestor $pid
        set ours 0
        for {set level 0} {$level < 4 && $ancestor ne ""} {incr level} {
            set ancestor [parent $ancestor]
            if {$ancestor in $held} {
                set ours 1
                break
            }
        }
        incr count [expr {!$ours}]
    }
    return $count
}

# QUEUE
# Each waiting job keeps a ticket: its start, runs waiting, serial stages left and the
# time it began to wait.
proc pool::tickets {} {
    variable folder
    set result {}
    foreach path [glob -nocomplain -directory $folder job.*] {
        set fields [read_file $path]
        set pid [lindex [split [file tail $path] .] 1]
        if {[llength $fields] != 4 || ![alive [list $pid [lindex $fields 0]]]} {
            file delete $path
            continue
        }
        lappend result [list $pid {*}[lrange $fields 1 end]]
    }
    return $result
}

# Requests {rank chain since pid} of every ticket, best first. A job's k-th waiting run
# ranks by the runs it holds plus k, so every job gets one run before any gets a second;
# among equal ranks the longer chain goes first, then the earlier ticket.
proc pool::order {tickets held} {
    set requests {}
    foreach ticket $tickets {
        lassign $ticket pid waiting chain since
        set holding [llength [lsearch -all -exact $held $pid]]
        for {set k 0} {$k < $waiting} {incr k} {
            lappend requests [list [expr {$holding + $k}] $chain $since $pid]
        }
    }
    return [lsort -command pool::compare $requests]
}

proc pool::compare {a b} {
    lassign $a rank_a chain_a since_a pid_a
    lassign $b rank_b chain_b since_b pid_b
    foreach {x y} [list $rank_a $rank_b $chain_b $chain_a $since_a $since_b $pid_a $pid_b] {
        if {$x < $y} {
            return -1
        }
        if {$x > $y} {
            return 1
        }
    }
    return 0
}

# How many runs this job may start now: its requests among the first free ones.
proc pool::share {requests free pid} {
    set count 0
    foreach request [lrange $requests 0 [expr {$free - 1}]] {
        incr count [expr {[lindex $request 3] eq $pid}]
    }
    return $count
}

# RUNS
# Runs each task {folder command} in its folder, at most as many at once on the machine
# as it has cores, and calls finished with a task's index as it ends. chain is the
# count of serial stages this job has left, this one included. When finished fails,
# the runs still going are ended and its error stands.
proc pool::run_all {tasks chain {finished ""}} {
    variable folder
    variable poll_ms
    file mkdir $folder
    set me [pid]
    set ticket [file join $folder job.$me]
    set since [clock milliseconds]
    set waiting [lsearch -all $tasks *]
    set running {}
    while {[llength $waiting] + [dict size $running] > 0} {
        dict for {index run} $running {
            lassign $run slot shell
            if {![file exists [file join [lindex $tasks $index 0] status]]} {
                continue
            }
            file delete $slot
            dict unset running $index
            if {$finished ne "" && [catch {{*}$finished $index} message options]} {
                file delete $ticket
                dict for {other run} $running {
                    end {*}$run
                }
                return -options $options $message
            }
        }
        if {[llength $waiting] > 0} {
            write_file $ticket "[started $me] [llength $waiting] $chain $since"
            set held [holders]
            set others [others $held]
            set count [share [order [tickets] $held] [expr {[cores] - [llength $held] - $others}] $me]
            set started 0
            while {$started < $count && [llength $waiting] > 0} {
                set slot [take]
                if {$slot eq ""} {
                    break
                }
                set index [lindex $waiting 0]
                set waiting [lrange $waiting 1 end]
                dict set running $index [list $slot [launch {*}[lindex $tasks $index]]]
                incr started
            }
            if {$started > 0} {
                record [expr {[llength $held] + $started + $others}]
            }
            if {[llength $waiting] == 0} {
                file delete $ticket
            }
        }
        if {[dict size $running] + [llength $waiting] > 0} {
            after $poll_ms
        }
    }
}

# The run writes its start, its exit status and its end in its folder. Returns the
# shell's pid.
proc pool::launch {task_folder command} {
    foreach name {status started ended} {
        file delete [file join $task_folder $name]
    }
    set script "cd '$task_folder' && date +%s%N > started && { $command; }; echo \$? > status.partial;\
        date +%s%N > ended; mv status.partial status"
    return [exec sh -c $script > /dev/null 2>@1 &]
}

# Ends a run of this job: the shell's children, then the shell, then its slot.
proc pool::end {slot shell} {
    catch {exec pkill -P $shell}
    catch {exec kill $shell}
    file delete $slot
}

# Runs of the pool in flight after each start, for the bench table.
proc pool::record {in_flight} {
    variable log
    if {$log eq ""} {
        return
    }
    set handle [open $log a]
    puts $handle "[clock milliseconds] $in_flight"
    close $handle
}
