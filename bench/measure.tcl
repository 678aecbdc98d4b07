namespace eval measure {}

# WAVEFORM FILES
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
proc measure::read_wave {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set header [string trim [gets $channel]]
    if {$header eq ""} {
        close $channel
        error "waveform file $path has no header"
    }
    set names [regexp -all -inline {\S+} $header]
    set count [llength $names]
    foreach name $names {
        dict set wave $name {}
    }
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $count} {
            close $channel
            error "waveform file $path, line $row: [llength $fields] fields, expected $count"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                close $channel
                error "waveform file $path, line $row: '$value' is not a number"
            }
            dict lappend wave $name $value
        }
    }
    close $channel
    if {[llength [dict get $wave [lindex $names 0]]] < 2} {
        error "waveform file $path holds fewer than two points"
    }
    return $wave
}

proc measure::column {wave name} {
    if {![dict exists $wave $name]} {
        error "waveform has no column $name (it has [dict keys $wave])"
    }
    return [dict get $wave $name]
}

# SAMPLING
# Index of the last point at or before t; times ascend.
proc measure::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::value_at {times values t} {
    set i [locate $times $t]
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    if {$i == [llength $times] - 1} {
        return $v0
    }
    set t1 [lindex $times [expr {$i + 1}]]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Bit k is read at first + k*period and is 1 above threshold.
proc measure::bits {times values first period count threshold} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set v [value_at $times $values [expr {$first + $k * $period}]]
        lappend result [expr {$v > $threshold ? 1 : 0}]
    }
    return $result
}

# DENSITY
# d = sum w_k (2 b_k - 1) / sum w_k with w_k = min(k + 1, N - k).
proc measure::density {bits} {
    set n [llength $bits]
    if {$n < 2} {
        error "density needs at least two bits, got $n"
    }
    set total 0
    set weights 0
    for {set k 0} {$k < $n} {incr k} {
        set b [lindex $bits $k]
        if {$b ne "0" && $b ne "1"} {
            error "bit $k is '$b', not 0 or 1"
        }
        set w [expr {min($k + 1, $n - $k)}]
        incr total [expr {$w * (2 * $b - 1)}]
        incr weights $w
    }
    return [expr {double($total) / $weights}]
}

# Trapezoidal mean of a - b over [t0, t1].
proc measure::window_mean {times a b t0 t1} {
    if {$t1 <= $t0} {
        error "empty window $t0 to $t1"
    }
    set i0 [locate $times $t0]
    set i1 [locate $times $t1]
    set previous_t $t0
    set previous_v [expr {[value_at $times $a $t0] - [value_at $times $b $t0]}]
    set area 0.0
    for {set i [expr {$i0 + 1}]} {$i <= $i1} {incr i} {
        set t [lindex $times $i]
        set v [expr {[lindex $a $i] - [lindex $b $i]}]
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set v [expr {[value_at $times $a $t1] - [value_at $times $b $t1]}]
    set area [expr {$area + 0.5 * ($v + $previous_v) * ($t1 - $previous_t)}]
    return [expr {$area / ($t1 - $t0)}]
}

proc measure::peak_difference {times a b t0 t1} {
    set i0 [locate $times $t0]
    set i1 [locate $times $t1]
    set peak 0.0
    for {set i $i0} {$i <= $i1} {incr i} {
        set v [expr {abs([lindex $a $i] - [lindex $b $i])}]
        if {$v > $peak} {
            set peak $v
        }
    }
    return $peak
}

# TRIM
# Code c adds (c - 32) lsb to the input, so an offset is cancelled by 32 - offset/lsb.
proc measure::trim_code {offset_mv lsb_mv} {
    if {![string is double -strict $offset_mv]} {
        error "offset '$offset_mv' is not a number"
    }
    set code [expr {32 - round($offset_mv / $lsb_mv)}]
    return [expr {max(0, min(63, $code))}]
}

# The code next to the trimmed one on the side that shrinks the residual, or an empty
# string when the residual is within half a step. Clamped to the span like trim_code.
proc measure::neighbour_code {code residual_mv lsb_mv} {
    if {![string is double -strict $residual_mv]} {
        error "residual '$residual_mv' is not a number"
    }
    if {abs($residual_mv) <= $lsb_mv / 2.0} {
        return ""
    }
    set neighbour [expr {$code - ($residual_mv > 0 ? 1 : -1)}]
    if {$neighbour < 0 || $neighbour > 63} {
        return ""
    }
    return $neighbour
}

# Whether residual b is smaller in magnitude than residual a; a tie keeps a.
proc measure::smaller {a b} {
    return [expr {abs($b) < abs($a)}]
}

# Full scale of the DAC is 1.25 times the range, so d = 0.8 at +Vfs.
proc measure::recovered_mv {d span_mv} {
    return [expr {$d * 1.25 * $span_mv}]
}

proc measure::error_pct {recovered applied} {
    if {$applied == 0} {
        error "relative error of a zero input"
    }
    return [expr {100.0 * abs($recovered - $applied) / abs($applied)}]
}

# Worst of a list of figures, by magnitude.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    set result [lindex $values 0]
    foreach v $values {
        if {abs($v) > abs($result)} {
            set result $v
        }
    }
    return $result
}
