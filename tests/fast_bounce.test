package require tcltest 2
namespace import ::tcltest::*

# The fast bounce bench turns four trip points into the recorded crest. Its
# block RECORDED CREST is cut from the committed bench and run by ngspice on
# trip points with a known answer: a DC swing D of 37.5 mV, a recorded
# amplitude A and a lead p0 of the sampler's instant, so that
# trip_bounce = low + A cos(p0) and trip_early = low + A cos(30 - p0).

set root [file dirname [file dirname [file normalize [info script]]]]

proc crest_block {} {
    set channel [open [file join $::root benches fast_bounce.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp {\n(\* RECORDED CREST\n.*?)\n\.endc} $text -> block]} {
        error "fast_bounce.sp has no RECORDED CREST block"
    }
    return $block
}

# Runs the block on the given trip points (an empty value leaves the
# variable unset) and returns its printed figures as a dict. The bounce's
# frequency and centre are those of the 500 MHz case on 1.2 V unless given.
proc crest {low high bounce early {frequency 500e6} {centre 1.2}} {
    # A divider and its operating point give ngspice a run, so a clean
    # batch run exits with 0.
    set crest_level [expr {$centre + 0.15}]
    set deck "crest formula test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nset fail = 0\n"
    append deck "set frequency = $frequency\nset centre = $centre\nset crest_level = $crest_level\n"
    foreach {name value} [list trip_low $low trip_high $high trip_bounce $bounce trip_early $early] {
        if {$value ne ""} {
            append deck "set $name = $value\n"
        }
    }
    append deck [crest_block] "\n.endc\n.end\n"
    set dir [makeDirectory fast_bounce]
    set path [file join $dir crest.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [exec -ignorestderr ngspice -b $path 2>@1]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {[string match "*figures withheld*" $log]} {
        dict set figures withheld 1
    }
    return $figures
}

# Trip points for amplitude ratio A/D and lead p0 in degrees
proc points {ratio lead} {
    set low 0.3
    set swing 37.5e-3
    set amplitude [expr {$ratio * $swing}]
    set pi [expr {acos(-1)}]
    list $low [expr {$low + $swing}] \
        [expr {$low + $amplitude * cos($lead * $pi / 180)}] \
        [expr {$low + $amplitude * cos((30 - $lead) * $pi / 180)}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test crest-leading {a crest recorded at 0.9 with the instant 10 degrees early} -body {
    set figures [crest {*}[points 0.9 10]]
    list [near [dict get $figures recorded_db] 0.9151 0.005] \
        [near [dict get $figures lead_ps] 55.56 0.5] \
        [near [dict get $figures on_midpoint_db] 1.0482 0.005] \
        [dict exists $figures withheld]
} -result {1 1 1 0}

test crest-lagging {the same crest with the instant 10 degrees late gives the lead its sign} -body {
    set figures [crest {*}[points 0.9 -10]]
    list [near [dict get $figures recorded_db] 0.9151 0.005] \
        [near [dict get $figures lead_ps] -55.56 0.5]
} -result {1 1}

test crest-slower {at 350 MHz the same lead of 10 degrees is 79.4 ps} -body {
    set figures [crest {*}[points 0.9 10] 350e6]
    list [near [dict get $figures recorded_db] 0.9151 0.005] \
        [near [dict get $figures lead_ps] 79.37 0.5] \
        [dict get $figures bounce_mhz]
} -result {1 1 350}

test crest-high-centre {the crest of a bounce on 1.45 V is read against that centre} -body {
    set figures [crest {*}[points 0.9 10] 500e6 1.45]
    list [dict get $figures centre_v] [near [dict get $figures crest_at_sample_mv] 150 0.01] \
        [near [dict get $figures trip_dc_crest_mv] 337.5 0.01]
} -result {1.45 1 1}

test crest-half {a crest recorded at one half on the midpoint reads 6.02 dB} -body {
    set figures [crest {*}[points 0.5 0]]
    list [near [dict get $figures recorded_db] 6.0206 0.005] \
        [near [dict get $figures lead_ps] 0 0.5]
} -result {1 1}

test crest-missing {an unset early trip point withholds the figures} -body {
    lassign [points 0.9 10] low high bounce
    set figures [crest $low $high $bounce ""]
    list [dict exists $figures recorded_db] [dict exists $figures withheld]
} -result {0 1}

test crest-garbled {an unparsed early trip point withholds the figures} -body {
    lassign [points 0.9 10] low high bounce
    set figures [crest $low $high $bounce abc]
    list [dict exists $figures recorded_db] [dict exists $figures withheld]
} -result {0 1}

test crest-inverted {a bounce trip point below the DC one withholds the figures} -body {
    lassign [points 0.9 10] low high bounce early
    set figures [crest $low $high [expr {$low - 1e-3}] $early]
    list [dict exists $figures recorded_db] [dict exists $figures withheld]
} -result {0 1}

cleanupTests
