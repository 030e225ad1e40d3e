set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own tclsh, and one that stops before its summary counts as a failure.
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec -ignorestderr [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> pass skip fail]} {
        puts "[file tail $file] stopped before its summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$status && $fail + $skip == 0} {
        puts "[file tail $file] exited with an error"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
