package require tcltest
namespace import tcltest::*

# bench/runs.tcl reads the run's settings when sourced; these stand in for signoff's.
set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice
set ::env(SIGNOFF_DIR) [file join [pwd] build unit]
set ::env(SIGNOFF_VDD) 1.8
source [file join [file dirname [info script]] .. bench runs.tcl]

set cases [file join [file dirname [info script]] cases]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc blocks_log {} {
    set handle [open [file join $::cases model_blocks.log] r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_case {name text} {
    file mkdir [file join [pwd] build unit]
    set path [file join [pwd] build unit $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# BLOCK PARAMETERS
test blocks-pulses {pulses referred to the input, each range and sign apart} -body {
    set p [block_parameters [blocks_log]]
    list [near [dict get $p PULSE160_ONE] -0.4 1e-9] [near [dict get $p PULSE160_ZERO] 0.4 1e-9] \
        [near [dict get $p PULSE40_ONE] -0.1 1e-9] [near [dict get $p PULSE40_ZERO] 0.096 1e-9]
} -result {1 1 1 1}

test blocks-trim {code 0 at -8 mV, bits of 0.25 mV times their weight, code 32 at zero} -body {
    set p [block_parameters [blocks_log]]
    list [near [dict get $p TRIM_CODE0] -8e-3 1e-9] [near [dict get $p TRIM_BIT0] 0.25e-3 1e-9] \
        [near [dict get $p TRIM_BIT4] 4e-3 1e-9] [near [dict get $p TRIM_BIT5] 8e-3 1e-9] \
        [near [trim_input $p 32] 0.0 1e-9] [near [trim_input $p 37] 1.25e-3 1e-9]
} -result {1 1 1 1 1 1}

test blocks-time-constants {finite gain taken out: TAU1 1 us, TAU2 5.6 us, TAUZ 1.7 us} -body {
    set p [block_parameters [blocks_log]]
    list [near [dict get $p TAU1] 1e-6 1e-12] [near [dict get $p TAU2] 5.6e-6 1e-11] \
        [near [dict get $p TAUZ] 1.7e-6 1e-11] [dict get $p GAIN1] [dict get $p GAIN2]
} -result {1 1 1 7000 800}

test blocks-limits {the smaller magnitude of each pair, whichever side it is on} -body {
    set p [block_parameters [blocks_log]]
    list [dict get $p LIMIT1] [dict get $p LIMIT2]
} -result {1.4 1.55}

test blocks-dac-level {Vdac is a quarter of the pulse swing} -body {
    set p [block_parameters [blocks_log]]
    list [near [dac_level $p 160] 0.2 1e-9] [near [dac_level $p 40] 0.049 1e-9]
} -result {1 1}

test blocks-limits-one-side {two limits on one side of zero fail} -body {
    block_parameters [regsub -line {^limit1 .*$} [blocks_log] "limit1 -1.46 -1.46"]
} -returnCodes error -result "integrator 1 limits -1.46 and -1.46 do not lie on both sides of zero"

test blocks-missing-line {a missing limit line fails} -body {
    block_parameters [regsub -line {^limit2 .*$} [blocks_log] ""]
} -returnCodes error -result "block run printed no 'limit2' line"

test blocks-garbled {a value that is not a number fails} -body {
    block_parameters [regsub -line {^current p40 .*$} [blocks_log] "current p40 abc"]
} -returnCodes error -result "block run printed 'abc' for 'current,p40'"

test blocks-failed-op {a failed operating point fails} -body {
    block_parameters [regsub -line {^current bit2 .*$} [blocks_log] "current bit2 -1e9"]
} -returnCodes error -result "block operating point 'bit2' failed"

test blocks-error {an ngspice error line fails} -body {
    block_parameters "Error: no such vector\n[blocks_log]"
} -returnCodes error -result "block run reported 'Error: no such vector'"

# LANDINGS
test landings-nearest {landings judged against the model's own trim, worst of both ranges} -body {
    set p [dict create OFFSET40 0.0 OFFSET160 0.1e-3 TRIM_CODE0 -8e-3 TRIM_BIT0 0.25e-3 \
        TRIM_BIT1 0.5e-3 TRIM_BIT2 1e-3 TRIM_BIT3 2e-3 TRIM_BIT4 4e-3 TRIM_BIT5 8e-3]
    # 40: +1.1 mV wants code 28 (found 28); 160: -1.2 mV plus 0.1 mV wants 36 (found 34)
    set path [write_case landings_two.txt "40 1.1 28\n160 -1.2 34\nend 1\n"]
    set pairs [landings $p $path]
    list $pairs [measure::worst_steps $pairs]
} -result {{{28 28} {34 36}} 2}

test landings-cut-short {a file without its end line fails} -body {
    landings {} [write_case landings_short.txt "40 1.1 28\n160 -1.2 34\n"]
} -returnCodes error -match glob -result "landings file * is cut short"

test landings-count {an end line that disagrees with the landings fails} -body {
    landings {} [write_case landings_count.txt "40 1.1 28\nend 1\n"]
} -returnCodes error -match glob -result "landings file * is cut short"

test landings-garbled {a line with a missing field fails} -body {
    landings {} [write_case landings_garbled.txt "40 1.1\n160 -1.2 34\nend 1\n"]
} -returnCodes error -result "landing line '40 1.1' is garbled"

test landings-missing {a missing file fails} -body {
    landings {} [file join $cases no_such_landings.txt]
} -returnCodes error -match glob -result "no landings file*"

cleanupTests
