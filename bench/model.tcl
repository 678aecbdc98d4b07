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
    global run_folder
    lassign [simulate_all {} 1 [list $::blocks_deck $::noise_deck]] blocks_log log
    set p [block_parameters $blocks_log]
    print_parameters $p
    dict set p NOISE [noise_density $log]
    figure sndr_db [model_sine [file join $run_folder sine] $p]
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
