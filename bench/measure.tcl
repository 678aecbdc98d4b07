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

# Root mean square of a - b over [t0, t1], trapezoidal in (a - b)^2.
proc measure::rms_difference {times a b t0 t1} {
    if {$t1 <= $t0} {
        error "empty window $t0 to $t1"
    }
    set squares {}
    foreach x $a y $b {
        lappend squares [expr {($x - $y) ** 2}]
    }
    set mean [window_mean $times $squares [lrepeat [llength $times] 0.0] $t0 $t1]
    return [expr {sqrt($mean)}]
}

# Least distance of any of the waveforms from either rail, 0 and vdd, over [t0, t1].
proc measure::headroom {times waveforms vdd t0 t1} {
    if {$t1 <= $t0} {
        error "empty window $t0 to $t1"
    }
    if {[llength $waveforms] == 0} {
        error "no waveforms to read the headroom of"
    }
    set i0 [locate $times $t0]
    set i1 [locate $times $t1]
    set least $vdd
    foreach values $waveforms {
        if {[llength $values] != [llength $times]} {
            error "a waveform of [llength $values] points against [llength $times] times"
        }
        for {set i $i0} {$i <= $i1} {incr i} {
            set v [lindex $values $i]
            set least [expr {min($least, $v, $vdd - $v)}]
        }
    }
    return $least
}

# LOOP
# Longest run of equal bits.
proc measure::longest_run {bits} {
    if {[llength $bits] == 0} {
        error "no bits to read runs from"
    }
    set longest 0
    set length 0
    set previous ""
    foreach b $bits {
        if {$b ne "0" && $b ne "1"} {
            error "bit '$b' is not 0 or 1"
        }
        set length [expr {$b eq $previous ? $length + 1 : 1}]
        set longest [expr {max($longest, $length)}]
        set previous $b
    }
    return $longest
}

# Cycles from the first clock edge until |a - b| stays within twice its peak over
# [settled, end]: the cycle that holds the last point above that bound, counted from 1,
# or 0 when no point after the first edge exceeds it.
proc measure::startup_cycles {times a b first period settled end} {
    if {$settled >= $end || $first >= $settled} {
        error "start-up needs first < settled < end, got $first, $settled and $end"
    }
    set bound [expr {2.0 * [peak_difference $times $a $b $settled $end]}]
    set last ""
    set i [locate $times $first]
    set stop [locate $times $end]
    for {} {$i <= $stop} {incr i} {
        set t [lindex $times $i]
        if {$t >= $first && abs([lindex $a $i] - [lindex $b $i]) > $bound} {
            set last $t
        }
    }
    if {$last eq ""} {
        return 0
    }
    return [expr {int(floor(($last - $first) / $period)) + 1}]
}

# PAIRED RUNS
# Mean of b - a over runs paired by position.
proc measure::paired_mean {a b} {
    if {[llength $a] == 0 || [llength $a] != [llength $b]} {
        error "paired runs need lists of one length, got [llength $a] and [llength $b]"
    }
    set sum 0.0
    foreach x $a y $b {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "paired values '$x' and '$y' are not both numbers"
        }
        set sum [expr {$sum + $y - $x}]
    }
    return [expr {$sum / [llength $a]}]
}

# A list of numbers, none missing, for the figure named by what.
proc measure::numbers {values what} {
    if {[llength $values] == 0} {
        error "no values to take the $what of"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
}

# Least and greatest of a list of numbers.
proc measure::spread {values} {
    numbers $values spread
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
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

# Difference of two recovered inputs in % of full scale, magnitude.
proc measure::difference_pct_fs {a_mv b_mv span_mv} {
    foreach value [list $a_mv $b_mv $span_mv] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$span_mv <= 0} {
        error "full scale '$span_mv' is not positive"
    }
    return [expr {100.0 * abs($a_mv - $b_mv) / $span_mv}]
}

# COMPLEX ARITHMETIC
# A complex number is a list {re im}.
proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0} {
        error "complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]]
}

# An active-RC stage with v_out = a v_g, input resistor R, feedback impedance Zf and a
# conductance rho/R more at its virtual ground has H = X / (1 + (1 + X (1 + rho)) / a)
# with X = Zf/R. Returns X from the measured H and a.
proc measure::feedback_ratio {h a rho} {
    foreach value [concat $h $a [list $rho]] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    set inverse [complex_divide {1.0 0.0} $a]
    set numerator [complex_multiply $h [list [expr {1.0 + [lindex $inverse 0]}] [lindex $inverse 1]]]
    set load [complex_multiply $h $inverse]
    set denominator [list [expr {1.0 - (1.0 + $rho) * [lindex $load 0]}] \
        [expr {-(1.0 + $rho) * [lindex $load 1]}]]
    return [complex_divide $numerator $denominator]
}

# CALIBRATION
# Index of the value of smallest magnitude; the first of a tie.
proc measure::nearest_index {values} {
    if {[llength $values] == 0} {
        error "no values to choose from"
    }
    set best 0
    for {set i 0} {$i < [llength $values]} {incr i} {
        set value [lindex $values $i]
        if {![string is double -strict $value]} {
            error "value $i is '$value', not a number"
        }
        if {abs($value) < abs([lindex $values $best])} {
            set best $i
        }
    }
    return $best
}

# Worst distance in codes over pairs {found nearest}.
proc measure::worst_steps {pairs} {
    if {[llength $pairs] == 0} {
        error "no landings to judge"
    }
    set worst 0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "landing '$pair' is not a found and a nearest code"
        }
        lassign $pair found nearest
        if {![string is integer -strict $found] || ![string is integer -strict $nearest]} {
            error "landing '$pair' holds a code that is not an integer"
        }
        set worst [expr {max($worst, abs($found - $nearest))}]
    }
    return $worst
}

# Least of a list of figures.
proc measure::least {values} {
    numbers $values least
    return [tcl::mathfunc::min {*}$values]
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
