package require json

namespace eval flow_reports {
    variable corners {slow fast}
    variable checks {setup hold}
    variable route_keys {detailedroute__route__drc_errors detailedroute__antenna__violating__nets}
}

proc flow_reports::read_file {path} {
    if {![file readable $path]} {
        error "no readable file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ROUTING AND ANTENNA VIOLATIONS

# Adds the detailed router's DRC count to the antenna nets that check_antennas found after
# routing, both from the metrics of the route stage. Neither fails make, and a missing key
# means the stage stopped before it.
proc flow_reports::route_violations {path} {
    variable route_keys
    set text [read_file $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "$path is not JSON: $metrics"
    }
    set total 0
    foreach key $route_keys {
        if {![dict exists $metrics $key]} {
            error "$path has no $key"
        }
        set value [dict get $metrics $key]
        if {![string is digit -strict $value]} {
            error "$path gives $key as '$value'"
        }
        incr total $value
    }
    return $total
}

# SLACK AT EACH CORNER

# Reads the table written by flow_slack.tcl and returns a dict of corner and check to the
# worst slack in ns. Every corner must give each check exactly once. OpenSTA gives a slack
# of about 1e30 where no path is timed, which is refused.
proc flow_reports::corner_slacks {path} {
    variable corners
    variable checks
    set slacks [dict create]
    set line_number 0
    foreach line [split [string trim [read_file $path]] "\n"] {
        incr line_number
        if {[string match "#*" $line]} continue
        if {[catch {llength $line} width] || $width != 3} {
            error "$path line $line_number has the wrong number of fields"
        }
        lassign $line corner check value
        if {$corner ni $corners || $check ni $checks} {
            error "$path line $line_number names '$corner $check'"
        }
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "$path gives $corner $check slack as '$value'"
        }
        if {[dict exists $slacks $corner $check]} {
            error "$path gives $corner $check twice"
        }
        dict set slacks $corner $check $value
    }
    foreach corner $corners {
        foreach check $checks {
            if {![dict exists $slacks $corner $check]} {
                error "$path has no $check slack at $corner"
            }
        }
    }
    return $slacks
}

proc flow_reports::worst_slack {slacks check} {
    set values {}
    dict for {corner found} $slacks {
        lappend values [dict get $found $check]
    }
    return [tcl::mathfunc::min {*}$values]
}
