# Usage: tclsh bench/modulator.tcl offset|injected|modulator|function|fullscale|duty

source [file join [file dirname [info script]] measure.tcl]

set period 976.5625e-9
set first_edge 10.5e-6
set settle_cycles 32 ;# recovered errors within 0.13% of those with 64, at ff, extracted
set measured_cycles 256
set lsb_mv 0.25
set time_step 20n ;# gave the same bitstream as 10n at tt, in 3/4 of the time

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; this bench runs under signoff"
    }
    return $::env($name)
}

# The range of this run in mV. A span given on the command line arrives as 160.0.
proc signoff_span {} {
    set span_mv [environment SIGNOFF_SPAN]
    if {[string is double -strict $span_mv] && $span_mv == round($span_mv)} {
        return [expr {int(round($span_mv))}]
    }
    return $span_mv
}

set root [pwd]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set run_folder [environment SIGNOFF_DIR]
set vdd [environment SIGNOFF_VDD]
set window_start [expr {$first_edge + $settle_cycles * $period}]
set window_end [expr {$window_start + $measured_cycles * $period}]
set stop_time [expr {$window_end + 10e-9}]
set probes {v(dout) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) i(vdd)}
set template [open [file join $root bench modulator.sp] r]
set body [split [read $template] "\n"]
close $template

# SIMULATION
# A run folder of its own with ngspice's start-up file: one thread a run.
proc spice_folder {name} {
    global run_folder
    set folder [file join $run_folder $name]
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $init
    return $folder
}

# One ngspice run for one input, trim code and range. The mismatch draw is fixed by the
# header's seed, so every run of one sample sees the same devices.
proc prepare {name vin_mv code low span_mv} {
    global root header netlist time_step stop_time body probes
    set folder [spice_folder $name]

    set deck [open [file join $folder run.sp] w]
    puts $deck "* redzo modulator run $name"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include [file join $root circuits redzo_mod.spice]"
    set bits {}
    for {set i 0} {$i < 6} {incr i} {
        lappend bits "t$i=[expr {($code >> $i) & 1}]"
    }
    puts $deck ".param vin=[expr {$vin_mv / 1000.0}] low=$low range160=[expr {$span_mv > 100}] [join $bits { }]"
    foreach line [lrange $body 1 end] {
        if {[string trim $line] ne ".end"} {
            puts $deck $line
        }
    }
    puts $deck ".control"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "save [join $probes { }]"
    puts $deck "tran $time_step $stop_time uic"
    puts $deck "wrdata wave.txt [join $probes { }]"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    return $folder
}

# Runs are {name vin_mv code low span_mv}. They go in parallel, one ngspice thread each.
proc simulate_all {runs} {
    set script ""
    set folders {}
    foreach run $runs {
        set folder [prepare {*}$run]
        lappend folders $folder
        append script "(cd '$folder' && start=\$(date +%s%N) && ngspice -b run.sp > run.log 2>&1;\
            echo \$? > status; echo \$(( (\$(date +%s%N) - start) / 1000000 )) > milliseconds) &\n"
    }
    append script "wait\n"
    exec sh -c $script
    set results {}
    foreach run $runs folder $folders {
        lappend results [collect $folder {*}$run]
    }
    return $results
}

proc simulate {name vin_mv code low span_mv} {
    return [lindex [simulate_all [list [list $name $vin_mv $code $low $span_mv]]] 0]
}

proc read_word {path} {
    if {![file exists $path]} {
        return ""
    }
    set handle [open $path r]
    set word [string trim [read $handle]]
    close $handle
    return $word
}

proc collect {folder name vin_mv code low span_mv} {
    global stop_time period window_start window_end measured_cycles vdd
    set status [read_word [file join $folder status]]
    if {$status ne "0"} {
        error "ngspice failed in $folder (exit '$status')"
    }
    set seconds [expr {[read_word [file join $folder milliseconds]] / 1000.0}]
    set log [open [file join $folder run.log] r]
    foreach line [split [read $log] "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            close $log
            error "ngspice reported '$line' in $folder/run.log"
        }
    }
    close $log

    set wave [measure::read_wave [file join $folder wave.txt]]
    file delete [file join $folder wave.txt]
    set times [measure::column $wave time]
    if {[lindex $times end] < $stop_time - 1e-9} {
        error "run $name stopped at [lindex $times end] s, short of $stop_time s"
    }
    set dout [measure::column $wave v(dout)]
    set inp [measure::column $wave v(inp)]
    set inn [measure::column $wave v(inn)]
    set supply [measure::column $wave i(vdd)]
    set zero [lrepeat [llength $times] 0.0]

    set bitstream [measure::bits $times $dout [expr {$window_start + 0.5 * $period}] $period \
        $measured_cycles [expr {$vdd / 2.0}]]
    set d [measure::density $bitstream]
    set result [dict create \
        density $d \
        recovered_mv [measure::recovered_mv $d $span_mv] \
        applied_mv [expr {1000.0 * [measure::window_mean $times $inp $inn $window_start $window_end]}] \
        v1_peak_v [measure::peak_difference $times [measure::column $wave v(xdut.v1p)] \
            [measure::column $wave v(xdut.v1n)] $window_start $window_end] \
        v2_peak_v [measure::peak_difference $times [measure::column $wave v(xdut.v2p)] \
            [measure::column $wave v(xdut.v2n)] $window_start $window_end] \
        idd_ma [expr {-1000.0 * [measure::window_mean $times $supply $zero $window_start $window_end]}] \
        cpu_s $seconds]
    puts "run $name: vin $vin_mv mV, code $code, low $low: [dict get $result density] density,\
        [format %.4f [dict get $result recovered_mv]] mV recovered,\
        [format %.4f [dict get $result applied_mv]] mV applied, $seconds s"
    return $result
}

proc figure {name value} {
    puts "$name = [format %.6g $value]"
}

# TRIM
# Shorted input at code 32, then the code that cancels the measured offset. A bridge
# imbalance of injected_mv counts as offset, so the trim must cancel it too.
proc offset_mv {run injected_mv} {
    return [expr {[dict get $run recovered_mv] - [dict get $run applied_mv] + $injected_mv}]
}

proc trim {low injected_mv span_mv} {
    global lsb_mv
    set raw [simulate raw $injected_mv 32 $low $span_mv]
    set offset [offset_mv $raw $injected_mv]
    set code [measure::trim_code $offset $lsb_mv]
    set runs [list $raw]

    # A run at code 32 again would repeat the raw run exactly, so its result stands.
    if {$code == 32} {
        set trimmed $raw
        puts "run trimmed: code 32, the raw run stands"
    } else {
        set trimmed [simulate trimmed $injected_mv $code $low $span_mv]
        lappend runs $trimmed
    }
    set residual [offset_mv $trimmed $injected_mv]

    # The step departs from 0.25 mV by up to 3% at the corners, so a residual over half
    # a step tries the neighbouring code on its side and keeps the smaller, as the
    # calibration's last bit would.
    set neighbour [measure::neighbour_code $code $residual $lsb_mv]
    if {$neighbour ne ""} {
        set other [simulate neighbour $injected_mv $neighbour $low $span_mv]
        lappend runs $other
        set other_residual [offset_mv $other $injected_mv]
        if {[measure::smaller $residual $other_residual]} {
            set code $neighbour
            set residual $other_residual
        }
    }
    figure offset_raw_mv $offset
    figure trim_code $code
    figure offset_trimmed_mv [expr {abs($residual)}]
    return [list $code $runs $raw]
}

# DC POINTS
# Each fraction of full scale after trim, all in parallel, in the order given.
proc point_runs {code fractions low span_mv} {
    set batch {}
    foreach fraction $fractions {
        lappend batch [list "point_$fraction" [expr {$fraction * $span_mv}] $code $low $span_mv]
    }
    return [simulate_all $batch]
}

# The same, appended to runs, with the worst relative error.
proc points {code fractions low span_mv runs} {
    set errors {}
    foreach result [point_runs $code $fractions $low $span_mv] {
        lappend runs $result
        lappend errors [measure::error_pct [dict get $result recovered_mv] [dict get $result applied_mv]]
    }
    return [list [measure::worst $errors] $runs]
}

proc peaks {runs} {
    set v1 {}
    set v2 {}
    set supply {}
    set seconds 0.0
    foreach run $runs {
        lappend v1 [dict get $run v1_peak_v]
        lappend v2 [dict get $run v2_peak_v]
        lappend supply [dict get $run idd_ma]
        set seconds [expr {$seconds + [dict get $run cpu_s]}]
    }
    figure v1_peak_v [measure::worst $v1]
    figure v2_peak_v [measure::worst $v2]
    figure idd_ma [measure::worst $supply]
    figure run_seconds $seconds
}

# JOBS
# CLK-low fraction, bridge offset by range in mV, fractions of full scale after the trim,
# and the name of their worst error. The injected offsets are of opposite sign on the two
# ranges and fall between codes, so the trim must move and round.
set jobs {
    offset {0.5 {40 0.0 160 0.0} {} {}}
    injected {0.5 {40 -2.6 160 3.1} {} {}}
    modulator {0.5 {40 0.0 160 0.0} {0.5 -0.5} recovered_error_pct}
    function {0.5 {40 0.0 160 0.0} {-0.75 -0.5 0.5 0.75} error_pct}
    fullscale {0.5 {40 0.0 160 0.0} {1.0 -1.0} error_pct}
    duty {0.499 {40 0.0 160 0.0} {0.5 -0.5} error_pct}
}
# The model bench sources this file for its procedures and runs no job.
if {[info script] ne $::argv0} {
    return
}
set job [lindex $argv 0]
set span_mv [signoff_span]
if {![dict exists $jobs $job]} {
    error "unknown job '$job': [join [dict keys $jobs] {, }]"
}
lassign [dict get $jobs $job] low offsets fractions error_name
if {![dict exists $offsets $span_mv]} {
    error "no bridge offset for the $span_mv mV range"
}
lassign [trim $low [dict get $offsets $span_mv] $span_mv] code runs
if {[llength $fractions] > 0} {
    lassign [points $code $fractions $low $span_mv $runs] worst runs
    figure $error_name $worst
}
peaks $runs
