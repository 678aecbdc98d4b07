# Usage: tclsh bench/follow.tcl PID LOG...
# Prints each run line of the command logs as it is written, with the name of its run
# folder, until process PID has ended.

proc lines_from {path} {
    global position
    if {![file exists $path]} {
        return {}
    }
    set handle [open $path r]
    fconfigure $handle -translation binary
    seek $handle [expr {[info exists position($path)] ? $position($path) : 0}]
    set text [read $handle]
    close $handle
    # A line still being written waits for its end.
    set end [string last "\n" $text]
    if {$end < 0} {
        return {}
    }
    incr position($path) [expr {$end + 1}]
    return [split [string range $text 0 [expr {$end - 1}]] "\n"]
}

lassign $argv pid
set logs [lrange $argv 1 end]
fconfigure stdout -buffering line
while 1 {
    set running [file exists /proc/$pid]
    foreach path $logs {
        foreach line [lines_from $path] {
            if {[regexp {^(run|deck|model) } $line]} {
                puts "[file tail [file dirname $path]]: $line"
            }
        }
    }
    if {!$running} {
        break
    }
    after 1000
}
