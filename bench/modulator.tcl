# Usage: tclsh bench/modulator.tcl modulator|offset|headroom|paired [SETTING,...]

source [file join [file dirname [info script]] runs.tcl]

# PLANS
# Bridge offset by range in mV and the DC points after the trim as {name fraction CLK-low}.
# Away from typical the corners carry no mismatch, so the injected offsets, of opposite
# sign on the two ranges and between codes, make the trim move and round there.
set plans {
    typical {
        offsets {40 0.0 160 0.0}
        points {
            {point_0.5 0.5 0.5} {point_-0.5 -0.5 0.5} {point_0.75 0.75 0.5} {point_-0.75 -0.75 0.5}
            {point_1.0 1.0 0.5} {point_-1.0 -1.0 0.5} {duty_0.5 0.5 0.499} {duty_-0.5 -0.5 0.499}
        }
    }
    extreme {
        offsets {40 -2.6 160 3.1}
        points {{point_0.5 0.5 0.5} {point_-0.5 -0.5 0.5} {point_1.0 1.0 0.5} {point_-1.0 -1.0 0.5}}
    }
}

# JOBS
# One corner and range: the trim once, then every DC point of the corner's plan with the
# block deck beside them, then the model at the transistors' inputs and code. Away from
# typical the 160 mV range also runs the noise deck and the model's full-scale sine with
# that corner's parameters.
proc job_modulator {} {
    global plans corner run_folder
    set span_mv [signoff_span]
    set typical [expr {$corner eq "tt"}]
    set plan [dict get $plans [expr {$typical ? "typical" : "extreme"}]]
    if {![dict exists $plan offsets $span_mv]} {
        error "no bridge offset for the $span_mv mV range"
    }
    set injected [dict get $plan offsets $span_mv]
    set points [dict get $plan points]
    figure injected_mv $injected

    set sine [expr {!$typical && $span_mv == 160}]
    set decks [list $::blocks_deck]
    if {$sine} {
        lappend decks $::noise_deck
    }
    lassign [trim 0.5 $injected $span_mv 1] code runs raw
    set results [point_runs $points $code $injected $span_mv $decks]
    set logs [lrange $results [llength $points] end]
    set results [lrange $results 0 [llength $points]-1]
    set p [block_parameters [lindex $logs 0]]
    print_parameters $p
    set results [lmap result $results {
        dict merge $result [dict create error_pct [point_error_pct $result $injected]]
    }]
    figure recovered_error_pct [worst_over $results $points {0.5 -0.5} 0.5 error_pct]
    figure fullscale_error_pct [worst_over $results $points {1.0 -1.0} 0.5 error_pct]
    figure startup_cycles [worst_over $results $points {1.0 -1.0} 0.5 startup_cycles]
    figure loop_runs [worst_over $results $points {0.5 -0.5} 0.5 longest_run]
    figure headroom_v [worst_over $results $points {1.0 -1.0} 0.5 headroom_v measure::least]
    if {$typical} {
        figure function_error_pct [worst_over $results $points {0.5 -0.5 0.75 -0.75} 0.5 error_pct]
        figure duty_error_pct [worst_over $results $points {0.5 -0.5} 0.499 error_pct]
    }
    set p [model_points $p $raw $code $span_mv $points $results]
    if {$sine} {
        dict set p NOISE [noise_density [lindex $logs 1]]
        figure corner_sndr_db [model_sine [file join $run_folder sine] $p]
    }
    peaks [concat $runs $results]
}

# The model at each transistor point of half a period CLK low, on the same applied input
# and code. Its offset is the transistors' own at code 32. Returns the parameters with it.
proc model_points {p raw code span_mv points results} {
    global run_folder
    set offset [model_offset $p $raw $span_mv]
    dict set p OFFSET[expr {$span_mv > 100 ? 160 : 40}] $offset
    figure model_offset_mv [expr {1e3 * $offset}]
    set folder [file join $run_folder model]
    file mkdir $folder
    write_parameters $folder $p
    compile_model $folder model_dc

    set compared {}
    set models {}
    foreach point $points result $results {
        if {[lindex $point 2] != 0.5} {
            continue
        }
        set applied [dict get $result applied_mv]
        set model [model_point $folder $applied $code $span_mv]
        set difference [measure::difference_pct_fs [dict get $result recovered_mv] \
            [dict get $model recovered_mv] $span_mv]
        set swing [measure::worst [list \
            [measure::error_pct [dict get $model v1_rms_v] [dict get $result v1_rms_v]] \
            [measure::error_pct [dict get $model v2_rms_v] [dict get $result v2_rms_v]]]]
        puts "model [lindex $point 0]: $applied mV applied, [dict get $result recovered_mv] mV transistors,\
            [dict get $model recovered_mv] mV model, $difference % of full scale,\
            v1 rms [dict get $result v1_rms_v] and [dict get $model v1_rms_v] V,\
            v2 rms [dict get $result v2_rms_v] and [dict get $model v2_rms_v] V ($swing %),\
            v1 peak [dict get $result v1_peak_v] and [dict get $model v1_peak_v] V,\
            v2 peak [dict get $result v2_peak_v] and [dict get $model v2_peak_v] V,\
            longest run [dict get $result longest_run] and [dict get $model longest_run]"
        lappend compared $point
        lappend models [dict merge $model [dict create difference $difference swing $swing \
            transistor_v1 [dict get $result v1_peak_v] transistor_v2 [dict get $result v2_peak_v]]]
    }
    figure agreement_pct_fs [worst_over $models $compared {0.5 -0.5} 0.5 difference]
    figure model_difference_pct_fs [worst_over $models $compared {0.5 -0.5 0.75 -0.75 1.0 -1.0} 0.5 difference]
    figure fullscale_difference_pct_fs [worst_over $models $compared {1.0 -1.0} 0.5 difference]
    figure swing_agreement_pct [worst_over $models $compared {1.0 -1.0} 0.5 swing]
    figure model_loop_runs [worst_over $models $compared {0.5 -0.5} 0.5 longest_run]
    figure fullscale_v1_peak_v [worst_over $models $compared {1.0 -1.0} 0.5 transistor_v1]
    figure fullscale_model_v1_peak_v [worst_over $models $compared {1.0 -1.0} 0.5 v1_peak_v]
    figure fullscale_v2_peak_v [worst_over $models $compared {1.0 -1.0} 0.5 transistor_v2]
    figure fullscale_model_v2_peak_v [worst_over $models $compared {1.0 -1.0} 0.5 v2_peak_v]
    return $p
}

# Full scale of both signs at code 32, for the supply and temperature that signoff sets.
proc job_headroom {} {
    set span_mv [signoff_span]
    set points {{point_1.0 1.0 0.5} {point_-1.0 -1.0 0.5}}
    set results [point_runs $points 32 0.0 $span_mv]
    figure headroom_v [worst_over $results $points {1.0 -1.0} 0.5 headroom_v measure::least]
    figure startup_cycles [worst_over $results $points {1.0 -1.0} 0.5 startup_cycles]
    peaks $results
}

# A mismatch sample: shorted input at code 32, then the trimmed code.
proc job_offset {} {
    lassign [trim 0.5 0.0 [signoff_span] 0] code runs
    peaks $runs
}

# Solver settings that the paired runs of bench/solver.tcl judge against the reference,
# the solver that ngspice takes by default.
set settings {
    reference {options {} step 20n}
    klu {options klu step 20n}
    klu_tolerances {options {klu abstol=1e-10 vntol=1e-5 chgtol=1e-12} step 20n}
    klu_step {options klu step 50n}
    klu_tolerances_step {options {klu abstol=1e-10 vntol=1e-5 chgtol=1e-12} step 50n}
    step25 {options {} step 25n}
    step30 {options {} step 30n}
}

# The reference and each setting at +0.5 of full scale and code 32, with the input moved
# by a fraction of a microvolt, so that each pair of runs sees the same six inputs.
proc job_paired {names} {
    global settings
    set span_mv [signoff_span]
    set names [concat reference [lsearch -all -inline -not -exact [split $names ,] reference]]
    foreach name $names {
        if {![dict exists $settings $name]} {
            error "unknown setting '$name': [dict keys $settings]"
        }
    }
    set moves_uv {-0.2 -0.1 0.0 0.1 0.2 0.3}
    set runs {}
    foreach move $moves_uv {
        foreach name $names {
            lappend runs [list ${name}_$move [expr {0.5 * $span_mv + 1e-3 * $move}] 32 0.5 $span_mv \
                [dict get $settings $name]]
        }
    }
    set results [simulate_all $runs 1]
    foreach move $moves_uv {
        foreach name $names {
            set results [lassign $results result]
            puts [format "paired %s %s %.6f %.6f %d %d %.6f %.6f %.1f" $name $move \
                [dict get $result recovered_mv] [dict get $result applied_mv] [dict get $result longest_run] \
                [dict get $result startup_cycles] [dict get $result v1_rms_v] [dict get $result v2_rms_v] \
                [dict get $result cpu_s]]
        }
    }
    figure transients [llength $runs]
}

set job [lindex $argv 0]
switch -- $job {
    modulator {
        job_modulator
    }
    offset {
        job_offset
    }
    headroom {
        job_headroom
    }
    paired {
        job_paired [lindex $argv 1]
    }
    default {
        error "unknown job '$job': modulator, offset, headroom, paired"
    }
}
