package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts arcsine.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ideal_at {tap {decisions ""}} {
    arcsine::ideal_count [arcsine::tap_level $tap] $decisions
}

proc millivolts {values} {
    lmap value $values {format %.2f [expr {$value * 1000.0}]}
}

# TAP LEVELS

test tap-levels {taps on the rail from 0.8 V in steps of 12.5 mV} -body {
    list [near [arcsine::tap_level 0] 0.8 1e-12] [near [arcsine::tap_level 1] 0.8125 1e-12] \
        [near [arcsine::tap_level 56] 1.5 1e-12] [near [arcsine::tap_level 63] 1.5875 1e-12]
} -result {1 1 1 1}

test coarse-taps {every eighth tap from 0} -body {
    arcsine::coarse_taps
} -result {0 8 16 24 32 40 48 56}

# IDEAL COUNTS

test ideal-middle {tap 32 sits on the bounce centre and gets half the decisions} -body {
    near [ideal_at 32] 6.0 1e-9
} -result 1

test ideal-below-centre {tap 24 gets 8.79} -body {
    format %.4f [ideal_at 24]
} -result 8.7874

test ideal-above-centre {tap 40 gets 3.21} -body {
    format %.4f [ideal_at 40]
} -result 3.2126

test ideal-clipped {taps beyond the bounce get all or none} -body {
    lmap tap {0 8 16 48 56} {ideal_at $tap}
} -result {12.0 12.0 12.0 0.0 0.0}

test ideal-past-peaks {levels just past the peaks are clipped, not taken through asin} -body {
    list [arcsine::ideal_count 1.3500001] [arcsine::ideal_count 1.0499999]
} -result {0.0 12.0}

test ideal-scales {twice the decisions give twice the count} -body {
    format %.4f [ideal_at 24 24]
} -result 17.5747

# MARGINS

test margin-phase-0 {two samples 25 mV on the rail from taps 24 and 40 limit both signs} -body {
    lassign [arcsine::margins 0] up down
    list [near $up 6.25e-3 2e-5] [near $down 6.25e-3 2e-5]
} -result {1 1}

test margin-phase-15 {the worst phase leaves 1.52 mV either way} -body {
    lassign [arcsine::margins 15] up down
    list [near $up 1.52e-3 2e-5] [near $down 1.52e-3 2e-5] [millivolts [list $up $down]]
} -result {1 1 {1.52 1.52}}

test margin-phase-1.5 {the bench phase leaves about 7.0 mV} -body {
    near [arcsine::margin 1.5] 6.97e-3 2e-5
} -result 1

test margin-offset-up {a 1 mV offset upwards leaves 5.25 mV up and 7.25 mV down} -body {
    millivolts [arcsine::margins 0 1e-3]
} -result {5.25 7.25}

test margin-offset-down {a 1 mV offset downwards leaves 7.25 mV up and 5.25 mV down} -body {
    millivolts [arcsine::margins 0 -1e-3]
} -result {7.25 5.25}

test margin-smaller-sign {margin takes the smaller of the two signs} -body {
    list [millivolts [arcsine::margin 0 1e-3]] [millivolts [arcsine::margin 0 -1e-3]]
} -result {5.25 5.25}

test margin-out-of-window {an offset that already moves a count out leaves no margin} -body {
    arcsine::margins 0 7e-3
} -result {0.0 0.0}

test margin-worst-phase {15 degrees is the worst phase of a 30 degree period} -body {
    set worst 1.0
    for {set step 0} {$step <= 60} {incr step} {
        set phase [expr {$step * 0.5}]
        set margin [arcsine::margin $phase]
        if {$margin < $worst} {
            set worst $margin
            set worst_phase $phase
        }
    }
    list $worst_phase [millivolts $worst]
} -result {15.0 1.52}

cleanupTests
