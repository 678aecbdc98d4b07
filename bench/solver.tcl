# Usage: tclsh bench/solver.tcl run SETTING[,SETTING...] | report
# Outside CI: paired runs of the reference solver and each setting at ss and ff on both
# ranges (bench/solver.toml), judged here; every batch under build/solver is written to
# doc/solver.rst.

source [file join [file dirname [info script]] measure.tcl]

set points {ss_span_40.0 ss_span_160.0 ff_span_40.0 ff_span_160.0}
set moves_uv {-0.2 -0.1 0.0 0.1 0.2 0.3}
set limit_uv 25.0
set loop_figures {longest startup v1_rms v2_rms}

# RECORDS
# The "paired" lines of one job's log: setting -> move -> figures. A line that starts so
# but does not parse fails.
proc paired_records {text} {
    set records {}
    foreach line [split $text "\n"] {
        if {![string match "paired *" $line]} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != 9} {
            error "paired line '$line' has [llength $fields] fields, not 9"
        }
        lassign $fields setting move recovered applied longest startup v1_rms v2_rms cpu
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "paired line '$line' holds '$value', not a number"
            }
        }
        dict set records $setting $move [dict create recovered $recovered applied $applied \
            longest $longest startup $startup v1_rms $v1_rms v2_rms $v2_rms cpu $cpu]
    }
    return $records
}

# One figure of a setting's runs, in the order of the moves; every move must be there.
proc figures {records setting key} {
    global moves_uv
    if {![dict exists $records $setting]} {
        error "no runs of setting '$setting'"
    }
    lmap move $moves_uv {
        if {![dict exists $records $setting $move]} {
            error "setting '$setting' has no run at $move uV"
        }
        dict get $records $setting $move $key
    }
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# A setting against the reference: the mean of its six differences in recovered input, and
# the mean of each loop figure against the reference's spread over its six inputs.
proc judge {records setting} {
    global limit_uv loop_figures
    set difference_uv [expr {1e3 * [measure::paired_mean [figures $records reference recovered] \
        [figures $records $setting recovered]]}]
    set taken [expr {abs($difference_uv) <= $limit_uv}]
    set result [dict create difference_uv $difference_uv]
    foreach key $loop_figures {
        lassign [measure::spread [figures $records reference $key]] low high
        set value [mean [figures $records $setting $key]]
        # A mean of six equal values may differ from them in the last bit.
        set inside [expr {$value >= $low - 1e-9 && $value <= $high + 1e-9}]
        set taken [expr {$taken && $inside}]
        dict set result $key [list $value $low $high $inside]
    }
    dict set result cpu [mean [figures $records $setting cpu]]
    dict set result reference_cpu [mean [figures $records reference cpu]]
    dict set result taken $taken
    return $result
}

# REPORT
proc read_log {path} {
    if {[catch {open $path r} handle]} {
        error "no log $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc point_name {point} {
    regexp {^(\w\w)_span_(\d+)} $point -> corner span
    return "$corner, $span mV"
}

# One section a batch: the reference's spread, then each setting against it.
proc report_batch {handle folder} {
    global points loop_figures
    set commit [string trim [read_log [file join $folder commit]]]
    set settings {}
    foreach point $points {
        set records($point) [paired_records [read_log [file join $folder spec paired $point command.log]]]
        set settings [lsort -unique [concat $settings [dict keys $records($point)]]]
    }
    set settings [lsearch -all -inline -not -exact $settings reference]
    if {[llength $settings] == 0} {
        error "no setting besides the reference in $folder"
    }

    set title "Runs of commit $commit: [join $settings {, }]"
    puts $handle "$title\n[string repeat - [string length $title]]\n"
    puts $handle "Reference:\n"
    puts $handle ".. list-table::\n   :header-rows: 1\n"
    puts $handle "   * - Point\n     - Recovered input, spread\n     - Longest run\n     - Start-up, cycles\n     - v1 rms, V\n     - v2 rms, V\n     - CPU time"
    foreach point $points {
        set row [list [point_name $point]]
        lassign [measure::spread [figures $records($point) reference recovered]] low high
        lappend row [format "%.1f uV" [expr {1e3 * ($high - $low)}]]
        foreach key {longest startup} {
            lappend row [join [measure::spread [figures $records($point) reference $key]] " to "]
        }
        foreach key {v1_rms v2_rms} {
            lappend row [join [lmap v [measure::spread [figures $records($point) reference $key]] {format %.4f $v}] " to "]
        }
        lappend row [format "%.0f s" [mean [figures $records($point) reference cpu]]]
        puts $handle "   * - [join $row "\n     - "]"
    }
    puts $handle ""

    foreach setting $settings {
        set verdicts {}
        set lines {}
        foreach point $points {
            set result [judge $records($point) $setting]
            lappend verdicts [dict get $result taken]
            set row [list [point_name $point] [format "%+.1f uV" [dict get $result difference_uv]]]
            foreach key $loop_figures {
                lassign [dict get $result $key] value low high inside
                lappend row [format "%.4g%s" $value [expr {$inside ? "" : " (outside)"}]]
            }
            lappend row [format "%.0f s, %+.0f%%" [dict get $result cpu] \
                [expr {100.0 * ([dict get $result cpu] / [dict get $result reference_cpu] - 1.0)}]]
            lappend lines "   * - [join $row "\n     - "]"
        }
        set taken [expr {[lsearch $verdicts 0] < 0}]
        puts $handle "Setting $setting, [expr {$taken ? "taken" : "not taken"}]:\n"
        puts $handle ".. list-table::\n   :header-rows: 1\n"
        puts $handle "   * - Point\n     - Mean difference\n     - Longest run\n     - Start-up, cycles\n     - v1 rms, V\n     - v2 rms, V\n     - CPU time"
        puts $handle [join $lines "\n"]
        puts $handle ""
        puts "$setting: [expr {$taken ? "taken" : "not taken"}]"
    }
}

# The sections of batches already in the record, by commit, except those of the given
# commits, which are written again; a batch's runs stay only on the machine that made them.
proc kept_sections {path commits} {
    if {![file exists $path]} {
        return {}
    }
    set kept {}
    set section ""
    set commit ""
    foreach line [split [read_log $path] "\n"] {
        if {[regexp {^Runs of commit (\w+): } $line -> next]} {
            if {$section ne "" && $commit ni $commits} {
                lappend kept [string trimright $section "\n"]
            }
            set section ""
            set commit $next
        }
        if {$commit ne ""} {
            append section $line "\n"
        }
    }
    if {$section ne "" && $commit ni $commits} {
        lappend kept [string trimright $section "\n"]
    }
    return $kept
}

proc report {folders out} {
    global limit_uv
    if {[llength $folders] == 0} {
        error "no batch of paired runs to report"
    }
    set commits [lmap folder $folders {string trim [read_log [file join $folder commit]]}]
    set kept [kept_sections $out $commits]
    set handle [open $out w]
    puts $handle "Paired solver runs\n==================\n"
    puts $handle "Generated by \`tclsh bench/solver.tcl\` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
on the extracted core. In each batch, each point ran the reference solver (ngspice's\
default, 20 ns maximum step) and each setting at +0.5 of full scale and code 32, with the\
input moved by -0.2, -0.1, 0, +0.1, +0.2 and +0.3 uV, eight runs in flight. A setting is\
taken where, at every point, the mean of its six differences from the reference in\
recovered input is within $limit_uv uV, and the mean over its six runs of the longest run\
of equal bits, the start-up cycles and the rms of v1 and v2 over the window lies within\
the reference's own spread over its six runs. CPU time is ngspice's transient timer,\
mean of six, and its change is against the reference of the same batch. Batches run on\
another machine or tree stand as they were written.\n"
    foreach section $kept {
        puts $handle "$section\n"
    }
    foreach folder $folders {
        report_batch $handle $folder
    }
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "solver.tcl"} {
    set top build/solver
    set action [lindex $argv 0]
    if {$action eq "run"} {
        if {[llength $argv] != 2} {
            error "usage: tclsh bench/solver.tcl run SETTING[,SETTING...]"
        }
        # Read before the runs, which take most of an hour.
        set commit [string trim [exec git rev-parse --short HEAD]]
        set dirty [string trim [exec git status --porcelain -- circuits bench signoff layout]]
        if {$dirty ne ""} {
            error "commit the circuits, benches and layout first: the record names its commit"
        }
        set folder [file join $top [string map {, -} [lindex $argv 1]]]
        exec signoff sim bench/solver.toml paired --corner ss,ff --at span=40,160 -j 4 \
            -D settings=[lindex $argv 1] --out $folder >@ stdout 2>@ stderr
        set handle [open [file join $folder commit] w]
        puts $handle $commit
        close $handle
    } elseif {$action ne "report"} {
        error "usage: tclsh bench/solver.tcl run SETTING[,SETTING...] | report"
    }
    report [lsort [lmap path [glob -nocomplain -directory $top */commit] {file dirname $path}]] doc/solver.rst
}
