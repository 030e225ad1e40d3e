source [file join [file dirname [file normalize [info script]]] arcsine.tcl]

namespace eval sweep_report {
    variable file_name sweep_out.txt
    variable decisions_name sweep_decisions.txt
    variable period 20e-9
    variable bits {valid index5 index4 index3 index2 index1 index0
                   count7 count6 count5 count4 count3 count2 count1 count0}
}

# READ THE WRDATA TABLE

# Reads a wrdata file written with wr_singlescale and wr_vecnames, or the bench's table of
# decisions, and returns a dict of column name to list of values. v(name) is stored as name.
proc sweep_report::read_table {path} {
    if {![file readable $path]} {
        error "no readable file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set names {}
    foreach word [lindex $lines 0] {
        regexp {^v\((.*)\)$} $word -> word
        lappend names $word
    }
    if {[lindex $names 0] ne "time"} {
        error "$path has no header line beginning with time"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[catch {llength $line} width] || $width != [llength $names]} {
            error "$path line $line_number has the wrong number of fields"
        }
        foreach name $names value $line {
            if {![regexp $number $value]} {
                error "$path line $line_number holds '$value'"
            }
            dict lappend table $name $value
        }
    }
    if {$line_number < 3} {
        error "$path holds no data"
    }
    return $table
}

# DECODE THE VALID PULSES

# Reads index and count at the middle of every valid pulse and returns a list of
# {index count rise} triples. The bits change together with valid, so the pulse edges are
# avoided.
proc sweep_report::decode {table} {
    variable bits
    foreach name $bits {
        if {![dict exists $table $name]} {
            error "column $name is missing"
        }
    }
    set high 0.0
    foreach name $bits {
        foreach value [dict get $table $name] {
            set high [expr {max($high, $value)}]
        }
    }
    set threshold [expr {$high / 2.0}]
    set times [dict get $table time]
    set valid [dict get $table valid]
    if {[lindex $valid 0] > $threshold} {
        error "valid is high at the first point"
    }

    set pulses {}
    set rise ""
    for {set point 1} {$point < [llength $times]} {incr point} {
        set level [lindex $valid $point]
        if {$rise eq "" && $level > $threshold} {
            set rise [lindex $times $point]
        } elseif {$rise ne "" && $level <= $threshold} {
            set middle [expr {($rise + [lindex $times $point]) / 2.0}]
            lappend pulses [list {*}[read_word $table $times $middle $high] $rise]
            set rise ""
        }
    }
    if {$rise ne ""} {
        error "valid is still high at the last point"
    }
    return $pulses
}

proc sweep_report::read_word {table times time high} {
    set point 0
    while {[lindex $times $point] < $time} {
        incr point
    }
    set word {}
    foreach group {index count} width {6 8} {
        set value 0
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            set level [lindex [dict get $table $group$bit] $point]
            if {$level > 0.25 * $high && $level < 0.75 * $high} {
                error "$group$bit is undecided ($level V) at [lindex $times $point] s"
            }
            set value [expr {2 * $value + ($level >= 0.75 * $high)}]
        }
        lappend word $value
    }
    return $word
}

# COMPARE WITH THE IDEAL COUNTS

# Returns the report lines, the worst error last.
proc sweep_report::report {pulses} {
    set taps [arcsine::coarse_taps]
    if {[llength $pulses] != [llength $taps]} {
        error "[llength $pulses] taps were reported where [llength $taps] were due"
    }
    set counts [dict create]
    foreach pulse $pulses {
        lassign $pulse index count
        if {$index ni $taps} {
            error "tap $index is not in the coarse sweep"
        }
        if {[dict exists $counts $index]} {
            error "tap $index was reported twice"
        }
        if {$count > $arcsine::decisions} {
            error "tap $index counted $count hits in $arcsine::decisions decisions"
        }
        dict set counts $index $count
    }

    set lines {}
    set worst 0.0
    foreach tap $taps {
        set count [dict get $counts $tap]
        set ideal [arcsine::ideal_count [arcsine::tap_level $tap]]
        set worst [expr {max($worst, abs($count - $ideal))}]
        lappend lines "tap_$tap = $count" [format "ideal_%d = %.4f" $tap $ideal]
    }
    lappend lines [format "count_error = %.4f" $worst]
    return $lines
}

# MARGIN OF EVERY DECISION

# A valid pulse rises at the clock edge that registers its tap's last decision, so the
# tap's decisions are the lat edges of the periods just before it. Returns the margin
# lines (held minus vth in mV, for every decision in tap order), each tap's decisions
# with held above vth, how many counts that leaves unexplained, and the least margin
# with its tap last.
proc sweep_report::margins {pulses table} {
    variable period
    foreach name {held vth} {
        if {![dict exists $table $name]} {
            error "decision column $name is missing"
        }
    }
    set times [dict get $table time]
    set held [dict get $table held]
    set vth [dict get $table vth]
    foreach time $times level $held threshold $vth {
        if {$level <= 0 || $threshold <= 0} {
            error "the decision at $time s has no held or vth value"
        }
    }

    set lines {}
    set least Inf
    set least_tap ""
    set against 0
    foreach pulse [lsort -integer -index 0 $pulses] {
        lassign $pulse tap count rise
        set start [expr {$rise - $arcsine::decisions * $period}]
        set margins {}
        foreach time $times level $held threshold $vth {
            if {$time >= $start && $time < $rise} {
                lappend margins [expr {($level - $threshold) * 1e3}]
            }
        }
        if {[llength $margins] != $arcsine::decisions} {
            error "tap $tap has [llength $margins] decisions where $arcsine::decisions were due"
        }
        set above 0
        set slot 0
        foreach margin $margins {
            lappend lines [format "margin_%d_%d = %.3f" $tap $slot $margin]
            if {$margin > 0} {
                incr above
            }
            if {abs($margin) < $least} {
                set least [expr {abs($margin)}]
                set least_tap $tap
            }
            incr slot
        }
        lappend lines "above_$tap = $above"
        incr against [expr {abs($count - $above)}]
    }
    lappend lines "against_sign = $against"
    lappend lines [format "least_margin_mv = %.3f" $least] "least_margin_tap = $least_tap"
    return $lines
}

proc sweep_report::main {} {
    variable file_name
    variable decisions_name
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set pulses [decode [read_table [file join $::env(SIGNOFF_DIR) $file_name]]]
    set lines [report $pulses]
    set decisions [read_table [file join $::env(SIGNOFF_DIR) $decisions_name]]
    set lines [concat [margins $pulses $decisions] $lines]
    puts [join $lines "\n"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sweep_report::main} message]} {
        puts stderr "sweep_report: $message"
        exit 1
    }
}
