source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] pool.tcl]

set lsb_mv 0.25
# Solver options and maximum step of every modulator transient. 20 ns gave the same
# bitstream as 10 ns at tt, in 3/4 of the time. KLU passed the paired runs against the
# default solver (doc/solver.rst, batch of 78abbd7) with 17% to 22% less CPU time.
set solver {options klu step 20n}
set pi 3.141592653589793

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

# The clock and window of bench/window.spice, which bench/trim.sp includes too.
proc window_constants {path} {
    if {[catch {open $path r} handle]} {
        error "no window file $path"
    }
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.param\s+(.*)$} $line -> pairs]} {
            foreach pair $pairs {
                if {[regexp {^(\w+)=(\S+)$} $pair -> name value]} {
                    dict set found $name $value
                }
            }
        }
    }
    foreach name {period first_edge settle_cycles measured_cycles} {
        if {![dict exists $found $name] || ![string is double -strict [dict get $found $name]]} {
            error "$path gives no number for $name"
        }
    }
    return $found
}

set root [pwd]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set run_folder [environment SIGNOFF_DIR]
set vdd [environment SIGNOFF_VDD]
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]
set window_file [file join $root bench window.spice]
set window [window_constants $window_file]
dict with window {}
set window_start [expr {$first_edge + $settle_cycles * $period}]
set window_end [expr {$window_start + $measured_cycles * $period}]
set stop_time [expr {$window_end + 10e-9}]
set probes {v(dout) v(inp) v(inn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) i(vdd)}
set template [open [file join $root bench modulator.sp] r]
set modulator_body [split [read $template] "\n"]
close $template
set pool::log [file join $run_folder pool.log]
fconfigure stdout -buffering line

# RUN FOLDERS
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

# An error or fatal line of an ngspice log fails.
proc check_log {path what} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "$what reported '$line' in $path"
        }
    }
    return $text
}

proc figure {name value} {
    puts "$name = [format %.6g $value]"
}

# MODULATOR RUNS
# A run is {name vin_mv code low span_mv ?setting?}, where a setting stands in for the
# solver dict. The mismatch draw is fixed by the header's seed, so every run of one
# sample sees the same devices.
proc prepare {name vin_mv code low span_mv {setting {}}} {
    global root header netlist window_file stop_time probes modulator_body solver
    set folder [spice_folder $name]
    if {$setting eq ""} {
        set setting $solver
    }

    set deck [open [file join $folder run.sp] w]
    puts $deck "* redzo modulator run $name"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include [file join $root circuits redzo_mod.spice]"
    puts $deck ".include $window_file"
    set bits {}
    for {set i 0} {$i < 6} {incr i} {
        lappend bits "t$i=[expr {($code >> $i) & 1}]"
    }
    puts $deck ".param vin=[expr {$vin_mv / 1000.0}] low=$low range160=[expr {$span_mv > 100}] [join $bits { }]"
    foreach line [lrange $modulator_body 1 end] {
        if {[string trim $line] ne ".end"} {
            puts $deck $line
        }
    }
    if {[dict get $setting options] ne ""} {
        puts $deck ".options [dict get $setting options]"
    }
    puts $deck ".control"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "save [join $probes { }]"
    puts $deck "tran [dict get $setting step] $stop_time uic"
    puts $deck "rusage trantime"
    puts $deck "wrdata wave.txt [join $probes { }]"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    return $folder
}

# Where a run stands, for its messages.
proc describe {name vin_mv code low span_mv} {
    global corner
    return "run $name ($corner, $span_mv mV range, vin $vin_mv mV, code $code, CLK low $low)"
}

# Runs through the pool, each collected and printed as it ends, with the decks
# {name template extra} beside them; returns the runs' results in the order given, then
# the decks' logs.
proc simulate_all {runs chain {decks {}}} {
    set tasks {}
    foreach run $runs {
        lappend tasks [list [prepare {*}$run] "ngspice -b run.sp > run.log 2>&1"]
    }
    foreach deck $decks {
        lappend tasks [list [deck_folder {*}$deck] "ngspice -b run.sp > run.log 2>&1"]
    }
    set ::collected {}
    pool::run_all $tasks $chain [list collect_task $tasks $runs $decks]
    set results {}
    for {set i 0} {$i < [llength $tasks]} {incr i} {
        lappend results [dict get $::collected $i]
    }
    return $results
}

proc collect_task {tasks runs decks index} {
    set folder [lindex $tasks $index 0]
    if {$index < [llength $runs]} {
        dict set ::collected $index [collect $folder {*}[lindex $runs $index]]
    } else {
        dict set ::collected $index [deck_log $folder [lindex $decks $index-[llength $runs] 0]]
    }
}

proc simulate {chain name vin_mv code low span_mv} {
    return [lindex [simulate_all [list [list $name $vin_mv $code $low $span_mv]] $chain] 0]
}

# Transient time from ngspice's own timer.
proc analysis_seconds {text} {
    if {![regexp -line {^Transient analysis time\s*=\s*(\S+)} $text -> seconds]
            || ![string is double -strict $seconds]} {
        return ""
    }
    return $seconds
}

proc collect {folder name vin_mv code low span_mv {setting {}}} {
    global stop_time period window_start window_end measured_cycles vdd first_edge
    set where [describe $name $vin_mv $code $low $span_mv]
    set status [pool::read_file [file join $folder status]]
    if {$status ne "0"} {
        error "$where: ngspice failed in $folder (exit '$status')"
    }
    set text [check_log [file join $folder run.log] $where]
    set seconds [analysis_seconds $text]
    if {$seconds eq ""} {
        error "$where: no transient analysis time in $folder/run.log"
    }

    if {[catch {measure::read_wave [file join $folder wave.txt]} wave]} {
        error "$where: $wave"
    }
    file delete [file join $folder wave.txt]
    set times [measure::column $wave time]
    if {[lindex $times end] < $stop_time - 1e-9} {
        error "$where stopped at [lindex $times end] s, short of $stop_time s"
    }
    set dout [measure::column $wave v(dout)]
    set inp [measure::column $wave v(inp)]
    set inn [measure::column $wave v(inn)]
    set supply [measure::column $wave i(vdd)]
    set zero [lrepeat [llength $times] 0.0]

    set bitstream [measure::bits $times $dout [expr {$window_start + 0.5 * $period}] $period \
        $measured_cycles [expr {$vdd / 2.0}]]
    set d [measure::density $bitstream]
    set v1p [measure::column $wave v(xdut.v1p)]
    set v1n [measure::column $wave v(xdut.v1n)]
    set v2p [measure::column $wave v(xdut.v2p)]
    set v2n [measure::column $wave v(xdut.v2n)]
    set settled [expr {$window_end - $measured_cycles / 2 * $period}]
    set result [dict create \
        density $d \
        recovered_mv [measure::recovered_mv $d $span_mv] \
        applied_mv [expr {1000.0 * [measure::window_mean $times $inp $inn $window_start $window_end]}] \
        v1_peak_v [measure::peak_difference $times $v1p $v1n $window_start $window_end] \
        v2_peak_v [measure::peak_difference $times $v2p $v2n $window_start $window_end] \
        v1_rms_v [measure::rms_difference $times $v1p $v1n $window_start $window_end] \
        v2_rms_v [measure::rms_difference $times $v2p $v2n $window_start $window_end] \
        longest_run [measure::longest_run $bitstream] \
        startup_cycles [measure::startup_cycles $times $v2p $v2n $first_edge $period $settled $window_end] \
        headroom_v [measure::headroom $times [list $v1p $v1n $v2p $v2n] $vdd $window_start $window_end] \
        idd_ma [expr {-1000.0 * [measure::window_mean $times $supply $zero $window_start $window_end]}] \
        cpu_s $seconds]
    puts "run $name: vin $vin_mv mV, code $code, low $low: [dict get $result density] density,\
        [format %.4f [dict get $result recovered_mv]] mV recovered,\
        [format %.4f [dict get $result applied_mv]] mV applied, $seconds s"
    puts "loop $name: longest run [dict get $result longest_run],\
        start-up [dict get $result startup_cycles] cycles,\
        v1 rms [format %.4f [dict get $result v1_rms_v]] V, v2 rms [format %.4f [dict get $result v2_rms_v]] V,\
        headroom [format %.4f [dict get $result headroom_v]] V"
    return $result
}

# TRIM
# Shorted input at code 32, then the code that cancels the measured offset. A bridge
# imbalance of injected_mv counts as offset, so the trim must cancel it too. chain is
# the count of serial stages after the trim.
proc offset_mv {run injected_mv} {
    return [expr {[dict get $run recovered_mv] - [dict get $run applied_mv] + $injected_mv}]
}

proc trim {low injected_mv span_mv chain} {
    global lsb_mv
    set raw [simulate [expr {$chain + 2}] raw $injected_mv 32 $low $span_mv]
    set offset [offset_mv $raw $injected_mv]
    set code [measure::trim_code $offset $lsb_mv]
    set runs [list $raw]

    # A run at code 32 again would repeat the raw run exactly, so its result stands.
    if {$code == 32} {
        set trimmed $raw
        puts "run trimmed: code 32, the raw run stands"
    } else {
        set trimmed [simulate [expr {$chain + 1}] trimmed $injected_mv $code $low $span_mv]
        lappend runs $trimmed
    }
    set residual [offset_mv $trimmed $injected_mv]

    # The step departs from 0.25 mV by up to 3% at the corners, so a residual over half
    # a step tries the neighbouring code on its side and keeps the smaller, as the
    # calibration's last bit would.
    set neighbour [measure::neighbour_code $code $residual $lsb_mv]
    if {$neighbour ne ""} {
        set other [simulate [expr {$chain + 1}] neighbour $injected_mv $neighbour $low $span_mv]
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
# Runs {name fraction low} after the trim, with the bridge offset on top of each input,
# and any decks beside them, as simulate_all.
proc point_runs {points code injected_mv span_mv {decks {}}} {
    set batch {}
    foreach point $points {
        lassign $point name fraction low
        lappend batch [list $name [expr {$fraction * $span_mv + $injected_mv}] $code $low $span_mv]
    }
    return [simulate_all $batch 1 $decks]
}

# Error of a run's recovered input against the input applied less the bridge offset.
proc point_error_pct {run injected_mv} {
    return [measure::error_pct [dict get $run recovered_mv] [expr {[dict get $run applied_mv] - $injected_mv}]]
}

# Worst of a figure over the points whose fractions are listed, CLK low for half a period:
# the largest magnitude, or the least value with pick measure::least.
proc worst_over {results points fractions low key {pick measure::worst}} {
    set values {}
    foreach point $points result $results {
        lassign $point name fraction point_low
        if {$point_low == $low && [lsearch -real $fractions $fraction] >= 0} {
            lappend values [dict get $result $key]
        }
    }
    return [$pick $values]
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
    figure transients [llength $runs]
    figure run_seconds $seconds
}

# DECKS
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

# A deck of bench/ in a folder of its own, with the header, the netlist and the extra
# lines after its title.
proc deck_folder {name template extra} {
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
    return $folder
}

proc deck_log {folder name} {
    set status [pool::read_file [file join $folder status]]
    if {$status ne "0"} {
        error "the $name run failed in $folder (exit '$status')"
    }
    puts "deck $name: [expr {([pool::read_file [file join $folder ended]] - [pool::read_file [file join $folder started]]) / 1e9}] s"
    return [check_log [file join $folder run.log] "the $name run"]
}

# MODEL PARAMETERS
# bench/model_blocks.sp at this corner gives the model's parameters in volts and seconds,
# and bench/noise.sp the in-band noise for the model's sine.
set blocks_deck {blocks model_blocks.sp {}}
set noise_deck {noise noise.sp {{.param span=160}}}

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
    puts $handle "// Written by bench/runs.tcl from this run's block simulations."
    puts $handle "`define REDZO_PARAMETERS [join $pairs {, }]"
    close $handle
}

proc compile_model {folder top} {
    global root
    file mkdir $folder
    run_command $folder compile.log iverilog -g2012 -I . -o $top.vvp \
        [file join $root model redzo_mod.sv] [file join $root bench $top.sv]
}

# The model at one DC input, over the transistor bench's window; a result like collect's.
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
    if {![regexp -line {^rms (\S+) (\S+)$} $text -> rms1 rms2]} {
        error "the model printed no rms swings"
    }
    if {[string length $bits] != $measured_cycles} {
        error "the model printed [string length $bits] bits, not $measured_cycles"
    }
    set bits [split $bits ""]
    set d [measure::density $bits]
    return [dict create density $d recovered_mv [measure::recovered_mv $d $span_mv] \
        v1_peak_v $peak1 v2_peak_v $peak2 v1_rms_v $rms1 v2_rms_v $rms2 \
        longest_run [measure::longest_run $bits]]
}

# White input noise of the model with the noise run's in-band rms, from its log.
proc noise_density {log} {
    if {![regexp -line {^noise_uvrms = (\S+)$} $log -> noise_uvrms]
            || ![string is double -strict $noise_uvrms]} {
        error "the noise run printed no noise_uvrms"
    }
    figure noise_uvrms $noise_uvrms
    return [expr {$noise_uvrms * 1e-6 / sqrt(1000.0 - 10.0)}]
}

# A full-scale sine on the 160 mV range over 2^18 cycles on the model, and the SNDR over
# 1 kHz of its bits; 77 cycles of the sine, an odd count, in the record.
proc model_sine {folder p} {
    global root
    set cycles 262144
    set frequency [expr {77 * 1.024e6 / $cycles}]
    set amplitude 0.16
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
    return $sndr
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
