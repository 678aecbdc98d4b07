# Usage: tclsh bench/model.tcl calibration|sndr

source [file join [file dirname [info script]] runs.tcl]

# JOBS
# Offsets of both ranges at code 32 on transistors, then the search on the model with
# injected offsets across the trim span.
proc job_calibration {} {
    global run_folder root
    lassign [simulate_all {{raw40 0.0 32 0.5 40} {raw160 0.0 32 0.5 160}} 1 [list $::blocks_deck]] raw40 raw160 log
    set p [block_parameters $log]
    print_parameters $p
    set raws [list $raw40 $raw160]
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
    lassign [simulate_all {} 1 [list $::blocks_deck {noise noise.sp {{.param span=160}}}]] blocks_log log
    set p [block_parameters $blocks_log]
    print_parameters $p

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

set job [lindex $argv 0]
switch -- $job {
    calibration {
        job_calibration
    }
    sndr {
        job_sndr
    }
    default {
        error "unknown job '$job': calibration, sndr"
    }
}
