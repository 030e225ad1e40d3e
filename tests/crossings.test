package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossings.tcl]
set cases [file join $here cases crossings]

proc case {name} {
    set channel [open [file join $::cases $name.txt] r]
    set text [read $channel]
    close $channel
    return $text
}

set names {settle_error_mv tap_error_mv}

test crossings-figures "the named figures are read and the others left out" -body {
    parse_figures slow_hot $names [case good]
} -result {settle_error_mv 0.3119 tap_error_mv 0.0007}

test crossings-withheld "a run that withholds its figures gives none" -body {
    parse_figures slow_hot $names [case withheld]
} -result {}

test crossings-twice "a figure printed twice fails" -body {
    parse_figures slow_hot $names [case twice]
} -returnCodes error -result {settle_error_mv printed twice at slow_hot}

test crossings-garbled "a garbled figure fails" -body {
    parse_figures slow_hot $names [case garbled]
} -returnCodes error -result {settle_error_mv is '0.3.1' at slow_hot}

test crossings-nan "a figure that is not a number fails" -body {
    parse_figures slow_hot $names [case nan]
} -returnCodes error -result {settle_error_mv is 'nan' at slow_hot}

test crossings-corner "a figure from another corner fails" -body {
    parse_figures fast_cold $names [case good]
} -returnCodes error -result {settle_error_mv from corner slow_hot in a run at fast_cold}

set runs {{string {} {settle_error_mv tap_error_mv}} {pedestal {vheld=0.2} {pedestal_mv}}}

test crossings-table "corners keep their columns whichever value is larger" -body {
    set results [dict create \
        [list [lindex $runs 0] sf] {settle_error_mv 0.5 tap_error_mv 0.001} \
        [list [lindex $runs 0] fs] {settle_error_mv 0.2 tap_error_mv 0.003} \
        [list [lindex $runs 1] sf] {pedestal_mv 1.5} \
        [list [lindex $runs 1] fs] {pedestal_mv 0.7}]
    figure_table $runs {sf fs} $results
} -result [list [list \
    {| Bench | Figure | sf | fs |} \
    {|---|---|---|---|} \
    {| string | settle_error_mv | 0.5 | 0.2 |} \
    {| string | tap_error_mv | 0.001 | 0.003 |} \
    {| pedestal vheld=0.2 | pedestal_mv | 1.5 | 0.7 |}] 0]

test crossings-failed "a failed or missing run is marked and counted" -body {
    set results [dict create \
        [list [lindex $runs 0] sf] {settle_error_mv 0.5} \
        [list [lindex $runs 1] sf] {}]
    lassign [figure_table $runs {sf fs} $results] lines missing
    list [lrange $lines 2 end] $missing
} -result [list [list \
    {| string | settle_error_mv | 0.5 | FAILED |} \
    {| string | tap_error_mv | FAILED | FAILED |} \
    {| pedestal vheld=0.2 | pedestal_mv | FAILED | FAILED |}] 5]

cleanupTests
