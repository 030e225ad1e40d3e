#!/usr/bin/env tclsh
# Runs each block's shortest bench once at the crossings and prints their figures: tclsh scripts/crossings.tcl ?JOBS?

set corners {slow_hot fast_hot_lv fast_cold sf fs slow_bcs fast_wcs}

# bench, parameters, figures that it must print
set runs {
    {attenuator_ac {} {flatness_db zin_min_ohm}}
    {pedestal {vheld=0.2} {pedestal_mv}}
    {pedestal {vheld=0.4} {pedestal_mv}}
    {pedestal {vheld=0.2 on_tap=1} {pedestal_mv}}
    {pedestal {vheld=0.4 on_tap=1} {pedestal_mv}}
    {decision {vcm=0.2} {decision_ns}}
    {startup {} {bias_ua}}
    {wake {} {wake_ns}}
    {string {} {settle_error_mv tap_error_mv}}
}

# The named figures of one run from run_deck.tcl's output ("CORNER name =
# value"). A figure printed twice, from another corner or not as a number is
# an error, and one that is missing is left out.
proc parse_figures {corner names text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^(\S+) (\w+) = (\S+)$} $line -> where name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {$where ne $corner} {
            error "$name from corner $where in a run at $corner"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name is '$value' at $corner"
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice at $corner"
        }
        dict set figures $name $value
    }
    return $figures
}

# One row a figure of a run, one column a corner. results maps
# "run corner" to the run's figures, or to nothing for a failed run. Returns
# the table's lines and the number of missing figures.
proc figure_table {runs corners results} {
    set lines [list "| Bench | Figure | [join $corners { | }] |"]
    lappend lines "|---|---|[string repeat ---| [llength $corners]]"
    set missing 0
    foreach run $runs {
        lassign $run bench params names
        set label [string trim "$bench [join $params]"]
        foreach name $names {
            set cells {}
            foreach corner $corners {
                set figures {}
                if {[dict exists $results [list $run $corner]]} {
                    set figures [dict get $results [list $run $corner]]
                }
                if {[dict exists $figures $name]} {
                    lappend cells [format %.4g [dict get $figures $name]]
                } else {
                    lappend cells FAILED
                    incr missing
                }
            }
            lappend lines "| $label | $name | [join $cells { | }] |"
        }
    }
    return [list $lines $missing]
}

# RUNS
# At most JOBS runs of ngspice at once, each on one thread in its own folder.
proc start_next {} {
    global queue running
    if {[llength $queue] == 0} {
        return
    }
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    lassign $job run corner
    lassign $run bench params
    set command [list [info nameofexecutable] scripts/run_deck.tcl $corner benches/$bench.sp {*}$params]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $job ""]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running results done
    lassign [dict get $running $channel] job text
    append text [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $job $text]
        return
    }
    lassign $job run corner
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    dict unset running $channel
    if {$failed} {
        puts stderr "[lindex $run 0] [lindex $run 1] failed at $corner:\n$text"
        dict set results $job {}
    } elseif {[catch {parse_figures $corner [lindex $run 2] $text} figures]} {
        puts stderr $figures
        dict set results $job {}
    } else {
        dict set results $job $figures
    }
    start_next
    if {[dict size $running] == 0} {
        set done 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set jobs [expr {$argc > 0 ? [lindex $argv 0] : 3}]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "usage: tclsh scripts/crossings.tcl ?JOBS?"
        exit 2
    }
    set queue {}
    foreach run $runs {
        foreach corner $corners {
            lappend queue [list $run $corner]
        }
    }
    set running [dict create]
    set results [dict create]
    set done 0
    for {set k 0} {$k < $jobs} {incr k} {
        start_next
    }
    if {[dict size $running] > 0} {
        vwait done
    }
    lassign [figure_table $runs $corners $results] lines missing
    puts [join $lines "\n"]
    if {$missing > 0} {
        puts stderr "$missing figures missing"
        exit 1
    }
}
