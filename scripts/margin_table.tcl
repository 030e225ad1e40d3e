#!/usr/bin/env tclsh
# Prints the coarse sweep's margin at the comparator input against the sampling phase.

source [file join [file dirname [file normalize [info script]]] arcsine.tcl]

puts [format "%-10s %10s %10s %10s" phase_deg up_mv down_mv margin_mv]
foreach phase {0 1.5 3 5 7.5 10 12.5 15 17.5 20 22.5 25 27.5 28.5 30} {
    lassign [arcsine::margins $phase] up down
    puts [format "%-10s %10.3f %10.3f %10.3f" $phase [expr {$up * 1e3}] [expr {$down * 1e3}] \
        [expr {[arcsine::margin $phase] * 1e3}]]
}
