package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_bench.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases logic $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc refused {name figure pattern} {
    set status [catch {logic_bench::figure [case $name] $figure} message]
    list $status [regexp -- $pattern $message]
}

# KNOWN ANSWERS

test clean-bench {no failures} -body {
    logic_bench::figure [case logic_clean.txt] failures
} -result 0

test three-failures {three failure lines and their total} -body {
    logic_bench::figure [case logic_three.txt] failures
} -result 3

test reset-unknowns {pd and the count left unknown} -body {
    logic_bench::figure [case reset_nine.txt] reset_unknowns
} -result 9

test report-both {failure lines passed on ahead of each figure} -body {
    logic_bench::report [list [case logic_three.txt] [case reset_nine.txt]]
} -result [list [list \
    {FAIL at 832.0 ns: edge 38 of a coarse sweep of 12 decisions: count 5 at index 0, count 6 at tap 0 was due} \
    {FAIL at 1072.0 ns: edge 50 of a coarse sweep of 12 decisions: count 6 at index 8, count 5 at tap 8 was due} \
    {FAIL at 1312.0 ns: edge 62 of a coarse sweep of 12 decisions: count 6 at index 16, count 7 at tap 16 was due} \
    {failures = 3} \
    {UNKNOWN after reset: pd} \
    {UNKNOWN after reset: count bits 11111111} \
    {reset_unknowns = 9}] 0]

test figures-not-swapped {each figure is read from its own simulation} -body {
    lassign [logic_bench::report [list [case logic_clean.txt] [case reset_nine.txt]]] lines status
    list $lines $status
} -result {{{failures = 0} {UNKNOWN after reset: pd} {UNKNOWN after reset: count bits 11111111} {reset_unknowns = 9}} 0}

# REFUSED OUTPUTS

test missing-line {a run that stopped before its total} -body {
    refused logic_missing.txt failures {no line failures}
} -result {1 1}

test garbled-number {a total that is not a whole number} -body {
    refused logic_garbled.txt failures {garbled line 'failures = 3x'}
} -result {1 1}

test negative-number {a negative count of unknown bits} -body {
    refused reset_garbled.txt reset_unknowns {garbled line}
} -result {1 1}

test repeated-line {two totals in one run} -body {
    refused logic_repeated.txt failures {printed 2 times}
} -result {1 1}

test report-missing {a missing total gives no figure for it and a failed status} -body {
    lassign [logic_bench::report [list [case logic_missing.txt] [case reset_clean.txt]]] lines status
    list $status [lsearch -all -inline -regexp $lines {^\w+ = }] [lsearch -inline $lines {logic_bench:*}]
} -result {1 {{reset_unknowns = 0}} {logic_bench: logic: no line failures}}

test report-garbled {a garbled count gives no figure for it and a failed status} -body {
    lassign [logic_bench::report [list [case logic_clean.txt] [case reset_garbled.txt]]] lines status
    list $status [lsearch -all -inline -regexp $lines {^\w+ = }]
} -result {1 {{failures = 0}}}

# FAILED RUNS

test compile-failure {a source that does not exist} -body {
    set folder [file join $root build tests logic]
    file mkdir $folder
    set status [catch {logic_bench::simulate {logic logic_tb {benches/no_such_bench.sv} failures} $folder} message]
    list $status [regexp {^compilation failed} $message]
} -result {1 1}

test simulation-failure {a simulation that stops on a fatal error} -body {
    set folder [file join $root build tests logic]
    file mkdir $folder
    set status [catch {logic_bench::simulate {fatal fatal_tb {tests/cases/logic/fatal_tb.sv} failures} $folder} message]
    list $status [regexp {^simulation failed} $message] [regexp {stopped on purpose} $message]
} -result {1 1 1}

cleanupTests
