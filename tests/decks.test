package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
# The kit as the CI setup finds it
set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# RUNS
# Runs a netlist in a folder of its own with one thread; returns a dict of the log and of
# the values of each "name = value" line, in the order printed. Runs are kept by their text.
proc spice {text} {
    global runs
    if {[info exists runs($text)]} {
        return $runs($text)
    }
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base decks_[pid]_[array size runs]]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    try {
        cd $folder
        set channel [open .spiceinit w]
        puts $channel "set num_threads=1"
        close $channel
        set channel [open deck.cir w]
        puts -nonewline $channel $text
        close $channel
        # A failed analysis makes ngspice exit 1, which is kept as an error of the run.
        set status 0
        if {[catch {exec timeout 120 ngspice -b deck.cir 2>@1} log options]} {
            lassign [dict get $options -errorcode] kind - code
            if {$kind ne "CHILDSTATUS" || $code == 124} {
                error "ngspice did not finish: [string range $log end-400 end]"
            }
            set status $code
        }
    } finally {
        cd $here
        file delete -force $folder
    }
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S*)\s*$} $line -> name value]} {
            dict lappend values $name $value
        }
    }
    set runs($text) [dict create log $log values $values status $status]
    return $runs($text)
}

# A netlist of tests/cases with the kit's path filled in
proc case_text {case} {
    global cases kit
    if {![file exists $kit/sky130A/libs.tech/combined/sky130.lib.spice]} {
        error "no sky130A kit under $kit"
    }
    return [string map [list {$PDK_ROOT} $kit] [read_text [file join $cases $case]]]
}

# Splices the control block of bench/NAME.sp, verbatim, after a netlist of tests/cases, the
# deck's own includes of bench/ and any extra lines (.param lines there override the
# netlist's), and runs it.
proc deck {name case {extra {}}} {
    global root
    set lines [split [read_text [file join $root bench $name.sp]] \n]
    set first [lsearch -regexp $lines {^\.control\s*$}]
    set last [lsearch -regexp $lines {^\.endc\s*$}]
    if {$first < 0 || $last < $first} {
        error "bench/$name.sp has no .control block"
    }
    set block [join [lrange $lines $first $last] \n]
    set includes {}
    foreach line [lsearch -all -inline -regexp $lines {^\.include\s}] {
        lappend includes ".include [file join $root bench [lindex $line 1]]"
    }
    return [spice "[case_text $case]\n[join $includes \n]\n[join $extra \n]\n$block\n.end\n"]
}

# The INDEX-th value printed for NAME, which must be a number.
proc figure {run name {index 0}} {
    set value [lindex [values $run $name] $index]
    if {![string is double -strict $value]} {
        error "$name ($index) is not printed as a number: '$value'"
    }
    return $value
}

proc values {run name} {
    set values [dict get $run values]
    return [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
}

# 1 where NAME is printed as a number, 0 where it is blank or missing.
proc printed {run name {index 0}} {
    return [string is double -strict [lindex [values $run $name] $index]]
}

# The log's error lines, and a nonzero exit
proc errors {run} {
    set found [regexp -all -inline -line {^Error.*$} [dict get $run log]]
    if {[dict get $run status] != 0} {
        lappend found "ngspice exit status [dict get $run status]"
    }
    return $found
}

# OTA1
# Each half: d = -200 vgd through a 100 kHz pole, c = -40 vgc through 1 MHz, out = c +- d/2
# through Ro, and a matched 1 kohm line from fb to vg, 5 ns. T = gain H delay 1k/(1k + Ro).
# Range 160 has Ro = 1 kohm: T0 = 100 differential and 20 common mode. A voltage injection
# alone reads Tv = A + Ro/Zl, about 2T, so only the double injection gives these answers.
# Range 40 has Ro = 1 ohm: T0 = 199.8 and 39.96, and A = v(out)/v(vg) reads the amplifier.
# fu = fp sqrt(T0^2 - 1), PM = 180 - atan(fu/fp) - 360 fu td.

test ota1-loop-160 {differential fu 100 kHz sqrt(9999) = 10.00 MHz, PM 180 - 89.43 - 18.00 = 72.57;
    common mode fu 1 MHz sqrt(399) = 19.97 MHz, PM 180 - 87.13 - 35.95 = 56.91} -body {
    set run [deck ota1 deck_ota1.cir]
    regexp -line {^loop crossings (\S+) MHz differential, (\S+) MHz common mode} [dict get $run log] -> fdm fcm
    list [near [figure $run pm_deg 0] 72.57 1.0] [near $fdm 10.00 0.1] \
        [near [figure $run cm_pm_deg 0] 56.91 1.0] [near $fcm 19.97 0.2] [errors $run]
} -result {1 1 1 1 {}}

test ota1-loop-40 {differential fu 100 kHz sqrt(199.8^2 - 1) = 19.98 MHz, PM 180 - 89.71 - 35.96 = 54.32;
    common mode fu 1 MHz sqrt(39.96^2 - 1) = 39.95 MHz, PM 180 - 88.57 - 71.91 = 19.53} -body {
    set run [deck ota1 deck_ota1.cir]
    list [near [figure $run pm_deg 1] 54.32 1.0] [near [figure $run cm_pm_deg 1] 19.53 1.0]
} -result {1 1}

test ota1-gain-40 {A = -200/(1 + jf/100 kHz): 20 log 200 = 46.02 dB, unity at 100 kHz sqrt(39999) = 20.00 MHz} -body {
    set run [deck ota1 deck_ota1.cir]
    list [near [figure $run gain_db 1] 46.02 0.05] [near [figure $run ugf_mhz 1] 20.00 0.2]
} -result {1 1}

# The copies' vds - vdsat comes from the kit, read by a plain op of the same device lines at
# the fixture's voltages (deck_tail.cir); what is checked is the deck's copying and its minimum.
test ota1-tail-margin {tail 0.85 V with XM5A worse on range 160, 0.65 V with XM5B worse on range 40} -body {
    set run [deck ota1 deck_ota1.cir]
    set reference [spice [case_text deck_tail.cir]]
    foreach name {margin5a160 margin5b160 margin5a40 margin5b40} {
        set $name [figure $reference $name]
    }
    list [expr {$margin5a160 < $margin5b160}] [near [figure $run tail_margin_mv 0] $margin5a160 0.5] \
        [expr {$margin5b40 < $margin5a40}] [near [figure $run tail_margin_mv 1] $margin5b40 0.5]
} -result {1 1 1 1}

test ota1-no-crossing {range 40 at gain 0.5 never reaches 0 dB: no pm_deg or ugf_mhz for it, and
    range 160 keeps its own} -body {
    set run [deck ota1 deck_ota1.cir {{.param gain_d40=0.5}}]
    list [near [figure $run pm_deg 0] 72.57 1.0] [printed $run pm_deg 1] [printed $run ugf_mhz 1] \
        [near [figure $run gain_db 1] -6.00 0.05] [expr {[llength [errors $run]] > 0}]
} -result {1 0 0 1 1}

# OTA2
# As ota1, with current injected on the out side: d = -100 vgd through 200 kHz,
# c = -60 (vgc - 0.9 V) through 500 kHz, a 6 ns line of 1 kohm, Ro = 1 kohm.
test ota2-loop {differential T0 = 50: fu 200 kHz sqrt(2499) = 10.00 MHz, PM 180 - 88.85 - 21.60 = 69.55;
    common mode T0 = 30: fu 500 kHz sqrt(899) = 14.99 MHz, PM 180 - 88.09 - 32.38 = 59.53} -body {
    set run [deck ota2 deck_ota2.cir]
    list [near [figure $run pm_deg] 69.55 1.0] [near [figure $run loop_ugf_mhz] 10.00 0.1] \
        [near [figure $run cm_pm_deg] 59.53 1.0] [near [figure $run cm_ugf_mhz] 14.99 0.15] [errors $run]
} -result {1 1 1 1 {}}

test ota2-gain {Ro = 1 kohm loads A to -(100 + 1) at DC, 40.09 dB; Ro = 1 ohm leaves
    -100/(1 + jf/200 kHz): 40.00 dB, unity at 200 kHz sqrt(9999) = 20.00 MHz} -body {
    set loaded [deck ota2 deck_ota2.cir]
    set run [deck ota2 deck_ota2.cir {{.param ro=1}}]
    list [near [figure $loaded gain_db] 40.09 0.05] [near [figure $run gain_db] 40.00 0.05] \
        [near [figure $run ugf_mhz] 20.00 0.2]
} -result {1 1 1}

test ota2-loop-stiff {Ro = 1 ohm: T0 = 99.9, fu 19.98 MHz, PM 180 - 89.43 - 43.15 = 47.42;
    T0 = 59.94, fu 29.97 MHz, PM 180 - 89.04 - 64.73 = 26.23} -body {
    set run [deck ota2 deck_ota2.cir {{.param ro=1}}]
    list [near [figure $run pm_deg] 47.42 1.0] [near [figure $run loop_ugf_mhz] 19.98 0.2] \
        [near [figure $run cm_pm_deg] 26.23 1.0] [near [figure $run cm_ugf_mhz] 29.97 0.3]
} -result {1 1 1 1}

test ota2-operating-point {1.8 V on 18 kohm is 100 uA; the outputs sit at 0.9 V; the tail
    margin is 400 mV less the kit's vdsat} -body {
    set run [deck ota2 deck_ota2.cir]
    set reference [spice [case_text deck_tail.cir]]
    list [near [figure $run idd_ua] 100 0.01] [near [figure $run out_cm_mv] 900 0.1] \
        [near [figure $run tail_margin_mv] [figure $reference margin_ota2] 0.5]
} -result {1 1 1}

test ota2-no-crossing {gain 0.5 with Ro = 1 ohm never reaches 0 dB: no pm_deg, loop_ugf_mhz or ugf_mhz} -body {
    set run [deck ota2 deck_ota2.cir {{.param ro=1 gain_d=0.5}}]
    list [printed $run pm_deg] [printed $run loop_ugf_mhz] [printed $run ugf_mhz] \
        [near [figure $run cm_pm_deg] 26.23 1.0] [expr {[llength [errors $run]] > 0}]
} -result {0 0 0 1 1}

# BIAS
# x = -50 xa through a 20 kHz pole and a 100 ns line; currents settle as 1 - exp(-(t - 1 us)/2 us).
test bias-currents {1, 0.5 and 0.25 V on 100 kohm: 10, 5 and 2.5 uA; 100 uA shared by two cores is 50} -body {
    set run [deck bias deck_bias.cir]
    list [near [figure $run ib1_ua] 10 0.001] [near [figure $run ib2_ua] 5 0.001] \
        [near [figure $run ibt_ua] 2.5 0.001] [near [figure $run idd_ua] 50 0.001] [errors $run]
} -result {1 1 1 1 {}}

test bias-loop {fu 20 kHz sqrt(2499) = 0.9998 MHz, PM 180 - 88.85 - 35.99 = 55.15} -body {
    set run [deck bias deck_bias.cir]
    list [near [figure $run pm_deg] 55.15 1.0] [near [figure $run loop_ugf_mhz] 0.9998 0.01]
} -result {1 1}

test bias-startup {90% at 1 us + 2 us ln 10 = 5.605 us} -body {
    near [figure [deck bias deck_bias.cir] startup_us] 5.605 0.01
} -result 1

test bias-no-crossing {gain 0.5 never reaches 0 dB: no pm_deg or loop_ugf_mhz} -body {
    set run [deck bias deck_bias.cir {{.param gain=0.5}}]
    list [printed $run pm_deg] [printed $run loop_ugf_mhz] [expr {[llength [errors $run]] > 0}]
} -result {0 0 1}

test bias-dead {a bias that never starts has no start-up time} -body {
    set run [deck bias deck_bias.cir {{.param on=0}}]
    list [printed $run startup_us] [expr {[llength [errors $run]] > 0}]
} -result {0 1}

# TRIM
# Output mV = 0.25 (code - 32) + zero + step_a from code 32 + step_b from code 33, so
# d0 = -8 + zero, d31 = -0.25 + zero, d32 = zero + step_a, d33 = 0.25 + zero + step_a + step_b,
# d63 = 7.75 + zero + step_a + step_b, and lsb = (15.75 + step_a + step_b)/63.
test trim-worse-below {zero 0.02, steps 0.05 and -0.02: lsb 15.78/63 = 0.250476, zero error 0.07,
    spans 7.98 and 7.80, DNL |0.30/0.250476 - 1| = 0.19772 against 0.08175} -body {
    set run [deck trim deck_trim.cir]
    list [near [figure $run lsb_mv] 0.250476 1e-5] [near [figure $run zero_error_mv] 0.07 1e-4] \
        [near [figure $run span_low_mv] 7.98 1e-4] [near [figure $run span_high_mv] 7.80 1e-4] \
        [near [figure $run dnl_lsb] 0.19772 1e-4] [errors $run]
} -result {1 1 1 1 1 {}}

test trim-worse-above {zero -0.1, steps -0.02 and 0.05: zero error |-0.12| = 0.12, spans 8.10 and 7.68,
    DNL 0.08175 below and 0.19772 above} -body {
    set run [deck trim deck_trim.cir {{.param zero=-0.1 step_a=-0.02 step_b=0.05}}]
    list [near [figure $run lsb_mv] 0.250476 1e-5] [near [figure $run zero_error_mv] 0.12 1e-4] \
        [near [figure $run span_low_mv] 8.10 1e-4] [near [figure $run span_high_mv] 7.68 1e-4] \
        [near [figure $run dnl_lsb] 0.19772 1e-4]
} -result {1 1 1 1 1}

test trim-loop {reference = -30 follow through 1 kHz and 2 us: fu 1 kHz sqrt(899) = 29.98 kHz,
    PM 180 - 88.09 - 21.59 = 70.32} -body {
    set run [deck trim deck_trim.cir]
    list [near [figure $run loop_pm_deg] 70.32 1.0] [near [figure $run loop_unity_khz] 29.98 0.3]
} -result {1 1}

test trim-startup {the output is 0.98 of its operating point when the window opens, 41.75 us: 2.0%} -body {
    near [figure [deck trim deck_trim.cir] startup_error_pct] 2.0 0.01
} -result 1

# The output rises as 0.98 t/30us to 30 us, so at the first edge, 10.5 us, it is 0.343 of
# its operating point: the departure is 0.657 of 7.98 mV at code 0 and of 7.80 mV at code 63.
test trim-excursion-low {code 0 departs most: 0.657 x 7.98 = 5.243 mV, from the first edge on} -body {
    near [figure [deck trim deck_trim.cir] startup_excursion_mv] [expr {(1 - 0.98 * 10.5 / 30) * 7.98}] 0.01
} -result 1

test trim-excursion-high {zero 0.2 makes code 63 depart most: 0.657 x 7.98 mV at code 63 against 7.80 at code 0} -body {
    near [figure [deck trim deck_trim.cir {{.param zero=0.2}}] startup_excursion_mv] [expr {(1 - 0.98 * 10.5 / 30) * 7.98}] 0.01
} -result 1

test trim-no-crossing {gain 0.5 never reaches 0 dB: no loop_pm_deg or loop_unity_khz} -body {
    set run [deck trim deck_trim.cir {{.param gain=0.5}}]
    list [printed $run loop_pm_deg] [printed $run loop_unity_khz] [expr {[llength [errors $run]] > 0}]
} -result {0 0 1}

test trim-no-reference {no current in Rin leaves nothing to refer the output to: no transfer figure} -body {
    set run [deck trim deck_trim.cir {{.param rin_volts=0}}]
    set found {}
    foreach name {zero_error_mv lsb_mv span_low_mv span_high_mv dnl_lsb startup_error_pct} {
        lappend found [printed $run $name]
    }
    list $found [expr {[llength [errors $run]] > 0}]
} -result {{0 0 0 0 0 0} 1}

foreach code {32 63} {
    test trim-failed-op-$code "the operating point at code $code fails: no transfer figure, and an error" -body {
        set run [deck trim deck_trim.cir [list ".param fail_code=$code"]]
        set found {}
        foreach name {zero_error_mv lsb_mv span_low_mv span_high_mv dnl_lsb startup_error_pct} {
            lappend found [printed $run $name]
        }
        list $found [expr {[llength [errors $run]] > 0}]
    } -result {{0 0 0 0 0 0} 1}
}

# RZCTL
# Each pulse is 0.3 ns short of the 488.28 ns clock-low time; rz falls 0.5 ns before dp or dn
# rises and rises 1.0 ns after it falls. Pulse error |fall offset - rise offset|; dead times
# rise offset - 0.3 ns and 1.5 ns - fall offset.
test rzctl-nominal {pulse error 0.3 ns, dead time 0.5 ns, DOUT and idle lines good; the larger
    draw is 1.8 V / 9 kohm = 200 uA} -body {
    set run [deck rzctl deck_rzctl.cir]
    list [near [figure $run pulse_error_ns] 0.3 0.01] [near [figure $run dead_ns] 0.5 0.01] \
        [figure $run dout_ok] [figure $run idle_ok] [near [figure $run idd_ua] 200 0.01] [errors $run]
} -result {1 1 1 1 1 {}}

test rzctl-worst-dead-first {xa's first dp rises early at 0.4 ns: dead 0.1, error 0.1; xb's last dn
    falls late at 1.3 ns: dead 0.2, error 0.5} -body {
    set run [deck rzctl deck_rzctl.cir {{.param a_dp1r=0.4n b_dn2f=1.3n}}]
    list [near [figure $run pulse_error_ns] 0.5 0.01] [near [figure $run dead_ns] 0.1 0.01]
} -result {1 1}

test rzctl-worst-dead-last {xa's first dp falls late at 1.3 ns: dead 0.2, error 0.5; xb's last dn
    rises early at 0.4 ns: dead 0.1, error 0.1} -body {
    set run [deck rzctl deck_rzctl.cir {{.param a_dp1f=1.3n b_dn2r=0.4n}}]
    list [near [figure $run pulse_error_ns] 0.5 0.01] [near [figure $run dead_ns] 0.1 0.01]
} -result {1 1}

test rzctl-supply-both-orders {the larger of 100 and 200 uA, whichever instance draws it} -body {
    set first [deck rzctl deck_rzctl.cir]
    set second [deck rzctl deck_rzctl.cir {{.param load_a=9k load_b=18k}}]
    list [near [figure $first idd_ua] 200 0.01] [near [figure $second idd_ua] 200 0.01]
} -result {1 1}

test rzctl-dout {DOUT read 20 ns after each rise: moving at 15 ns is in time, at 25 ns too late;
    a wrong last bit of xa fails} -body {
    set early [deck rzctl deck_rzctl.cir {{.param b_dout=15n}}]
    set late [deck rzctl deck_rzctl.cir {{.param b_dout=25n}}]
    set wrong [deck rzctl deck_rzctl.cir {{.param a_bit5=1.8}}]
    list [figure $early dout_ok] [figure $late dout_ok] [figure $wrong dout_ok]
} -result {1 0 0}

test rzctl-before {a dn line at 0.2 V before the first edge fails, on either instance; none passes} -body {
    set first [deck rzctl deck_rzctl.cir {{.param a_before=0.2}}]
    set second [deck rzctl deck_rzctl.cir {{.param b_before=0.2}}]
    set none [deck rzctl deck_rzctl.cir]
    list [figure $first before_ok] [figure $second before_ok] [figure $none before_ok]
} -result {0 0 1}

test rzctl-idle {a 0.2 V bump on the first or the last unselected line fails, 0.05 V passes (limit 0.09 V)} -body {
    set first [deck rzctl deck_rzctl.cir {{.param a_idle=0.2}}]
    set last [deck rzctl deck_rzctl.cir {{.param b_idle=0.2}}]
    set small [deck rzctl deck_rzctl.cir {{.param b_idle=0.05}}]
    list [figure $first idle_ok] [figure $last idle_ok] [figure $small idle_ok]
} -result {0 0 1}

foreach {name about extra} {
    rzctl-no-pulse-first {xa has no dp pulse} {.param a_dp=0}
    rzctl-no-pulse-second {xb has no dp pulse, after xa's were read} {.param b_dp=0 b_dp3=0}
    rzctl-one-pulse-missing {xb's third dp pulse is missing} {.param b_dp3=0}
} {
    test $name "$about: no timing figure, and an error" -body {
        set run [deck rzctl deck_rzctl.cir [list $extra]]
        list [printed $run pulse_error_ns] [printed $run dead_ns] [printed $run dout_ok] \
            [expr {[llength [errors $run]] > 0}]
    } -result {0 0 0 1}
}

cleanupTests
