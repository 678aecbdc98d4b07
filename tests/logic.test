package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. bench logic.tcl]

set cases [file join [file dirname [info script]] cases]

proc case {name} {
    return [file join $::cases $name]
}

# RESET REPORT
test reset-clean {a report with every output known has no unknown bit} -body {
    logic::reset_unknowns [case reset_clean.log]
} -result {}

test reset-three {done unknown in two checks counts once; trim x0z000 is bits 5 and 3, MSB first} -body {
    set unknown [logic::reset_unknowns [case reset_three_unknown.log]]
    list [llength $unknown] $unknown
} -result {3 {done {trim[3]} {trim[5]}}}

test reset-missing {a missing report fails} -body {
    logic::reset_unknowns [case reset_no_such.log]
} -returnCodes error -match glob -result "no reset report*"

test reset-truncated {a report without its end line fails} -body {
    logic::reset_unknowns [case reset_truncated.log]
} -returnCodes error -match glob -result "*has no end line*"

test reset-short-field {five bits of trim fail} -body {
    logic::reset_unknowns [case reset_short_field.log]
} -returnCodes error -match glob -result "*'trim=10000' is not 6 bits of trim"

test reset-missing-output {a check without done fails} -body {
    logic::reset_unknowns [case reset_missing_output.log]
} -returnCodes error -match glob -result "*is not a reset check"

test reset-count {two checks against three declared fail} -body {
    logic::reset_unknowns [case reset_count_mismatch.log]
} -returnCodes error -match glob -result "*2 checks read, 3 declared"

test reset-stray {a line the bench does not print fails} -body {
    logic::reset_unknowns [case reset_stray_line.log]
} -returnCodes error -match glob -result "*line 2: *is not a reset check"

test reset-no-checks {a report with no check fails} -body {
    logic::reset_unknowns [case reset_no_checks.log]
} -returnCodes error -match glob -result "*0 checks read, 0 declared"

# ROUTING VIOLATIONS
test drc-clean {the last pass counts, not the first (175) or an earlier one (79)} -body {
    logic::route_drc [case flow_route_clean.log] [case flow_drc_empty.rpt]
} -result 0

test drc-late-pass {a later routing pass with 3 violations counts after a clean one} -body {
    logic::route_drc [case flow_route_three.log] [case flow_drc_three.rpt]
} -result 3

test drc-disagree {a clean log against a report listing three fails} -body {
    logic::route_drc [case flow_route_clean.log] [case flow_drc_three.rpt]
} -returnCodes error -match glob -result "*lists 3 violations, the route log counts 0"

test drc-no-report {a missing DRC report fails} -body {
    logic::route_drc [case flow_route_clean.log] [case flow_drc_no_such.rpt]
} -returnCodes error -match glob -result "no route DRC report*"

test drc-no-log {a missing route log fails} -body {
    logic::route_drc [case flow_route_no_such.log] [case flow_drc_empty.rpt]
} -returnCodes error -match glob -result "no route log*"

test drc-no-count {a log that never gives the count fails} -body {
    logic::route_drc [case flow_route_no_count.log] [case flow_drc_empty.rpt]
} -returnCodes error -match glob -result "*has no violation count line"

# ANTENNA
test antenna-clean {a clean check after routing reads 0} -body {
    logic::antenna [case flow_route_clean.log] [case flow_antenna_empty.log]
} -result 0

test antenna-two {two violating nets (three pins) read 2} -body {
    logic::antenna [case flow_route_three.log] [case flow_antenna_two.log]
} -result 2

test antenna-no-report {a missing antenna report fails, never 0} -body {
    logic::antenna [case flow_route_clean.log] [case flow_antenna_no_such.log]
} -returnCodes error -match glob -result "no antenna report*"

test antenna-disagree {a log counting two nets against an empty report fails} -body {
    logic::antenna [case flow_route_three.log] [case flow_antenna_empty.log]
} -returnCodes error -match glob -result "*lists 0 nets, the route log counts 2"

test antenna-before-route {a check only before the last routing pass fails} -body {
    logic::antenna [case flow_route_antenna_before.log] [case flow_antenna_empty.log]
} -returnCodes error -match glob -result "*no antenna check after the last routing pass"

test antenna-no-lines {a log without antenna lines fails} -body {
    logic::antenna [case flow_route_no_count.log] [case flow_antenna_empty.log]
} -returnCodes error -match glob -result "*has no violation count line"

# CORNER TIMING
test corners-known {slow and fast, setup and hold, each from its own line} -body {
    set timing [logic::corner_timing [case flow_corners.rpt]]
    list [dict get $timing slow setup] [dict get $timing slow hold] \
        [dict get $timing fast setup] [dict get $timing fast hold] \
        [dict get $timing early] [dict get $timing late]
} -result {386.0237 0.8503 387.42 0.1968 0.95 1.05}

test corners-order {the fast section first gives the same figures} -body {
    set timing [logic::corner_timing [case flow_corners_fast_first.rpt]]
    list [dict get $timing slow setup] [dict get $timing slow hold] \
        [dict get $timing fast setup] [dict get $timing fast hold]
} -result {386.0237 0.8503 387.42 0.1968}

test corners-negative {negative slacks keep their sign} -body {
    set timing [logic::corner_timing [case flow_corners_negative.rpt]]
    list [dict get $timing slow setup] [dict get $timing fast hold]
} -result {-0.0421 -0.0075}

test corners-missing {a missing corner report fails} -body {
    logic::corner_timing [case flow_corners_no_such.rpt]
} -returnCodes error -match glob -result "no corner report*"

test corners-no-hold {a corner without its hold line fails} -body {
    logic::corner_timing [case flow_corners_no_hold.rpt]
} -returnCodes error -match glob -result "*has no fast hold figure"

test corners-no-derate {no derate in the timing session fails} -body {
    logic::corner_timing [case flow_corners_no_derate.rpt]
} -returnCodes error -match glob -result "*has no early figure"

test corners-weak-derate {an early derate of 1.0 fails} -body {
    logic::corner_timing [case flow_corners_weak_derate.rpt]
} -returnCodes error -match glob -result "*derate 1.0 / 1.05 is less than 5%"

test corners-unconstrained {an unconstrained endpoint fails} -body {
    logic::corner_timing [case flow_corners_unconstrained.rpt]
} -returnCodes error -match glob -result "*check_setup reports 'Warning: There is 1 output port missing set_output_delay.'"

test corners-no-path {a corner with no constrained path (1e30) fails} -body {
    logic::corner_timing [case flow_corners_no_path.rpt]
} -returnCodes error -match glob -result "*is not a finite figure"

# FLOW VARIABLES AND METRICS
test variables-known {make's print lines give the folders} -body {
    set text "RESULTS_DIR: /r\nREPORTS_DIR: /p\nLOG_DIR: /l\nSLOW_LIB_FILES: /s1.lib /s2.lib\nFAST_LIB_FILES: /f.lib\nOPENROAD_EXE: /bin/openroad"
    set variables [logic::make_variables $text]
    list [dict get $variables LOG_DIR] [dict get $variables SLOW_LIB_FILES]
} -result {/l {/s1.lib /s2.lib}}

test variables-missing {a variable the flow left empty fails} -body {
    logic::make_variables "RESULTS_DIR: /r\nREPORTS_DIR: /p\nLOG_DIR: /l\nSLOW_LIB_FILES: \nFAST_LIB_FILES: /f.lib\nOPENROAD_EXE: /bin/openroad"
} -returnCodes error -result "the flow did not give SLOW_LIB_FILES"

test metrics-known {cell count and areas of the final stage} -body {
    set metrics [logic::final_metrics [case flow_metrics.json]]
    list [dict get $metrics cells] [dict get $metrics cell_area] [dict get $metrics die_area]
} -result {656 5298.83 13341.4}

test metrics-no-die {metrics without the die area fail} -body {
    logic::final_metrics [case flow_metrics_no_die.json]
} -returnCodes error -match glob -result "*has no finish__design__die__area"

test metrics-missing {a missing metrics file fails} -body {
    logic::final_metrics [case flow_metrics_no_such.json]
} -returnCodes error -match glob -result "no flow metrics*"

test number-check {nan, inf and words are not figures} -body {
    list [logic::is_number 1.5e-3] [logic::is_number -0.2] [logic::is_number nan] \
        [logic::is_number inf] [logic::is_number abc] [logic::is_number ""]
} -result {1 1 0 0 0 0}

cleanupTests
