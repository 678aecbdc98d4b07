# Usage: tclsh bench/model.tcl model|calibration|sndr

source [file join [file dirname [info script]] modulator.tcl]

set pi 3.141592653589793

proc run_command {folder log args} {
    set failed [catch {exec sh -c "cd '$folder' && [join $args { }] > '$log' 2>&1"} message]
    set handle [open [file join $folder $log] r]
    set text [read $handle]
    close $handle
    if {$failed} {
        error "'[join $args { }]' failed in $folder: $message\n[string range $text end-2000 end]"
    }
    return $text
}

# BLOCK PARAMETERS
# One ngspice run of bench/model_blocks.sp at this corner; returns the model's parameters
# in volts and seconds.
proc blocks {} {
    return [block_parameters [run_deck blocks model_blocks.sp {}]]
}

# Runs a deck of bench/ in a folder of its own, with the header, the netlist and the extra
# lines after its title; returns the log. An error line in the log fails.
proc run_deck {name template extra} {
    global root header netlist
    set folder [spice_folder $name]
    set handle [open [file join $root bench $template] r]
    set body [split [read $handle] "\n"]
    close $handle
    set deck [open [file join $folder run.sp] w]
    puts $deck [lindex $body 0]
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    foreach line $extra {
        puts $deck $line
    }
    puts $deck [join [lrange $body 1 end] "\n"]
    close $deck
    set log [run_command $folder run.log ngspice -b run.sp]
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "the $name run reported '$line'"
        }
    }
    return $log
}

# Reads the lines that bench/model_blocks.sp echoes. A missing or unparsable line fails.
proc block_parameters {log} {
    global pi
    set cases {base input p160 n160 p40 n40 code0 bit0 bit1 bit2 bit3 bit4}
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "block run reported '$line'"
        }
        if {[regexp {^(current|pins|reference) (\w+) (\S+)$} $line -> kind name value]} {
            set read($kind,$name) $value
        } elseif {[regexp {^transfer((?: \S+){10})$} $line -> values]} {
            set read(transfer) $values
        } elseif {[regexp {^limit([12]) (\S+) (\S+)$} $line -> stage low high]} {
            set read(limit$stage) [list $low $high]
        }
    }
    set needed {transfer limit1 limit2}
    foreach name $cases {
        lappend needed current,$name pins,$name reference,$name
    }
    foreach key $needed {
        if {![info exists read($key)]} {
            error "block run printed no '$key' line"
        }
        foreach value $read($key) {
            if {![string is double -strict $value]} {
                error "block run printed '$value' for '$key'"
            }
        }
    }
    foreach name $cases {
        if {$read(current,$name) < -1e8} {
            error "block operating point '$name' failed"
        }
    }

    # Currents are i(vprobep) - i(vproben) into the held virtual grounds. A current is
    # referred to the input by the input's own conductance, sign included.
    set base $read(current,base)
    set conductance [expr {($read(current,input) - $base) / ($read(pins,input) - $read(pins,base))}]
    set input_of {apply {{current base conductance} {expr {($current - $base) / $conductance}}}}
    dict set p PULSE160_ONE [{*}$input_of $read(current,p160) $base $conductance]
    dict set p PULSE160_ZERO [{*}$input_of $read(current,n160) $base $conductance]
    dict set p PULSE40_ONE [{*}$input_of $read(current,p40) $base $conductance]
    dict set p PULSE40_ZERO [{*}$input_of $read(current,n40) $base $conductance]
    dict set p REFERENCE $read(reference,base)

    # Bits add up in a current-steering DAC, so code 0 and each bit alone give every code.
    set code0 $read(current,code0)
    dict set p TRIM_CODE0 [{*}$input_of $code0 $base $conductance]
    for {set i 0} {$i < 5} {incr i} {
        dict set p TRIM_BIT$i [{*}$input_of $read(current,bit$i) $code0 $conductance]
    }
    dict set p TRIM_BIT5 [{*}$input_of $base $code0 $conductance]

    # At 100 kHz, with the amplifiers' finite gain taken out: v1/vin = Zf/Rin = 1/(j w TAU1),
    # where Rin/Rdac = 0.5 loads the first virtual ground (RZ on the 160 mV range), and
    # v2/v1 = (1 + j w TAUZ)/(j w TAU2). The gains for the leaks are read at 10 Hz.
    lassign $read(transfer) h1r h1i h2r h2i a1r a1i a2r a2i gain1 gain2
    set omega [expr {2.0 * $pi * 1.0e5}]
    set rho [expr {([dict get $p PULSE160_ZERO] - [dict get $p PULSE160_ONE]) / (2.0 * [dict get $p REFERENCE])}]
    lassign [measure::feedback_ratio [list $h1r $h1i] [list $a1r $a1i] $rho] x1r x1i
    lassign [measure::feedback_ratio [list $h2r $h2i] [list $a2r $a2i] 0.0] x2r x2i
    dict set p TAU1 [expr {1.0 / ($omega * hypot($x1r, $x1i))}]
    dict set p TAU2 [expr {1.0 / ($omega * abs($x2i))}]
    dict set p TAUZ [expr {$x2r / ($omega * abs($x2i))}]
    dict set p GAIN1 $gain1
    dict set p GAIN2 $gain2
    foreach stage {1 2} {
        lassign $read(limit$stage) low high
        if {$low >= 0 || $high <= 0} {
            error "integrator $stage limits $low and $high do not lie on both sides of zero"
        }
        dict set p LIMIT$stage [expr {min(-$low, $high)}]
    }
    return $p
}

# Trim input of a code, from the parameters: the model's own sum.
proc trim_input {p code} {
    set value [dict get $p TRIM_CODE0]
    for {set i 0} {$i < 6} {incr i} {
        if {($code >> $i) & 1} {
            set value [expr {$value + [dict get $p TRIM_BIT$i]}]
        }
    }
    return $value
}

# DAC level Vdac of a range in volts: the pulse is twice Vdac for half a period.
proc dac_level {p span_mv} {
    set range [expr {$span_mv > 100 ? 160 : 40}]
    return [expr {([dict get $p PULSE${range}_ZERO] - [dict get $p PULSE${range}_ONE]) / 4.0}]
}

proc print_parameters {p} {
    figure tau1_us [expr {1e6 * [dict get $p TAU1]}]
    figure tau2_us [expr {1e6 * [dict get $p TAU2]}]
    figure tauz_us [expr {1e6 * [dict get $p TAUZ]}]
    figure gain1_db [expr {20.0 * log10([dict get $p GAIN1])}]
    figure gain2_db [expr {20.0 * log10([dict get $p GAIN2])}]
    figure limit1_v [dict get $p LIMIT1]
    figure limit2_v [dict get $p LIMIT2]
    figure dac160_mv [expr {1e3 * [dac_level $p 160]}]
    figure dac40_mv [expr {1e3 * [dac_level $p 40]}]
    figure model_trim_step_mv [expr {1e3 * ([trim_input $p 63] - [trim_input $p 0]) / 63.0}]
}

# The model's offset is the transistors' own at code 32: the input that gives a raw run's
# density on the model's DAC level.
proc model_offset {p raw span_mv} {
    return [expr {[dict get $raw density] * [dac_level $p $span_mv] - [dict get $raw applied_mv] / 1000.0}]
}

# MODEL RUNS
proc write_parameters {folder p} {
    set pairs {}
    foreach name [lsort [dict keys $p]] {
        lappend pairs ".$name\([format %.9g [dict get $p $name]]\)"
    }
    set handle [open [file join $folder parameters.svh] w]
    puts $handle "// Written by bench/model.tcl from this run's block simulations."
    puts $handle "`define REDZO_PARAMETERS [join $pairs {, }]"
    close $handle
}

proc compile_model {folder top} {
    global root
    file mkdir $folder
    run_command $folder compile.log iverilog -g2012 -I . -o $top.vvp \
        [file join $root model redzo_mod.sv] [file join $root bench $top.sv]
}

# The model at one DC input, over the transistor bench's window; a result like simulate's.
proc model_point {folder vin_mv code span_mv} {
    global settle_cycles measured_cycles
    set text [run_command $folder point.log vvp -n model_dc.vvp +vin=[expr {$vin_mv / 1000.0}] \
        +code=$code +range_160=[expr {$span_mv > 100}] +settle=$settle_cycles +cycles=$measured_cycles]
    if {![regexp -line {^bits ([01]+)$} $text -> bits]} {
        error "the model printed no bits"
    }
    if {![regexp -line {^peaks (\S+) (\S+)$} $text -> peak1 peak2]} {
        error "the model printed no peaks"
    }
    if {[string length $bits] != $measured_cycles} {
        error "the model printed [string length $bits] bits, not $measured_cycles"
    }
    set d [measure::density [split $bits ""]]
    return [dict create density $d recovered_mv [measure::recovered_mv $d $span_mv] \
        v1_peak_v $peak1 v2_peak_v $peak2]
}

# JOBS
proc job_model {} {
    global run_folder
    set span_mv [signoff_span]
    set p [blocks]
    print_parameters $p

    # Transistors: trim, then half scale of both signs and full scale, in parallel.
    lassign [trim 0.5 0.0 $span_mv] code runs raw
    set fractions {0.5 -0.5 1.0}
    set transistor [point_runs $code $fractions 0.5 $span_mv]

    set offset [model_offset $p $raw $span_mv]
    dict set p OFFSET[expr {$span_mv > 100 ? 160 : 40}] $offset
    figure model_offset_mv [expr {1e3 * $offset}]
    set folder [file join $run_folder model]
    file mkdir $folder
    write_parameters $folder $p
    compile_model $folder model_dc

    set half {}
    foreach fraction $fractions result $transistor {
        set applied [dict get $result applied_mv]
        set model [model_point $folder $applied $code $span_mv]
        set difference [measure::difference_pct_fs [dict get $result recovered_mv] \
            [dict get $model recovered_mv] $span_mv]
        puts "point $fraction: $applied mV applied, [dict get $result recovered_mv] mV transistors,\
            [dict get $model recovered_mv] mV model, $difference % of full scale"
        if {$fraction == 1.0} {
            figure fullscale_difference_pct_fs $difference
            figure fullscale_v1_peak_v [dict get $result v1_peak_v]
            figure fullscale_model_v1_peak_v [dict get $model v1_peak_v]
            figure fullscale_v2_peak_v [dict get $result v2_peak_v]
            figure fullscale_model_v2_peak_v [dict get $model v2_peak_v]
        } else {
            lappend half $difference
        }
    }
    figure agreement_pct_fs [measure::worst $half]
    peaks [concat $runs $transistor]
}

# Offsets of both ranges at code 32 on transistors, then the search on the model with
# injected offsets across the trim span.
proc job_calibration {} {
    global run_folder root
    set p [blocks]
    print_parameters $p
    set raws [simulate_all {{raw40 0.0 32 0.5 40} {raw160 0.0 32 0.5 160}}]
    foreach span_mv {40 160} raw $raws {
        set offset [model_offset $p $raw $span_mv]
        dict set p OFFSET$span_mv $offset
        figure model_offset${span_mv}_mv [expr {1e3 * $offset}]
    }
    set folder [file join $run_folder calibration]
    file mkdir $folder
    write_parameters $folder $p
    run_command $folder cocotb.log [python] [file join $root bench calibration_test.py] $folder $root
    set pairs [landings $p [file join $folder landings.txt]]
    figure landings [llength $pairs]
    figure worst_steps [measure::worst_steps $pairs]
}

# A full-scale sine on the 160 mV range over a long record, with the white noise that has
# the .noise estimate's in-band rms.
proc job_sndr {} {
    global run_folder root
    set p [blocks]
    print_parameters $p

    set log [run_deck noise noise.sp {{.param span=160}}]
    if {![regexp -line {^noise_uvrms = (\S+)$} $log -> noise_uvrms]
            || ![string is double -strict $noise_uvrms]} {
        error "the noise run printed no noise_uvrms"
    }
    dict set p NOISE [expr {$noise_uvrms * 1e-6 / sqrt(1000.0 - 10.0)}]
    figure noise_uvrms $noise_uvrms

    # 77 cycles, an odd count, in 2^18 samples
    set cycles 262144
    set frequency [expr {77 * 1.024e6 / $cycles}]
    set amplitude 0.16
    set folder [file join $run_folder sine]
    file mkdir $folder
    write_parameters $folder $p
    compile_model $folder model_sine
    set text [run_command $folder sine.log vvp -n model_sine.vvp +amplitude=$amplitude \
        +frequency=$frequency +cycles=$cycles +out=bits.txt]
    if {![regexp -line "^bits = $cycles\$" $text]} {
        error "the sine record is not $cycles bits long"
    }
    set text [run_command $folder spectrum.log [python] [file join $root bench spectrum.py] bits.txt \
        --rate 1.024e6 --band 1000 --signal $frequency --plot-data spectrum.txt]
    if {![regexp -line {^sndr_db = (\S+)$} $text -> sndr] || ![string is double -strict $sndr]} {
        error "spectrum.py printed no sndr_db"
    }
    file delete [file join $folder bits.txt]
    figure signal_mv [expr {1e3 * $amplitude}]
    figure sndr_db $sndr
}

# Each landing against the code nearest its offset on the model's own trim.
proc landings {p path} {
    if {![file exists $path]} {
        error "no landings file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {![regexp {^end (\d+)$} [lindex $lines end] -> cases] || [llength $lines] != 2 * $cases + 1} {
        error "landings file $path is cut short"
    }
    set pairs {}
    foreach line [lrange $lines 0 end-1] {
        if {[llength $line] != 3} {
            error "landing line '$line' is garbled"
        }
        lassign $line range injected_mv code
        set residuals {}
        for {set c 0} {$c < 64} {incr c} {
            lappend residuals [expr {[dict get $p OFFSET$range] + $injected_mv / 1000.0 + [trim_input $p $c]}]
        }
        set nearest [measure::nearest_index $residuals]
        if {abs($code - $nearest) > 1} {
            puts "miss: $range mV range, $injected_mv mV injected, code $code, nearest $nearest"
        }
        lappend pairs [list $code $nearest]
    }
    return $pairs
}

# The project's own Python, with numpy and cocotb, made by .ci/setup.
proc python {} {
    global root
    set path [file join $root build venv bin python3]
    if {![file executable $path]} {
        error "no $path: run .ci/setup"
    }
    return $path
}

# The unit tests source this file for its procedures and run no job.
if {[info script] ne $::argv0} {
    return
}
set job [lindex $argv 0]
switch -- $job {
    model {
        job_model
    }
    calibration {
        job_calibration
    }
    sndr {
        job_sndr
    }
    default {
        error "unknown job '$job': model, calibration, sndr"
    }
}
