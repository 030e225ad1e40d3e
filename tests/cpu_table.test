package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cpu_table.tcl]
set cases [file join $here cases cpu]

test cpu-sum "a run's analysis times add up" -body {
    cpu_seconds [file join $cases good beta slow_cold run.log]
} -result 4.0

test cpu-longest-first "the longest run is found when it comes first" -body {
    lrange [lindex [bench_table [file join $cases good]] 0] 0 end
} -result {alpha 2 42.75 30.25 fast_hot}

test cpu-longest-last "the longest run is found when it comes last" -body {
    lindex [bench_table [file join $cases good]] 1
} -result {beta 2 44.0 40.0 tt}

test cpu-no-time "a log without its analysis time fails" -body {
    bench_table [file join $cases no_time]
} -returnCodes error -match glob -result {*has no analysis time}

test cpu-garbled "a garbled time fails" -body {
    bench_table [file join $cases garbled]
} -returnCodes error -match glob -result {*gives analysis time '1.2.3'}

test cpu-no-runs "a bench without runs fails" -body {
    bench_table [file join $cases empty]
} -returnCodes error -match glob -result {alpha has no runs}

test cpu-command "a command bench is listed without a time" -body {
    bench_table [file join $cases command]
} -result {{flow 1 {} {} {}}}

test cpu-no-folder "a missing folder fails" -body {
    bench_table [file join $cases nowhere]
} -returnCodes error -match glob -result {no folder *}

cleanupTests
