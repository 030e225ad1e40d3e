namespace eval arcsine {
    variable center 1.2             ;# bench bounce, V on the rail
    variable amplitude 0.15
    variable reflo 0.2              ;# string ends, V at the comparator
    variable refhi 0.4
    variable attenuation 4.0
    variable decisions 12
    variable step_degrees 150.0     ;# bounce phase advance a sample, 5/12 of the sample rate
    variable tolerance 1e-9
}

# TAPS AND IDEAL COUNTS

proc arcsine::coarse_taps {} {
    set taps {}
    for {set tap 0} {$tap < 64} {incr tap 8} {
        lappend taps $tap
    }
    return $taps
}

proc arcsine::tap_level {tap} {
    variable reflo
    variable refhi
    variable attenuation
    return [expr {$attenuation * ($reflo + $tap * ($refhi - $reflo) / 64.0)}]
}

proc arcsine::ideal_count {level {decisions ""}} {
    variable center
    variable amplitude
    if {$decisions eq ""} {
        set decisions $arcsine::decisions
    }
    set x [expr {($level - $center) / $amplitude}]
    if {$x <= -1.0} {
        return [expr {double($decisions)}]
    }
    if {$x >= 1.0} {
        return 0.0
    }
    return [expr {$decisions * (0.5 - asin($x) / acos(-1.0))}]
}

# MARGIN OF THE COARSE SWEEP

proc arcsine::samples {phase_degrees {count 12}} {
    variable center
    variable amplitude
    variable step_degrees
    set radians_per_degree [expr {acos(-1.0) / 180.0}]
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {($phase_degrees + $k * $step_degrees) * $radians_per_degree}]
        lappend values [expr {$center + $amplitude * sin($angle)}]
    }
    return $values
}

# Returns the largest common shift of the samples, upwards and then downwards, as seen at
# the comparator input, before some coarse tap's count leaves ideal +/- 1. A positive
# shift raises the held samples against the taps, and offset is a shift already present.
# cmp is 1 only for a sample strictly above its tap, so a sample that sits exactly on a
# tap counts once it is raised at all.
proc arcsine::margins {phase_degrees {offset 0.0}} {
    variable attenuation
    variable decisions
    variable tolerance
    set samples {}
    foreach value [samples $phase_degrees $decisions] {
        lappend samples [expr {$value + $attenuation * $offset}]
    }
    set up Inf
    set down Inf

    foreach tap [coarse_taps] {
        set level [tap_level $tap]
        set ideal [ideal_count $level]
        set below {}
        set above {}
        foreach value $samples {
            if {$value > $level} {
                lappend above [expr {$value - $level}]
            } else {
                lappend below [expr {$level - $value}]
            }
        }
        set hits [llength $above]
        if {abs($hits - $ideal) > 1.0 + $tolerance} {
            return {0.0 0.0}
        }

        set spare [expr {int(floor($ideal + 1.0 + $tolerance)) - $hits}]
        set below [lsort -real $below]
        if {$spare < [llength $below]} {
            set up [expr {min($up, [lindex $below $spare] / $attenuation)}]
        }

        set spare [expr {$hits - int(ceil($ideal - 1.0 - $tolerance))}]
        set above [lsort -real $above]
        if {$spare < [llength $above]} {
            set down [expr {min($down, [lindex $above $spare] / $attenuation)}]
        }
    }
    return [list $up $down]
}

proc arcsine::margin {phase_degrees {offset 0.0}} {
    lassign [margins $phase_degrees $offset] up down
    return [expr {min($up, $down)}]
}
