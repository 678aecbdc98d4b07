package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. bench measure.tcl]

set period 976.5625e-9
set cases [file join [file dirname [info script]] cases]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Bitstream waveform: dout moves 20 ns after each rising edge k*period, 1 ns slope.
proc bitstream_wave {bits period} {
    set times {0.0}
    set values {0.0}
    set level 0.0
    set k 0
    foreach b $bits {
        set edge [expr {$k * $period + 20e-9}]
        lappend times $edge [expr {$edge + 1e-9}]
        lappend values $level [expr {1.8 * $b}]
        set level [expr {1.8 * $b}]
        incr k
    }
    lappend times [expr {[llength $bits] * $period}]
    lappend values $level
    return [list $times $values]
}

# DENSITY
test density-ones {all ones read +1} -body {
    measure::density [lrepeat 256 1]
} -result 1.0

test density-zeros {all zeros read -1} -body {
    measure::density [lrepeat 256 0]
} -result -1.0

test density-weights {ones in the first 64 of 256: (2*2080 - 16512)/16512, not the plain -0.5} -body {
    set bits [concat [lrepeat 64 1] [lrepeat 192 0]]
    near [measure::density $bits] -0.748062015503876 1e-12
} -result 1

test density-short {[1 0 0 0] has weights 1 2 2 1, so -4/6} -body {
    near [measure::density {1 0 0 0}] [expr {-4.0 / 6}] 1e-12
} -result 1

test density-odd {[1 1 0 0 0] has weights 1 2 3 2 1, so -3/9} -body {
    near [measure::density {1 1 0 0 0}] [expr {-3.0 / 9}] 1e-12
} -result 1

test density-garbled {a bit that is not 0 or 1 fails} -body {
    measure::density {1 0 x 1}
} -returnCodes error -match glob -result "bit 2 is 'x'*"

test density-too-short {one bit fails} -body {
    measure::density {1}
} -returnCodes error -match glob -result "density needs at least two bits*"

# SAMPLING
test bits-mid-period {reading half a period after each edge gives the bits as sent} -body {
    set sent {1 0 1 1 0 0 0 1}
    lassign [bitstream_wave $sent $period] times values
    measure::bits $times $values [expr {0.5 * $period}] $period 8 0.9
} -result {1 0 1 1 0 0 0 1}

test bits-at-edge {reading at the edge itself gives the previous bit: the sampling phase matters} -body {
    set sent {1 0 1 1 0 0 0 1}
    lassign [bitstream_wave $sent $period] times values
    measure::bits $times $values [expr {1.0 * $period}] $period 7 0.9
} -result {1 0 1 1 0 0 0}

test bits-outside {a read past the waveform fails} -body {
    lassign [bitstream_wave {1 0} $period] times values
    measure::bits $times $values [expr {0.5 * $period}] $period 3 0.9
} -returnCodes error -match glob -result "time * lies outside the waveform*"

# APPLIED INPUT
test mean-sign {inp above inn reads positive, and the order of the pins sets the sign} -body {
    set times {0.0 1e-6 2e-6}
    set a {0.95 0.95 0.95}
    set b {0.85 0.85 0.85}
    list [near [measure::window_mean $times $a $b 0.0 2e-6] 0.1 1e-12] \
        [near [measure::window_mean $times $b $a 0.0 2e-6] -0.1 1e-12]
} -result {1 1}

test mean-ramp {a ramp of a - b from 0 to 1 averages 0.5, and a half window 0.25} -body {
    set times {0.0 1e-6}
    set a {0.0 1.0}
    set b {0.0 0.0}
    list [near [measure::window_mean $times $a $b 0.0 1e-6] 0.5 1e-12] \
        [near [measure::window_mean $times $a $b 0.0 0.5e-6] 0.25 1e-12]
} -result {1 1}

test peak {peak of |a - b| finds the negative excursion} -body {
    measure::peak_difference {0 1 2 3} {0.9 1.2 0.5 0.9} {0.9 0.9 0.9 0.9} 0 3
} -result 0.4

# TRIM, ERROR AND WORST
test trim-positive {+1.0 mV is cancelled by code 28} -body {
    measure::trim_code 1.0 0.25
} -result 28

test trim-negative {-1.3 mV is cancelled by code 37} -body {
    measure::trim_code -1.3 0.25
} -result 37

test trim-clamp {offsets past the span clamp to 0 and 63} -body {
    list [measure::trim_code 10.0 0.25] [measure::trim_code -10.0 0.25]
} -result {0 63}

test trim-garbled {an offset that is not a number fails} -body {
    measure::trim_code nan? 0.25
} -returnCodes error -match glob -result "offset * is not a number"

test neighbour-sides {a residual over half a step moves the code against its sign} -body {
    list [measure::neighbour_code 43 0.27 0.25] [measure::neighbour_code 20 -0.2 0.25]
} -result {42 21}

test neighbour-within {a residual within half a step keeps the code} -body {
    list [measure::neighbour_code 43 0.125 0.25] [measure::neighbour_code 43 -0.1 0.25]
} -result {{} {}}

test neighbour-clamp {no neighbour past the span} -body {
    list [measure::neighbour_code 0 0.3 0.25] [measure::neighbour_code 63 -0.3 0.25]
} -result {{} {}}

test neighbour-garbled {a residual that is not a number fails} -body {
    measure::neighbour_code 32 abc 0.25
} -returnCodes error -match glob -result "residual * is not a number"

test smaller-orders {the neighbour is kept only when its residual is smaller, in both orders and signs} -body {
    list [measure::smaller 0.27 -0.04] [measure::smaller -0.04 0.27] [measure::smaller -0.2 0.1] [measure::smaller 0.1 0.1]
} -result {1 0 1 0}

test recovered-ranges {d = 0.4 recovers 80 mV on the 160 mV range and 20 mV on the 40 mV range} -body {
    list [near [measure::recovered_mv 0.4 160] 80.0 1e-9] [near [measure::recovered_mv -0.4 40] -20.0 1e-9]
} -result {1 1}

test offset-negative {a stream with more zeros keeps its negative sign: [1 0 0 0] on the 40 mV range reads -33.33 mV} -body {
    format %.2f [measure::recovered_mv [measure::density {1 0 0 0}] 40]
} -result -33.33

test error-relative {102 mV against 100 mV is 2%, and 98 mV too} -body {
    list [near [measure::error_pct 0.102 0.100] 2.0 1e-9] \
        [near [measure::error_pct -0.098 -0.100] 2.0 1e-9]
} -result {1 1}

test error-zero {a zero input has no relative error} -body {
    measure::error_pct 0.001 0.0
} -returnCodes error -match glob -result "relative error of a zero input"

test worst-both-orders {the worst by magnitude, whichever comes first} -body {
    list [measure::worst {1.0 -3.0 2.0}] [measure::worst {-3.0 1.0}] [measure::worst {1.0 -3.0}]
} -result {-3.0 -3.0 -3.0}

test worst-empty {no values fails} -body {
    measure::worst {}
} -returnCodes error -result "no values to take the worst of"

# FILES
test wave-missing {a missing waveform file fails} -body {
    measure::read_wave [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result "no waveform file*"

test wave-garbled {a field that is not a number fails} -body {
    measure::read_wave [file join $cases garbled_wave.txt]
} -returnCodes error -match glob -result "*line 4: 'abc' is not a number"

test wave-short-row {a row with a missing field fails} -body {
    measure::read_wave [file join $cases short_row_wave.txt]
} -returnCodes error -match glob -result "*line 3: 3 fields, expected 4"

test wave-column {asking for a column the file lacks fails} -body {
    measure::column [dict create time {0 1}] v(dout)
} -returnCodes error -match glob -result "waveform has no column v(dout)*"

# MODEL AGAINST TRANSISTORS
test difference-pct-fs {0.8 mV apart on 160 mV is 0.5%, either order} -body {
    list [near [measure::difference_pct_fs 80.0 80.8 160] 0.5 1e-9] \
        [near [measure::difference_pct_fs 80.8 80.0 160] 0.5 1e-9] \
        [near [measure::difference_pct_fs -40.0 -40.2 40] 0.5 1e-9]
} -result {1 1 1}

test difference-garbled {a recovered input that is not a number fails} -body {
    measure::difference_pct_fs 80.0 {} 160
} -returnCodes error -result "'' is not a number"

test difference-no-span {a zero full scale fails} -body {
    measure::difference_pct_fs 80.0 80.1 0
} -returnCodes error -result "full scale '0' is not positive"

test feedback-ratio {X = Zf/R recovered from H and a: H = X / (1 + (1 + 1.5 X) / a)} -body {
    set x {0.3 -1.6}
    set a {1000.0 -5000.0}
    # forward: H = X a / (a + 1 + 1.5 X)
    set denominator [list [expr {1000.0 + 1.0 + 1.5 * 0.3}] [expr {-5000.0 + 1.5 * -1.6}]]
    set h [measure::complex_divide [measure::complex_multiply $x $a] $denominator]
    lassign [measure::feedback_ratio $h $a 0.5] re im
    list [near $re 0.3 1e-12] [near $im -1.6 1e-12]
} -result {1 1}

test feedback-ratio-gain-sign {an amplifier gain of the wrong sign gives another X} -body {
    set h {0.0 -1.6}
    lassign [measure::feedback_ratio $h {-200.0 0.0} 0.5] re1 im1
    lassign [measure::feedback_ratio $h {200.0 0.0} 0.5] re2 im2
    expr {abs($re1 - $re2) + abs($im1 - $im2) > 0.01}
} -result 1

test feedback-ratio-garbled {a missing part fails} -body {
    measure::feedback_ratio {0.1 x} {100 0} 0.5
} -returnCodes error -result "'x' is not a number"

# CALIBRATION
test nearest-index {the value of smallest magnitude, wherever it stands} -body {
    list [measure::nearest_index {0.3 -0.1 0.2}] [measure::nearest_index {-0.1 0.3 0.2}] \
        [measure::nearest_index {0.3 0.2 -0.1}]
} -result {1 0 2}

test nearest-index-tie {a tie keeps the first} -body {
    measure::nearest_index {0.2 -0.1 0.1}
} -result 1

test nearest-index-empty {no values fails} -body {
    measure::nearest_index {}
} -returnCodes error -result "no values to choose from"

test nearest-index-garbled {a value that is not a number fails} -body {
    measure::nearest_index {0.1 abc}
} -returnCodes error -result "value 1 is 'abc', not a number"

test worst-steps {the largest distance, in either direction and order} -body {
    list [measure::worst_steps {{32 32} {30 32} {36 35}}] [measure::worst_steps {{36 35} {32 32} {30 32}}] \
        [measure::worst_steps {{0 0}}]
} -result {2 2 0}

test worst-steps-empty {no landings fails} -body {
    measure::worst_steps {}
} -returnCodes error -result "no landings to judge"

test worst-steps-garbled {a code that is not an integer fails} -body {
    measure::worst_steps {{32 32} {3.5 32}}
} -returnCodes error -result "landing '3.5 32' holds a code that is not an integer"

test worst-steps-short {a landing without its nearest code fails} -body {
    measure::worst_steps {{32}}
} -returnCodes error -result "landing '32' is not a found and a nearest code"

# LOOP
test rms-square-wave {a - b of +0.3 and -0.1 V for equal times has rms sqrt(0.05), whatever the sign} -body {
    set times {0.0 0.999e-6 1.0e-6 1.999e-6 2.0e-6}
    set a {0.3 0.3 -0.1 -0.1 -0.1}
    set zero [lrepeat 5 0.0]
    list [near [measure::rms_difference $times $a $zero 0.0 1.9995e-6] [expr {sqrt(0.05)}] 2e-4] \
        [near [measure::rms_difference $times $zero $a 0.0 1.9995e-6] [expr {sqrt(0.05)}] 2e-4] \
        [near [measure::rms_difference $times $a $zero 0.0 0.999e-6] 0.3 1e-12]
} -result {1 1 1}

test rms-empty-window {an empty window fails} -body {
    measure::rms_difference {0 1} {0 1} {0 0} 1 1
} -returnCodes error -match glob -result "empty window*"

test longest-run {runs of ones and zeros, wherever the longest stands} -body {
    list [measure::longest_run {1 0 0 0 1 1 0}] [measure::longest_run {0 1 1 1 1 0 0 0}] \
        [measure::longest_run {1 0 1 0}] [measure::longest_run [lrepeat 9 1]]
} -result {3 4 1 9}

test longest-run-garbled {a bit that is not 0 or 1 fails} -body {
    measure::longest_run {1 0 2}
} -returnCodes error -result "bit '2' is not 0 or 1"

test longest-run-empty {no bits fails} -body {
    measure::longest_run {}
} -returnCodes error -result "no bits to read runs from"

# A v2 that swings to +1 V in cycle 6 from the first edge, then +-0.1 V; the last 128
# cycles peak at 0.1 V, so the bound is 0.2 V.
proc startup_wave {swing_cycle sign} {
    set period 1e-6
    set times {}
    set values {}
    for {set k 0} {$k < 200} {incr k} {
        lappend times [expr {10e-6 + $k * $period + 0.5e-6}]
        set level [expr {$k == $swing_cycle - 1 ? $sign * 1.0 : 0.1 * (($k % 2) ? 1 : -1)}]
        lappend values $level
    }
    return [list [concat 0.0 $times] [concat [expr {$sign * 5.0}] $values]]
}

test startup-overload {the swing in cycle 6 ends the start-up there, either sign; the ramp before the first edge is not counted} -body {
    set results {}
    foreach sign {1 -1} {
        lassign [startup_wave 6 $sign] times values
        set zero [lrepeat [llength $times] 0.0]
        lappend results [measure::startup_cycles $times $values $zero 10e-6 1e-6 82e-6 209.5e-6] \
            [measure::startup_cycles $times $zero $values 10e-6 1e-6 82e-6 209.5e-6]
    }
    set results
} -result {6 6 6 6}

test startup-clean {a loop that never leaves twice its settled peak starts in 0 cycles} -body {
    lassign [startup_wave 0 1] times values
    measure::startup_cycles $times $values [lrepeat [llength $times] 0.0] 10e-6 1e-6 82e-6 209.5e-6
} -result 0

test startup-window {a settled span that does not follow the first edge fails} -body {
    measure::startup_cycles {0 1} {0 0} {0 0} 5e-6 1e-6 4e-6 9e-6
} -returnCodes error -match glob -result "start-up needs first < settled < end*"

test headroom-rails {the least distance from 0 or vdd, over the window only, whichever output and rail} -body {
    set times {0.0 1.0 2.0 3.0 4.0}
    set near_top {0.9 1.2 1.6 1.0 1.79}
    set near_bottom {0.9 0.5 0.3 0.8 0.01}
    list [near [measure::headroom $times [list $near_top $near_bottom] 1.8 1.0 3.0] 0.2 1e-12] \
        [near [measure::headroom $times [list $near_bottom $near_top] 1.8 1.0 3.0] 0.2 1e-12] \
        [near [measure::headroom $times [list $near_bottom] 1.8 1.0 3.0] 0.3 1e-12] \
        [near [measure::headroom $times [list $near_top] 1.7 1.0 3.0] 0.1 1e-12]
} -result {1 1 1 1}

test headroom-garbled {no waveforms, a waveform of the wrong length and an empty window fail} -body {
    list [catch {measure::headroom {0 1} {} 1.8 0 1} message] $message \
        [catch {measure::headroom {0 1 2} {{0.9 0.9}} 1.8 0 1} message] $message \
        [catch {measure::headroom {0 1} {{0.9 0.9}} 1.8 1 1} message] $message
} -result {1 {no waveforms to read the headroom of} 1 {a waveform of 2 points against 3 times} 1 {empty window 1 to 1}}

test least-both-orders {the least value, not the least magnitude, in either order} -body {
    list [measure::least {0.25 0.21 0.4}] [measure::least {0.4 0.21 0.25}] [measure::least {-0.3 0.1}]
} -result {0.21 0.21 -0.3}

test least-garbled {a value that is not a number fails, and so does none} -body {
    list [catch {measure::least {0.2 x}} message] $message [catch {measure::least {}} message] $message
} -result {1 {'x' is not a number} 1 {no values to take the least of}}

# PAIRED RUNS
test paired-mean {setting minus reference, pair by pair, and its sign follows the order} -body {
    list [near [measure::paired_mean {10.0 20.0 30.0} {10.5 19.0 31.0}] [expr {0.5 / 3}] 1e-12] \
        [near [measure::paired_mean {10.5 19.0 31.0} {10.0 20.0 30.0}] [expr {-0.5 / 3}] 1e-12]
} -result {1 1}

test paired-mean-length {lists of unequal length fail} -body {
    measure::paired_mean {1 2 3} {1 2}
} -returnCodes error -result "paired runs need lists of one length, got 3 and 2"

test paired-mean-garbled {a value that is not a number fails} -body {
    measure::paired_mean {1 2} {1 x}
} -returnCodes error -result "paired values '2' and 'x' are not both numbers"

test spread {least and greatest, in any order} -body {
    list [measure::spread {5 3 9 4}] [measure::spread {9 4 5 3}] [measure::spread {-0.2}]
} -result {{3 9} {3 9} {-0.2 -0.2}}

test spread-garbled {a value that is not a number fails, and so does none} -body {
    list [catch {measure::spread {1 nan-ish}} message] $message [catch {measure::spread {}} message] $message
} -result {1 {'nan-ish' is not a number} 1 {no values to take the spread of}}

cleanupTests
