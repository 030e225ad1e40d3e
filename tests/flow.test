package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_reports.tcl]

proc case {name} {
    file join $::root tests cases flow $name
}

proc slacks {name} {
    set found [flow_reports::corner_slacks [case $name]]
    list [flow_reports::worst_slack $found setup] [flow_reports::worst_slack $found hold]
}

# Returns 1 and whether the message matches, or 0 and the value read.
proc refused {script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        return [list 1 [regexp -- $pattern $message]]
    }
    return [list 0 $message]
}

# KNOWN ANSWERS

test route-clean {no DRC errors and no antenna nets} -body {
    flow_reports::route_violations [case route_clean.json]
} -result 0

test route-violations {3 DRC errors and 2 antenna nets, with 5 antenna pins left out} -body {
    flow_reports::route_violations [case route_violations.json]
} -result 5

test slow-worse {setup and a negative hold slack both from the slow corner} -body {
    slacks slack_slow_worse.rpt
} -result {12.5 -0.04}

test fast-worse {a negative setup slack and the hold slack both from the fast corner} -body {
    slacks slack_fast_worse.rpt
} -result {-1.5 0.08}

test every-corner {each corner's slack as written} -body {
    flow_reports::corner_slacks [case slack_slow_worse.rpt]
} -result {slow {setup 12.5 hold -0.04} fast {setup 14.0 hold 0.12}}

# REFUSED INPUTS

test route-missing-file {no route metrics} -body {
    refused {flow_reports::route_violations [case route_none.json]} {no readable file}
} -result {1 1}

test route-missing-key {no antenna count} -body {
    refused {flow_reports::route_violations [case route_no_antenna.json]} \
        {has no detailedroute__antenna__violating__nets}
} -result {1 1}

test route-garbled {a DRC count that is not a number} -body {
    refused {flow_reports::route_violations [case route_garbled.json]} \
        {gives detailedroute__route__drc_errors as 'n/a'}
} -result {1 1}

test route-truncated {metrics cut off in the middle of a key} -body {
    refused {flow_reports::route_violations [case route_truncated.json]} {is not JSON}
} -result {1 1}

test slack-missing-file {no slack table} -body {
    refused {flow_reports::corner_slacks [case slack_none.rpt]} {no readable file}
} -result {1 1}

test slack-missing-key {no hold slack at the fast corner} -body {
    refused {flow_reports::corner_slacks [case slack_no_fast_hold.rpt]} {has no hold slack at fast}
} -result {1 1}

test slack-garbled {a slack with its unit attached} -body {
    refused {flow_reports::corner_slacks [case slack_garbled.rpt]} {gives slow setup slack as '13.0ns'}
} -result {1 1}

test slack-untimed {OpenSTA's infinite slack where nothing is timed} -body {
    refused {flow_reports::corner_slacks [case slack_untimed.rpt]} {gives slow setup slack as '1e\+30'}
} -result {1 1}

test slack-repeated {the slow hold slack given twice} -body {
    refused {flow_reports::corner_slacks [case slack_repeated.rpt]} {gives slow hold twice}
} -result {1 1}

cleanupTests
