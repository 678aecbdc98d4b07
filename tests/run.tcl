set passed 0
set failed 0
foreach file [lsort [glob -directory [file dirname [info script]] *.test]] {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "[file tail $file]: ran no test"
        incr failed
    }
    incr passed $ok
    incr failed $bad
}
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
