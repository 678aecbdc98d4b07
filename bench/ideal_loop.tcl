# Usage: tclsh bench/ideal_loop.tcl FOLDER [ZERO ...]
#
# The loop of the plan's form on the model with ideal blocks: TAU1 = TAU2 = T, the zero
# TAUZ = kz T, no leak, no limit, DAC level 1. So v1 is x1 in units of V1s = T Vdac/TAU1,
# and v2 is x2 = kz x1 + (1/T) integral of x1. Each zero runs densities that are not
# exact fractions, near 0.4 and near 0.8, from rest, and prints the longest run of
# equal bits and the largest |x1| and |x2| after the settling cycles.

source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set period 976.5625e-9
set settle 256
set cycles 4096
set densities {}
foreach centre {0.4 0.8} {
    for {set i -5} {$i <= 5} {incr i} {
        lappend densities [format %.4f [expr {$centre + 0.001 * $i}]]
    }
}

proc run {folder args} {
    if {[catch {exec {*}$args 2>@1} text]} {
        error "'[join $args { }]' failed in $folder: $text"
    }
    return $text
}

lassign $argv folder
if {$folder eq ""} {
    error "usage: tclsh bench/ideal_loop.tcl FOLDER \[ZERO ...\]"
}
set zeros [lrange $argv 1 end]
if {[llength $zeros] == 0} {
    set zeros {1.26 1.36 1.75 2.2 2.4 3.0 3.7}
}
file mkdir $folder
cd $folder
puts "zero_T  runs_0.4  runs_0.8  x1_peak  x2_peak_0.4  x2_peak_0.8"
foreach zero $zeros {
    set handle [open parameters.svh w]
    puts $handle "// Written by bench/ideal_loop.tcl: ideal blocks, zero $zero T."
    puts $handle "`define REDZO_PARAMETERS .TAU1($period), .TAU2($period),\
        .TAUZ([expr {$zero * $period}]), .GAIN1(1e12), .GAIN2(1e12), .LIMIT1(1e9),\
        .LIMIT2(1e9), .PULSE160_ONE(-2.0), .PULSE160_ZERO(2.0), .TRIM_CODE0(0.0),\
        .TRIM_BIT0(0.0), .TRIM_BIT1(0.0), .TRIM_BIT2(0.0), .TRIM_BIT3(0.0), .TRIM_BIT4(0.0),\
        .TRIM_BIT5(0.0)"
    close $handle
    run $folder iverilog -g2012 -I . -o ideal.vvp [file join $root model redzo_mod.sv] \
        [file join $root bench model_dc.sv]
    foreach centre {0.4 0.8} {
        set runs($centre) {}
        set x2($centre) 0.0
    }
    set x1 0.0
    foreach d $densities {
        set text [run $folder vvp -n ideal.vvp +vin=$d +code=32 +range_160=1 +settle=$settle +cycles=$cycles]
        if {![regexp -line {^bits ([01]+)$} $text -> bits] || [string length $bits] != $cycles} {
            error "zero $zero, density $d: the model printed no bits of $cycles cycles"
        }
        if {![regexp -line {^peaks (\S+) (\S+)$} $text -> peak1 peak2]} {
            error "zero $zero, density $d: the model printed no peaks"
        }
        set centre [expr {$d < 0.6 ? 0.4 : 0.8}]
        lappend runs($centre) [measure::longest_run [split $bits ""]]
        set x1 [expr {max($x1, $peak1)}]
        set x2($centre) [expr {max($x2($centre), $peak2)}]
    }
    puts [format "%-6s  %-8s  %-8s  %7.3f  %11.3f  %11.3f" $zero \
        "[tcl::mathfunc::min {*}$runs(0.4)]-[tcl::mathfunc::max {*}$runs(0.4)]" \
        "[tcl::mathfunc::min {*}$runs(0.8)]-[tcl::mathfunc::max {*}$runs(0.8)]" $x1 $x2(0.4) $x2(0.8)]
}
