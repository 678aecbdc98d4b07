set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench logic.tcl]

set run [logic::run_folder $argv bench/reset.tcl]
file mkdir $run

proc fail {message} {
    puts stderr "reset: $message"
    exit 1
}

# COMPILE AND RUN
set image [file join $run reset.vvp]
set report [file join $run reset.log]
file delete $image $report
if {[catch {exec iverilog -g2012 -o $image [file join $root bench reset.sv] [file join $root rtl redzo_cal.sv] 2>@1} output]} {
    fail "iverilog failed: $output"
}
if {$output ne ""} {
    puts $output
}
if {[catch {exec vvp -n $image > $report 2>@1} output]} {
    fail "vvp failed: $output"
}

# COUNT
if {[catch {logic::reset_unknowns $report} unknown]} {
    fail $unknown
}
foreach bit $unknown {
    puts "unknown after reset: $bit"
}
puts "unknown_outputs = [llength $unknown]"
