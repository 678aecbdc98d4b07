namespace eval logic {
    # Widths of redzo_cal's outputs, in the order bench/reset.sv prints them.
    variable outputs {zero 1 rng 1 trim 6 busy 1 done 1}
}

# The run folder: the one argument, or signoff's SIGNOFF_DIR when there is none.
proc logic::run_folder {arguments script} {
    if {[llength $arguments] == 1} {
        return [file normalize [lindex $arguments 0]]
    }
    if {[info exists ::env(SIGNOFF_DIR)] && [llength $arguments] == 0} {
        return $::env(SIGNOFF_DIR)
    }
    puts stderr "usage: tclsh $script \[RUN_FOLDER\] (or SIGNOFF_DIR set)"
    exit 2
}

proc logic::read_lines {file what} {
    if {![file isfile $file]} {
        error "no $what $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc logic::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}]
}

# RESET REPORT
# Returns the output bits read X or Z at any check, each named once (trim[3]).
proc logic::reset_unknowns {file} {
    variable outputs
    set unknown [dict create]
    set checks 0
    set declared ""
    set number 0
    foreach line [logic::read_lines $file "reset report"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [regexp {^\S+:\d+: \$finish called at \d+} $line]} {
            continue
        }
        if {$declared ne ""} {
            error "$file line $number: '$line' after the end line"
        }
        if {[regexp {^reset_end checks=(\d+)$} $line -> declared]} {
            continue
        }
        set fields [split [regsub -all {\s+} $line " "] " "]
        if {[lindex $fields 0] ne "reset_check" || [llength $fields] != 2 + [dict size $outputs]} {
            error "$file line $number: '$line' is not a reset check"
        }
        foreach field [lrange $fields 2 end] {name width} $outputs {
            if {![regexp "^${name}=(\[01xzXZ\]{$width})\$" $field -> value]} {
                error "$file line $number: '$field' is not $width bits of $name"
            }
            for {set i 0} {$i < $width} {incr i} {
                if {[string match {[xzXZ]} [string index $value $i]]} {
                    set bit [expr {$width == 1 ? $name : "$name\[[expr {$width - 1 - $i}]\]"}]
                    dict set unknown $bit 1
                }
            }
        }
        incr checks
    }
    if {$declared eq ""} {
        error "$file has no end line: the reset run did not finish"
    }
    if {$declared != $checks || $checks == 0} {
        error "$file: $checks checks read, $declared declared"
    }
    return [lsort [dict keys $unknown]]
}

# FLOW REPORTS
proc logic::count_lines {file pattern what} {
    set count 0
    foreach line [logic::read_lines $file $what] {
        if {[regexp $pattern $line]} {
            incr count
        }
    }
    return $count
}

# The last match of pattern in file, as the list of its groups; an error if none.
proc logic::last_match {lines pattern file what} {
    set found ""
    set number 0
    foreach line $lines {
        incr number
        set groups [regexp -inline -- $pattern $line]
        if {$groups ne ""} {
            set found [list $number {*}[lrange $groups 1 end]]
        }
    }
    if {$found eq ""} {
        error "$file has no $what line"
    }
    return $found
}

proc logic::make_variables {text} {
    set variables [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
            dict set variables $name [string trim $value]
        }
    }
    foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES OPENROAD_EXE} {
        if {![dict exists $variables $name] || [dict get $variables $name] eq ""} {
            error "the flow did not give $name"
        }
    }
    return $variables
}

# Detailed-route violations: the router's last count in its log, which must agree with
# the entries of its final report.
proc logic::route_drc {log report} {
    set lines [logic::read_lines $log "route log"]
    lassign [logic::last_match $lines {DRT-0199\]\s+Number of violations = (\S+)\.$} $log "violation count"] -> logged
    if {![string is integer -strict $logged] || $logged < 0} {
        error "$log: violation count '$logged' is not a count"
    }
    set listed [logic::count_lines $report {^violation type:} "route DRC report"]
    if {$listed != $logged} {
        error "$report lists $listed violations, the route log counts $logged"
    }
    return $logged
}

# Antenna violations: the last check after routing, as logged and as listed by net.
proc logic::antenna {log report} {
    set lines [logic::read_lines $log "route log"]
    lassign [logic::last_match $lines {DRT-0199\]} $log "violation count"] routed
    lassign [logic::last_match $lines {ANT-0002\] Found (\S+) net violations\.$} $log "antenna net"] net_line nets
    lassign [logic::last_match $lines {ANT-0001\] Found (\S+) pin violations\.$} $log "antenna pin"] pin_line pins
    if {$net_line < $routed || $pin_line < $routed} {
        error "$log has no antenna check after the last routing pass"
    }
    foreach count [list $nets $pins] {
        if {![string is integer -strict $count] || $count < 0} {
            error "$log: antenna count '$count' is not a count"
        }
    }
    if {$nets == 0 && $pins != 0} {
        error "$log: $pins pin violations on no net"
    }
    set listed [logic::count_lines $report {^Net: } "antenna report"]
    if {$listed != $nets} {
        error "$report lists $listed nets, the route log counts $nets"
    }
    return $nets
}

# The corner report that bench/flow.tcl has OpenROAD write: the derate read back from the
# timing session, check_setup's complaints, and the worst setup and hold slack of each corner.
proc logic::corner_timing {file} {
    set result [dict create]
    set section ""
    set previous ""
    set number 0
    foreach line [logic::read_lines $file "corner report"] {
        incr number
        if {[regexp {^=+$} $previous]} {
            set section $line
            if {$section ni {"timing derate" check_setup "corner slow" "corner fast"}} {
                error "$file line $number: unknown section '$section'"
            }
            if {[dict exists $result seen $section]} {
                error "$file line $number: section '$section' twice"
            }
            dict set result seen $section 1
        }
        set previous $line
        if {[regexp {^(=+|-+)$} $line] || [string trim $line] eq "" || $line eq $section} {
            continue
        }
        switch -glob -- $section {
            "timing derate" {
                if {![regexp {^set_timing_derate -(early|late) (\S+)$} $line -> kind value]} {
                    error "$file line $number: '$line' is not a whole-design derate"
                }
                set key $kind
            }
            check_setup {
                error "$file line $number: check_setup reports '$line'"
            }
            "corner *" {
                if {![regexp {^worst slack (max|min) (\S+)$} $line -> kind value]} {
                    error "$file line $number: '$line' is not a worst slack"
                }
                set key [list [lindex $section 1] [expr {$kind eq "max" ? "setup" : "hold"}]]
            }
            default {
                error "$file line $number: '$line' outside a section"
            }
        }
        if {![logic::is_number $value] || abs($value) > 1e6} {
            error "$file line $number: '$value' is not a finite figure"
        }
        if {[dict exists $result {*}$key]} {
            error "$file line $number: a second [join $key { }]"
        }
        dict set result {*}$key [expr {double($value)}]
    }
    foreach key {early late {slow setup} {slow hold} {fast setup} {fast hold}} {
        if {![dict exists $result {*}$key]} {
            error "$file has no [join $key { }] figure"
        }
    }
    if {![dict exists $result seen check_setup]} {
        error "$file has no check_setup section"
    }
    if {[dict get $result early] > 0.95 || [dict get $result late] < 1.05} {
        error "$file: derate [dict get $result early] / [dict get $result late] is less than 5%"
    }
    dict unset result seen
    return $result
}

proc logic::final_metrics {file} {
    package require json
    set text [join [logic::read_lines $file "flow metrics"] \n]
    if {[catch {json::json2dict $text} metrics]} {
        error "$file is not JSON: $metrics"
    }
    set result [dict create]
    foreach {key name} {
        cells finish__design__instance__count__stdcell
        cell_area finish__design__instance__area__stdcell
        die_area finish__design__die__area
    } {
        if {![dict exists $metrics $name] || ![logic::is_number [dict get $metrics $name]]} {
            error "$file has no $name"
        }
        dict set result $key [dict get $metrics $name]
    }
    return $result
}
